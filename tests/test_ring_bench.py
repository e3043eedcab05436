"""Tests of the ring bench's worst-picking measurements (benches/ring.py): known answers, unequal values
in both orders, garbled inputs that must raise. Its df/dvdd figure's picker, measure.worst_abs, is tested in
tests/test_measure.py."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402


def test_lowest_and_highest_in_both_orders():
    assert ring.lowest([3.0e9, 2.0e9]) == ring.lowest([2.0e9, 3.0e9]) == 2.0e9
    assert ring.highest([3.0e9, 2.0e9]) == ring.highest([2.0e9, 3.0e9]) == 3.0e9


def test_overlap_known_answer():
    # band 0: 4.0-5.0 GHz, band 1: 3.6-4.4 GHz: band 1's top is 10 % above band 0's bottom
    assert ring.least_overlap_pct([4.0e9, 3.6e9], [5.0e9, 4.4e9]) == pytest.approx(10.0)
    # a gap reads negative, not as a positive overlap
    assert ring.least_overlap_pct([4.0e9, 3.0e9], [5.0e9, 3.8e9]) == pytest.approx(-5.0)


def test_overlap_takes_the_least_pair_in_either_place():
    lo, hi = [4.0e9, 3.6e9, 3.2e9], [5.0e9, 4.4e9, 3.7e9]   # pairs: 10 %, 2.78 %
    assert ring.least_overlap_pct(lo, hi) == pytest.approx((3.7 - 3.6) / 3.6 * 100)
    lo, hi = [4.0e9, 3.95e9, 3.5e9], [5.0e9, 4.1e9, 4.3e9]  # pairs: 2.5 %, 8.86 %
    assert ring.least_overlap_pct(lo, hi) == pytest.approx(2.5)


def test_fine_range_and_step():
    assert ring.least_fine_pct([2.0e9, 3.0e9], [2.5e9, 3.3e9]) == pytest.approx(10.0)
    assert ring.least_fine_pct([3.0e9, 2.0e9], [3.3e9, 2.5e9]) == pytest.approx(10.0)
    assert ring.largest_step_pct([4.0e9, 3.8e9, 3.7e9]) == pytest.approx((4.0 / 3.8 - 1) * 100)
    assert ring.largest_step_pct([4.0e9, 3.9e9, 3.7e9]) == pytest.approx((3.9 / 3.7 - 1) * 100)


@pytest.mark.parametrize("call", [
    lambda: ring.lowest([]),
    lambda: ring.highest([float("nan")]),
    lambda: ring.least_overlap_pct([4e9], [5e9]),
    lambda: ring.least_fine_pct([4e9, 3e9], [5e9]),
    lambda: ring.largest_step_pct([4e9]),
])
def test_garbled_inputs_raise(call):
    with pytest.raises((ValueError, TypeError)):
        call()
