"""Tests of the skew bench's measurements (benches/skew.py): known answers, garbled inputs that must raise
(the bench's own selftest, run here). Its worst-case pickers are tested in tests/test_measure.py."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import skew  # noqa: E402


def test_skew_measurements():
    skew.selftest()
