"""Tests of the ring bench's worst-picking measurements (benches/ring.py): known answers, unequal values
in both orders, garbled inputs that must raise. Its df/dvdd figure's picker, measure.worst_abs, is tested in
tests/test_measure.py."""
import math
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


# ---------------------------------------------------------------- the preset's agreement with the bands

def test_preset_margins_known_answer():
    # band 0 at 4.4 GHz against a 4.0 GHz top: 10 % fast; band 31 at 2.25 GHz against 2.5 GHz: 10 % slow
    fast, slow = ring.preset_margins_pct(4.4e9, 2.25e9, 4.0e9, 2.5e9)
    assert fast == pytest.approx(10.0) and slow == pytest.approx(10.0)
    # unequal margins keep their places (a swap of the two results would show here)
    fast, slow = ring.preset_margins_pct(4.2e9, 2.0e9, 4.0e9, 2.5e9)
    assert fast == pytest.approx(5.0) and slow == pytest.approx(20.0)


def test_preset_margins_read_negative_where_an_end_band_misses():
    # the design review's case: band 0 at 3.80 GHz at ss; band 31 at 2.68 GHz at ff
    fast, slow = ring.preset_margins_pct(3.8e9, 2.68e9, 4.0e9, 2.5e9)
    assert fast == pytest.approx(-5.0) and slow == pytest.approx(-7.2)


@pytest.mark.parametrize("call", [
    lambda: ring.preset_margins_pct(2.25e9, 4.4e9, 4.0e9, 2.5e9),    # band 31 given as the faster: swapped
    lambda: ring.preset_margins_pct(4.4e9, 2.25e9, 2.5e9, 4.0e9),    # range ends swapped
    lambda: ring.preset_margins_pct(4.4e9, float("nan"), 4.0e9, 2.5e9),
    lambda: ring.preset_margins_pct(4.4e9, None, 4.0e9, 2.5e9),
    lambda: ring.preset_margins_pct(4.4e9, -2.25e9, 4.0e9, 2.5e9),
])
def test_preset_margins_refuse_garbled_input(call):
    with pytest.raises((ValueError, TypeError)):
        call()


LIMITS_TEXT = """
[[spec]]
name = "range_low"
figure = "ring.fmin_ghz"
max = 2.5
[[spec]]
name = "range_high"
figure = "ring.fmax_ghz"
min = 4.0
"""


def test_range_ends_come_from_the_limits():
    assert ring.range_ends(LIMITS_TEXT) == (2.5e9, 4.0e9)
    assert ring.range_ends(LIMITS_TEXT.replace("4.0", "3.6")) == (2.5e9, 3.6e9)
    assert ring.range_ends((ROOT / "signoff" / "mdll.limits.toml").read_text()) == (2.5e9, 4.0e9)


@pytest.mark.parametrize("text", [
    "",                                                         # no rows
    LIMITS_TEXT.replace("max = 2.5", "min = 2.5"),              # the bottom's bound missing
    LIMITS_TEXT + '[[spec]]\nname = "x"\nfigure = "ring.fmax_ghz"\nmin = 5.0\n',  # doubled
    LIMITS_TEXT.replace("max = 2.5", "max = -2.5"),             # not a frequency
])
def test_range_ends_refuse_missing_or_doubled_rows(text):
    with pytest.raises(ValueError):
        ring.range_ends(text)


def test_model_interpolates_between_its_vregs_and_refuses_outside():
    # tt (K = 1): halfway from 0.41 to 0.50 V, F0 is the geometric mean and A the mean of the two points
    expect = math.sqrt(ring.F0[0.41] * ring.F0[0.50]) / (1 + (ring.A[0.41] + ring.A[0.50]) / 2 * 31)
    assert ring.model_f("tt", 31, 0.455) == pytest.approx(expect, rel=1e-12)
    assert ring.model_f("tt", 0, 0.40) < ring.model_f("tt", 0, 0.405) < ring.model_f("tt", 0, 0.41)
    for vreg in (0.29, 0.55):
        with pytest.raises(ValueError):
            ring.model_f("tt", 0, vreg)


def test_bias_deck_drives_top_low_and_high(tmp_path):
    class FakeBench:
        params = {"vdd": 0.7}

        def deck(self, name, body, title=None):
            path = tmp_path / f"{name}.sp"
            path.write_text(body)
            return path
    path, want = ring.bias_deck(FakeBench())
    text = path.read_text()
    assert want == ["vpre", "vtop"]
    # port order of the bias block: vdd vss top bot ibcp ibldo vpre; top low for vpre, at vdd for vtop;
    # bot low in both
    assert "Xbias_p vdd 0 0 0 cp_p ib_p vp_p bias" in text
    assert "Xbias_t vdd 0 vdd 0 cp_t ib_t vp_t bias" in text
    assert "let vpre = v(vp_p)" in text and "let vtop = v(vp_t)" in text


def test_preset_spare_takes_the_lesser_margin_in_either_place():
    assert ring.preset_spare_pct(22.0, 14.5, 4.2) == pytest.approx(10.3)
    assert ring.preset_spare_pct(14.5, 22.0, 4.2) == pytest.approx(10.3)
    assert ring.preset_spare_pct(-5.0, 14.5, 3.8) == pytest.approx(-8.8)   # the design review's ss case
    assert ring.preset_spare_pct(14.5, 4.0, 4.7) == pytest.approx(-0.7)    # a margin short of a step


@pytest.mark.parametrize("args", [(10.0, float("nan"), 4.0), (10.0, 12.0, 0.0), (10.0, None, 4.0),
                                  (10.0, 12.0, -4.0)])
def test_preset_spare_refuses_garbled_input(args):
    with pytest.raises(ValueError):
        ring.preset_spare_pct(*args)
