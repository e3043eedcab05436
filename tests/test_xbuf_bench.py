"""Tests of the level-shifter and output-buffer bench's measurements (benches/xbuf.py): known answers,
worst-picking in both orders, garbled inputs that must raise (the bench's own selftest, run here)."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import xbuf  # noqa: E402


def test_xbuf_measurements():
    xbuf.selftest()
