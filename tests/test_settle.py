"""Tests of the settling run's own measurements (benches/settle.py): the ring fit on a known table, the fit
deck's edges and judge() on synthetic waveforms of known answer, and garbled inputs, which must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import settle  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SimError  # noqa: E402

T_REF = settle.T_REF
PS = 1e12          # times compared in ps: pytest.approx's default abs (1e-12) would swallow seconds
VREG = 0.4


def step(t, at, width=3e-12):
    """A smooth 0..1 step at each time of `at` (a tanh of width), summed."""
    return sum(0.5 * (1 + np.tanh((t - a) / width)) for a in np.atleast_1d(at))


def pulses(t, rises, length, level=VREG, width=3e-12):
    return level * (step(t, rises, width) - step(t, np.asarray(rises) + length, width))


# ---- fit_ring ----

def table(f0=4.0e9, kv=2.4, kv2=-1.5, i0=0.5e-3, gi=3e-3, v0=0.41, dvs=(-5e-3, 0.0, 5e-3)):
    return [(v0 + d, f0 * math.exp(kv * d + kv2 * d * d), i0 + gi * d) for d in dvs]


@pytest.mark.parametrize("kv, kv2", [(2.4, -1.5), (3.1, 4.0)])
def test_fit_ring_gives_back_a_known_table(kv, kv2):
    got = settle.fit_ring(table(kv=kv, kv2=kv2), 0.41)
    assert got["f0"] == pytest.approx(4.0e9, rel=1e-9)
    assert got["kv"] == pytest.approx(kv, rel=1e-6)
    assert got["kv2"] == pytest.approx(kv2, rel=1e-4)
    assert got["i0"] == pytest.approx(0.5e-3, rel=1e-9)
    assert got["gi"] == pytest.approx(3e-3, rel=1e-6)


def test_fit_ring_about_another_point_and_in_either_order():
    # four points, given in a shuffled order, fitted about v0 + 5 mV: f0 is the frequency there
    rows = table(dvs=(5e-3, -5e-3, 10e-3, 0.0))
    got = settle.fit_ring(rows, 0.415)
    assert got["f0"] == pytest.approx(4.0e9 * math.exp(2.4 * 5e-3 - 1.5 * 25e-6), rel=1e-9)
    assert got["kv"] == pytest.approx(2.4 - 2 * 1.5 * 5e-3, rel=1e-6)
    # f and i swapped by mistake: the slope read from ln(i) is not the ring's
    swapped = [(v, i, f) for v, f, i in rows]
    with pytest.raises(AssertionError):
        assert settle.fit_ring(swapped, 0.415)["kv"] == pytest.approx(2.385, rel=1e-3)


@pytest.mark.parametrize("rows, v0", [
    ([], 0.41), (None, 0.41), (table()[:2], 0.41), (table(dvs=(0.0, 0.0, 5e-3)), 0.41),
    ([(0.40, -1e9, 1e-3), (0.41, 4e9, 1e-3), (0.42, 4e9, 1e-3)], 0.41),
    ([(0.40, float("nan"), 1e-3), (0.41, 4e9, 1e-3), (0.42, 4e9, 1e-3)], 0.41),
    ([(0.40, 4e9), (0.41, 4e9), (0.42, 4e9)], 0.41), (table(), float("nan"))])
def test_fit_ring_refuses_garbled_tables(rows, v0):
    with pytest.raises(MeasureError):
        settle.fit_ring(rows, v0)


# ---- judge ----

DINJ = 42e-12


def settle_waves(errors, n=16, phase=30e-12, lag=170e-12, step_ps=0.5):
    """A settling run's block waveforms: reference rising edges at 6 ns + k T (k >= 1 `phase` late); tau
    (1 V a ns) ramping from lag after each, held at 0.22, emptied 270 ps on; the phase p (1 V = N cycles)
    rising at 1/(4 ns), crossing 1 errors[k-1] before the injected edge k (tau = DINJ; k >= 1; a
    free-running crossing at 4 ns before the capture), pulled down 130 ps after each tau start; vctrl a
    ramp."""
    cycles = len(errors)
    ref = 6e-9 + np.arange(cycles + 1) * T_REF + np.r_[0.0, np.full(cycles, phase)]
    stop = ref[-1] + 0.75 * T_REF
    t = np.arange(0.0, stop, step_ps * 1e-12)
    vdd = 0.7
    refw = sum(vdd * (step(t, r, 8e-12) - step(t, r + T_REF / 2, 8e-12)) for r in ref)
    start = ref + lag
    tau = np.zeros_like(t)
    for a in start:
        inside = (t >= a) & (t < a + 270e-12)
        tau[inside] = np.minimum((t[inside] - a) * 1e9, 0.22)
    inj = start + DINJ
    nat = np.r_[4e-9, inj[1:] - np.asarray(errors), inj[-1] + 4e-9]
    pulls = np.r_[0.0, start + 130e-12]
    fn = 1 / 4e-9
    p = np.zeros_like(t)
    for k in range(pulls.size):
        seg = (t >= pulls[k]) & (t < (pulls[k + 1] if k + 1 < pulls.size else np.inf))
        p[seg] = 1 + fn * (t[seg] - nat[k])
    w = {"time": t, "ref": refw, "xosc.tau": tau, "xosc.p": p, "vctrl": 0.40 + 1e-4 * t / T_REF}
    return w, ref, vdd


@pytest.mark.parametrize("n", [16, 10])
def test_judge_gives_the_known_errors_counts_and_vctrl(n):
    # both signs: a fast ring (the natural edge first, e > 0) and a slow one (e < 0)
    errors = [29e-12, 12e-12, -3e-12, -7.5e-12, -7.4e-12]
    w, ref, vdd = settle_waves(errors, n)
    got = settle.judge(w, n, vdd, DINJ)
    assert got["errors"] * PS == pytest.approx(np.array(errors) * PS, abs=0.01)
    assert got["counts"].tolist() == [n] * len(errors)
    assert got["vctrl"] == pytest.approx(0.40 + 1e-4 * (ref[1:] + T_REF / 2) / T_REF, abs=1e-9)
    assert got["tinj"] * PS == pytest.approx((ref[1:] + 170e-12 + DINJ) * PS, abs=0.01)


def test_judge_catches_a_swapped_edge_and_a_factor_of_two():
    errors = [20e-12, -6e-12, -7e-12]
    w, _, vdd = settle_waves(errors)
    # the injected edge read at twice dinj is 42 ps off: every error moves by it
    got = settle.judge(w, 16, vdd, 2 * DINJ)["errors"]
    assert got * PS == pytest.approx((np.array(errors) + DINJ) * PS, abs=0.01)
    # the natural edge and the injected one swapped (p's crossing taken as the injected edge, tau's as the
    # natural one) would give the errors' opposite: judge reads them as given, sign kept
    assert np.all(np.sign(settle.judge(w, 16, vdd, DINJ)["errors"]) == np.sign(errors))


def test_judge_counts_a_missing_and_an_extra_natural_edge():
    errors = [5e-12, 3e-12, 2e-12]
    w, ref, vdd = settle_waves(errors)
    t, p = w["time"], w["xosc.p"].copy()
    start = ref + 170e-12
    # cycle 2 loses its natural edge (the ring was replaced before it came): p held under 1 until the pull
    seg = (t >= start[1] + 130e-12) & (t < start[2] + 130e-12)
    p[seg] = np.minimum(p[seg], 0.999)
    # cycle 3 gets a second natural edge (the phase passes 1 twice)
    p[(t >= start[3] + 60e-12) & (t < start[3] + 80e-12)] -= 0.5
    w["xosc.p"] = p
    got = settle.judge(w, 16, vdd, DINJ)
    assert got["counts"].tolist() == [16, 15, 17]


@pytest.mark.parametrize("damage", ["no_tau", "nan_p", "no_injection", "n_text", "short", "dinj_nan", "dinj_0"])
def test_judge_refuses_garbled_input(damage):
    w, _, vdd = settle_waves([4e-12, 2e-12, 1e-12])
    n, dinj = 16, DINJ
    if damage == "no_tau":
        del w["xosc.tau"]
    elif damage == "nan_p":
        w["xosc.p"] = w["xosc.p"].copy()
        w["xosc.p"][1000] = np.nan
    elif damage == "no_injection":
        w["xosc.tau"] = w["xosc.tau"] * (w["time"] < 12e-9)      # the block stopped injecting
    elif damage == "n_text":
        n = "16"
    elif damage == "short":
        w = {k: v[:50] for k, v in w.items()}
    elif damage == "dinj_nan":
        dinj = float("nan")
    elif damage == "dinj_0":
        dinj = 0.0
    with pytest.raises(MeasureError):
        settle.judge(w, n, vdd, dinj)


# ---- fit_edges ----

def fit_waves(n=16, period=250e-12, dd=0.8e-12, dinj=42e-12, dfb=-2.5e-12, dfbv=15e-12, e=-2e-12, cin=19e-15,
              cycles=4, rise=12e-12):
    """The fit deck's waveforms: refd rising every T_REF from 6 ns; x1 falling at t_inj + dd + m period
    (m = 1..N-1) after each injected edge t_inj = t_refd + dinj, the next injected edge e after t_nat;
    fb rising dfb after t_nat with a linear 0-100 % ramp of rise/0.6, fbv dfbv after t_nat; the mux's refd
    current a 100 ps pulse holding cin * vreg."""
    t = np.arange(0.0, 6e-9 + (cycles + 0.5) * T_REF, 0.1e-12)
    refd_t = 6e-9 + np.arange(cycles + 1) * T_REF
    inj = refd_t + dinj
    falls, fbs, fbvs = [], [], []
    for k in range(cycles):
        falls += [inj[k]] + [inj[k] + dd + m * period for m in range(1, n)]
        t_nat = inj[k] + dd + n * period
        fbs.append(t_nat + dfb)
        fbvs.append(t_nat + dfbv)
        inj[k + 1] = t_nat + e
        refd_t[k + 1] = inj[k + 1] - dinj
    falls.append(inj[cycles])
    falls = np.array(falls)
    x1 = VREG * (1 - step(t, falls) + step(t, falls + period / 2)).clip(0, 1)
    ramp = rise / 0.6
    fb = sum(VREG * np.clip((t - (f - ramp / 2)) / ramp, 0, 1) * (t < f + 100e-12) for f in fbs)
    fbv = sum(0.7 * (step(t, f) - step(t, f + 100e-12)) for f in fbvs)
    refd = pulses(t, refd_t, 250e-12)
    iref = sum(((t >= r - 50e-12) & (t < r + 50e-12)) * cin * VREG / 100e-12 for r in refd_t)
    return {"time": t, "refd": refd, "x1": x1, "fb": fb, "fbv": fbv, "i(vrefdi)": iref, "vreg": VREG}


def test_fit_edges_gives_the_known_delays():
    got = settle.fit_edges(fit_waves(), 16, 0.7, first=1)
    want = {"dinj": 42e-12, "dd": 0.8e-12, "period": 250e-12, "dfb": -2.5e-12, "dfbv": 15e-12, "e": -2e-12,
            "trise": 12e-12}
    for key, value in want.items():
        assert got[key] * PS == pytest.approx(value * PS, abs=0.02), key
    assert got["cin"] == pytest.approx(19e-15, rel=0.01)
    # the other sign of each delay, and N = 10
    got = settle.fit_edges(fit_waves(n=10, dd=-0.5e-12, dfb=3e-12, e=4e-12), 10, 0.7, first=1)
    for key, value in {"dd": -0.5e-12, "dfb": 3e-12, "e": 4e-12}.items():
        assert got[key] * PS == pytest.approx(value * PS, abs=0.02), key


@pytest.mark.parametrize("damage", ["wrong_n", "no_fb", "vreg_nan", "no_current", "one_cycle"])
def test_fit_edges_refuses_garbled_input(damage):
    w = fit_waves(cycles=3)
    n, first = 16, 1
    if damage == "wrong_n":
        n = 15
    elif damage == "no_fb":
        w["fb"] = np.zeros_like(w["time"])
    elif damage == "vreg_nan":
        w["vreg"] = float("nan")
    elif damage == "no_current":
        del w["i(vrefdi)"]
    elif damage == "one_cycle":
        first = 3
    with pytest.raises(MeasureError):
        settle.fit_edges(w, n, 0.7, first=first)


# ---- the deck's parameters ----

def test_deck_params_refuse_a_regulator_with_other_inner_nodes():
    p = {"trim": 20, "ltrim": 20, "vref": 0.41, "vlock": 0.41, "ldo": {k: 0.3 for k in settle.LDO_NODES}}
    fitted = {k: 1.0 for k in ("f0", "kv", "kv2", "i0", "gi", "dinj", "dd", "dfb", "dout", "trise", "cin")}
    out = settle.deck_params(16, p, fitted, 12e-9, 80)
    assert out["trim_code"] == 20 and out["ldo_vpc"] == 0.3 and out["phase"] == pytest.approx(30e-12)
    p["ldo"] = dict(p["ldo"], extra=0.1)
    with pytest.raises(SimError):
        settle.deck_params(16, p, fitted, 12e-9, 80)


def test_settle_deck_has_every_parameter_the_script_sets():
    text = (ROOT / "benches" / "settle.sp").read_text()
    p = {"trim": 20, "ltrim": 20, "vref": 0.41, "vlock": 0.41, "ldo": {k: 0.3 for k in settle.LDO_NODES}}
    fitted = {k: 1.0 for k in ("f0", "kv", "kv2", "i0", "gi", "dinj", "dd", "dfb", "dout", "trise", "cin")}
    for key in settle.deck_params(16, p, fitted, 12e-9, 80):
        assert f" {key}=" in text, key
    assert text.count(settle.BLOCK_INCLUDE) == 1


# ---- gate_offset ----

@pytest.mark.parametrize("low, high, want_ps", [(10e-12, 30e-12, -1.5625), (30e-12, 10e-12, 1.5625),
                                                (20e-12, 20e-12, 0.0)])
def test_gate_offset_of_an_edge_of_two_slopes(low, high, want_ps):
    # refd rises through its lower half in `low` and its upper half in `high` (linear pieces): the gate
    # spans the middle half, so tau starts (low - high)/2 * (5/32) * 2 from the crossing: the integral of
    # the smooth step over a half is 5/32 of that half's span in time
    tc = 1e-9
    t = np.linspace(0.0, 2e-9, 400001)
    refd = np.interp(t, [0.0, tc - low, tc, tc + high, 2e-9], [0.0, 0.0, VREG / 2, VREG, VREG])
    assert settle.gate_offset(t, refd, VREG, tc) * PS == pytest.approx(want_ps, abs=0.002)


@pytest.mark.parametrize("damage", ["short", "nan", "outside"])
def test_gate_offset_refuses_garbled_input(damage):
    t = np.linspace(0.0, 2e-9, 20001)
    refd = np.interp(t, [0.0, 0.98e-9, 1.02e-9, 2e-9], [0.0, 0.0, VREG, VREG])
    tc = 1e-9
    if damage == "short":
        refd = refd[:100]
    elif damage == "nan":
        refd[5000] = np.nan
    elif damage == "outside":
        tc = 1.95e-9
    with pytest.raises(MeasureError):
        settle.gate_offset(t, refd, VREG, tc)
