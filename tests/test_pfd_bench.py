"""Tests of the detector bench's measurements (benches/pfd.py): known answers, garbled inputs that must
raise (the bench's own selftest, run here). Its worst-case picker is tested in tests/test_measure.py."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pfd  # noqa: E402


def test_pfd_measurements():
    pfd.selftest()
