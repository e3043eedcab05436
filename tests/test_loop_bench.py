"""Tests of the loop bench's own measurements (benches/loop.py): band pick and half-period deviation."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402


def bands(f0=4.6e9, step=0.03):
    """Band code -> frequency: 3 % slower for each code."""
    return lambda code: f0 / (1 + step) ** code


@pytest.mark.parametrize("target", [4.0e9, 2.5e9, 3.3e9])
def test_pick_band_is_the_slowest_band_still_fast(target):
    f = bands()
    code, seen = loop.pick_band(f, target)
    assert f(code) > target
    assert code == 31 or f(code + 1) <= target
    assert len(seen) <= 6


def test_pick_band_at_the_ends():
    assert loop.pick_band(bands(), 10e9)[0] == 0          # even band 0 is slow: 0, flagged by the logic
    assert loop.pick_band(bands(), 1e9)[0] == 31          # band 31 still fast: 31


def square_edges(period, n, t0=0.0, high=None):
    high = period / 2 if high is None else high
    rise = t0 + period * np.arange(n)
    return rise, rise + high


def injected_wave(n_ref=30, n=16, period=250e-12, extra=3e-12, bump=0.0, bump_at=None):
    """x1 edges of a ring of `period` whose injected high phase (the last of each reference cycle) is
    `extra` longer; one other high phase (index bump_at) is `bump` longer."""
    rise, fall, ref = [], [], []
    t = 0.0
    for k in range(n_ref):
        for j in range(n):
            h = period / 2 + (extra if j == n - 1 else 0.0)
            if bump_at == (k, j):
                h += bump
            rise.append(t)
            fall.append(t + h)
            if j == n - 1:
                ref.append(t + h - 10e-12)   # the reference edge just ahead of the injected fall
            t += h + period / 2
    return np.array(rise), np.array(fall), np.array(ref)


def test_halfperiod_deviation_ignores_the_injected_phase():
    rise, fall, ref = injected_wave(extra=5e-12)
    assert loop.halfperiod_deviation(rise, fall, ref, 20) == pytest.approx(0.0, abs=1e-15)


def test_halfperiod_deviation_sees_one_long_half_period():
    rise, fall, ref = injected_wave(extra=5e-12, bump=1.5e-12, bump_at=(25, 3))
    got = loop.halfperiod_deviation(rise, fall, ref, 20)
    # one high phase 1.5 ps long among the others: its distance from their mean is just under 1.5 ps
    assert got == pytest.approx(1.5e-12 * (1 - 1 / 300), rel=0.02)


def test_halfperiod_deviation_outside_the_window_is_not_seen():
    rise, fall, ref = injected_wave(extra=5e-12, bump=1.5e-12, bump_at=(2, 3))
    assert loop.halfperiod_deviation(rise, fall, ref, 20) == pytest.approx(0.0, abs=1e-15)


def test_halfperiod_deviation_needs_edges():
    rise, fall, ref = injected_wave()
    with pytest.raises(measure.MeasureError):
        loop.halfperiod_deviation(rise[:3], fall[:3], ref, 20)
