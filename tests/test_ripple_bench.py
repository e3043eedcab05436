"""Tests of the ripple bench's own measurements (benches/ripple.py): the grid fit, the peak-to-peak, the split
into the pattern locked to the reference and the rest, the window of output edges, the worst of two N,
and the decks' supply nets."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import ripple  # noqa: E402
from spicerun import SimError  # noqa: E402

T_REF = 4e-9
PS = 1e12          # every time compared in ps: pytest.approx's default abs (1e-12) would swallow seconds


def edges(n=16, cycles=20, amp=3e-12, f_rip=100e6, phase=0.3, offset=0.0, pattern=None, t0=25e-9,
          f_ref=1 / T_REF):
    """Output edges at N f_ref plus a sinusoidal deviation amp*sin(2 pi f_rip t + phase), a relative
    frequency offset, and a pattern (n values, s) repeated every reference cycle."""
    period = 1 / (n * f_ref) * (1 + offset)
    k = np.arange(n * cycles)
    t = t0 + k * period
    d = amp * np.sin(2 * math.pi * f_rip * t + phase)
    if pattern is not None:
        d = d + np.tile(pattern, cycles)
    return t + d


@pytest.mark.parametrize("n", [16, 10])
@pytest.mark.parametrize("amp", [1e-12, 3e-12, 6e-12])
def test_sinusoidal_deviation_gives_twice_its_amplitude(n, amp):
    # the fitted line takes a small ramp out of 8 ripple periods and leaves the rest: up to 10 % more
    ratio = ripple.dj_pp(edges(n=n, amp=amp)) / (2 * amp)
    assert 0.99 <= ratio <= 1.12                        # not amp, not 4 amp


def test_the_grid_takes_out_a_frequency_offset_and_a_start_time():
    base = edges(amp=2e-12)
    plain = ripple.dj_pp(base)
    # the same train 0.1 % slow and 6 ns late (its deviations 0.1 % larger with it)
    dev, period, t0 = ripple.grid_deviation(base[0] + 6e-9 + (base - base[0]) * (1 + 1e-3))
    assert ripple.peak_to_peak(dev) * PS == pytest.approx(plain * PS * (1 + 1e-3), rel=1e-6, abs=0)
    assert period * PS == pytest.approx(T_REF / 16 * (1 + 1e-3) * PS, rel=1e-5, abs=0)
    assert t0 * PS == pytest.approx((base[0] + 6e-9) * PS, abs=0.5)


def test_no_ripple_gives_no_deviation():
    assert ripple.dj_pp(edges(amp=0.0)) * PS == pytest.approx(0.0, abs=1e-4)


def sawtooth(n, size):
    """The output's pattern in lock: each period short by size/n, the injected one making it up."""
    return -size * (np.arange(n) / n - 0.5)


@pytest.mark.parametrize("n", [16, 10])
def test_sync_split_separates_the_ripple_from_the_reference_pattern(n):
    pattern = sawtooth(n, 4e-12)
    dev = ripple.grid_deviation(edges(n=n, amp=1.5e-12, pattern=pattern))[0]
    sync, rest = ripple.sync_split(dev, n, 5)
    assert sync * PS == pytest.approx(np.ptp(pattern) * PS, rel=0.05, abs=0)
    assert 3.0 <= rest * PS <= 3.0 * 1.12               # the ripple's 2 x 1.5 ps, not the 4 ps pattern
    # and the other way round: a large ripple, a small pattern
    dev = ripple.grid_deviation(edges(n=n, amp=4e-12, pattern=sawtooth(n, 1e-12)))[0]
    sync, rest = ripple.sync_split(dev, n, 5)
    assert sync * PS == pytest.approx((n - 1) / n, rel=0.1, abs=0)
    assert 8.0 <= rest * PS <= 8.0 * 1.12


def test_sync_split_without_ripple_leaves_nothing_but_the_pattern():
    pattern = sawtooth(16, 3e-12)
    dev = ripple.grid_deviation(edges(amp=0.0, pattern=pattern, cycles=5))[0]
    sync, rest = ripple.sync_split(dev, 16, 1)
    # the grid's line, fitted alone over 5 cycles, tilts the sawtooth by about 1/5**2 of itself
    assert sync * PS == pytest.approx(np.ptp(pattern) * PS, rel=0.05, abs=0)
    assert rest * PS == pytest.approx(0.0, abs=1e-4)


