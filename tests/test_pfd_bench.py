"""Tests of the detector bench's measurements (benches/pfd.py): known answers, garbled inputs that must
raise (the bench's own selftest, run here). Its worst-case picker is tested in tests/test_measure.py."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pfd  # noqa: E402


def test_pfd_measurements():
    pfd.selftest()


def test_grid_windows_cover_the_judged_edges_only():
    t1, t2 = pfd.cycle_t(1), pfd.cycle_t(2)
    taus = [0.0, 5e-12, -20e-12]
    got = pfd.grid_windows(taus, judged=[1, 2], fall=False, after=100e-12)
    # from 30 ps before the earlier of refp and fb to 100 ps past the later, fb late and early
    assert got == [pytest.approx((t1 - 30e-12, t1 + 105e-12, pfd.GRID), abs=1e-18),
                   pytest.approx((t2 - 50e-12, t2 + 100e-12, pfd.GRID), abs=1e-18)]
    # the cycles not read get the coarser spacing where one is given
    got = pfd.grid_windows(taus, judged=[2], fall=False, after=100e-12, spacing=1e-12, warm=2e-12)
    assert [w[2] for w in got] == [2e-12, 2e-12, 1e-12]
    # by default every cycle, both of refp's edges, GRID_AFTER past them
    every = pfd.grid_windows(taus)
    assert len(every) == 6
    assert every[1] == pytest.approx((pfd.T_FIRST + pfd.T_REF / 2 - pfd.GRID_BEFORE,
                                      pfd.T_FIRST + pfd.T_REF / 2 + pfd.GRID_AFTER, pfd.GRID), abs=1e-18)
    assert pfd.grid_windows(taus, judged=[]) == []
    # the deck's grid source puts its corners in those windows and nowhere else
    text = pfd.grid_lines(taus, judged=[2], fall=False, after=100e-12, spacing=2e-12)
    pts = [float(x) for x in text.split("pwl(")[1].split(")")[0].split()[0::2]]
    assert min(pts[1:]) == pytest.approx(t2 - 50e-12, abs=1e-18)
    assert max(pts) == pytest.approx(t2 + 100e-12, abs=1e-18)
    assert len(pts) == 1 + 76 and pts[2] - pts[1] == pytest.approx(2e-12, abs=1e-18)
