"""Tests of the loop bench's own measurements (benches/loop.py): the codes from the model, the
half-period deviation, the secant, the step comparison's pieces."""
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import presets  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402


def test_parse_codes_reads_each_n_and_the_settled_error():
    out = ("codes_n16: band = 5 trim = 20 ltrim = 19 lock_us = 8.5680 e_ps = -2.1437\n"
           "codes_n16_e: e_ps = -2.1437 e_bench_ps = -2.0000\n"
           "codes_n10: band = 22 trim = 18 ltrim = 21 lock_us = 8.5760 e_ps = 0.5000\n"
           "codes_n10_e: e_ps = 0.5000 e_bench_ps = 0.4000\n")
    got = presets.parse_codes(out, [16, 10])
    assert got[16] == {"band": 5, "trim": 20, "ltrim": 19, "e": pytest.approx(-2.1437e-12, rel=1e-9),
                       "e_bench": pytest.approx(-2.0e-12, rel=1e-9)}
    assert got[10] == {"band": 22, "trim": 18, "ltrim": 21, "e": pytest.approx(0.5e-12, rel=1e-9),
                       "e_bench": pytest.approx(0.4e-12, rel=1e-9)}


@pytest.mark.parametrize("out", [
    "codes_n16: band = 5 trim = 20 ltrim = 19 lock_us = 8.5680 e_ps = -2.1\n",          # N = 10 missing
    "",                                                                                   # nothing
    "codes_n16: band = 5 trim = 20 ltrim = 19 lock_us = 8.5680 e_ps = nan\n"
    "codes_n10: band = 22 trim = 18 ltrim = 21 lock_us = 8.5760 e_ps = 0.5\n",          # not a number
    "codes_n16: band = 5 trim = 20 ltrim = 19 lock_us = 8.5680 e_ps = -2.1\n" * 2
    + "codes_n10: band = 22 trim = 18 ltrim = 21 lock_us = 8.5760 e_ps = 0.5\n",        # printed twice
    "codes_n16: band = x trim = 20 ltrim = 19 lock_us = 8.5680 e_ps = -2.1\n"
    "codes_n10: band = 22 trim = 18 ltrim = 21 lock_us = 8.5760 e_ps = 0.5\n",          # garbled
    "codes_n16: band = 5 trim = 20 ltrim = 19 lock_us = 8.5680 e_ps = -2.1\n"
    "codes_n10: band = 22 trim = 18 ltrim = 21 lock_us = 8.5760 e_ps = 0.5\n"
    "codes_n10_e: e_ps = 0.5 e_bench_ps = 0.4\n",                                       # N = 16's e_bench missing
    "codes_n16: band = 5 trim = 20 ltrim = 19 lock_us = 8.5680 e_ps = -2.1\n"
    "codes_n16_e: e_ps = -2.1 e_bench_ps = nan\n"
    "codes_n10: band = 22 trim = 18 ltrim = 21 lock_us = 8.5760 e_ps = 0.5\n"
    "codes_n10_e: e_ps = 0.5 e_bench_ps = 0.4\n",                                       # e_bench not a number
])
def test_parse_codes_refuses_missing_or_garbled(out):
    with pytest.raises(loop.SimError):
        presets.parse_codes(out, [16, 10])


def test_model_codes_refuses_a_failed_model_run():
    class Proc:
        returncode, stdout, stderr = 3, "", "mdll_model: not locked"
    if not presets.MODEL_BIN.exists():
        pytest.fail("the model executable is missing: make model-bin")
    with pytest.raises(loop.SimError):
        presets.model_codes("tt", [16], run=lambda *a, **k: Proc())


def test_model_codes_at_tt_and_an_override_moves_them():
    """The real model executable on the committed tt parameter file: the codes are in range, and a 6 ps
    later lock point (pfd_tau0_s) moves the lock-point trim."""
    if not presets.MODEL_BIN.exists():
        pytest.fail("the model executable is missing: make model-bin")
    base = presets.model_codes("tt", [16])[16]
    assert 0 <= base["band"] <= 31 and 0 <= base["trim"] <= 31 and 0 <= base["ltrim"] <= 31
    assert abs(base["e"]) < 10e-12
    moved = presets.model_codes("tt", [16], sets=["pfd_tau0_s=6e-12"])[16]
    assert moved["ltrim"] != base["ltrim"]
    with pytest.raises(loop.SimError):
        presets.model_codes("tt", [16], sets=["no_such_key=1"])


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


def test_secant_finds_the_zero_of_a_line_and_a_curve():
    # a ring whose frequency error is linear in vreg with its zero at 0.4123 V: found to SECANT_TOL
    got, current, ok = presets.secant(lambda step, v: (2.5 * (v - 0.4123), 1e-3 * step), 0.40, 1e-3)
    assert ok and abs(got - 0.4123) < presets.SECANT_TOL
    assert current > 0          # the ring current is the last run's
    got, _, ok = presets.secant(lambda step, v: (math.exp(3 * (v - 0.38)) - 1, 0.0), 0.40, 1e-3)
    assert ok and abs(got - 0.38) < presets.SECANT_TOL


def test_secant_sign_of_the_slope_does_not_matter():
    # the pump's charge falls as vreg rises (a faster ring): the same zero either way
    up, _, _ = presets.secant(lambda step, v: (v - 0.45, 0.0), 0.40, 1e-3)
    down, _, _ = presets.secant(lambda step, v: (0.45 - v, 0.0), 0.40, 1e-3)
    assert abs(up - 0.45) < presets.SECANT_TOL and abs(down - 0.45) < presets.SECANT_TOL


def test_secant_that_cannot_move_says_so():
    got, _, ok = presets.secant(lambda step, v: (1.0, 0.0), 0.40, 1e-3)
    assert not ok and got in (0.40, 0.401)


def test_pump_waits_out_the_capture_cycles():
    # the pump comes on at the falling edge of ref one cycle after the first injection: after the second
    # reference edge, before the third
    import loopdeck
    body, _ = loopdeck.deck_body(n=10, cycles=4, ref_first=5e-9, transistors=loopdeck.BLOCKS)
    line = next(ln for ln in body.splitlines() if ln.startswith("Vcp_en "))
    pts = [float(x) for x in line.split("PWL(")[1].split(")")[0].replace("{vdd}", "1").split()]
    times, levels = pts[0::2], pts[1::2]
    rise = times[levels.index(1.0) - 1]
    assert rise == pytest.approx(5e-9 + 1.5 * 4e-9, abs=1e-15)
    assert ".options" in body and "abstol=1e-10" in body