def test_sync_split_takes_out_a_drifting_pattern():
    n, cycles = 10, 20
    size = np.linspace(4e-12, 2e-12, cycles)               # the static error settling over the window
    t = edges(n=n, cycles=cycles, amp=0.0)
    drift = np.concatenate([sawtooth(n, a) for a in size])
    dev = ripple.grid_deviation(t + drift)[0]
    assert ripple.peak_to_peak(dev) * PS > 3.0
    sync, rest = ripple.sync_split(dev, n, 5)
    assert sync * PS == pytest.approx(3.0 * (n - 1) / n, rel=0.05, abs=0)
    assert rest * PS == pytest.approx(0.0, abs=1e-3)
    # with the ripple on top, the rest is the ripple's: 2 x 1.5 ps, read 8 % high
    dev = ripple.grid_deviation(edges(n=n, cycles=cycles, amp=1.5e-12) + drift)[0]
    assert 3.0 <= ripple.sync_split(dev, n, 5)[1] * PS <= 3.0 * 1.12


def test_pattern_cycles():
    assert ripple.pattern_cycles(250e6, 100e6) == 5
    assert ripple.pattern_cycles(250e6, 250e6) == 1
    assert ripple.pattern_cycles(250e6, 125e6) == 2
    assert ripple.pattern_cycles(250e6, 75e6) == 10


@pytest.mark.parametrize("values,key", [({16: 5e-12, 10: 3e-12}, 16), ({16: 3e-12, 10: 5e-12}, 10)])
def test_worst_of_the_two_n_in_either_order(values, key):
    assert ripple.worst(values) == (key, 5e-12)
    assert ripple.worst(dict(reversed(list(values.items())))) == (key, 5e-12)


def reference(cycles=30, t0=5e-9):
    return t0 + T_REF * np.arange(cycles + 1)


def test_window_takes_n_edges_a_cycle_from_the_settled_edge():
    ref = reference()
    rise = ref[0] + 30e-12 + T_REF / 16 * np.arange(16 * 30)
    win = ripple.window_edges(rise, ref, 16, 5, 20)
    assert win.size == 320
    assert win[0] * PS == pytest.approx((ref[5] + 30e-12) * PS, abs=1e-3)
    assert win[-1] * PS == pytest.approx((ref[25] + 30e-12 - T_REF / 16) * PS, abs=1e-3)


def test_window_refuses_a_wrong_count_or_a_garbled_train():
    ref = reference()
    good = ref[0] + 30e-12 + T_REF / 16 * np.arange(16 * 30)
    slow = ref[0] + 30e-12 + T_REF / 15 * np.arange(15 * 30)      # 15 periods a cycle
    gap = np.delete(good, 200)                                     # one edge missing
    extra = np.sort(np.append(good, good[150] + 20e-12))           # one edge too many
    ripple.window_edges(good, ref, 16, 5, 20)
    for bad in (
        lambda: ripple.window_edges(slow, ref, 16, 5, 20),
        lambda: ripple.window_edges(gap, ref, 16, 5, 20),
        lambda: ripple.window_edges(extra, ref, 16, 5, 20),
        lambda: ripple.window_edges(good[:300], ref, 16, 5, 20),   # too few after the settled edge
        lambda: ripple.window_edges(good, ref, 16, 40, 20),        # no such reference edge
        lambda: ripple.window_edges(good[::-1], ref, 16, 5, 20),   # not increasing
        lambda: ripple.window_edges(good, ref, 0, 5, 20),
        lambda: ripple.window_edges(None, ref, 16, 5, 20),
    ):
        with pytest.raises(measure.MeasureError):
            bad()


def test_too_few_or_garbled_edges_raise():
    e = edges()
    for bad in (
        lambda: ripple.dj_pp(e[:3]),
        lambda: ripple.dj_pp([]),
        lambda: ripple.dj_pp(None),
        lambda: ripple.dj_pp(np.where(np.arange(e.size) == 7, np.nan, e)),
        lambda: ripple.dj_pp(e[::-1]),
        lambda: ripple.dj_pp(np.delete(e, 100)),                   # a missing edge: one interval doubled
        lambda: ripple.dj_pp([[1e-9, 2e-9], [3e-9, 4e-9]]),
        lambda: ripple.sync_split(np.zeros(319), 16, 5),           # not whole cycles
        lambda: ripple.sync_split(np.zeros(16 * 12), 16, 5),       # not whole ripple patterns
        lambda: ripple.sync_split(np.zeros(32), 16, 1),            # two cycles only
        lambda: ripple.sync_split(np.zeros(320), 0, 5),
        lambda: ripple.pattern_cycles(250e6, 0),
    ):
        with pytest.raises(measure.MeasureError):
            bad()


