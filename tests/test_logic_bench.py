"""The logic bench's reading of its tools' output (benches/logic.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402


def test_one_value_reads_the_count():
    assert logic.one_value("x\nfailures = 3\ncases = 12\n", "failures") == 3
    assert logic.one_value("x\nfailures = 3\ncases = 12\n", "cases") == 12


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = 2.5\n", "failures = -1\n", "failures = nan\n",
                                  "failures = 1\nfailures = 0\n", "failure = 0\n"])
def test_one_value_refuses_missing_garbled_or_twice(text):
    with pytest.raises(logic.LogicError):
        logic.one_value(text, "failures")


def test_case_lines_keep_verdict_and_name_in_order():
    text = ("PASS cold_n16_tt.case: 1 runs, 0 failing\nFAIL r5_trim_settle.case: 31 runs, 2 failing\n"
            "    N=16 phase=0: expect_e_max_ps (e 0.9 ps);\nfailures = 1\n")
    assert logic.case_lines(text) == [("PASS", "cold_n16_tt.case"), ("FAIL", "r5_trim_settle.case")]


def test_lint_warnings_counts_each_warning_once():
    text = "%Warning-UNUSED: a.sv:3: x\n   : ... note\n%Warning-WIDTH: b.sv:9: y\n%Error: none\n"
    assert logic.lint_warnings(text) == 2
    assert logic.lint_warnings("") == 0
