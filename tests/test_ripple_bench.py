"""Tests of the ripple bench's own measurements (benches/ripple.py): the grid fit, the peak-to-peak, the split
into the pattern locked to the reference and the rest, the window of output edges, the worst of two N,
and the decks' supply nets."""
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import ripple  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SimError  # noqa: E402

T_REF = 4e-9
PS = 1e12          # every time compared in ps: pytest.approx's default abs (1e-12) would swallow seconds


def edges(n=16, cycles=ripple.MEASURED, amp=3e-12, f_rip=100e6, phase=0.3, offset=0.0, pattern=None, t0=25e-9,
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
    # the fitted line takes a small ramp out of 4 ripple periods and leaves the rest: up to 15 % more
    ratio = ripple.dj_pp(edges(n=n, amp=amp)) / (2 * amp)
    assert 0.99 <= ratio <= 1.15                        # not amp, not 4 amp


def test_the_bench_measures_two_whole_patterns_after_five_cycles():
    assert (ripple.SETTLE, ripple.MEASURED) == (5, 10)
    assert ripple.MEASURED % ripple.pattern_cycles() == 0


@pytest.mark.parametrize("n", [16, 10])
def test_the_docstring_bounds_hold_at_every_ripple_phase(n):
    # over the bench's 10 cycles a sinusoid of amplitude A reads 2.0-2.3 A in dj_pp, 2.16-2.29 A in
    # dj_async and at most 0.045 A in dj_sync, whatever its phase at the window's start
    amp = 1e-12
    for phase in np.linspace(0, 2 * math.pi, 24, endpoint=False):
        dev = ripple.grid_deviation(edges(n=n, amp=amp, phase=phase))[0]
        sync, rest = ripple.sync_split(dev, n, 5)
        assert 1.99 <= ripple.peak_to_peak(dev) / amp <= 2.30
        assert 2.15 <= rest / amp <= 2.30
        assert sync / amp <= 0.046


def test_the_grid_takes_out_a_frequency_offset_and_a_start_time():
    base = edges(amp=2e-12)
    plain = ripple.dj_pp(base)
    # the same train 0.1 % slow and 6 ns late (its deviations 0.1 % larger with it)
    base_period = ripple.grid_deviation(base)[1]
    # the ripple's own ramp over 4 of its periods moves the fitted period by a few fs
    assert base_period * PS == pytest.approx(T_REF / 16 * PS, abs=0.01)
    dev, period, t0 = ripple.grid_deviation(base[0] + 6e-9 + (base - base[0]) * (1 + 1e-3))
    assert ripple.peak_to_peak(dev) * PS == pytest.approx(plain * PS * (1 + 1e-3), rel=1e-6, abs=0)
    assert period * PS == pytest.approx(base_period * (1 + 1e-3) * PS, rel=1e-9, abs=0)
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
    assert 3.0 <= rest * PS <= 3.0 * 1.15               # the ripple's 2 x 1.5 ps, not the 4 ps pattern
    # and the other way round: a large ripple, a small pattern
    dev = ripple.grid_deviation(edges(n=n, amp=4e-12, pattern=sawtooth(n, 1e-12)))[0]
    sync, rest = ripple.sync_split(dev, n, 5)
    # over two patterns up to 0.045 of the ripple's amplitude stands in the fitted pattern
    assert sync * PS == pytest.approx((n - 1) / n, abs=0.046 * 4)
    assert 8.0 <= rest * PS <= 8.0 * 1.15


def test_sync_split_without_ripple_leaves_nothing_but_the_pattern():
    pattern = sawtooth(16, 3e-12)
    dev = ripple.grid_deviation(edges(amp=0.0, pattern=pattern, cycles=5))[0]
    sync, rest = ripple.sync_split(dev, 16, 1)
    # the grid's line, fitted alone over 5 cycles, tilts the sawtooth by about 1/5**2 of itself
    assert sync * PS == pytest.approx(np.ptp(pattern) * PS, rel=0.05, abs=0)
    assert rest * PS == pytest.approx(0.0, abs=1e-4)


def test_sync_split_takes_out_a_drifting_pattern():
    n, cycles = 10, ripple.MEASURED
    size = np.linspace(4e-12, 2e-12, cycles)               # the static error settling over the window
    t = edges(n=n, cycles=cycles, amp=0.0)
    drift = np.concatenate([sawtooth(n, a) for a in size])
    dev = ripple.grid_deviation(t + drift)[0]
    assert ripple.peak_to_peak(dev) * PS > 3.0
    sync, rest = ripple.sync_split(dev, n, 5)
    assert sync * PS == pytest.approx(3.0 * (n - 1) / n, rel=0.05, abs=0)
    assert rest * PS == pytest.approx(0.0, abs=1e-3)
    # with the ripple on top, the rest is the ripple's: 2 x 1.5 ps, read up to 15 % high
    dev = ripple.grid_deviation(edges(n=n, cycles=cycles, amp=1.5e-12) + drift)[0]
    assert 3.0 <= ripple.sync_split(dev, n, 5)[1] * PS <= 3.0 * 1.15


def test_workers_from_the_environment():
    assert ripple.workers({}) == 2
    assert ripple.workers({"RIPPLE_WORKERS": "1"}) == 1
    assert ripple.workers({"RIPPLE_WORKERS": "3"}) == 3
    for bad in ("0", "-1", "two", "", "1.5"):
        with pytest.raises(SimError):
            ripple.workers({"RIPPLE_WORKERS": bad})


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
    win = ripple.window_edges(rise, ref, 16, 5, 10)
    assert win.size == 160
    assert win[0] * PS == pytest.approx((ref[5] + 30e-12) * PS, abs=1e-3)
    assert win[-1] * PS == pytest.approx((ref[15] + 30e-12 - T_REF / 16) * PS, abs=1e-3)
    # N = 10: 100 edges from the edge at or after reference edge 5
    rise10 = ref[0] + 30e-12 + T_REF / 10 * np.arange(10 * 30)
    win = ripple.window_edges(rise10, ref, 10, 5, 10)
    assert win.size == 100
    assert win[-1] * PS == pytest.approx((ref[15] + 30e-12 - T_REF / 10) * PS, abs=1e-3)


def test_window_refuses_a_wrong_count_or_a_garbled_train():
    ref = reference()
    good = ref[0] + 30e-12 + T_REF / 16 * np.arange(16 * 30)
    slow = ref[0] + 30e-12 + T_REF / 15 * np.arange(15 * 30)      # 15 periods a cycle
    gap = np.delete(good, 200)                                     # one edge missing
    extra = np.sort(np.append(good, good[150] + 20e-12))           # one edge too many
    ripple.window_edges(good, ref, 16, 5, 10)
    for bad in (
        lambda: ripple.window_edges(slow, ref, 16, 5, 10),
        lambda: ripple.window_edges(gap, ref, 16, 5, 10),
        lambda: ripple.window_edges(extra, ref, 16, 5, 10),
        lambda: ripple.window_edges(good[:200], ref, 16, 5, 10),   # too few after the settled edge
        lambda: ripple.window_edges(good, ref, 16, 40, 10),        # no such reference edge
        lambda: ripple.window_edges(good[::-1], ref, 16, 5, 10),   # not increasing
        lambda: ripple.window_edges(good, ref, 0, 5, 10),
        lambda: ripple.window_edges(good, ref, 16, 5, 0),          # no cycle to measure
        lambda: ripple.window_edges(None, ref, 16, 5, 10),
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
        lambda: ripple.sync_split(np.zeros(159), 16, 5),           # not whole cycles
        lambda: ripple.sync_split(np.zeros(16 * 12), 16, 5),       # not whole ripple patterns
        lambda: ripple.sync_split(np.zeros(16 * 7), 16, 5),        # one pattern and a part
        lambda: ripple.sync_split(np.zeros(32), 16, 1),            # two cycles only
        lambda: ripple.sync_split(np.zeros(160), 0, 5),
        lambda: ripple.pattern_cycles(250e6, 0),
    ):
        with pytest.raises(measure.MeasureError):
            bad()


DECK = (ROOT / "benches" / "ripple.sp").read_text()
LDO = {k: 0.2 + 0.01 * i for i, k in enumerate(sorted(ripple.deck_ldo_nodes(DECK)))}
PRESET = {"band": 5, "trim": 20, "ltrim": 20, "vref": 0.4067, "vlock": 0.4069, "ldo": LDO}


def test_params_put_the_ripple_where_they_say():
    amps = {}
    for where in ripple.WHERE:
        params, _ = ripple.ripple_params(16, PRESET, 15, 2, where)
        amps[where] = (params["rip_vdd"], params["rip_reg"])
    assert amps == {"all": (0.01, 0.01), "reg": (0.0, 0.01), "vdd": (0.01, 0.0), "none": (0.0, 0.0)}
    assert ripple.ripple_params(16, PRESET, 15, 2, "all")[0]["frip"] == 100e6
    with pytest.raises(ValueError):
        ripple.ripple_params(16, PRESET, 15, 2, "ldo")


def test_params_start_in_lock():
    params, stop = ripple.ripple_params(10, PRESET, 15, 2, "all")
    ref_first = ripple.presets.REF_FIRST
    assert stop * PS == pytest.approx((ref_first + 15.75 * T_REF) * PS, abs=1e-3)
    # the pump from the logic's sequence: the falling edge of ref two cycles after inj_en
    assert params["cpon"] * PS == pytest.approx((ref_first - T_REF / 2 + 2 * T_REF) * PS, abs=1e-3)
    assert params["injon"] * PS == pytest.approx((ref_first - T_REF / 2) * PS, abs=1e-3)
    assert (params["n"], params["band"], params["trimcode"], params["ltrimcode"], params["cycles"]) == \
        (10, 5, 20, 20, 15)
    assert (params["vref"], params["vlock"], params["tmax"]) == (0.4067, 0.4069, 5e-12)
    assert {k[4:]: v for k, v in params.items() if k.startswith("ldo_")} == LDO
    assert ripple.ripple_params(10, PRESET, 15, 2, "all", tmax=4.1e-12)[0]["tmax"] == 4.1e-12
    # the deck's stop, from its own parameters, is the script's
    tran = [ln for ln in DECK.splitlines() if ln.startswith(".tran ")]
    assert tran == [".tran {tmax} {tfirst+cycles*tper+0.75*tper} 0 {tmax} uic"]
    assert params["tfirst"] + params["cycles"] * params["tper"] + 0.75 * params["tper"] == pytest.approx(stop)


def test_the_written_deck_sets_the_params_after_the_defaults(tmp_path):
    params, _ = ripple.ripple_params(16, PRESET, 15, 2, "reg")
    text = spicerun.plain_text(ripple.DECK, tmp_path / "h.spice", tmp_path / "c.spice", params)
    lines = text.splitlines()
    defaults = max(i for i, ln in enumerate(lines) if ln.startswith(".param n=16 band="))
    assert lines.index(".param rip_vdd=0") > defaults and lines.index(".param rip_reg=0.01") > defaults
    assert ".param vlock=0.4069" in lines and ".param band=5" in lines
    assert f'.include "{tmp_path / "h.spice"}"' in lines


def test_the_deck_refuses_presets_of_other_regulator_nodes():
    for ldo in ({k: v for k, v in list(LDO.items())[1:]}, dict(LDO, extra=0.3), {}, None):
        with pytest.raises(SimError):
            ripple.ripple_params(16, dict(PRESET, ldo=ldo), 15, 2, "all")
    with pytest.raises(SimError):
        ripple.ripple_params(16, PRESET, 0, 2, "all")


def lines_of(text, first):
    """Continuation lines joined, then the lines starting with first."""
    text = text.replace("\n+ ", " ")
    return [ln for ln in text.splitlines() if ln.startswith(first)]


def test_the_plain_deck_is_the_loop_bench_lock_deck():
    # the plain deck copies loopdeck's lock deck with every block as transistors: the same instances on
    # the same nets (the regulator and bias on vddreg), loads, start nodes, options and saved waveforms
    body, _ = ripple.presets.lock_run_body(16, PRESET, 15, ripple.loopdeck.BLOCKS, 2, phase_ps=0.0)
    plain = [ln.replace(" vddreg ", " vdd ", 1) for ln in lines_of(DECK, "x")]
    assert plain == lines_of(body, "x")
    assert lines_of(DECK, "C") == lines_of(body, "C")
    assert lines_of(DECK, ".options") == lines_of(body, ".options")
    assert lines_of(DECK, ".save") == lines_of(body, ".save")
    nodes = lambda ic: sorted(re.findall(r"v\(([\w.]+)\)=", ic[0]))
    assert nodes(lines_of(DECK, ".ic")) == nodes(lines_of(body, ".ic"))
    sources = lambda text: {ln.split()[0] for ln in lines_of(text, "V")}
    assert sources(DECK) == sources(body) | {"Vvddreg"}


@pytest.mark.parametrize("code", range(32))
def test_the_deck_writes_each_code_bit_by_bit(code):
    exprs = {ln.split()[0][1:]: ln.split()[3] for ln in lines_of(DECK, "V") if re.match(r"V(bb|t|lt|n)\d ", ln)}
    assert len(exprs) == 19
    env = {"vdd": 1.0, "floor": math.floor, "band": code, "trimcode": code, "ltrimcode": code,
           "n": code % 16 + 1}
    got = {net: eval(e.strip("{}"), env) for net, e in exprs.items()}
    want = {}
    for name in ("bb", "t", "lt"):
        want.update(ripple.loopdeck.bits(code, 5, name))
    want.update(ripple.loopdeck.bits(code % 16, 4, "n"))
    assert got == want
