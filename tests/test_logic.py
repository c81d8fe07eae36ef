"""Tests of the logic bench's own measurements."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))
import harness  # noqa: E402
import logic  # noqa: E402
from spice import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_reports_and_worst():
    reported = logic.read_reports(CASES / "logic_reports.jsonl")
    assert set(reported) == {"cold_start", "reference_loss", "healing"}
    assert logic.worst_figure(reported, "lor_ref_periods") == pytest.approx(9.5)
    assert logic.worst_figure(reported, "relock_us") == pytest.approx(2.2)


def test_worst_in_both_orders():
    a = {"a": {"figures": {"lor_ref_periods_N12": 7.0}}, "b": {"figures": {"lor_ref_periods_N24": 12.0}}}
    b = {"b": a["b"], "a": a["a"]}
    assert logic.worst_figure(a, "lor_ref_periods") == logic.worst_figure(b, "lor_ref_periods") == 12.0


def test_worst_without_a_value_is_nan():
    assert math.isnan(logic.worst_figure({"a": {"figures": {}}}, "lor_ref_periods"))
    assert math.isnan(logic.worst_figure({"a": {"figures": {"lor_ref_periods_N12": math.nan,
                                                            "lor_ref_periods_N24": 7.0}}}, "lor_ref_periods"))


def test_failure_count():
    reported = logic.read_reports(CASES / "logic_reports.jsonl")
    broken = {"cold_start": False, "reference_loss": True, "healing": True, "fb_death": True}
    counts = logic.count_failures(["cold_start", "reference_loss", "healing", "fb_death", "lost_lock"], broken,
                                  reported)
    # one message; a case stopped with no message; a case with no report; a case that never ran
    assert counts == {"cold_start": 0, "reference_loss": 1, "healing": 1, "fb_death": 1, "lost_lock": 1}


def test_garbled_reports_fail():
    with pytest.raises(BenchError):
        logic.read_reports(CASES / "logic_reports_garbled.jsonl")


def test_table():
    assert len(logic.read_table()) == 16
    with pytest.raises(BenchError):
        logic.read_table(CASES / "icp_table_garbled.mem")
    with pytest.raises(BenchError):
        logic.read_table(CASES / "no_such_table.mem")


def test_twin_mismatches():
    good = {"a": {"twin": {"compared": 100, "mismatches": 3, "error": None}},
            "b": {"twin": {"compared": 50, "mismatches": 0, "error": None}}}
    assert logic.twin_mismatches(good) == 3
    broken = {**good, "c": {"twin": {"compared": 0, "mismatches": 0, "error": "Controller.step: KeyError('x')"}}}
    assert math.isnan(logic.twin_mismatches(broken))
    assert math.isnan(logic.twin_mismatches({"a": {}}))


def test_torn_word():
    # from N = 16, /4 to 15, /2 with cfg_n[4:3] and cfg_sel[0] late: 23, /1
    assert harness.torn_word((16, 2), (15, 1), (0b11000, 0b01)) == (23, 0)
    assert harness.torn_word((16, 2), (15, 1), (0b00111, 0b10)) == (8, 3)
    assert harness.torn_word((15, 1), (16, 2), (0b11000, 0b01)) == (8, 3)
    assert harness.torn_word((15, 1), (16, 2), (0b11111, 0b11)) == (15, 1)
    assert harness.torn_word((15, 1), (16, 2), (0, 0)) == (16, 2)


def test_torn_word_refuses_bad_words():
    with pytest.raises(ValueError):
        harness.torn_word((16, 2), (15, 1), (0b11000,))
    with pytest.raises(ValueError):
        harness.torn_word((16, 2), (15, 4), (0b11000, 0b01))
    with pytest.raises(ValueError):
        harness.torn_word((16, 2), (15, 1), (0b100000, 0b01))
