import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
import margins  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_rows_read_status_worst_and_corner():
    found = crossings.rows((CASES / "crossings_signoff.out").read_text())
    assert found["lor_trip"] == ("met on the schematic", "3.5256", "ff_hot vdd=0.665")
    assert found["lor_trip_floor"] == ("met on the schematic", "3.34048", "ff_hot vdd=0.665")
    assert found["band_step"][0] == "missed on the schematic"
    assert found["band_step"][2] == "ss_hot kr=1.2"
    assert len(found) == 3


def test_rows_garbled_line_fails():
    with pytest.raises(measure.MeasureError, match="unparsed row line"):
        crossings.rows((CASES / "crossings_garbled.out").read_text())


def test_table_needs_every_case(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"x\n{crossings.BEGIN}\n{crossings.END}\n")
    with pytest.raises(measure.MeasureError, match="has not run"):
        crossings.table(tmp_path, sheet)


def test_table_writes_between_the_markers(tmp_path):
    for case in crossings.CASES:
        (tmp_path / case).mkdir()
        (tmp_path / case / "signoff.out").write_text((CASES / "crossings_signoff.out").read_text())
        (tmp_path / case / "run.txt").write_text("commit abc1234, 2026-12-22\nexit 0\n")
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"head\n{crossings.BEGIN}\nold\n{crossings.END}\ntail\n")
    crossings.table(tmp_path, sheet)
    text = sheet.read_text()
    assert text.startswith("head\n") and text.endswith("tail\n") and "\nold\n" not in text
    band_step = next(line for line in text.splitlines() if line.startswith("| band_step |"))
    assert band_step.count("13.03 (missed on the schematic)") == len(crossings.CASES)
    lor = next(line for line in text.splitlines() if line.startswith("| lor_trip |"))
    assert "3.5256 |" in lor and "missed" not in lor
    assert "no figure" in text


def test_margin_takes_the_binding_side_in_both_orders():
    floor = {"name": "f", "min": 30}
    assert margins.margin(floor, [("tt", 35.0), ("ss_cold", 32.0)]) == (32.0, "ss_cold", 2.0)
    assert margins.margin(floor, [("ss_cold", 32.0), ("tt", 35.0)]) == (32.0, "ss_cold", 2.0)
    ceiling = {"name": "c", "max": 50}
    assert margins.margin(ceiling, [("tt", 47.0), ("ss_cold", 45.0)]) == (47.0, "tt", 3.0)
    assert margins.margin(ceiling, [("ss_cold", 45.0), ("tt", 47.0)]) == (47.0, "tt", 3.0)
    both = {"name": "b", "min": 8, "max": 9}
    value, where, room = margins.margin(both, [("tt", 8.2), ("ff_hot", 8.9)])
    assert (value, where) == (8.9, "ff_hot") and room == pytest.approx(0.1)
    assert margins.margin(ceiling, [("tt", 52.0)])[2] == -2.0


def test_margins_table_marks_a_row_that_fails_at_2x_only(tmp_path):
    out = tmp_path / "margins.md"
    margins.table(CASES / "margins_1x.csv", "run one", CASES / "margins_2x.csv", "run two", out)
    text = out.read_text()
    floor = next(line for line in text.splitlines() if line.startswith("| lock_window_floor |"))
    assert "| 32 | ss_cold | +2 | 29.5 | ss_cold | -0.5 | fails at 2x only |" in floor
    window = next(line for line in text.splitlines() if line.startswith("| lock_window |"))
    assert "| 47 | tt | +3 | 48 | tt | +2 |" in window
    assert "Rows that hold at 1x and fail at 2x: lock_window_floor." in text
    assert "- 1x (0.15 fF a local net): run one" in text


def test_margins_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="unparsed"):
        margins.read_values(CASES / "margins_garbled.csv")
    with pytest.raises(measure.MeasureError, match="no such table"):
        margins.read_values(tmp_path / "none.csv")
    (tmp_path / "bad.csv").write_text("a,b\n1,2\n")
    with pytest.raises(measure.MeasureError, match="not a values table"):
        margins.read_values(tmp_path / "bad.csv")


