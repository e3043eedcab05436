"""Tests of the ripple bench's own measurements (benches/ripple.py): the grid fit, the peak-to-peak, the split
into the pattern locked to the reference and the rest, the window of output edges, the worst of two N,
the decks' supply nets; the settled form's spur window, error and drift, its runs and its report."""
import math
import re
import subprocess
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


# ---- the settled form (--settled) and its report

F_OUT = 16 / T_REF


def square(cycles=45, n=16, error=None, offset=30e-12, t0=6e-9):
    """A 50 % square wave at n f_ref from reference edge t0 on, its rising edges moved by error(i) (s, i the
    edge's index), the falling ones on the grid; the reference's edges. Returns (rise, fall, ref)."""
    ref = t0 + T_REF * np.arange(cycles + 1)
    i = np.arange(n * (cycles + 1))
    grid = t0 + offset + i * T_REF / n
    rise = grid + (error(i) if error else 0.0)
    return rise, grid + T_REF / (2 * n), ref


def ripple_of(a, n=16):
    """Each rising edge moved by a cos(2 pi i / n): one period a reference cycle."""
    return lambda i: a * np.cos(2 * math.pi * i / n)


def sideband_dbc(a, f_out=F_OUT):
    # a rising edge moved by d takes d from its high interval: the sideband at f_out +- f_ref has the
    # amplitude a f_out / 2 against the carrier's 1 / pi
    return 20 * math.log10(math.pi * a * f_out / 2)


@pytest.mark.parametrize("a", [0.5e-12, 1e-12])
def test_the_spur_of_a_known_periodic_error(a):
    rise, fall, ref = square(error=ripple_of(a))
    got = ripple.settled_spur(rise, fall, ref, ripple.SPUR_CYCLES)
    assert got == pytest.approx(sideband_dbc(a), abs=0.3)
    twice = ripple.settled_spur(*square(error=ripple_of(2 * a)), ripple.SPUR_CYCLES)
    assert twice - got == pytest.approx(20 * math.log10(2), abs=0.1)


def test_the_spur_window_is_the_last_cycles_before_the_last_reference_edge():
    cycles, a = 45, 1e-12
    rise, fall, ref = square(cycles)
    # the error only before the window's 33 cycles (its first edge is the last of the 33rd last cycle)
    early = lambda i: np.where(i < 16 * (cycles - 33), a * np.cos(2 * math.pi * i / 16), 0.0)
    assert ripple.settled_spur(square(cycles, error=early)[0], fall, ref, 32) < -150
    # only in the window
    late = lambda i: np.where(i >= 16 * (cycles - 32), a * np.cos(2 * math.pi * i / 16), 0.0)
    got = ripple.settled_spur(square(cycles, error=late)[0], fall, ref, 32)
    assert got == pytest.approx(sideband_dbc(a), abs=0.3)
    # only in the window's first 16 cycles: half the edges carry it, 6 dB down (a window of 16 reads none)
    first = lambda i: np.where((i >= 16 * (cycles - 32)) & (i < 16 * (cycles - 16)),
                               a * np.cos(2 * math.pi * i / 16), 0.0)
    half = ripple.settled_spur(square(cycles, error=first)[0], fall, ref, 32)
    assert half == pytest.approx(sideband_dbc(a) - 20 * math.log10(2), abs=0.3)
    # edges after the last reference edge are not read
    more = square(cycles + 5, error=lambda i: np.where(i > 16 * (cycles + 1), 5e-12, 0.0))
    assert ripple.settled_spur(more[0], more[1], more[2][:cycles + 1], 32) < -150


def test_the_spur_refuses_too_few_cycles_or_garbled_edges():
    rise, fall, ref = square(20)
    for bad in (
        lambda: ripple.settled_spur(rise, fall, ref, 32),          # 20 cycles of edges
        lambda: ripple.settled_spur(rise, fall, ref[:2], 5),
        lambda: ripple.settled_spur(rise, fall, ref[::-1], 5),
        lambda: ripple.settled_spur(None, fall, ref, 5),
        lambda: ripple.settled_spur(rise, np.delete(fall, 300), ref, 5),   # a falling edge missing
    ):
        with pytest.raises(measure.MeasureError):
            bad()