PRESET = {"band": 5, "trim": 20, "ltrim": 20, "vref": 0.4067, "vlock": 0.4069, "ldo": {"gr": 0.2161}}


def supplies(body):
    """{instance: its first port} for the regulator's blocks, and the supply sources' lines."""
    lines = body.splitlines()
    ports = {ln.split()[0]: ln.split()[1] for ln in lines if ln.split()[:1] in (["xldo"], ["xbias"], ["xcp"])}
    sources = {ln.split()[0]: ln for ln in lines if ln.startswith(("Vvdd", "Rvdd"))}
    return ports, sources


def test_decks_put_the_ripple_where_they_say():
    ports, src = supplies(ripple.ripple_body(16, PRESET, 25, (), 2, "all")[0])
    assert ports == {"xldo": "vdd", "xbias": "vdd", "xcp": "vdd"}
    assert "SIN({vdd} 0.01 100000000.0" in src["Vvdd"] and "Vvddreg" not in src

    ports, src = supplies(ripple.ripple_body(16, PRESET, 25, (), 2, "reg")[0])
    assert ports == {"xldo": "vddreg", "xbias": "vddreg", "xcp": "vdd"}
    assert "SIN(" in src["Vvddreg"] and "SIN(" not in src["Vvdd"]
    assert src["Rvddreg"].split()[1:] == ["vddreg_s", "vddreg", src["Rvdd"].split()[3]]

    ports, src = supplies(ripple.ripple_body(16, PRESET, 25, (), 2, "vdd")[0])
    assert ports == {"xldo": "vddreg", "xbias": "vddreg", "xcp": "vdd"}
    assert "SIN(" not in src["Vvddreg"] and "SIN({vdd} 0.01 100000000.0" in src["Vvdd"]

    ports, src = supplies(ripple.ripple_body(16, PRESET, 25, (), 2, "none")[0])
    assert "SIN(" not in src["Vvdd"] and "Vvddreg" not in src
    with pytest.raises(ValueError):
        ripple.ripple_body(16, PRESET, 25, (), 2, "ldo")


def test_decks_start_in_lock():
    body, stop = ripple.ripple_body(10, PRESET, 25, ripple.loopdeck.BLOCKS, 2, "all")
    ic = [ln for ln in body.splitlines() if ln.startswith(".ic ")]
    assert len(ic) == 1
    for part in ("v(vreg)=0.4069000", "v(vcp)=0.4067", "v(vctrl)=0.4067", "v(xldo.gr)=0.2161000"):
        assert part in ic[0]
    assert "phase error 0.0 ps" in body
    ref_first = ripple.presets.REF_FIRST
    assert stop * PS == pytest.approx((ref_first + 25.75 * T_REF) * PS, abs=1e-3)
    # the pump from the logic's sequence: the falling edge of ref two cycles after inj_en
    cp_on = ref_first - T_REF / 2 + 2 * T_REF
    assert f"Vcp_en cp_en_s vss PWL(0 0 {cp_on:.6e} 0" in body
    # a smaller largest step rewrites the transient's line and nothing else
    small = ripple.ripple_body(10, PRESET, 25, ripple.loopdeck.BLOCKS, 2, "all", tmax=4.1e-12)[0]
    tran = [ln for ln in small.splitlines() if ln.startswith(".tran ")][0].split()
    assert tran[1] == tran[4] == "4.100e-12" and float(tran[2]) == pytest.approx(stop)
    assert [ln for ln in small.splitlines() if not ln.startswith(".tran ")] == \
        [ln for ln in body.splitlines() if not ln.startswith(".tran ")]


def test_split_refuses_a_deck_it_does_not_know():
    body = ripple.ripple_body(16, PRESET, 25, (), 2, "none")[0]
    with pytest.raises(SimError):
        ripple.split_supply(body.replace("xldo vdd ", "xldo vdd_x "), "reg")
    with pytest.raises(SimError):
        ripple.split_supply(body.replace("Rvdd vdd_s vdd", "Rsup vdd_s vdd"), "reg")
    with pytest.raises(SimError):
        ripple.split_supply(body, "vdd")      # the vdd part needs the ripple on vdd