def test_pump_on_follows_the_logic_count():
    # inj_en rises half a period before the first (capture) edge; cp_en `capture` cycles after it
    assert presets.pump_on(2, ref_first=5e-9, f_ref=250e6) == pytest.approx(5e-9 + 1.5 * 4e-9, abs=1e-18)
    assert presets.pump_on(3, ref_first=5e-9, f_ref=250e6) == pytest.approx(5e-9 + 2.5 * 4e-9, abs=1e-18)
    with pytest.raises(loop.SimError):
        presets.pump_on(0)


def test_capture_cycles_reads_one_count_and_refuses_garbage(tmp_path, monkeypatch):
    class Proc:
        def __init__(self, out, rc=0):
            self.stdout, self.stderr, self.returncode = out, "", rc
    monkeypatch.setattr(presets, "MODEL_BIN", tmp_path / "mdll_model")
    with pytest.raises(loop.SimError):            # no executable
        presets.capture_cycles(run=lambda *a, **k: Proc("capture_cycles = 2\n"))
    (tmp_path / "mdll_model").write_text("")
    assert presets.capture_cycles(run=lambda *a, **k: Proc("capture_cycles = 2\n")) == 2
    assert presets.capture_cycles(run=lambda *a, **k: Proc("capture_cycles = 3\n")) == 3
    for bad in ("", "capture_cycles = x\n", "capture_cycles = 2\ncapture_cycles = 2\n"):
        with pytest.raises(loop.SimError):
            presets.capture_cycles(run=lambda *a, **k: Proc(bad))
    with pytest.raises(loop.SimError):
        presets.capture_cycles(run=lambda *a, **k: Proc("capture_cycles = 2\n", rc=1))


def bias_ports():
    text = (ROOT / "spice" / "bias.sp").read_text()
    line = next(ln for ln in text.splitlines() if ln.lower().startswith(".subckt bias "))
    return line.split()[2:]


@pytest.mark.parametrize("transistors", [("bias", "cp", "ldo"), ()])
def test_bias_instances_follow_the_bias_ports_with_top_low(transistors):
    # the transistor block and its behavioural stand-in share the port order vdd vss top bot ibcp ibldo
    # vpre; the loop bench's DC decks hold top and bot low (vpre, not vtop or vbot)
    ports = bias_ports()
    assert ports == ["vdd", "vss", "top", "bot", "ibcp", "ibldo", "vpre"]
    for text in (presets.bias_deck(transistors), presets.ldo_deck(0.40, 1e-3, transistors)):
        line = next(ln for ln in text.splitlines() if ln.startswith("xbias "))
        nets = line.split()[1:-1]
        assert len(nets) == len(ports), line
        assert nets[ports.index("top")] == "vss" and nets[ports.index("bot")] == "vss", line
        assert nets[ports.index("vpre")] == "vpre", line


class _Cells:
    def __init__(self, path):
        self.cells = path