def test_rows_read_a_row_that_was_not_measured():
    text = ("row jitter, not measured: 1 of 1 runs gave no value: at ff_hot vdd=0.665, no line 'jitter_ps = number' "
            "was printed (only: v_low)\nrow spur, met on the schematic: -59.7703 dBc (at most -32) at ff_hot vdd=0.665\n")
    found = crossings.rows(text)
    assert found["jitter"][:2] == ("not measured", "")
    assert found["spur"] == ("met on the schematic", "-59.7703", "ff_hot vdd=0.665")


def test_table_marks_a_row_judged_at_other_corners_only(tmp_path):
    for case in crossings.CASES:
        (tmp_path / case).mkdir()
        (tmp_path / case / "signoff.out").write_text(
            "row jitter, not measured: 1 of 1 runs gave no value: at tt, no line 'jitter_ps = number' was printed\n")
        (tmp_path / case / "run.txt").write_text("commit abc1234, 2026-12-22\nexit 1\n")
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"x\n{crossings.BEGIN}\n{crossings.END}\ny\n")
    crossings.table(tmp_path, sheet)
    line = next(row for row in sheet.read_text().splitlines() if row.startswith("| jitter |"))
    cells = [cell.strip() for cell in line.strip("|").split("|")][2:]
    tt_cases = [case for case in crossings.CASES if crossings.CASES[case][0] == "tt"]
    for case, cell in zip(crossings.CASES, cells):
        assert (cell == "not measured") if case in tt_cases else (cell == "judged at tt only")


def test_table_takes_a_bench_run_again_over_the_whole_run(tmp_path):
    for case in crossings.CASES:
        (tmp_path / case).mkdir()
        (tmp_path / case / "signoff.out").write_text(
            "row lock_window, missed on the schematic: 52.0331 ps (at most 50) at ss_hot kr=1.2\n")
        (tmp_path / case / "run.txt").write_text("commit aaa1111, 2026-12-22\nexit 1\n")
        (tmp_path / case / "signoff-lockwin.out").write_text(
            "row lock_window, met on the schematic: 48.8812 ps (at most 50) at ss_hot kr=1.2\n")
        (tmp_path / case / "run-lockwin.txt").write_text("commit bbb2222, 2026-12-22\nexit 0\n")
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"x\n{crossings.BEGIN}\n{crossings.END}\n")
    crossings.table(tmp_path, sheet)
    text = sheet.read_text()
    line = next(row for row in text.splitlines() if row.startswith("| lock_window |"))
    assert "48.8812" in line and "52.0331" not in line
    assert "lockwin again by crossings.py run tt_hot --benches lockwin, commit bbb2222" in text


def test_table_fails_on_a_bench_run_again_without_its_name(tmp_path):
    for case in crossings.CASES:
        (tmp_path / case).mkdir()
        (tmp_path / case / "signoff.out").write_text("")
        (tmp_path / case / "run.txt").write_text("commit aaa1111, 2026-12-22\nexit 0\n")
        (tmp_path / case / "signoff-lockwin.out").write_text("")
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"x\n{crossings.BEGIN}\n{crossings.END}\n")
    with pytest.raises(measure.MeasureError, match="is not named"):
        crossings.table(tmp_path, sheet)


def test_margins_rows_run_again_replace_the_2x_run(tmp_path):
    again = tmp_path / "again.csv"
    again.write_text("row,where,value,unit,netlist\nlock_window_floor,ss_cold,31,ps,schematic\n")
    out = tmp_path / "margins.md"
    margins.table(CASES / "margins_1x.csv", "run one", CASES / "margins_2x.csv", "run two", out,
                  [(again, "run three")])
    text = out.read_text()
    floor = next(line for line in text.splitlines() if line.startswith("| lock_window_floor |"))
    assert "| 32 | ss_cold | +2 | 31 | ss_cold | +1 |" in floor
    assert "- 2x, rows lock_window_floor run again: run three" in text
    assert "Rows that hold at 1x and fail at 2x: none." in text