@pytest.mark.parametrize("slope", [0.1e-12, -0.1e-12])
def test_the_drift_of_a_known_ramp_in_either_sign(slope):
    # 50 cycles: a step long before the window, then a ramp of slope a cycle through the last 32
    e = np.concatenate([np.full(18, 40e-12), 2e-12 + slope * np.arange(32)])
    mean, drift = ripple.settled_error(e, 32, 8)
    assert drift * PS == pytest.approx(24 * slope * PS, abs=1e-6)      # last 8 less first 8: 24 cycles apart
    assert mean * PS == pytest.approx((2e-12 + 15.5 * slope) * PS, abs=1e-6)
    flat = ripple.settled_error(np.concatenate([slope * np.arange(18), np.full(32, 3e-12)]), 32, 8)
    assert flat[0] * PS == pytest.approx(3.0, abs=1e-9) and flat[1] * PS == pytest.approx(0.0, abs=1e-9)


def test_the_settled_error_refuses_a_short_or_garbled_input():
    for bad in (
        lambda: ripple.settled_error(np.zeros(31), 32, 8),
        lambda: ripple.settled_error(np.full(32, np.nan), 32, 8),
        lambda: ripple.settled_error(None, 32, 8),
        lambda: ripple.settled_error(np.zeros(32), 32, 17),          # the two ends overlap
        lambda: ripple.settled_error(np.zeros(32), 32, 0),
    ):
        with pytest.raises(measure.MeasureError):
            bad()


def test_the_settled_defaults():
    assert (ripple.SETTLED_SETTLE, ripple.SETTLED_MEASURED, ripple.SPUR_CYCLES) == (100, 40, 32)
    assert ripple.SETTLED_MEASURED % ripple.pattern_cycles() == 0
    assert ripple.settled_window(ripple.SETTLED_MEASURED) == (32, 8)
    assert ripple.settled_window(5) == (5, 1)                       # a short check: its own cycles
    with pytest.raises(measure.MeasureError):
        ripple.settled_window(1)


def test_the_settled_form_runs_ripple_at_each_n_and_quiet_at_16():
    names = lambda runs: [r[0] for r in runs]
    assert names(ripple.run_list([16, 10], 40, settled=True)) == ["ripple_n16", "ripple_n10", "quiet_n16"]
    assert names(ripple.run_list([10], 40, settled=True)) == ["ripple_n10"]
    assert {r[3] for r in ripple.run_list([16, 10], 40, settled=True)} == {40}
    # the CI form as before
    assert names(ripple.run_list([16, 10], 10)) == ["ripple_n16", "ripple_n10", "reg_n16", "vdd_n16", "quiet_n16"]
    assert names(ripple.run_list([16, 10], 10, quiet_all=True))[-2:] == ["quiet_n16", "quiet_n10"]


def test_the_settled_form_refuses_the_ci_form_options():
    for extra in ("--no-split", "--no-quiet", "--quiet-all"):
        with pytest.raises(SimError):
            ripple.main(["--settled", extra])


def figures_file(folder, corner, skip=(), extra=()):
    """A settled run folder's figures file with every report row (values by row index)."""
    folder.mkdir(parents=True)
    lines = [ripple.FIGURES_HEAD + corner]
    for k, (name, _) in enumerate(ripple.REPORT_ROWS):
        if name not in skip:
            lines.append(f"{name} = {k + (0.5 if corner == 'ss' else 0.25):.4g}")
    lines += [f"cpu_min_bias = 0.01"] + list(extra)
    (folder / ripple.FIGURES).write_text("\n".join(lines) + "\n")
    return folder


def test_the_report_on_good_input(tmp_path):
    tt = figures_file(tmp_path / "settled-tt", "tt")
    ss = figures_file(tmp_path / "settled-ss", "ss")
    out = tmp_path / "settled_runs.md"
    ripple.main(["report", "--out", str(out), "--run", "hand run of make settled on 1a2b3c4, 2026-12-23",
                 str(tt), str(ss)])
    text = out.read_text().splitlines()
    assert text[0].startswith("Generated by `benches/ripple.py report` from ")
    assert str(tt) in text[0] and str(ss) in text[0]
    assert "Run: hand run of make settled on 1a2b3c4, 2026-12-23." in text
    head = [ln for ln in text if ln.startswith("| figure |")]
    b16, b10 = (ripple.REPORT_ROWS.index((f"band_n{n}", f"band code, N = {n}")) for n in (16, 10))
    code = lambda n, c: "/".join(f"{ripple.REPORT_ROWS.index((f'{k}_n{n}', f'{k} code, N = {n}')) + c:.4g}"
                                 for k in ("band", "trim", "ltrim"))
    assert head == [f"| figure | what | tt, N = 16 at {code(16, 0.25)}, N = 10 at {code(10, 0.25)} | "
                    f"ss, N = 16 at {code(16, 0.5)}, N = 10 at {code(10, 0.5)} |"]
    rows = {ln.split(" | ")[0][2:]: [c.strip(" |") for c in ln.split(" | ")[2:]] for ln in text
            if ln.startswith("| ") and not ln.startswith("| figure")}
    for k, (name, _) in enumerate(ripple.REPORT_ROWS):
        assert rows[name] == [f"{k + 0.25:.4g}", f"{k + 0.5:.4g}"]     # tt's column, then ss's
    cpu = [k for k, (name, _) in enumerate(ripple.REPORT_ROWS) if name.startswith("cpu_min_")]
    assert [float(v) for v in rows["cpu_min_all"]] == pytest.approx(
        [sum(k + 0.25 for k in cpu) + 0.01, sum(k + 0.5 for k in cpu) + 0.01])


