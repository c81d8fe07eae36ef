"""Tests of the datasheet's icp table and the pump's unit current"""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import pll  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


table = load("icp_doc", ROOT / "doc" / "icp_table.py")
bench = load("model_bench_unit", ROOT / "benches" / "model.py")


# datasheet table
def test_render_gives_codes_and_units_in_band_order():
    codes = [0, 1, 2, 3, 4, 5, 6, 7] * 2
    lines = table.render(codes)
    assert lines[2].split(" | ")[1:4] == ["000", "001", "010"]
    assert lines[3].split(" | ")[1:4] == ["1", "2", "3"]
    assert lines[2].rstrip(" |").endswith("111")


def test_render_refuses_a_short_or_wide_table():
    with pytest.raises(ValueError):
        table.render([4] * 15)
    with pytest.raises(ValueError):
        table.render([8] + [4] * 15)


def test_rewrite_replaces_only_the_marked_block():
    text = f"head\n{table.BEGIN}\nold\n{table.END}\ntail\n"
    new = table.rewrite(text, [4] * 16)
    assert new.startswith("head\n") and new.endswith("tail\n") and "old" not in new
    assert "| icp[2:0] |" + " 100 |" * 16 in new and "| Icp (units) |" + " 5 |" * 16 in new


def test_rewrite_refuses_missing_or_swapped_markers():
    with pytest.raises(ValueError):
        table.rewrite("no markers\n", [4] * 16)
    with pytest.raises(ValueError):
        table.rewrite(f"{table.END}\n{table.BEGIN}\n", [4] * 16)


def test_datasheet_table_is_the_committed_file():
    text = table.DATASHEET.read_text()
    assert table.rewrite(text, pll.read_icp_table()) == text, "run python3 doc/icp_table.py"


# pump unit current
def pump(unit, vctrl=0.35, up_over_dn=1.0):
    return {code: [(0.2, 1e-6, 1e-6, 0.0), (vctrl, (1 + code) * unit * up_over_dn, (1 + code) * unit, 0.0)]
            for code in range(8)}


def test_unit_current_of_a_known_pump():
    assert bench.unit_current(pump(5e-6), 0.35) == pytest.approx(5e-6, rel=1e-9)
    assert bench.unit_current(pump(10e-6), 0.35) == pytest.approx(10e-6, rel=1e-9)


def test_unit_current_averages_up_and_dn():
    assert bench.unit_current(pump(5e-6, up_over_dn=1.2), 0.35) == pytest.approx(5.5e-6, rel=1e-9)


def test_unit_current_refuses_a_missing_code_or_point():
    short = pump(5e-6)
    del short[3]
    with pytest.raises(bench.measure.MeasureError):
        bench.unit_current(short, 0.35)
    with pytest.raises(bench.measure.MeasureError):
        bench.unit_current(pump(5e-6), 0.30)