def test_subckt_nodes_reads_internal_nodes_through_an_include(tmp_path):
    block = tmp_path / "blk.sp"
    block.write_text(".subckt blk vdd vss in out\n"
                     "* a comment line\n"
                     "Nm1 mid in vss vss nmos_slvt l=20n nfin=2   ; a device\n"
                     "Nm2 out mid vdd vdd pmos_slvt l=20n nfin=2\n"
                     "R1 mid tap {1k*rscale}\n"
                     "C1 tap vss {1f*cscale}\n"
                     ".ends blk\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'.include "{block}"\n')
    assert presets.subckt_nodes(_Cells(cells), "blk") == ["mid", "tap"]
    with pytest.raises(loop.SimError):
        presets.subckt_nodes(_Cells(cells), "other")          # no such block
    block.write_text(".subckt blk vdd vss in out\nXsub in out other\n.ends blk\n")
    with pytest.raises(loop.SimError):
        presets.subckt_nodes(_Cells(cells), "blk")            # a line the reader does not know


def test_lock_run_body_starts_the_regulator_at_its_dc_state():
    p = {"band": 5, "trim": 20, "ltrim": 19, "vref": 0.43, "vlock": 0.431, "ldo": {"gr": 0.2087, "pg": 0.536}}
    body, stop = presets.lock_run_body(16, p, 72, loopdeck.BLOCKS, 2, step_ps=20.0, step_cycle=30)
    ic = [ln for ln in body.splitlines() if ln.startswith(".ic ")]
    assert len(ic) == 1
    assert "v(xldo.gr)=0.2087000" in ic[0] and "v(xldo.pg)=0.5360000" in ic[0]
    assert "v(vreg)=0.4310000" in ic[0] and "v(vctrl)=0.43" in ic[0]
    assert re.search(r"^\.tran .* uic$", body, re.M)
    assert re.search(r"^Vtrim|^Vt4 t4_s vss \{vdd\}$", body, re.M)      # trim 20 = 10100
    assert re.search(r"^Vlt0 lt0_s vss \{vdd\}$", body, re.M)           # ltrim 19 = 10011


class _RetryBench:
    """A bench whose first run stops on 'Timestep too small' (or on another error)."""
    def __init__(self, error):
        self.error, self.calls, self.notes = error, 0, []

    def run(self, path, want=(), stop=None):
        self.calls += 1
        if self.calls == 1:
            raise loop.SimError(self.error)
        return {}, "", 12.0

    def note(self, text):
        self.notes.append(text)


def test_run_retrying_cuts_the_step_once(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("x\n.tran 5.000e-12 2.960500e-07 0 5.000e-12 uic\n.end\n")
    b = _RetryBench("doAnalyses: TRAN:  Timestep too small; time = 1.9e-09")
    assert presets.run_retrying(b, deck, 2.96e-7) == ({}, "", 12.0)
    assert b.calls == 2
    assert ".tran 3.500e-12 2.960500e-07 0 3.500e-12 uic" in deck.read_text()
    b = _RetryBench("Timestep too small")
    b.run = lambda *a, **k: (_ for _ in ()).throw(loop.SimError("Timestep too small"))
    with pytest.raises(loop.SimError):
        presets.run_retrying(b, deck, 2.96e-7, tries=2)     # still too small after the last cut: fails
    assert ".tran 2.450e-12 2.960500e-07 0 2.450e-12 uic" in deck.read_text()
    other = _RetryBench("ngspice exit 1; Error: unknown subckt")
    with pytest.raises(loop.SimError):
        presets.run_retrying(other, deck, 2.96e-7)          # any other failure stands
    assert other.calls == 1


class _NoteBench:
    def __init__(self):
        self.notes = []

    def note(self, text):
        self.notes.append(text)


def _run_errors(pre, base, tail):
    """A lock run's injected-edge errors, one a reference cycle from cycle 1 (measure.injected_error): pre
    up to the step's cycle STEP_CYCLE, which is 20 ps above the one before, then base + tail[k], and the
    run's end at base; as many as the N = 16 run gives (STEP_CYCLE + TAIL + 2 cycles)."""
    e = [pre] * (loop.STEP_CYCLE - 1) + [pre + 20e-12] + [base + t for t in tail]
    return np.array(e[:loop.STEP_CYCLE + loop.TAIL + 2])


def test_step_compare_against_the_model_known_tails(monkeypatch):
    rho, g = 0.8, 0.065          # a tail that has settled by the run's last cycles (the baseline's premise)
    model_e = np.array([20e-12] + [-g * 20e-12 * rho ** k for k in range(60)])
    monkeypatch.setattr(loop.model, "step_errors", lambda b, path: (0.0, model_e))
    same = _run_errors(-7e-12, -7e-12, [-g * 20e-12 * rho ** k for k in range(60)])
    got = loop.step_compare(_NoteBench(), same, "tt")
    assert got["peak_diff_pct"] == pytest.approx(0, abs=1e-6)
    assert got["settle_diff_pct"] == pytest.approx(0, abs=1.0)    # the baseline, the run's end, 0.01 ps off
    assert got["e1_diff_pct"] == pytest.approx(0, abs=1.0)
    assert got["e2_diff_ps"] == pytest.approx(0, abs=0.02)
    # a transistor tail twice the model's first correction, decaying twice as fast in log terms
    fast = _run_errors(-7e-12, -7e-12, [-2 * g * 20e-12 * rho ** (2 * k) for k in range(60)])
    got = loop.step_compare(_NoteBench(), fast, "tt")
    assert got["e1_diff_pct"] == pytest.approx(100, rel=1e-3)
    slow, quick = 3 + math.log(0.05) / math.log(rho), 3 + math.log(0.05) / math.log(rho ** 2)
    assert got["settle_diff_pct"] == pytest.approx((1 - quick / slow) * 100, abs=0.1)
    assert got["step_settle_cycles"] == pytest.approx(quick, rel=1e-3)
    assert got["model_step_settle_cycles"] == pytest.approx(slow, rel=1e-4)
    assert got["step_peak_ps"] == pytest.approx(20, rel=1e-9)
    e2_tr, e2_mo = -2 * g * 20 * rho ** 2, -g * 20 * rho
    assert (got["step_e2_ps"], got["model_step_e2_ps"]) == pytest.approx((e2_tr, e2_mo), abs=0.01)
    assert got["e2_diff_ps"] == pytest.approx(abs(e2_tr - e2_mo), abs=0.01)


def _lead_tail(lead, a=-1.4e-12, g=0.072, cycles=60):
    """A step response: the 20 ps peak, e(1) and e(2) = lead, then from cycle 3 the tail a (1 - g)^(k - 3)."""
    return np.array([20e-12, *lead] + [a * (1 - g) ** k for k in range(cycles - 2)])


@pytest.mark.parametrize("tr_lead, mo_lead", [((-3.2e-12, 1.8e-12), (-0.44e-12, -0.98e-12)),
                                              ((-0.44e-12, -0.98e-12), (-3.2e-12, 1.8e-12))])
def test_step_compare_reads_the_lead_as_points_and_the_tail_from_cycle_3(monkeypatch, tr_lead, mo_lead):
    """Design review P4: the same tail behind unlike leads (the transistors' -3.2, +1.8 ps, the model's
    -0.44, -0.98 ps), each way round: the settling agrees, e(1) and e(2) show the lead."""
    monkeypatch.setattr(loop.model, "step_errors", lambda b, path: (0.0, _lead_tail(mo_lead)))
    twin = -3e-12 - 0.1e-12 * np.arange(45)        # a twin still drifting 0.1 ps a cycle
    step = twin.copy()
    step[3:] += _lead_tail(tr_lead)[:42]
    b = _NoteBench()
    got = loop.step_compare(b, step, "tt", step_cycle=4, twin=twin)
    assert got["settle_diff_pct"] == pytest.approx(0, abs=0.01)
    assert got["step_settle_cycles"] == pytest.approx(3 + math.log(0.05) / math.log(0.928), rel=1e-4)
    assert got["e1_diff_pct"] == pytest.approx(abs(tr_lead[0] / mo_lead[0] - 1) * 100, rel=1e-6)
    assert got["e2_diff_ps"] == pytest.approx(2.78, abs=1e-6)
    assert (got["step_e1_ps"], got["step_e2_ps"]) == pytest.approx((tr_lead[0] * 1e12, tr_lead[1] * 1e12), abs=1e-6)
    assert any(n.startswith("step (transistors):") for n in b.notes)


def test_step_compare_leaves_out_a_ratio_to_a_model_zero(monkeypatch):
    monkeypatch.setattr(loop.model, "step_errors", lambda b, path: (0.0, _lead_tail((0.0, -0.9e-12))))
    twin = np.full(45, -3e-12)
    step = twin.copy()
    step[3:] += _lead_tail((-3.2e-12, 1.8e-12))[:42]
    b = _NoteBench()
    got = loop.step_compare(b, step, "tt", step_cycle=4, twin=twin)
    assert "e1_diff_pct" not in got and any("no e1_diff_pct" in n for n in b.notes)
    assert got["peak_diff_pct"] == pytest.approx(0, abs=1e-6)
    assert got["e2_diff_ps"] == pytest.approx(2.7, abs=1e-6)


def test_step_compare_without_a_fit_gives_no_figures(monkeypatch):
    monkeypatch.setattr(loop.model, "step_errors", lambda b, path: (0.0, np.zeros(61)))
    flat = _run_errors(-7e-12, -7e-12, [0.0] * 60)                       # no tail to fit
    b = _NoteBench()
    assert loop.step_compare(b, flat, "tt") == {}
    assert any("no comparison" in n for n in b.notes)
    with pytest.raises(measure.MeasureError):
        loop.step_compare(b, flat[:40], "tt")                            # a run too short for its step


def _mismatch_result(rs, r0=-2.2e-12, unlocked=()):
    seeds = {0: {"r": r0}}
    seeds.update({s: {"r": (None if s in unlocked else r)} for s, r in rs.items()})
    return {"seeds": seeds, "r0": r0, "unlocked": list(unlocked), "cpu": {0: 60.0, 1: 120.0}}


def test_static_error_is_the_worst_over_n_and_seeds():
    """Review L3's numbers: e0 = -3.75 + 1.2 ps at the nominal codes, a seed whose residual sits 2.5 ps
    below r0 gives 5.05 ps; the other N's smaller e0 does not win; both orders of the seeds."""
    for rs in ({1: -2.2e-12 - 2.5e-12, 2: -2.2e-12 + 1.0e-12}, {2: -2.2e-12 + 1.0e-12, 1: -2.2e-12 - 2.5e-12}):
        got = loop.static_error_figures(_NoteBench(), _mismatch_result(rs), {16: -2.55e-12, 10: -0.5e-12})
        assert got["static_err_ps"] == pytest.approx(5.05, abs=1e-9)
        assert got["static_err_n10_ps"] == pytest.approx(3.0, abs=1e-9)
        assert got["cpu_min_mismatch"] == pytest.approx(3.0)
    mirrored = loop.static_error_figures(_NoteBench(), _mismatch_result({1: -2.2e-12 + 2.5e-12}), {16: 2.55e-12})
    assert mirrored["static_err_ps"] == pytest.approx(5.05, abs=1e-9)


def test_static_error_without_a_seed_gives_no_figure():
    b = _NoteBench()
    got = loop.static_error_figures(b, _mismatch_result({1: -3e-12, 7: 0.0}, unlocked=(7,)), {16: -2e-12})
    assert "static_err_ps" not in got and got["mismatch_unlocked_seeds"] == 1
    assert any("seed 7" in n for n in b.notes)


def test_transistor_blocks_of_the_options():
    import argparse
    ns = lambda **k: argparse.Namespace(**{"behavioural": False, "transistors": None, **k})
    assert presets.transistor_blocks(ns()) == loopdeck.BLOCKS
    assert presets.transistor_blocks(ns(behavioural=True)) == ()
    assert presets.transistor_blocks(ns(transistors="ring,,pfd")) == ("ring", "pfd")


# ---- the CI's form: the two-run form's transistor cycles and the step against its twin ----

def _ten_run(n, vcp, errors, counts=None):
    return {"counts": np.array(counts if counts is not None else [n - 1] + [n] * 11), "vcp": np.array(vcp),
            "errors": np.array(errors)}


def test_two_run_cycles_reads_the_correction_against_the_drift():
    # vcp rises 0.03 mV a cycle; the error's cycle (edge 5) takes 0.2 mV off: the right sign for a late reference
    vcp = 0.4 + 3e-5 * np.arange(13)
    vcp[5:] -= 2e-4
    errors = [0.0] * 4 + [30e-12, -7e-12, -3e-12] + [-5e-12 - 2e-12 * 0.9 ** k for k in range(5)]
    got = loop.two_run_cycles(_NoteBench(), _ten_run(16, vcp, errors), 16, 2, 5, 0.9)
    assert got["count_ok"] == 1 and got["sign_ok"] == 1
    assert got["correction_mv"] == pytest.approx(-0.2, abs=1e-9)
    assert got["drift_mv"] == pytest.approx(0.03, abs=1e-9)
    assert got["static_fit"] == pytest.approx(-5e-12, abs=1e-16)


def test_two_run_cycles_refuses_a_wrong_sign_a_small_step_or_a_wrong_count():
    errors = [0.0] * 12
    up = 0.4 + np.r_[np.zeros(5), np.full(8, 2e-4)]              # vcp rises on a late reference: wrong sign
    assert loop.two_run_cycles(_NoteBench(), _ten_run(16, up, errors), 16, 2, 5, 0.9)["sign_ok"] == 0
    small = 0.4 + 1e-4 * np.arange(13)                           # falls by less than twice the drift
    small[5:] -= 1.5e-4
    assert loop.two_run_cycles(_NoteBench(), _ten_run(16, small, errors), 16, 2, 5, 0.9)["sign_ok"] == 0
    down = 0.4 - np.r_[np.zeros(5), np.full(8, 2e-4)]
    short = [15] + [16] * 6 + [15] + [16] * 4                    # a cycle of 15 periods after capture
    assert loop.two_run_cycles(_NoteBench(), _ten_run(16, down, errors, short), 16, 2, 5, 0.9)["count_ok"] == 0
    assert loop.two_run_cycles(_NoteBench(), _ten_run(10, down, errors, [9] + [10] * 11), 10, 2, 5, 0.9)[
        "count_ok"] == 1


def test_step_compare_takes_the_twin_cycle_by_cycle(monkeypatch):
    rho, g = 0.8, 0.065
    model_e = np.array([20e-12] + [-g * 20e-12 * rho ** k for k in range(60)])
    monkeypatch.setattr(loop.model, "step_errors", lambda b, path: (0.0, model_e))
    # a twin still drifting 0.1 ps a cycle: the step run is the twin plus the model's response from edge 4
    twin = -3e-12 - 0.1e-12 * np.arange(45)
    step = twin.copy()
    step[3:] += model_e[:42]
    got = loop.step_compare(_NoteBench(), step, "tt", step_cycle=4, twin=twin)
    assert got["peak_diff_pct"] == pytest.approx(0, abs=1e-6)
    assert got["settle_diff_pct"] == pytest.approx(0, abs=1.0)
    # the same run judged against its own last cycles (the full run's rule) reads the drift as tail
    drifting = loop.step_compare(_NoteBench(), np.r_[step, np.full(30, step[-1])], "tt", step_cycle=4)
    assert drifting.get("settle_diff_pct", 100) > 5
    with pytest.raises(measure.MeasureError):
        loop.step_compare(_NoteBench(), step, "tt", step_cycle=4, twin=twin[:40])


def test_jobs_of_the_ci_form_and_of_the_full_runs():
    import argparse
    ci = loop.jobs(argparse.Namespace(full=False, cycles=None), [16, 10], 2)
    assert set(ci) == {"ten_n16", "ten_n10", "twin_n16", "step_n16"}
    assert ci["ten_n10"] == (10, 2 + loop.TEN, dict(phase_ps=0.0, step_ps=loop.TEN_ERROR_PS, step_cycle=5))
    assert ci["step_n16"][2]["step_cycle"] == loop.STEP_EDGE and "step_ps" not in ci["twin_n16"][2]
    assert max(c for _, c, _ in ci.values()) <= 45
    full = loop.jobs(argparse.Namespace(full=True, cycles=None), [16, 10], 2)
    assert full["lock_n16"][2]["step_cycle"] == loop.STEP_CYCLE and "step_ps" not in full["lock_n10"][2]


def _ring(n, t_inj, period, high):
    """x1 of a ring injected at t_inj (its falling edges), n periods a cycle, each rise `high` after the
    fall before it. Returns (rises, falls)."""
    fall = np.concatenate([ti + period * np.arange(n) for ti in t_inj])
    return fall + high, fall


def test_periods_count_between_injected_edges_not_reference_edges():
    n, t_ref, delay = 10, 4e-9, 60e-12
    period = t_ref / n
    ref = 6e-9 + t_ref * np.arange(8)
    # each cycle's last rise of x1 lands 10 ps after the next reference edge's place on the grid
    high = t_ref + 10e-12 - (n - 1) * period - delay
    grid_rise, grid_fall = _ring(n, ref + delay, period, high)
    assert measure.cycles(ref, grid_rise).tolist()[1:] == [n] * 6
    late = ref.copy()
    late[4:] += 30e-12                              # the reference 30 ps late from edge 4 on
    rise, fall = _ring(n, late + delay, period, high)
    # between reference edges the rise 10 ps after edge 4's old place falls into cycle 3: n + 1, then n - 1
    assert measure.cycles(late, rise).tolist()[3:5] == [n + 1, n - 1]
    assert loop.periods(rise, fall, late).tolist() == [n] * 7


def test_periods_sees_a_missing_period():
    n, period = 16, 250e-12
    ref = 6e-9 + 4e-9 * np.arange(6)
    x1r, x1f = _ring(n, ref + 60e-12, period, period / 2)
    keep = np.ones(x1r.size, bool)
    keep[3 * n + 5] = False                         # cycle 3 loses a period
    got = loop.periods(x1r[keep], x1f[keep], ref)
    assert got.tolist() == [n, n, n, n - 1, n]


# ---- the skip test (design review P5): the deck's switching, the windows before it, its reading ----

def _pwl_of(line):
    """(times, levels) of a logic source's PWL line, {vdd} read as 1."""
    pts = [float(x) for x in line.split("PWL(")[1].split(")")[0].replace("{vdd}", "1").split()]
    return pts[0::2], pts[1::2]


def _changes(times, levels):
    """[(t, new level)] where a PWL's level changes (the start of each ramp)."""
    return [(times[i], levels[i + 1]) for i in range(len(times) - 1) if levels[i + 1] != levels[i]]


@pytest.mark.parametrize("step_ps, step_cycle, shift", [(0.0, None, (0.0, 0.0, 0.0)),
                                                        (20.0, 5, (0.0, 20e-12, 20e-12)),
                                                        (20.0, 3, (20e-12, 20e-12, 20e-12))])
def test_skip_switches_inj_en_and_cp_en_at_the_deck_s_falling_edges(step_ps, step_cycle, shift):
    """Skip at edge 5 of a deck with its first edge at 6 ns, 30 ps of phase: inj_en falls at the falling edge
    after edge 4 (6 + 4 x 4 + 0.03 + 2 = 24.03 ns) and rises at the one after edge 5 (28.03 ns); cp_en falls
    with it and rises after edge 6 (32.03 ns). A step from edge 5 moves the last two, one from edge 3 all."""
    body, _ = loopdeck.deck_body(n=16, cycles=10, ref_first=6e-9, phase_ps=30.0, cp_on=12e-9, inj_on=4e-9,
                                 skip_edge=5, step_ps=step_ps, step_cycle=step_cycle, transistors=loopdeck.BLOCKS)
    inj = next(ln for ln in body.splitlines() if ln.startswith("Vinj_en "))
    cp = next(ln for ln in body.splitlines() if ln.startswith("Vcp_en "))
    off, on, back = 24.03e-9 + shift[0], 28.03e-9 + shift[1], 32.03e-9 + shift[2]
    got = _changes(*_pwl_of(inj))
    assert [lv for _, lv in got] == [1, 0, 1]
    assert [t for t, _ in got] == pytest.approx([4e-9, off, on], abs=1e-16, rel=0)
    got = _changes(*_pwl_of(cp))
    assert [lv for _, lv in got] == [1, 0, 1]
    assert [t for t, _ in got] == pytest.approx([12e-9, off, back], abs=1e-16, rel=0)
    assert "injection skipped at edge 5" in body.splitlines()[0]
    assert "v(sign) v(inj_en) v(cp_en)" in next(ln for ln in body.splitlines() if ln.startswith(".save"))
    times = loopdeck.skip_times(5, 6e-9, 250e6, 30e-12, step_ps * 1e-12, step_cycle)
    assert times["read"] == pytest.approx(back, abs=1e-16, rel=0)


def test_skip_with_static_injection_and_the_refusals():
    body, _ = loopdeck.deck_body(n=16, cycles=10, ref_first=6e-9, phase_ps=0.0, skip_edge=4)
    inj = next(ln for ln in body.splitlines() if ln.startswith("Vinj_en "))
    got = _changes(*_pwl_of(inj))
    assert got == [(pytest.approx(20e-9, abs=1e-16, rel=0), 0), (pytest.approx(24e-9, abs=1e-16, rel=0), 1)]
    no_skip, _ = loopdeck.deck_body(n=16, cycles=10, ref_first=6e-9, phase_ps=0.0)
    assert "Vinj_en inj_en_s vss {vdd}" in no_skip and "v(sign)" not in no_skip
    for kw in (dict(skip_edge=10), dict(skip_edge=0), dict(skip_edge=1), dict(skip_edge=4, inj_en=0),
               dict(skip_edge=4.0), dict(skip_edge=3, cp_on=19e-9)):
        with pytest.raises(ValueError):
            loopdeck.deck_body(n=16, cycles=10, ref_first=6e-9, phase_ps=0.0, **kw)


def _edge_pts(rises, falls, vdd, ramp=4e-12):
    pts = [(0.0, 0.0)]
    for r, f in zip(rises, falls):
        pts += [(r - ramp / 2, 0.0), (r + ramp / 2, vdd), (f - ramp / 2, vdd), (f + ramp / 2, 0.0)]
    return np.array(pts)


def _skip_run(taus, bits, vdd=0.7, n_edges=8):
    """ref, refp (150 ps after ref), fbv (tau_j after refp) and sign (bits[j] from 30 ps after refp's edge
    j) on one time grid, as waveform() gives them."""
    ref = 6e-9 + 4e-9 * np.arange(n_edges)
    refp = ref + 150e-12
    fb = refp + np.asarray(taus)
    t = np.unique(np.r_[np.linspace(0, ref[-1] + 3e-9, 20001), ref - 2e-12, ref + 2e-12, refp - 2e-12,
                        refp + 2e-12, fb - 2e-12, fb + 2e-12])
    wave = lambda r, f: np.interp(t, *_edge_pts(r, f, vdd).T)
    sign_pts = [(0.0, 0.0)]
    for j, bit in enumerate(bits):
        sign_pts += [(refp[j] + 28e-12, sign_pts[-1][1]), (refp[j] + 32e-12, bit * vdd)]
    w = {"ref": wave(ref, ref + 2e-9), "refp": wave(refp, refp + 2e-9), "fbv": wave(fb, fb + 250e-12),
         "sign": np.interp(t, *np.array(sign_pts).T)}
    return {"w": w, "t": t, "ref": measure.edge_times(t, w["ref"], vdd / 2, rising=True)}


def test_skip_test_reads_the_comparison_after_the_skip_known_answer():
    """Skip at edge 4: comparison 5 at +7.1 ps against a zero of 4.875 ps: margin 2.225 ps, 1.514 steps of
    1.47 ps, so from code 20 the search ends at 21, 0.715 ps under the boundary of 22; with a leftover of
    0.1 ps (tolerance 0.7 ps) one code, e = -2 + 1.47 = -0.53 ps; with 0.11 ps (0.72 ps) 21 and 22 judged,
    the worse +0.94 ps at 22; with 0.2 ps (0.9 ps, over half a step) the boundary of 21 too, and the worst is
    -2 ps at 20. The sign flop reads 0 there (fb late: the injected edge early)."""
    taus = np.array([0.6, 0.6, 0.6, 0.6, 0.6, 7.1, 0.6, 0.6]) * 1e-12
    run = _skip_run(taus, [int(x < 4.875e-12) for x in taus])
    got = loop.skip_test(run, 0.7, 4, 20, -2e-12, 0.1e-12, (4.875e-12, 4.875e-12), 1.47e-12)
    assert got["tau"] == pytest.approx(7.1e-12, abs=0.01e-12)
    assert got["margin"] == pytest.approx(2.225e-12, abs=0.01e-12)
    assert got["taus"] == pytest.approx([0.6e-12, 0.6e-12, 7.1e-12, 0.6e-12], abs=0.01e-12)
    assert (got["code"], got["codes"], got["worst_code"]) == (21, [21], 21)
    assert got["e"] == pytest.approx(-0.53e-12, abs=0.01e-12)
    assert got["bit"] == 0 and got["agrees"]
    wide = loop.skip_test(run, 0.7, 4, 20, -2e-12, -0.11e-12, (4.875e-12, 4.875e-12), 1.47e-12)
    assert (wide["code"], wide["codes"], wide["worst_code"]) == (21, [21, 22], 22)
    assert wide["e"] == pytest.approx(0.94e-12, abs=0.01e-12)
    wider = loop.skip_test(run, 0.7, 4, 20, -2e-12, 0.2e-12, (4.875e-12, 4.875e-12), 1.47e-12)
    assert (wider["codes"], wider["worst_code"]) == ([20, 21, 22], 20)
    assert wider["e"] == pytest.approx(-2e-12, abs=0.01e-12)


@pytest.mark.parametrize("prev, zero, code", [(1, 4.875, 21), (0, -1.9, 26)])
def test_skip_test_takes_the_decision_point_after_the_reading_before_it(prev, zero, code):
    """The flop decides at 4.875 ps after a 1 and -1.9 ps after a 0: comparison 5 at +7.1 ps has a margin of
    2.225 ps after a 1 (from code 20 to 21) and 9.0 ps after a 0 (6.12 steps: to 26); the reading before it
    (comparison 4's bit) chooses, in both orders of the two points."""
    taus = np.array([0.6, 0.6, 0.6, 0.6, 0.6, 7.1, 0.6, 0.6]) * 1e-12
    bits = [1, 1, 1, 1, prev, 0, 0, 0]
    zeros = (4.875e-12, -1.9e-12)
    got = loop.skip_test(_skip_run(taus, bits), 0.7, 4, 20, -2e-12, 0.0, zeros, 1.47e-12)
    assert got["prev_bit"] == prev and got["zero"] == pytest.approx(zero * 1e-12, abs=1e-18)
    assert got["margin"] == pytest.approx(7.1e-12 - zero * 1e-12, abs=0.01e-12) and got["code"] == code
    swapped = loop.skip_test(_skip_run(taus, bits), 0.7, 4, 20, -2e-12, 0.0, zeros[::-1], 1.47e-12)
    assert swapped["zero"] == pytest.approx(zeros[::-1][0 if prev else 1], abs=1e-18)


def test_skip_test_fb_early_goes_down_and_a_disagreeing_bit_is_reported():
    taus = np.array([0.6, 0.6, 0.6, 0.6, 0.6, 2.675, 0.6, 0.6]) * 1e-12   # margin -2.2 ps: c0 - 2
    bits = [int(x < 4.875e-12) for x in taus]
    got = loop.skip_test(_skip_run(taus, bits), 0.7, 4, 20, -2e-12, 0.0, (4.875e-12, 4.875e-12), 1.47e-12)
    assert got["tau"] == pytest.approx(2.675e-12, abs=0.01e-12)
    assert (got["code"], got["codes"]) == (18, [18]) and got["e"] == pytest.approx(-4.94e-12, abs=0.01e-12)
    assert got["bit"] == 1 and got["agrees"]
    bits[5] = 0                                                          # the flop reads 0 after edge 5
    assert not loop.skip_test(_skip_run(taus, bits), 0.7, 4, 20, -2e-12, 0.0, (4.875e-12, 4.875e-12), 1.47e-12)["agrees"]


def test_skip_test_refuses_a_missing_net_a_short_run_or_a_sign_between_the_rails():
    taus = np.full(8, 0.6e-12)
    run = _skip_run(taus, [1] * 8)
    args = (0.7, 4, 20, -2e-12, 0.0, (4.875e-12, 4.875e-12), 1.47e-12)
    del run["w"]["sign"]
    with pytest.raises(measure.MeasureError):
        loop.skip_test(run, *args)
    with pytest.raises(measure.MeasureError):
        loop.skip_test(_skip_run(taus[:6], [1] * 6, n_edges=6), *args)   # no comparison 6 after the skip
    half = _skip_run(taus, [1] * 8)
    half["w"]["sign"] = np.full(half["t"].size, 0.35)
    with pytest.raises(measure.MeasureError):
        loop.skip_test(half, *args)


def test_skip_params_reads_the_zero_and_the_step_and_refuses_a_bad_file(tmp_path):
    good = tmp_path / "params_tt.txt"
    good.write_text("pfd_sign_zero_s = 4.875e-12  # detector decks\npfd_sign_zero_after0_s = -1.9e-12\n"
                    "trim_lsb_s = 1.47e-12  # skew decks\n")
    (one, zero), lsb = loop.skip_params(good)
    assert (one, zero, lsb) == (4.875e-12, -1.9e-12, 1.47e-12)
    z0 = "pfd_sign_zero_after0_s = -1.9e-12\n"
    for text in ("pfd_sign_zero_s = 4.875e-12\n" + z0, "pfd_sign_zero_s = x\ntrim_lsb_s = 1.47e-12\n" + z0,
                 "pfd_sign_zero_s = 4.875e-12\ntrim_lsb_s = 0\n" + z0,
                 "pfd_sign_zero_s = nan\ntrim_lsb_s = 1e-12\n" + z0,
                 "pfd_sign_zero_s = 4.875e-12\ntrim_lsb_s = 1.47e-12\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(measure.MeasureError):
            loop.skip_params(bad)
    with pytest.raises(measure.MeasureError):
        loop.skip_params(tmp_path / "none.txt")


def test_skip_figures_name_the_figures_and_give_e_at_the_code(tmp_path, monkeypatch):
    (tmp_path / "params_tt.txt").write_text("pfd_sign_zero_s = 4.875e-12\npfd_sign_zero_after0_s = 4.875e-12\n"
                                            "trim_lsb_s = 1.47e-12\n")
    monkeypatch.setattr(loop.presets, "params_file", lambda corner: tmp_path / f"params_{corner}.txt")
    monkeypatch.setattr(loop, "SKIP_EDGE", 4)
    taus = np.array([0.6, 0.6, 0.6, 0.6, 0.6, 7.1, 0.6, 0.6]) * 1e-12
    b = _NoteBench()
    b.params = {"vdd": 0.7}
    figs, e = loop.skip_figures(b, _skip_run(taus, [int(x < 4.875e-12) for x in taus]), "tt", 20,
                                {"static_fit": -2e-12, "leftover": 0.11e-12})
    assert e == pytest.approx(0.94e-12, abs=0.01e-12)
    assert figs["static_err_skip_n16_ps"] == pytest.approx(0.94, abs=0.01)
    assert (figs["skip_code_n16"], figs["skip_codes_judged_n16"], figs["skip_sign_bit_n16"]) == (21, 2, 0)
    assert figs["skip_tau_n16_ps"] == pytest.approx(7.1, abs=0.01)
    assert figs["skip_margin_n16_ps"] == pytest.approx(2.225, abs=0.01)
    assert any("agrees with c* = 21" in n for n in b.notes)


def _lock_run(n_ref=40, skip=36, vdd=0.7):
    """A run's dict as waveform() gives it: x1 (injected_wave) as ckout, errors -2 + 3 x 0.95^j ps, vctrl
    flat, 1 mA from the supply; the skip cycle at edge `skip` and the two after it garbled (errors, counts,
    vctrl and the supply current from just after edge skip - 1 on)."""
    rise, fall, ref = injected_wave(n_ref=n_ref)
    t = np.unique(np.r_[rise - 1e-12, rise + 1e-12, fall - 1e-12, fall + 1e-12])
    ck = np.interp(t, *_edge_pts(rise, fall, vdd, ramp=2e-12).T)
    i = np.where(t > ref[skip - 1] + 1e-9, -2e-3, -1e-3)
    errors = -2e-12 + 3e-12 * 0.95 ** np.arange(n_ref - 1)
    counts = loop.periods(rise, fall, ref)
    vctrl = np.full(n_ref, 0.4)
    errors[skip - 1:skip + 2] += 30e-12
    counts[skip - 1:skip + 1] += np.array([1, -1])
    vctrl[skip:] += 5e-3
    return {"w": {"ckout": ck, "i(vvdd)": i}, "t": t, "ref": ref, "x1r": rise, "x1f": fall, "counts": counts,
            "errors": errors, "vctrl": vctrl}


def test_settled_windows_end_before_the_skip():
    run = _lock_run()
    got = loop.settled(_NoteBench(), run, 16, 0.7, 3, until=36)
    assert got["locked"] == 1
    assert got["static_fit"] == pytest.approx(-2e-12, abs=1e-16)
    assert got["leftover"] == pytest.approx(3e-12 * 0.95 ** 34, abs=1e-16)      # cycle 35's, the last before
    assert got["static"] == pytest.approx(np.mean(-2e-12 + 3e-12 * 0.95 ** np.arange(15, 35)), abs=1e-18)
    assert got["power"] == pytest.approx(0.7, rel=1e-9)
    assert got["halfper"] == pytest.approx(0.0, abs=1e-15)
    # the same run judged to its end reads the skip's cycles
    assert loop.settled(_NoteBench(), run, 16, 0.7, 3)["locked"] == 0
    with pytest.raises(measure.MeasureError):
        loop.settled(_NoteBench(), run, 16, 0.7, 3, until=8)


def test_step_window_and_the_step_compare_window_on_both_sides(monkeypatch):
    assert loop.step_window(loop.SKIP_EDGE, loop.STEP_EDGE) == 37
    with pytest.raises(measure.MeasureError):
        loop.step_window(12, 4)
    rho, g = 0.8, 0.065
    model_e = np.array([20e-12] + [-g * 20e-12 * rho ** k for k in range(60)])
    garbled_model = model_e.copy()
    garbled_model[38:] += 3e-12          # past the window: must not be read
    monkeypatch.setattr(loop.model, "step_errors", lambda b, path: (0.0, garbled_model))
    twin = -3e-12 - 0.1e-12 * np.arange(45)
    step = twin.copy()
    step[3:] += model_e[:42]
    twin_skip = twin.copy()
    twin_skip[41:44] += 30e-12           # the twin's skip cycles (edge 42 and the two after it)
    got = loop.step_compare(_NoteBench(), step, "tt", step_cycle=4, twin=twin_skip, tail=37)
    assert got["peak_diff_pct"] == pytest.approx(0, abs=1e-6)
    assert got["settle_diff_pct"] == pytest.approx(0, abs=0.01)
    assert got["step_rho"] == pytest.approx(rho, abs=1e-5) and got["model_step_rho"] == pytest.approx(rho, abs=1e-5)
    # the full window reads the skip's cycles and the model's garbled ones
    assert loop.step_compare(_NoteBench(), step, "tt", step_cycle=4, twin=twin_skip).get("settle_diff_pct", 100) > 1


def _ci_figures(monkeypatch, capsys, skip):
    """ci_figures at N = 16 alone with its measurements replaced by known values: the twin's fit -5.5 ps,
    the skip test's e at c* (skip: a number, or a MeasureError to raise). Returns (printed figures, result)."""
    monkeypatch.setattr(loop, "two_run_cycles", lambda *a: {"count_ok": 1, "sign_ok": 1, "correction_mv": -0.2,
                                                            "drift_mv": 0.01, "static_fit": -1e-12})
    twin = {"locked": 1, "static": -3.6e-12, "static_fit": -5.5e-12, "leftover": 1.3e-12, "errors": np.zeros(41),
            "tau_first": 1e-12, "halfper": 0.6e-12, "spur": -35.0, "power": 0.68, "static_free": -7e-12,
            "fit_rms": 0.1e-12}
    seen = {}

    def settled(b, run, n, vdd, first, until=None, rho=None):
        seen["until"], seen["rho"] = until, rho     # the twin is fitted with the model's ratio (P3)
        return twin
    monkeypatch.setattr(loop, "settled", settled)

    def skip_figures(b, run, corner, c0, tw):
        seen["c0"] = c0
        if isinstance(skip, Exception):
            raise skip
        return {"static_err_skip_n16_ps": skip * 1e12}, skip
    monkeypatch.setattr(loop, "skip_figures", skip_figures)
    monkeypatch.setattr(loop, "step_compare", lambda b, e, corner, edge, twin, tail: seen.setdefault("tail", tail)
                        and {})
    b = _NoteBench()
    b.corner = "tt"
    settled_runs = {16: {"locked": 1, "mean": -3e-12, "cpu": 60.0, "cycles": 100}}
    runs = {"ten_n16": {}, "twin_n16": {}, "step_n16": {"errors": np.zeros(45)}}
    got = loop.ci_figures(b, runs, settled_runs, [16], 0.7, 2, 0.95, _mismatch_result({1: -2.2e-12 - 2.5e-12}),
                          {16: 20})
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert seen["until"] == loop.SKIP_EDGE and seen["c0"] == 20 and seen["rho"] == 0.95
    assert seen["tail"] == loop.step_window(loop.SKIP_EDGE, loop.STEP_EDGE)
    return {k: float(v) for k, v in out.items()}, got


def test_ci_figures_judge_n16_at_the_code_the_skip_test_picks(monkeypatch, capsys):
    # e at c* +4.8 ps against the fit's -5.5 at the run's code: the static error takes +4.8, and with the
    # seed 2.5 ps below r0 |4.8 - 2.5| = 2.3 ps (the fit would have given 8.0)
    out, failed = _ci_figures(monkeypatch, capsys, 4.8e-12)
    assert failed is None
    assert out["static_err_nom_n16_ps"] == pytest.approx(-5.5, abs=1e-3)
    assert out["static_err_nom_ps"] == pytest.approx(4.8, abs=1e-3)
    assert out["static_err_ps"] == pytest.approx(2.3, abs=1e-3)


def test_ci_figures_without_a_skip_reading_leave_the_static_error_out(monkeypatch, capsys):
    out, failed = _ci_figures(monkeypatch, capsys, measure.MeasureError("the run saved no sign"))
    assert "no sign" in failed
    # the twin's own settled figures stay; nothing judged at a code
    assert {k for k in out if k.startswith("static_err")} == {"static_err_nom_n16_ps", "static_err_mean_n16_ps",
                                                             "static_err_free_n16_ps"}
    assert out["mismatch_r0_ps"] == pytest.approx(-2.2, abs=1e-6) and out["locked"] == 1


def test_model_agreement_known_answer_both_orders_and_refusals():
    b = _NoteBench()
    got = loop.model_agreement(b, {16: 2.5e-12, 10: -1.0e-12}, {16: 1.6e-12, 10: 0.5e-12})
    assert got["model_e_diff_n16_ps"] == pytest.approx(0.9, abs=1e-9)
    assert got["model_e_diff_n10_ps"] == pytest.approx(-1.5, abs=1e-9)
    assert got["model_e_diff_ps"] == pytest.approx(-1.5, abs=1e-9)      # the larger in magnitude, signed
    got = loop.model_agreement(b, {16: -1.0e-12, 10: 2.5e-12}, {16: 0.5e-12, 10: 1.6e-12})
    assert got["model_e_diff_ps"] == pytest.approx(-1.5, abs=1e-9) and got["model_e_n10_ps"] == pytest.approx(1.6)
    for e_tr, e_m in (({16: 1e-12}, {16: 1e-12, 10: 0.0}), ({}, {}), ({16: float("nan")}, {16: 0.0})):
        with pytest.raises(measure.MeasureError):
            loop.model_agreement(b, e_tr, e_m)