def test_the_report_fails_on_a_missing_file_a_garbled_line_or_a_missing_figure(tmp_path):
    good = figures_file(tmp_path / "settled-tt", "tt")
    (tmp_path / "settled-ss").mkdir()
    garbled = figures_file(tmp_path / "g", "ss", extra=["settled_err_n16_ps: 3.1"])
    nan = figures_file(tmp_path / "nan", "ss", extra=["cpu_min_ring = nan"])
    twice = figures_file(tmp_path / "twice", "ss", extra=["band_n16 = 9"])
    missing = figures_file(tmp_path / "m", "ss", skip=("settled_spur_n16_dbc",))
    headless = figures_file(tmp_path / "h", "ff")
    (headless / ripple.FIGURES).write_text("\n".join((headless / ripple.FIGURES).read_text().splitlines()[1:]))
    out = tmp_path / "r.md"
    for folders, why in (([good, tmp_path / "settled-ss"], "no figures file"), ([garbled], "not 'name = number'"),
                         ([nan], "not 'name = number'"), ([twice], "given twice"),
                         ([good, missing], "no settled_spur_n16_dbc"), ([headless], "first line"),
                         ([good, good], "the same corner, N and codes twice")):
        with pytest.raises(SimError, match=why):
            ripple.main(["report", "--out", str(out), "--run", "a run"] + [str(f) for f in folders])
    assert not out.exists()
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "ripple.py"), "report", "--out", str(out),
                           "--run", "a run", str(tmp_path / "settled-ss")], capture_output=True, text=True)
    assert proc.returncode != 0 and "no figures file" in proc.stderr and not out.exists()


@pytest.mark.parametrize("n", [16, 10])
def test_the_docstring_bounds_of_the_settled_window_hold_at_every_ripple_phase(n):
    # over 40 cycles a sinusoid of amplitude A reads 1.99-2.11 A in dj_pp, 2.09-2.12 A in dj_async and
    # at most 0.003 A in dj_sync
    amp = 1e-12
    for phase in np.linspace(0, 2 * math.pi, 24, endpoint=False):
        dev = ripple.grid_deviation(edges(n=n, cycles=ripple.SETTLED_MEASURED, amp=amp, phase=phase))[0]
        sync, rest = ripple.sync_split(dev, n, 5)
        assert 1.99 <= ripple.peak_to_peak(dev) / amp <= 2.11
        assert 2.09 <= rest / amp <= 2.12
        assert sync / amp <= 0.003


class _FakeBench:
    """A run folder whose decks 'run' at once: one CPU minute each."""

    def __init__(self, folder):
        self.name, self.corner, self.folder, self.params = "settled", "tt", folder, {"vdd": 0.7}

    def note(self, text):
        pass

    def deck(self, name, body, title=None):
        return self.folder / name / f"{name}.sp"

    def plain(self, template, name, params=None, title=None):
        return self.folder / name / f"{name}.sp"

    def run(self, path, want=(), stop=None):
        return {"vpre_v": 0.41}, "", 60.0


def fake_settled_run(monkeypatch, tmp_path, quiet):
    folder = tmp_path / "settled-tt"
    folder.mkdir()
    (folder / ripple.FIGURES).write_text("stale\n")
    monkeypatch.setattr(ripple, "Bench", lambda name: _FakeBench(folder) if name == "settled" else None)
    monkeypatch.setattr(ripple.presets, "capture_cycles", lambda: 2)
    monkeypatch.setattr(ripple.presets, "model_codes",
                        lambda corner, ns: {n: {"band": n + 1, "trim": 20, "ltrim": 21, "e": 1e-12} for n in ns})
    monkeypatch.setattr(ripple.presets, "presets",
                        lambda b, n, vpre, codes, tr, cpu: dict(PRESET, band=codes["band"]))
    monkeypatch.setattr(ripple, "judge", lambda b, path, n, vdd, settle, measured, per: {
        "pp": n * 1e-12, "sync": 1e-12, "async": (settle + measured) * 1e-13})
    if quiet:
        monkeypatch.setattr(ripple, "settled_quiet", lambda b, path, vdd, measured: {
            "spur": -40.0, "err": 3e-12, "drift": -1e-13})
    return folder


