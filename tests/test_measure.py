"""Tests of benches/measure.py (the loop run's measurements, and the finite check and worst-case pickers
every bench uses) and of the whole-loop deck generator.
Times are in seconds: every pytest.approx on a time sets abs=0 (its default absolute tolerance, 1e-12,
is a whole picosecond).

Each measurement gets a signal with a known answer, tight enough to catch a factor of 2 or a swapped
edge or sign; where a function picks a worst value, unequal values come in both orders; a missing,
empty, garbled or too short input must raise."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loopdeck  # noqa: E402
import measure as m  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
F_REF = 250e6
T_REF = 1 / F_REF


# ---------------------------------------------------------------- edge_times

def trapezoid(t, period, rise, high, delay=0.0, level=1.0):
    """A periodic trapezoid: 0 until delay, ramp up over rise, high for `high`, ramp down over rise."""
    x = np.mod(t - delay, period)
    up = np.clip(x / rise, 0, 1)
    down = np.clip((x - rise - high) / rise, 0, 1)
    return level * (up - down)


def test_edge_times_exact_on_linear_ramps():
    t = np.arange(0, 4001) * 1e-12  # 1 ps grid, 4 ns
    v = trapezoid(t, 1e-9, 20e-12, 480e-12, delay=100.3e-12)
    # rising mid-point: delay + rise/2; falling: delay + rise + high + rise/2
    r = m.edge_times(t, v, 0.5, rising=True)
    f = m.edge_times(t, v, 0.5, rising=False)
    k = np.arange(4)
    assert np.allclose(r, 100.3e-12 + 10e-12 + k * 1e-9, atol=1e-18, rtol=0)
    assert np.allclose(f, 100.3e-12 + 510e-12 + k * 1e-9, atol=1e-18, rtol=0)
    # a level of 0.25 sits a quarter of the ramp in: earlier on the rise, later on the fall
    r25 = m.edge_times(t, v, 0.25, rising=True)
    f25 = m.edge_times(t, v, 0.25, rising=False)
    assert np.allclose(r25 - r, -5e-12, atol=1e-18, rtol=0)
    assert np.allclose(f25 - f, +5e-12, atol=1e-18, rtol=0)


def test_edge_times_between_samples():
    # a sine sampled coarsely: the interpolated crossing of 0 lies within the curvature error
    t = np.linspace(0, 2e-9, 2001)
    v = np.sin(2 * np.pi * 1e9 * t + 0.3)
    r = m.edge_times(t, v, 0.0, True)
    expect = (np.arange(1, 3) - 0.3 / (2 * np.pi)) * 1e-9
    assert np.allclose(r, expect, atol=1e-16, rtol=0)


@pytest.mark.parametrize("t, v", [
    (None, [0, 1]), ([0, 1], None), ([], []), ([0.0], [1.0]),
    ([0, 1, 2], [0, 1]), ([0, 2, 1], [0, 1, 0]), ([0, 1, 2], [0, float("nan"), 1]),
    ([0, 1, 2], ["a", "b", "c"]), ([[0, 1], [2, 3]], [[0, 1], [1, 0]]),
])
def test_edge_times_rejects_bad_input(t, v):
    with pytest.raises(MeasureError):
        m.edge_times(t, v, 0.5)


def test_edge_times_rejects_bad_level():
    with pytest.raises(MeasureError):
        m.edge_times([0, 1, 2], [0, 1, 0], float("nan"))


# ---------------------------------------------------------------- cycles

def test_cycles_counts_periods_per_reference_cycle():
    ref = np.arange(4) * T_REF
    out = 0.1e-9 + np.arange(48) * 0.25e-9  # 16 a cycle
    assert list(m.cycles(ref, out)) == [16, 16, 16]
    # one extra edge in the second cycle, one missing in the third
    out2 = np.sort(np.concatenate([out, [T_REF + 0.2e-9]]))
    out2 = np.delete(out2, np.searchsorted(out2, 2 * T_REF + 0.35e-9))
    assert list(m.cycles(ref, out2)) == [16, 17, 15]


@pytest.mark.parametrize("ref, out", [(None, [1.0]), ([0.0], [1.0]), ([0.0, 4e-9], []),
                                      ([4e-9, 0.0], [1e-9]), ([0.0, 4e-9], [2e-9, 1e-9])])
def test_cycles_rejects_bad_input(ref, out):
    with pytest.raises(MeasureError):
        m.cycles(ref, out)


# ---------------------------------------------------------------- injected_error

def x1_falls(errors, n=16, lag=60e-12):
    """x1's falling edges for reference cycles with the given injected errors (T_ref = N*T + e):
    each cycle starts on an injected edge lag after its reference edge, then N-1 natural periods."""
    ref = np.arange(len(errors) + 1) * T_REF
    falls = []
    for k, e in enumerate(errors):
        period = (T_REF - e) / n
        falls += [ref[k] + lag + j * period for j in range(n)]
    falls.append(ref[-1] + lag)
    return np.array(falls), ref


def test_injected_error_sign_and_size():
    falls, ref = x1_falls([3 * PS, 3 * PS, -5 * PS])
    e = m.injected_error(falls, ref)
    # cycle k reads the error of the cycle that ends on its injected edge
    assert np.allclose(e, [3 * PS, 3 * PS, -5 * PS], atol=1e-16, rtol=0)


def test_injected_error_at_n10_with_lag():
    falls, ref = x1_falls([1.5 * PS, -0.75 * PS, 0.0], n=10, lag=150e-12)
    assert np.allclose(m.injected_error(falls, ref[:3]), [1.5 * PS, -0.75 * PS], atol=1e-16, rtol=0)
    # the injected edge lies 150 ps after the reference: a lag past it picks the next edge, and the
    # errors come out shifted by a cycle's worth of difference, not as they were made
    e = m.injected_error(falls, ref[:3], lag=160e-12)
    assert not np.allclose(e, [1.5 * PS, -0.75 * PS], atol=0.1 * PS, rtol=0)


def test_injected_error_rejects_bad_input():
    falls, ref = x1_falls([3 * PS])
    with pytest.raises(MeasureError):
        m.injected_error(None, ref)
    with pytest.raises(MeasureError):
        m.injected_error(falls, ref[:1])
    with pytest.raises(MeasureError):
        m.injected_error(falls[::-1], ref)
    with pytest.raises(MeasureError):  # a reference edge after the last x1 edge
        m.injected_error(falls, np.append(ref, ref[-1] + T_REF))
    with pytest.raises(MeasureError):  # one period of x1 in a cycle
        m.injected_error([60e-12, T_REF + 60e-12], [0.0, T_REF])


# ---------------------------------------------------------------- locked, static_error

def lock_inputs(n=16, cycles=30):
    counts = np.full(cycles, n)
    errors = np.full(cycles, 1.0 * PS)
    vctrl = np.full(cycles, 0.4)
    return counts, errors, vctrl


def test_locked_when_everything_holds():
    counts, errors, vctrl = lock_inputs()
    errors[-20:] += np.linspace(-1.9, 1.9, 20) * PS  # spread just inside +-2 ps
    vctrl[-20:] += np.arange(20) * 0.005e-3  # 0.05 mV per 10 cycles
    ok, reason = m.locked(16, counts, errors, vctrl)
    assert ok == 1, reason


@pytest.mark.parametrize("where", [0, -1])
@pytest.mark.parametrize("count", [15, 17])
def test_locked_fails_on_a_wrong_count_anywhere(where, count):
    counts, errors, vctrl = lock_inputs()
    counts[-20:][where] = count
    ok, reason = m.locked(16, counts, errors, vctrl)
    assert ok == 0 and "periods" in reason


def test_locked_ignores_counts_before_the_last_20():
    counts, errors, vctrl = lock_inputs()
    counts[:10] = 15
    assert m.locked(16, counts, errors, vctrl)[0] == 1


@pytest.mark.parametrize("where", [0, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_locked_fails_on_an_error_outlier_first_or_last(where, sign):
    counts, errors, vctrl = lock_inputs()
    errors[-20:][where] += sign * 2.2 * PS  # 2.2 ps from 1 ps; the mean moves 0.11 ps: 2.09 > 2
    ok, reason = m.locked(16, counts, errors, vctrl)
    assert ok == 0 and "error" in reason


@pytest.mark.parametrize("sign", [1, -1])
def test_locked_fails_on_vctrl_drift_either_way(sign):
    counts, errors, vctrl = lock_inputs()
    vctrl[-20:] += sign * np.arange(20) * 0.015e-3  # 0.15 mV per 10 cycles
    ok, reason = m.locked(16, counts, errors, vctrl)
    assert ok == 0 and "drifts" in reason


def test_drift_per_10_reads_the_slope():
    assert m.drift_per_10(0.4 + np.arange(20) * 0.01e-3) == pytest.approx(0.1e-3, rel=1e-9, abs=0)
    assert m.drift_per_10(0.4 - np.arange(20) * 0.02e-3) == pytest.approx(-0.2e-3, rel=1e-9, abs=0)


def test_locked_rejects_short_or_bad_input():
    counts, errors, vctrl = lock_inputs(cycles=19)
    with pytest.raises(MeasureError):
        m.locked(16, counts, errors, vctrl)
    counts, errors, vctrl = lock_inputs()
    with pytest.raises(MeasureError):
        m.locked(16, counts, errors, None)
    with pytest.raises(MeasureError):
        m.locked(16.0, counts, errors, vctrl)
    errors[-3] = float("inf")
    with pytest.raises(MeasureError):
        m.locked(16, counts, errors, vctrl)


def test_static_error_is_the_mean_of_the_last_20():
    e = np.concatenate([np.full(10, 30 * PS), np.full(10, 2 * PS), np.full(10, 4 * PS)])
    assert m.static_error(e) == pytest.approx(3 * PS, rel=1e-9, abs=0)
    assert m.static_error(-e) == pytest.approx(-3 * PS, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        m.static_error(e[:19])
    with pytest.raises(MeasureError):
        m.static_error([])


# ---------------------------------------------------------------- spur_dbc

def pm_edges(f_out, tones, cycles=40):
    """Edges of a square wave whose phase is modulated: edges where t - sum(a*sin(2 pi k f_ref t)) =
    j/(2 f_out), rising for even j. tones: [(k, a)] with a in seconds."""
    half = 1 / (2 * f_out)
    j = np.arange(int(cycles * T_REF / half) + 1)
    t = j * half
    for _ in range(30):  # fixed point: t = j*half + sum a sin(...)
        t = j * half + sum(a * np.sin(2 * np.pi * k * F_REF * t) for k, a in tones)
    return t[0::2], t[1::2]


def bessel_ratio(beta):
    """J1(beta)/J0(beta) by their series."""
    j0 = sum((-1) ** s * (beta / 2) ** (2 * s) / math.factorial(s) ** 2 for s in range(20))
    j1 = sum((-1) ** s * (beta / 2) ** (2 * s + 1) / (math.factorial(s) * math.factorial(s + 1))
             for s in range(20))
    return j1 / j0


def test_spur_of_a_known_phase_modulation():
    f_out = 16 * F_REF
    rise, fall = pm_edges(f_out, [(1, 1 * PS)])
    dbc, k, carrier = m.spur_dbc(rise, fall, F_REF)
    expect = 20 * math.log10(bessel_ratio(2 * math.pi * f_out * 1 * PS))  # -38.02 dBc
    assert carrier == pytest.approx(f_out)
    assert abs(k) == 1
    assert dbc == pytest.approx(expect, abs=0.02)


@pytest.mark.parametrize("a1, a2, worst", [(1 * PS, 0.5 * PS, 1), (0.5 * PS, 1 * PS, 2)])
def test_spur_picks_the_largest_sideband_either_order(a1, a2, worst):
    f_out = 10 * F_REF
    rise, fall = pm_edges(f_out, [(1, a1), (2, a2)])
    dbc, k, _ = m.spur_dbc(rise, fall, F_REF)
    assert abs(k) == worst
    beta = 2 * math.pi * f_out * max(a1, a2)
    assert dbc == pytest.approx(20 * math.log10(beta / 2), abs=0.1)


def test_spur_of_one_late_edge_per_reference_cycle():
    n, delta = 16, 2 * PS
    f_out = n * F_REF
    t0 = 1 / f_out
    k = np.arange(40 * n)
    rise = k * t0
    rise[::n] += delta  # the first rising edge of every reference cycle comes delta late
    fall = k * t0 + t0 / 2
    # exact: the wave loses a pulse of width delta once per reference period
    def pulse(f):
        return abs((1 - np.exp(-2j * np.pi * f * delta)) / (2j * np.pi * f)) / T_REF
    carrier = abs(-1j / np.pi - (1 - np.exp(-2j * np.pi * f_out * delta)) / (2j * np.pi * f_out) / T_REF)
    one = 20 * math.log10(pulse(f_out + F_REF) / carrier)
    dbc, kk, _ = m.spur_dbc(rise, fall, F_REF, kmax=1)
    assert dbc == pytest.approx(max(one, 20 * math.log10(pulse(f_out - F_REF) / carrier)), abs=1e-6)
    assert dbc == pytest.approx(20 * math.log10(math.pi * delta * F_REF), abs=0.1)  # about -56 dBc
    # over k = 1..N/2 the pulse's spectrum (1/f) peaks at the lowest sideband, f_out - 8 f_ref
    dbc8, k8, _ = m.spur_dbc(rise, fall, F_REF)
    assert k8 == -8
    assert dbc8 == pytest.approx(20 * math.log10(pulse(f_out - 8 * F_REF) / carrier), abs=1e-6)


def test_spur_of_a_clean_clock_is_tiny():
    f_out = 12 * F_REF
    rise, fall = pm_edges(f_out, [])
    dbc, _, _ = m.spur_dbc(rise, fall, F_REF)
    assert dbc < -200


def test_spur_rejects_bad_input():
    rise, fall = pm_edges(16 * F_REF, [(1, 1 * PS)], cycles=3)
    with pytest.raises(MeasureError):
        m.spur_dbc(None, fall, F_REF)
    with pytest.raises(MeasureError):
        m.spur_dbc(rise, fall, 0.0)
    with pytest.raises(MeasureError):  # two rising edges in a row
        m.spur_dbc(rise, np.delete(fall, 5), F_REF)
    with pytest.raises(MeasureError):  # under two whole reference cycles
        m.spur_dbc(rise[:20], fall[:20], F_REF)
    with pytest.raises(MeasureError):
        m.spur_dbc(rise, fall, F_REF, n_ref=10)
    with pytest.raises(MeasureError):
        m.spur_dbc(rise, fall, F_REF, kmax=16)


# ---------------------------------------------------------------- power_mw

def test_power_of_a_constant_and_a_pulsed_current():
    t = np.linspace(0, 40e-9, 40001)
    assert m.power_mw(t, np.full(t.size, 2e-3), 0.7, 4e-9, 36e-9, F_REF) == pytest.approx(1.4, rel=1e-12)
    # 3 mA for the first quarter of each reference period, 1 mA the rest: mean 1.5 mA
    i = np.where(np.mod(t, T_REF) < T_REF / 4, 3e-3, 1e-3)
    assert m.power_mw(t, i, 0.7, 8e-9, 32e-9, F_REF) == pytest.approx(1.05, rel=2e-3)
    # a ramp: the trapezoid rule and the window's end points are exact
    i = 1e-3 + t * 1e5
    assert m.power_mw(t, i, 0.7, 4.0001e-9, 8.0001e-9, F_REF) == pytest.approx(
        0.7 * (1e-3 + 6.0001e-9 * 1e5) * 1e3, rel=1e-12)


def test_power_rejects_bad_window_or_input():
    t = np.linspace(0, 40e-9, 4001)
    i = np.full(t.size, 1e-3)
    with pytest.raises(MeasureError):
        m.power_mw(t, i, 0.7, 4e-9, 10e-9, F_REF)  # 1.5 reference cycles
    with pytest.raises(MeasureError):
        m.power_mw(t, i, 0.7, 30e-9, 50e-9)  # outside the waveform
    with pytest.raises(MeasureError):
        m.power_mw(t, i[:-1], 0.7, 4e-9, 8e-9)
    with pytest.raises(MeasureError):
        m.power_mw(t, i, None, 4e-9, 8e-9)
    with pytest.raises(MeasureError):
        m.power_mw([], [], 0.7, 4e-9, 8e-9)


# ---------------------------------------------------------------- read_raw

def raw_header(names, npoints, kind):
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {npoints}", "Variables:"]
    lines += [f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}" for k, n in enumerate(names)]
    lines.append(f"{kind}:")
    return ("\n".join(lines) + "\n").encode()


def test_read_raw_binary_and_ascii(tmp_path):
    names = ["time", "v(x1)", "vvdd#branch"]
    data = np.array([[0.0, 0.1, -1e-3], [1e-12, 0.2, -2e-3], [2e-12, 0.3, -3e-3]])
    path = tmp_path / "b.raw"
    path.write_bytes(raw_header(names, 3, "Binary") + data.astype("<f8").tobytes())
    d = m.read_raw(path)
    assert np.array_equal(d["time"], data[:, 0]) and np.array_equal(d["x1"], data[:, 1])
    assert np.array_equal(d["i(vvdd)"], data[:, 2])
    text = "".join(f" {k}\t" + "\n\t".join(f"{x:.17g}" for x in row) + "\n" for k, row in enumerate(data))
    path = tmp_path / "a.raw"
    path.write_bytes(raw_header(names, 3, "Values") + text.encode())
    d = m.read_raw(path)
    assert np.array_equal(d["v(x1)"], data[:, 1])


def test_read_raw_rejects_missing_empty_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        m.read_raw(tmp_path / "none.raw")
    (tmp_path / "e.raw").write_bytes(b"")
    with pytest.raises(MeasureError):
        m.read_raw(tmp_path / "e.raw")
    (tmp_path / "g.raw").write_bytes(b"this is not a raw file\n")
    with pytest.raises(MeasureError):
        m.read_raw(tmp_path / "g.raw")
    cut = raw_header(["time", "v(a)"], 3, "Binary") + np.zeros(5).tobytes()  # 5 of 6 values
    (tmp_path / "c.raw").write_bytes(cut)
    with pytest.raises(MeasureError):
        m.read_raw(tmp_path / "c.raw")
    bad = raw_header(["time", "v(a)"], 1, "Values") + b" 0\t0.0\n\tx.y\n"
    (tmp_path / "v.raw").write_bytes(bad)
    with pytest.raises(MeasureError):
        m.read_raw(tmp_path / "v.raw")


def test_read_raw_reads_what_ngspice_writes(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed to check the raw format"
    (tmp_path / "rc.sp").write_text(
        "rc\nV1 a 0 PWL(0 0 10p 1)\nR1 a b 1k\nC1 b 0 10f\n.tran 1p 100p 0 1p\n"
        ".control\nset filetype=binary\nrun\nwrite rc.raw v(a) v(b) i(v1)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path)})
    d = m.read_raw(tmp_path / "rc.raw")
    t = d["time"]
    assert t[-1] == pytest.approx(100e-12, rel=1e-9, abs=0)
    # after the 10 ps ramp, b relaxes with tau = 10 ps: b(100 ps) = 1 - (tau/T_r)(e^{T_r/tau} - 1) e^{-t/tau}
    tau, tr = 10e-12, 10e-12
    b100 = 1 - tau / tr * (math.exp(tr / tau) - 1) * math.exp(-100e-12 / tau)
    assert d["b"][-1] == pytest.approx(b100, abs=2e-3)
    assert d["i(v1)"][-1] == pytest.approx(-(1 - d["b"][-1]) / 1e3, rel=1e-6, abs=0)


# ---------------------------------------------------------------- finite, worst_max, worst_min, worst_abs

def both_orders(pairs):
    """The {key: value} dict of pairs in their order, then in the reverse order."""
    return dict(pairs), dict(reversed(pairs))


def test_worst_max_and_min_in_both_orders():
    for named in both_orders([("a", 1.0), ("b", 3.0)]):
        assert m.worst_max(named) == ("b", 3.0)
        assert m.worst_min(named) == ("a", 1.0)
    for named in both_orders([("a", 3.0), ("b", 1.0)]):
        assert m.worst_min(named) == ("b", 1.0)
        assert m.worst_max(named) == ("a", 3.0)
    # three values, below zero: the largest is the one nearest zero
    for named in both_orders([("vreg 0.30", -5.0), ("vreg 0.40", -2.0), ("vreg 0.50", -7.5)]):
        assert m.worst_max(named) == ("vreg 0.40", -2.0)
        assert m.worst_min(named) == ("vreg 0.50", -7.5)
    assert m.worst_max({"only": 0}) == m.worst_min({"only": 0}) == ("only", 0)


def test_worst_abs_keeps_the_sign_in_both_orders():
    for named in both_orders([("a", 2.0), ("b", -3.0)]):
        assert m.worst_abs(named) == ("b", -3.0)
    for named in both_orders([("a", -4.0), ("b", 2.0)]):
        assert m.worst_abs(named) == ("a", -4.0)
    for named in both_orders([("a", -1.0), ("b", 3.0)]):       # a positive one the larger
        assert m.worst_abs(named) == ("b", 3.0)
    for values in ([0.5, -2.0, 1.0], [1.0, -2.0, 0.5], [-2.0, 1.0, 0.5]):  # first, middle or last
        assert m.worst_abs(dict(enumerate(values))) == (values.index(-2.0), -2.0)


def test_worst_abs_by_band_gives_ring_its_magnitude():
    for named in both_orders([(0, 0.01), (16, -0.02)]):
        band, value = m.worst_abs(named)
        assert (band, value) == (16, -0.02)
        assert abs(value) == pytest.approx(0.02)


NAN, INF = float("nan"), float("inf")
GARBLED = [{}, None, {"a": NAN}, {"a": 1.0, "b": NAN}, {"b": NAN, "a": 1.0}, {"a": INF}, {"a": -INF},
           {"a": "x"}, {"a": "1.0"}, {"a": True}, {"a": 1.0, "b": False}, {"a": None}, {"a": [1.0]},
           [1.0, 2.0], [("a", 1.0)], "ab", 3.0, True]


@pytest.mark.parametrize("pick", [m.worst_max, m.worst_min, m.worst_abs])
@pytest.mark.parametrize("named", GARBLED, ids=repr)
def test_pickers_refuse_empty_none_or_garbled(pick, named):
    with pytest.raises(MeasureError):
        pick(named)


def test_measure_error_is_a_value_error():
    # ldo.py and ring.py end on ValueError; the pickers' refusals must reach them
    assert issubclass(MeasureError, ValueError)
    with pytest.raises(ValueError):
        m.worst_min({})


def test_finite_gives_the_values_as_a_list():
    assert m.finite((1, 2.5, -3e-12), "x") == [1, 2.5, -3e-12]
    assert m.finite({"a": 0.0}.values(), "x") == [0.0]
    assert m.finite(np.array([1.0, 2.0]), "x") == [1.0, 2.0]


@pytest.mark.parametrize("values", [None, [], (), [NAN], [1.0, INF], [-INF, 1.0], [True], [1.0, False],
                                    [None], [1.0, "2"], "ab"], ids=repr)
def test_finite_refuses_none_empty_or_garbled(values):
    with pytest.raises(MeasureError, match="^sign edge: "):
        m.finite(values, "sign edge")


def test_a_bench_exits_1_with_the_reason_on_either_refusal(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["bench.py"])
    for err in (spicerun.SimError("the transient ended early"), MeasureError("worst_max: {} is empty")):
        def main():
            raise err
        with pytest.raises(SystemExit) as stop:
            spicerun.entry("bench", main)
        assert stop.value.code == 1
        assert capsys.readouterr().err == f"bench: {err}\n"
    with pytest.raises(KeyError):                               # anything else is a bug, not a refusal
        spicerun.entry("bench", lambda: {}["x"])


def test_must_raise_takes_either_refusal_and_nothing_else():
    spicerun.must_raise([lambda: m.worst_max({}), lambda: spicerun.figure("x", None)])
    with pytest.raises(AssertionError):
        spicerun.must_raise([lambda: m.worst_max({"a": 1.0})])
    with pytest.raises(KeyError):
        spicerun.must_raise([lambda: {}["x"]])


# ---------------------------------------------------------------- the whole-loop deck

def subckt_ports(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    line = next(ln for ln in text.splitlines() if ln.lower().startswith(".subckt"))
    return [w for w in line.split()[2:] if "=" not in w]


@pytest.mark.parametrize("block", loopdeck.BLOCKS)
def test_behavioural_blocks_have_the_transistor_ports(block):
    path = ROOT / "benches" / "behav" / f"{block}_b.sp"
    assert subckt_ports(path) == loopdeck.PORTS[block].split()


def test_deck_swaps_one_block_and_keeps_the_nets():
    body, stop = loopdeck.deck_body(n=10, band=21, transistors=("ring",), cycles=4)
    assert "ring_b.sp" not in body and "win_b.sp" in body
    assert re.search(r"^xring vreg vss refd seli bb4 bb3 bb2 bb1 bb0 x1 x2 x3 ring$", body, re.M)
    assert re.search(r"^xwin .* win_b$", body, re.M)
    for inst, block, nets in loopdeck.INSTANCES:
        assert len(nets.split()) == len(loopdeck.PORTS[block].split()), inst
    # N - 1 = 9 = 1001 on n3..n0, band 21 = 10101 on bb4..bb0
    def level(net):
        assert re.search(rf"^R{net} {net}_s {net} 1000.0$", body, re.M), net  # behind a gate's resistance
        return re.search(rf"^V{net} {net}_s vss (\S+)$", body, re.M)[1]
    assert [level(b) for b in ("n3", "n2", "n1", "n0")] == ["{vdd}", "0", "0", "{vdd}"]
    assert [level(b) for b in ("bb4", "bb3", "bb2", "bb1", "bb0")] == ["{vdd}", "0", "{vdd}", "0", "{vdd}"]
    assert stop == pytest.approx(5e-9 + 4 * T_REF + 30e-12 + 0.75 * T_REF, rel=1e-12, abs=0)


def test_deck_reference_carries_the_phase_error():
    pts = loopdeck.ref_pwl(5e-9, F_REF, 3, 30e-12)
    rises = [t for (t, v), (_, w) in zip(pts, pts[1:]) if v == 0 and w == 1]
    mids = np.array(rises) + 25.3e-12 / 2
    assert np.allclose(mids, [5e-9, 9.03e-9, 13.03e-9, 17.03e-9, 21.03e-9], atol=1e-18, rtol=0)


def test_deck_refuses_unknown_blocks_and_codes():
    with pytest.raises(ValueError):
        loopdeck.deck_body(transistors=("rings",))
    with pytest.raises(ValueError):
        loopdeck.deck_body(band=32)
    with pytest.raises(ValueError):
        loopdeck.deck_body(n=17)


def _step_errors(g, a, sign, base, lead=(0.3, 0.7), cycles=60):
    """A step response on a settled error base: the 20 ps peak, the lead (cycles 1 and 2, shares of a),
    then from cycle 3 a known tail sign*a*(1 - g)^(k - 3): its settling from the step to 5 % of its value at
    cycle 3 is 3 + ln 0.05 / ln(1 - g) cycles."""
    d = [sign * a * r for r in lead] + [sign * a * (1 - g) ** k for k in range(cycles)]
    return np.array([base + sign * 20e-12] + [base + x for x in d])


def _settling(g):
    return 3 + math.log(0.05) / math.log(1 - g)


def test_step_tail_fits_a_known_tail_from_cycle_3_both_signs():
    for g, a, sign, base in ((0.05, 1.3e-12, -1, -3.4e-12), (0.10, 2.0e-12, 1, 0.5e-12)):
        got = m.step_tail(_step_errors(g, a, sign, base), base, tail=40)
        assert got["peak"] == pytest.approx(sign * 20e-12, abs=1e-18)
        assert got["e1"] == pytest.approx(sign * a * 0.3, abs=1e-18)
        assert got["e2"] == pytest.approx(sign * a * 0.7, abs=1e-18)
        assert got["first"] == 3
        assert got["a"] == pytest.approx(sign * a, rel=1e-5)
        assert got["rho"] == pytest.approx(1 - g, abs=2e-6)
        assert got["settle_cycles"] == pytest.approx(_settling(g), rel=1e-4)
        assert got["rms"] < 1e-16
    # G twice as large: the settling of the formula, about half (a factor of 2 is seen)
    slow = m.step_tail(_step_errors(0.05, 1e-12, 1, 0.0), 0.0)["settle_cycles"]
    fast = m.step_tail(_step_errors(0.10, 1e-12, 1, 0.0), 0.0)["settle_cycles"]
    assert slow == pytest.approx(_settling(0.05), rel=1e-4) and fast == pytest.approx(_settling(0.10), rel=1e-4)
    assert 1.9 < slow / fast < 2.0


def test_step_tail_lead_moves_no_fit_from_cycle_3_but_one_from_cycle_1():
    """Design review P4: a (-3.2, +1.8) ps lead (the tt transistor run's e(1) and e(2)) ahead of a known
    tail of G = 0.072 from -1.4 ps at cycle 3: 43.09 cycles from the step to 5 %."""
    g, a, want = 0.072, 1.4e-12, _settling(0.072)
    assert want == pytest.approx(43.09, abs=0.01)
    for lead in ((-3.2e-12, 1.8e-12), (1.8e-12, -3.2e-12), (0.0, 0.0), (-0.44e-12, -0.98e-12)):
        e = _step_errors(g, a, -1, -7.5e-12, lead=(lead[0] / -a, lead[1] / -a))
        got = m.step_tail(e, -7.5e-12, tail=40)
        assert got["settle_cycles"] == pytest.approx(want, rel=1e-4), lead
        assert (got["e1"], got["e2"]) == pytest.approx(lead, abs=1e-18)
    p4 = _step_errors(g, a, -1, 0.0, lead=(-3.2e-12 / -a, 1.8e-12 / -a))
    from1 = m.step_tail(p4, 0.0, tail=40, first=1)["settle_cycles"]
    assert from1 / want - 1 > 0.10          # the same run fitted from cycle 1: over 10 % off
    # from cycle 2, e(2) = +1.34 or +1.84 ps moves the settling; from cycle 3 it does not
    e134 = _step_errors(g, a, -1, 0.0, lead=(-3.2e-12 / -a, 1.34e-12 / -a))
    assert (m.step_tail(p4, 0.0, first=2)["settle_cycles"] - m.step_tail(e134, 0.0, first=2)["settle_cycles"]
            > 1.0)
    assert m.step_tail(e134, 0.0)["settle_cycles"] == pytest.approx(want, rel=1e-4)


def test_step_tail_refuses_short_flat_or_garbled():
    good = _step_errors(0.072, 1.4e-12, -1, 0.0)
    for errors, base, kw in (
            (np.ones(10) * 1e-12, 0.0, {}),                                          # too short
            (np.concatenate([[20e-12, -3e-12, 1e-12], np.zeros(40)]), 0.0, {}),      # no tail after the lead
            (np.concatenate([[20e-12], np.ones(42) * 1e-12]), 0.0, {}),              # never decays
            (np.concatenate([[20e-12, 0, 0, 1e-12], np.zeros(40)]), 0.0, {}),         # gone after one cycle
            ([20e-12] + [float("nan")] * 42, 0.0, {}),
            (None, 0.0, {}),
            ("twenty", 0.0, {}),
            (good, float("nan"), {}),
            (good, None, {}),
            (good, "0", {}),
            (good, np.zeros(10), {}),                                                 # a baseline too short
            (good, 0.0, {"first": 0}),
            (good, 0.0, {"first": 3.0}),
            (good, 0.0, {"tail": 7}),
            (good, 0.0, {"tail": 40, "first": 36})):
        with pytest.raises(m.MeasureError):
            m.step_tail(errors, base, **kw)
    assert m.step_tail(good, np.float64(0.0))["settle_cycles"] == pytest.approx(_settling(0.072), rel=1e-4)


def test_step_reference_moves_edges_from_its_cycle_on():
    pts = loopdeck.ref_pwl(5e-9, F_REF, 4, 30e-12, step=20e-12, step_cycle=2)
    rises = [t for (t, v), (_, w) in zip(pts, pts[1:]) if v == 0 and w == 1]
    mids = np.array(rises) + 25.3e-12 / 2
    assert np.allclose(mids, [5e-9, 9.03e-9, 13.05e-9, 17.05e-9, 21.05e-9, 25.05e-9], atol=1e-18, rtol=0)
    with pytest.raises(ValueError):
        loopdeck.ref_pwl(5e-9, F_REF, 4, 0.0, step=20e-12)     # a step needs its cycle


@pytest.mark.parametrize("sign", [1, -1])
def test_step_tail_with_a_baseline_for_each_cycle(sign):
    """A 20 ps step on a loop still settling: with the step-free twin as the baseline (one value a cycle) the
    fit finds the step's own tail; against one number the drift moves it."""
    g, a = 0.065, 1.3e-12
    k = np.arange(41)
    drift = -5e-12 + 3e-12 * 0.95 ** (k + 20)
    step = _step_errors(g, a, sign, 0.0)[:41]
    got = m.step_tail(step + drift, drift, tail=40)
    want = m.step_tail(step, 0.0, tail=40)
    for key in ("peak", "e1", "e2", "rho", "settle_cycles"):
        assert got[key] == pytest.approx(want[key], rel=1e-6), key
    assert want["settle_cycles"] == pytest.approx(_settling(g), rel=1e-4)
    with pytest.raises(m.MeasureError):
        m.step_tail(step + drift, drift[:10], tail=40)   # a baseline shorter than the tail
    try:
        moved = m.step_tail(step + drift, float(drift[0]), tail=40)["settle_cycles"]
    except m.MeasureError:
        moved = math.inf
    assert abs(moved / want["settle_cycles"] - 1) > 0.05


# ---- settled_fit and step_against_drift (design review P2, P3) ----

def test_settled_fit_finds_the_settled_value_free_and_with_the_models_ratio():
    k = np.arange(40)
    e = -7.5e-12 + 6e-12 * 0.93 ** k
    free = m.settled_fit(e)
    assert free["e_inf"] == pytest.approx(-7.5e-12, abs=0.01e-12)
    assert free["rho"] == pytest.approx(0.93, abs=2e-4)
    # a short run (ten cycles) with the ratio given: the same settled value, though far from it yet
    short = m.settled_fit(e[:10], rho=0.93)
    assert short["e_inf"] == pytest.approx(-7.5e-12, abs=0.001e-12)
    assert abs(e[9] + 7.5e-12) > 2e-12
    # a ratio off by its distance to 1 twice over moves the answer: the fit does use it
    wrong = m.settled_fit(e[:10], rho=1 - 2 * (1 - 0.93))
    assert abs(wrong["e_inf"] + 7.5e-12) > 0.5e-12


def test_settled_fit_sign_follows_the_data():
    k = np.arange(20)
    assert m.settled_fit(3e-12 - 4e-12 * 0.8 ** k)["e_inf"] == pytest.approx(3e-12, abs=0.01e-12)
    assert m.settled_fit(-3e-12 + 4e-12 * 0.8 ** k)["e_inf"] == pytest.approx(-3e-12, abs=0.01e-12)


@pytest.mark.parametrize("errors, rho", [([1e-12] * 3, 0.9), ([1e-12] * 5, None), ([1e-12, np.nan, 0, 0], 0.9),
                                         ([0.0] * 8, 1.0), ([0.0] * 8, -0.5), ([0.0] * 8, "0.9"), (None, 0.9)])
def test_settled_fit_refuses_garbled_input(errors, rho):
    with pytest.raises(MeasureError):
        m.settled_fit(errors, rho=rho)


def test_step_against_drift_takes_the_drift_out_both_signs():
    # vcp rises 0.1 mV a cycle; cycle 4 takes 0.2 mV down on top of it
    s = 0.4 + 1e-4 * np.arange(8)
    s[4:] -= 2e-4
    corr, drift = m.step_against_drift(s, 4)
    assert corr == pytest.approx(-2e-4, abs=1e-12) and drift == pytest.approx(1e-4, abs=1e-12)
    # the mirror: falling drift, an upward step
    corr, drift = m.step_against_drift(0.8 - s, 4)
    assert corr == pytest.approx(2e-4, abs=1e-12) and drift == pytest.approx(-1e-4, abs=1e-12)
    # the step read one cycle early is only drift: the cycle index matters
    corr, _ = m.step_against_drift(s, 3, before=2)
    assert corr == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("samples, k, before", [(np.zeros(6), 2, 2), (np.zeros(6), 6, 2), (np.zeros(6), 3, 0),
                                                (np.zeros(6), 3.0, 2), ([0, 0, np.inf, 0, 0], 3, 1), (None, 3, 2)])
def test_step_against_drift_refuses_garbled_input(samples, k, before):
    with pytest.raises(MeasureError):
        m.step_against_drift(samples, k, before)


# ---------------------------------------------------------------- the skip test (design review P5)

def test_comparison_tau_pairs_refp_with_its_own_fb_both_signs():
    ref = 6e-9 + T_REF * np.arange(5)
    refp = ref + 150 * PS
    fb = refp + np.array([1, 2, -3.4, 7, 0.5]) * PS
    assert m.comparison_tau(refp, fb, ref[2], T_REF) == pytest.approx(-3.4 * PS, abs=1e-18)
    assert m.comparison_tau(refp, fb, ref[3], T_REF) == pytest.approx(7 * PS, abs=1e-18)
    # the inputs swapped: the sign turns
    assert m.comparison_tau(fb, refp, ref[3] + 7 * PS, T_REF) == pytest.approx(-7 * PS, abs=1e-18)


@pytest.mark.parametrize("refp, fb, at", [
    ([6.15e-9, 10.15e-9], [6.151e-9], 10e-9),                       # no fb in the comparison
    ([6.15e-9, 10.15e-9], [10.151e-9, 10.2e-9], 10e-9),             # two fb edges in it
    ([6.15e-9], [6.151e-9], 10e-9),                                 # no refp after the reference edge
    ([6.15e-9, np.nan], [6.151e-9], 6e-9),                          # garbled
    (None, [6.151e-9], 6e-9),                                       # missing
])
def test_comparison_tau_refuses_a_missing_or_doubled_edge(refp, fb, at):
    with pytest.raises(MeasureError):
        m.comparison_tau(refp, fb, at, T_REF)


def test_skip_code_ends_at_the_largest_code_that_reads_early():
    lsb = 1.47 * PS
    # 2.2 ps above the zero: code c0 + 1 still reads 0 (0.73 ps above), c0 + 2 reads 1
    assert m.skip_code(2.2 * PS, lsb, 20) == 21
    assert m.skip_code(2.2 * PS, 2 * lsb, 20) == 20                 # a step twice as large
    assert m.skip_code(2.2 * PS, lsb / 2, 20) == 22
    # below the zero: c0 reads 1, and the search goes down until the comparison is at or above it
    assert m.skip_code(-2.2 * PS, lsb, 20) == 18
    assert m.skip_code(-0.1 * PS, lsb, 20) == 19
    assert m.skip_code(0.0, lsb, 20) == 20                          # at the zero: sign = [tau < z] = 0
    assert m.skip_code(100 * PS, lsb, 20) == 31 and m.skip_code(-100 * PS, lsb, 20) == 0


@pytest.mark.parametrize("args", [(np.nan, 1.47e-12, 20), (1e-12, 0.0, 20), (1e-12, -1.47e-12, 20),
                                  (1e-12, 1.47e-12, 32), (1e-12, 1.47e-12, 20.0), (None, 1.47e-12, 20)])
def test_skip_code_refuses_garbled_input(args):
    with pytest.raises(MeasureError):
        m.skip_code(*args)


def test_skip_codes_judged_across_the_nearest_boundary():
    lsb = 1.5 * PS
    assert m.skip_codes_judged(0.75 * PS, lsb, 20, 0.5 * PS) == [20]          # 0.75 ps from both boundaries
    assert m.skip_codes_judged(1.3 * PS, lsb, 20, 0.5 * PS) == [20, 21]       # 0.2 ps below c0 + 1's
    assert m.skip_codes_judged(0.3 * PS, lsb, 20, 0.5 * PS) == [19, 20]       # 0.3 ps above c0's
    assert m.skip_codes_judged(-0.3 * PS, lsb, 20, 0.5 * PS) == [19, 20]
    assert m.skip_codes_judged(0.75 * PS, lsb, 20, 0.8 * PS) == [19, 20, 21]  # wider than half a step
    assert m.skip_codes_judged(100 * PS, lsb, 20, 0.5 * PS) == [31]
    assert m.boundary_distance(1.3 * PS, lsb) == pytest.approx(0.2 * PS, abs=1e-18)
    assert m.boundary_distance(-0.3 * PS, lsb) == pytest.approx(0.3 * PS, abs=1e-18)
    with pytest.raises(MeasureError):
        m.skip_codes_judged(0.3 * PS, lsb, 20, -0.1 * PS)


def test_error_at_codes_moves_one_step_a_code_and_takes_the_worse_both_orders():
    lsb = 1.5 * PS
    for codes in ([20, 21], [21, 20]):
        code, e, at = m.error_at_codes(-1.0 * PS, 20, lsb, codes)
        assert at == {20: pytest.approx(-1.0 * PS, abs=1e-18), 21: pytest.approx(0.5 * PS, abs=1e-18)}
        assert (code, e) == (20, pytest.approx(-1.0 * PS, abs=1e-18))
    for codes in ([18, 19], [19, 18]):                                          # below c0: e falls
        code, e, _ = m.error_at_codes(0.2 * PS, 20, lsb, codes)
        assert (code, e) == (18, pytest.approx(-2.8 * PS, abs=1e-18))
    with pytest.raises(MeasureError):
        m.error_at_codes(0.2 * PS, 20, lsb, [])
    with pytest.raises(MeasureError):
        m.error_at_codes(np.nan, 20, lsb, [20])


def test_logic_bit_reads_the_level_and_refuses_a_middle_or_outside():
    t = np.array([0.0, 1e-9, 1.02e-9, 2e-9])
    v = np.array([0.0, 0.0, 0.7, 0.7])
    assert m.logic_bit(t, v, 0.5e-9, 0.7) == 0 and m.logic_bit(t, v, 1.5e-9, 0.7) == 1
    for at in (1.01e-9, 3e-9, np.nan):
        with pytest.raises(MeasureError):
            m.logic_bit(t, v, at, 0.7)
    with pytest.raises(MeasureError):
        m.logic_bit(t, v[:3], 0.5e-9, 0.7)


def test_sign_agrees_with_the_code_both_ways():
    assert m.sign_agrees(0, 21, 20) and m.sign_agrees(0, 20, 20) and not m.sign_agrees(0, 19, 20)
    assert m.sign_agrees(1, 19, 20) and not m.sign_agrees(1, 20, 20)
    for bit in (None, 2, True, 0.5):
        with pytest.raises(MeasureError):
            m.sign_agrees(bit, 20, 20)