def test_the_settled_form_writes_the_figures_the_report_reads(monkeypatch, tmp_path, capsys):
    folder = fake_settled_run(monkeypatch, tmp_path, quiet=True)
    ripple.main(["--settled"])
    printed = capsys.readouterr().out.splitlines()
    text = (folder / ripple.FIGURES).read_text().splitlines()
    assert text[0] == ripple.FIGURES_HEAD + "tt" and text[1:] == printed
    assert "settled_dj_pp_n10_ps = 10" in printed and "settled_dj_async_n16_ps = 14" in printed
    assert "settled_spur_n16_dbc = -40" in printed and "band_n10 = 11" in printed
    assert "settle_cycles = 100" in printed and "measured_cycles = 40" in printed
    ripple.main(["report", "--out", str(tmp_path / "r.md"), "--run", "a run", str(folder)])
    assert "| settled_err_n16_ps | " in (tmp_path / "r.md").read_text()


def test_a_failed_run_leaves_the_others_figures_and_fails(monkeypatch, tmp_path, capsys):
    # the quiet run's waveform is missing: its measurement refuses, the ripple runs' figures stand
    folder = fake_settled_run(monkeypatch, tmp_path, quiet=False)
    with pytest.raises(SimError, match="quiet_n16"):
        ripple.main(["--settled", "--settle", "5", "--cycles", "5"])
    printed = capsys.readouterr().out
    assert "settled_dj_pp_n16_ps = 16" in printed and "settled_spur" not in printed
    assert (folder / ripple.FIGURES).read_text().splitlines()[1:] == printed.splitlines()
    with pytest.raises(SimError, match="no settled_spur_n16_dbc"):
        ripple.main(["report", "--out", str(tmp_path / "r.md"), "--run", "a run", str(folder)])


def test_given_codes_read_n_and_three_codes_and_refuse_the_rest():
    assert ripple.given_codes(["16:4/24/17", "10:22/21/17"]) == {
        16: {"band": 4, "trim": 24, "ltrim": 17}, 10: {"band": 22, "trim": 21, "ltrim": 17}}
    assert ripple.given_codes([]) == {}
    for bad in (["16:4/24"], ["16-4/24/17"], ["9:4/24/17"], ["16:4/32/17"], ["16:4/24/17", "16:4/25/17"],
                ["16:a/24/17"]):
        with pytest.raises(SimError):
            ripple.given_codes(bad)
    with pytest.raises(SimError):
        ripple.main(["--codes", "16:4/24/17"])                     # the CI form runs at the logic's codes


def test_the_report_shows_a_run_of_one_n_and_its_other_n_not_run(tmp_path):
    """A run at N = 16 only (such as one at given codes) beside a whole one of the same corner: its N = 10
    rows read 'not run'; a figure of N = 16 missing there still fails."""
    ten = [name for name, _ in ripple.REPORT_ROWS if ripple.row_n(name) == 10]
    assert "settled_dj_pp_n10_ps" in ten and "cpu_min_ripple_n10" in ten and "band_n10" in ten
    assert ripple.row_n("settled_spur_n16_dbc") == 16 and ripple.row_n("settle_cycles") is None
    whole = figures_file(tmp_path / "a", "tt")
    one = figures_file(tmp_path / "b", "tt", skip=ten)
    (one / ripple.FIGURES).write_text((one / ripple.FIGURES).read_text().replace(
        f"trim_n16 = {ripple.REPORT_ROWS.index(('trim_n16', 'trim code, N = 16')) + 0.25:.4g}", "trim_n16 = 21"))
    out = tmp_path / "r.md"
    ripple.main(["report", "--out", str(out), "--run", "a run", str(whole), str(one)])
    rows = {ln.split(" | ")[0][2:]: [c.strip(" |") for c in ln.split(" | ")[2:]] for ln in out.read_text().splitlines()
            if ln.startswith("| ") and not ln.startswith("| figure")}
    assert all(rows[name][1] == "not run" and rows[name][0] != "not run" for name in ten)
    assert rows["trim_n16"][1] == "21"
    short = figures_file(tmp_path / "c", "ss", skip=ten + ["settled_dj_pp_n16_ps"])
    with pytest.raises(SimError, match="no settled_dj_pp_n16_ps"):
        ripple.main(["report", "--out", str(out), "--run", "a run", str(short)])
    none = figures_file(tmp_path / "d", "ff", skip=ten + ["band_n16"])
    with pytest.raises(SimError, match="no run to report"):
        ripple.main(["report", "--out", str(out), "--run", "a run", str(none)])
