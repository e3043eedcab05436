#!/usr/bin/env python3
"""settle: the specification's two-run form, its settling run. The loop with every block as transistors but
the ring, the divider and the window, which are one behavioural phase-domain block (benches/behav/pdosc_b.sp)
fitted at the corner and stepped by the reference: it takes refd once a reference cycle and makes fb.

The fit, at the bench's corner, for one N (fit()), from the presets of benches/presets.py (codes, vlock, vref,
the regulator's inner nodes):
  f(vreg)   the free-running ring with its loads (presets.ring_freq) at vlock - RING_DV, vlock, vlock +
            RING_DV: ln f fitted as a parabola in vreg - vlock (its slopes kv, kv2); the ring's mean current
            from vreg at the same points, a line (i0, gi).
  edges     benches/settle_fit.sp: ring, window, divider, pulse and the level shifters on transistors, vreg
            held at vlock, injected by the real pulse (fit_edges): in the last two injected cycles, the
            natural falls of x1 after the injected edge t_m = t_inj + dd + m T (m = 1..N-1, least squares),
            so t_nat = t_inj + dd + N T; f0 = 1/T (the ring injected every cycle runs faster than the same
            ring free-running at the same vreg: both are logged); dinj = t_inj - t_refd (plus the block's own
            gate offset on the pulse's edge of refd, gate_offset); dfb = t_fb - t_nat (x3's rise in the
            window, at vreg/2); dfbv = t_fbv - t_nat (the level shifter's output, vdd/2); trise, fb's 20-80 %
            rise; cin, the charge refd gives the mux over its rising edge over vreg.
  check     the block alone at vlock, refd from an ideal source of known edges, the level shifter as fb's
            load (check_edges): every e_k against tper - dd - N/f0, within CHECK_TOL or the fit fails (the
            block's timing on a known case, at the settling run's time step), and dout, the block's own delay
            to fbv beyond dfb, so that in the settling run fbv comes dfbv after t_nat as in the transistor
            window.
The settling run (benches/settle.sp) from the presets, the reference `phase` late from its second edge on,
the pump from presets.pump_on(presets.capture_cycles()); judge() gives per reference cycle the block's
injected-edge error e_k = t_inj,k - t_nat,k (where its integrators tau and p pass dinj and 1) and vctrl, for
measure.locked.

`python3 benches/settle.py` (CORNER=tt|ss|ff): N = 16 and 10 side by side; prints the fitted values,
locked_settle_nN, the settled error (the mean of the last 20 cycles and a fitted exponential's limit) and the
CPU minutes a reference cycle of each settling run. Run folder build/run/settle-CORNER/.
"""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopdeck  # noqa: E402
import measure  # noqa: E402
import presets  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import END_MARK, Bench, SimError, entry, figure, on_smaller_steps  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "benches" / "behav" / "pdosc_b.sp"
BLOCK_INCLUDE = '.include "behav/pdosc_b.sp"'
T_REF = presets.T_REF
RING_DV = 5e-3        # V: the ring table's points about vlock (the settling run moves vreg a few mV)
FIT_CYCLES = 6        # reference cycles after the capture in the fit deck: the last two injected cycles
                      # measured (after the capture the wait and e settle over a few cycles)
CHECK_CYCLES = 4      # reference cycles of the check deck: cycles 1-3 measured
CHECK_RISE = 40e-12   # the check deck's refd ramps
CHECK_TOL = 0.05e-12  # s: the block's e on the known case
PHASE_PS = 30.0       # the specification's phase error at the start
SETTLE_CYCLES = 60    # the phase error moves one cycle; from the presets the error drifts for about 50
                      # cycles, then decays at about 0.94 a cycle; the last 20 judged by the lock rule, which
                      # 80-cycle runs at tt, ss and ff, N = 16 and 10, met over cycles 41-60 as well; the
                      # last 40 fitted
LAST = 20             # cycles the lock rule reads
TMAX = presets.TMAX   # the lock runs' largest step
LDO_NODES = ("a", "b", "c", "g", "gr", "pcx", "pg", "po", "tail", "vpc", "x")  # settle.sp's .ic of xldo


# ---- the fit ------------------------------------------------------------------------------------------

def fit_ring(table, v0):
    """f(vreg) and the ring's current about v0 from [(vreg, f, i), ...]: ln f = ln f0 + kv x + kv2 x^2 and
    i = i0 + gi x (x = vreg - v0), least squares; at least three distinct vreg. Returns {f0, kv, kv2, i0, gi}."""
    rows = np.asarray([measure.finite(r, "a ring table row") for r in table], dtype=float) if table else None
    if rows is None or rows.ndim != 2 or rows.shape[1] != 3:
        raise MeasureError(f"the ring table {table!r} is not rows of (vreg, f, i)")
    v, f, i = rows.T
    if np.unique(v).size < 3:
        raise MeasureError("the ring table has fewer than three distinct vreg")
    if np.any(f <= 0):
        raise MeasureError("the ring table holds a frequency that is not positive")
    if v0 is None or not math.isfinite(v0):
        raise MeasureError("v0 is not a finite number")
    x = v - v0
    c2, c1, c0 = np.polyfit(x, np.log(f), 2)
    g1, g0 = np.polyfit(x, i, 1)
    return {"f0": float(math.exp(c0)), "kv": float(c1), "kv2": float(c2), "i0": float(g0), "gi": float(g1)}


def _one(edges, lo, hi, what):
    inside = edges[(edges >= lo) & (edges < hi)]
    if inside.size != 1:
        raise MeasureError(f"{inside.size} {what} in [{lo:.4e}, {hi:.4e}), not one")
    return float(inside[0])


def fit_edges(w, n, vdd, first=1):
    """The block's delays from the fit deck's waveforms w (time, refd, x1, fb, fbv, i(vrefdi); vreg held,
    given as w["vreg"], a number): per injected cycle k >= first after the capture (k = 0) to the next,
    the N-1 natural falls of x1 between the two injected edges fitted as t_inj + dd + m T; t_nat = t_inj + dd
    + N T; dinj = t_inj - t_refd; dfb = t_fb - t_nat at vreg/2; dfbv = t_fbv - t_nat at vdd/2; trise,
    fb's 20-80 % rise; cin = the charge into the mux's refd over [t_refd - 100 ps, t_refd + 150 ps] / vreg;
    e = t_inj,k+1 - t_nat. Each the mean over the cycles (their spread in the result too)."""
    t = w.get("time")
    vreg = w.get("vreg")
    if vreg is None or not math.isfinite(vreg) or vreg <= 0:
        raise MeasureError("vreg is not a positive number")
    if not isinstance(n, (int, np.integer)) or n < 2:
        raise MeasureError(f"N = {n!r} is not an integer of 2 or more")
    refd = measure.edge_times(t, w.get("refd"), vreg / 2, rising=True)
    x1f = measure.edge_times(t, w.get("x1"), vreg / 2, rising=False)
    fb = measure.edge_times(t, w.get("fb"), vreg / 2, rising=True)
    fb20 = measure.edge_times(t, w.get("fb"), 0.2 * vreg, rising=True)
    fb80 = measure.edge_times(t, w.get("fb"), 0.8 * vreg, rising=True)
    fbv = measure.edge_times(t, w.get("fbv"), vdd / 2, rising=True)
    iref = w.get("i(vrefdi)")
    inj, _ = measure.injected_edges(x1f, refd)
    if refd.size < first + 2:
        raise MeasureError(f"{refd.size} refd edges: no injected cycle after the capture to measure")
    rows = []
    for k in range(first, refd.size - 1):
        a, b = inj[k], inj[k + 1]
        falls = x1f[(x1f > a + 1e-15) & (x1f < b - 1e-15)]
        if falls.size != n - 1:
            raise MeasureError(f"cycle {k}: {falls.size} natural falls of x1 between injected edges, not {n - 1}")
        m = np.arange(1, n)
        period, dd = np.polyfit(m, falls - a, 1)
        t_nat = a + dd + n * period
        t_fb = _one(fb, falls[-1], b + period / 2, "fb rises")
        rise = (_one(fb80, t_fb - period / 2, t_fb + period / 2, "fb 80 % crossings")
                - _one(fb20, t_fb - period / 2, t_fb + period / 2, "fb 20 % crossings"))
        t_fbv = _one(fbv, t_fb, t_fb + period, "fbv rises")
        r = refd[k]
        q = measure.power_mw(t, iref, 1.0, r - 100e-12, r + 150e-12) * 1e-3 * 250e-12
        rows.append({"dinj": a - r, "dd": dd, "period": period, "dfb": t_fb - t_nat, "dfbv": t_fbv - t_nat,
                     "trise": rise, "cin": q / vreg, "e": b - t_nat,
                     "gate": gate_offset(t, w.get("refd"), vreg, r)})
    out = {key: float(np.mean([r[key] for r in rows])) for key in rows[0]}
    out["spread"] = {key: float(np.ptp([r[key] for r in rows])) for key in rows[0]}
    out["cycles"] = len(rows)
    for key in ("trise", "cin", "period"):
        if out[key] <= 0:
            raise MeasureError(f"the fitted {key} {out[key]:.4g} is not positive")
    return out


def sstep(x):
    """pdosc_b's sstep: 0 to 1 over x = -1..1, the integral of (1 - x^2)^2 scaled."""
    x = np.clip(x, -1.0, 1.0)
    return 0.5 + x * (0.9375 - x * x * (0.625 - 0.1875 * x * x))


def gate_offset(t, refd, vreg, t_refd, span=100e-12):
    """How far ahead of refd's vreg/2 crossing t_refd the block's tau starts on this edge of refd:
    the integral over t_refd +- span of q(refd(t)) - step(t - t_refd), q = sstep(4 (refd/vreg - 0.5)),
    the block's gate (s, positive: tau starts early). The block takes dinj + this as its dinj, so that
    its injected edge comes dinj after the crossing on the transistor pulse's own edge."""
    t = measure._array(t, "t", 2)
    v = measure._array(refd, "refd", 2)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points and refd {v.size}")
    if not (t[0] <= t_refd - span and t_refd + span <= t[-1]):
        raise MeasureError("refd's edge is not inside the waveform")
    grid = np.linspace(t_refd - span, t_refd + span, 20001)
    q = sstep(4 * (np.interp(grid, t, v) / vreg - 0.5))
    return float(np.sum((q[1:] + q[:-1]) * np.diff(grid)) / 2 - span)


def check_deck(b, name, n, fitted, v0, vdd, tmax=TMAX):
    """The block alone at v0 with dout = 0, refd from an ideal source (ramps CHECK_RISE, 250 ps wide,
    rising through v0/2 at td + CHECK_RISE/2 + k tper), fb into a transistor level shifter loaded as in the
    fit deck. Returns (path, stop, the refd crossings)."""
    td = 6e-9
    stop = td + CHECK_CYCLES * T_REF + 0.75 * T_REF
    params = " ".join(f"{k}={fitted[k]:.9g}" for k in ("f0", "kv", "kv2", "i0", "gi", "dinj", "dd", "dfb",
                                                      "trise", "cin"))
    body = "\n".join([
        f'.include "{BLOCK}"', "Vvss vss 0 0", "Vvdd vdd vss {vdd}", f"Vvreg vreg vss {v0:.7f}",
        f"Vrefd refd vss PULSE(0 {v0:.7f} {td:.6e} {CHECK_RISE:.4e} {CHECK_RISE:.4e} 250p {T_REF:.6e})",
        f"xosc vreg vss refd fb pdosc_b ndiv={n} v0={v0:.7f} {params} dout=0 tout={1.5 * T_REF:.6e}",
        "xlvlfb vdd vreg vss fb fbv lvl", "Cfbv fbv vss 1f",
        ".options method=trap rshunt=1e12 abstol=1e-10",
        f".tran {tmax:.3e} {stop:.6e} 0 {tmax:.3e} uic",
        ".save v(refd) v(fb) v(fbv) v(vreg) v(xosc.p) v(xosc.tau)",
        ".control", "set filetype=binary", "run", "write check.raw", END_MARK, ".endc"])
    path = b.deck(name, body)
    crossings = td + CHECK_RISE / 2 + np.arange(CHECK_CYCLES + 1) * T_REF
    return path, stop, crossings


def check_edges(w, n, fitted, v0, vdd, crossings, dfbv):
    """The check deck's answer: e_k from the block's edges against tper - dd - N/f0, each cycle's error
    (s), and dout = (t_fbv - t_nat) - dfbv with t_nat = t_refd + dinj + dd + N/f0 known."""
    res = judge(w, n, vdd, fitted["dinj"], ref=np.asarray(crossings))
    known = T_REF - fitted["dd"] - n / fitted["f0"]
    err = res["errors"] - known
    t = w["time"]
    fbv = measure.edge_times(t, w.get("fbv"), vdd / 2, rising=True)
    douts = []
    for k in range(1, len(crossings)):
        t_nat = crossings[k - 1] + fitted["dinj"] + fitted["dd"] + n / fitted["f0"]
        douts.append(_one(fbv, t_nat - T_REF / 2, t_nat + T_REF / 2, "fbv rises") - t_nat - dfbv)
    return {"err": err, "known": known, "dout": float(np.mean(douts)), "dout_spread": float(np.ptp(douts))}


def read(path, raw):
    return measure.read_raw(Path(path).parent / raw)


def fit(b, n, p, cpu, transistors=loopdeck.BLOCKS, tmax=TMAX):
    """The block's parameters at the bench's corner for N from presets p (presets.presets()): ring table,
    fit deck, check deck. Each fitted value goes to the log. Returns {name: value} for settle.sp and the
    diagnostics under "check"."""
    vlock, band, vdd = p["vlock"], p["band"], b.params["vdd"]
    table = []
    for k, dv in enumerate((-RING_DV, 0.0, RING_DV)):
        f, i, cpu[f"ringfit_n{n}_{k}"] = presets.ring_freq(b, f"ringfit_n{n}_{k}", vlock + dv, band, n,
                                                           transistors, current=True)
        table.append((vlock + dv, f, i))
        b.note(f"N={n}: ring at {(vlock + dv) * 1e3:.4f} mV: {f / 1e9:.6f} GHz, {i * 1e3:.4f} mA")
    ring = fit_ring(table, vlock)
    params = {"n": n, "band": band, "vlock": vlock, "cycles": FIT_CYCLES, "tmax": TMAX}
    stop = 6e-9 + FIT_CYCLES * T_REF + 0.4e-9
    path, cpu[f"fit_n{n}"] = run_plain(b, "settle_fit", f"fit_n{n}", params, stop)
    w = read(path, "fit.raw")
    w["vreg"] = vlock
    edges = fit_edges(w, n, vdd, first=FIT_CYCLES - 2)
    fitted = dict(ring)
    fitted.update({k: edges[k] for k in ("dd", "dfb", "trise", "cin")})
    b.note(f"N={n}: the block's gate starts tau {edges['gate'] * 1e12:+.4f} ps from refd's crossing on the "
           f"pulse's edge (taken into dinj)")
    # the ring injected every cycle (inj_en high) runs at 1/period, not at the free-running ring's f0 at
    # the same vreg: the level from the fit deck, the slopes from the ring table
    fitted["f0"] = 1.0 / edges["period"]
    fitted["dinj"] = edges["dinj"] + edges["gate"]
    b.note(f"N={n}: fit deck ({edges['cycles']} cycles): " + ", ".join(
        f"{k} {v:.6g} (spread {edges['spread'][k]:.3g})" for k, v in edges.items() if k not in ("spread", "cycles")))
    b.note(f"N={n}: ring period in the injected cycles {edges['period'] * 1e12:.4f} ps against the free-running "
           f"ring's 1/f {1e12 / ring['f0']:.4f} ps at vlock (N times the difference: "
           f"{n * (edges['period'] - 1 / ring['f0']) * 1e12:+.3f} ps); the block takes the first")
    # the check at the run's largest step; where the block misses CHECK_TOL there (met at ss, N = 10, and
    # at ff, N = 16, at 5 ps), once more at 0.7x: the settling run then takes the step the check passed at
    for attempt, step in enumerate((tmax, 0.7 * tmax)):
        cpath, cstop, crossings = check_deck(b, f"check_n{n}" + ("" if attempt == 0 else "_small"), n, fitted,
                                             vlock, vdd, step)
        _, _, cpu[cpath.stem] = b.run(cpath, stop=cstop)
        chk = check_edges(read(cpath, "check.raw"), n, fitted, vlock, vdd, crossings, edges["dfbv"])
        b.note(f"N={n}: check deck at {step:.3g} s: e known {chk['known'] * 1e12:.4f} ps, errors "
               f"{np.round(chk['err'] * 1e12, 4).tolist()} ps; dout {chk['dout'] * 1e12:.4f} ps "
               f"(spread {chk['dout_spread'] * 1e12:.3g})")
        if np.max(np.abs(chk["err"])) <= CHECK_TOL:
            break
    else:
        raise SimError(f"N={n}: the block's e on the known case is off by up to "
                       f"{np.max(np.abs(chk['err'])) * 1e12:.3f} ps (limit {CHECK_TOL * 1e12:.2f}) at "
                       f"{tmax:.3g} and {0.7 * tmax:.3g} s")
    fitted["dout"] = chk["dout"]
    fitted["tmax"] = step
    for k, v in fitted.items():
        b.note(f"N={n}: fitted {k} = {v:.9g}")
    fitted["check"] = {"err_max": float(np.max(np.abs(chk["err"]))), "e_fit": edges["e"],
                       "period": edges["period"], "dfbv": edges["dfbv"], "f_free": ring["f0"],
                       "gate": edges["gate"]}
    return fitted


# ---- the settling run ---------------------------------------------------------------------------------

def deck_params(n, p, fitted, cpon, cycles, phase_ps=PHASE_PS, tmax=TMAX):
    """settle.sp's parameters: N, the codes, vref, vlock, the regulator's inner nodes, the fitted values,
    the phase error, the pump's start and the cycle count."""
    missing = sorted(set(LDO_NODES) - set(p.get("ldo", {})))
    extra = sorted(set(p.get("ldo", {})) - set(LDO_NODES))
    if missing or extra:
        raise SimError(f"the regulator's inner nodes {sorted(p.get('ldo', {}))} are not settle.sp's .ic "
                       f"({', '.join(LDO_NODES)})")
    out = {"n": n, "trim_code": p["trim"], "ltrim_code": p["ltrim"], "vref": p["vref"], "vlock": p["vlock"]}
    out.update({f"ldo_{k}": v for k, v in p["ldo"].items()})
    out.update({k: fitted[k] for k in ("f0", "kv", "kv2", "i0", "gi", "dinj", "dd", "dfb", "dout", "trise",
                                       "cin")})
    out.update({"phase": phase_ps * 1e-12, "cpon": cpon, "cycles": cycles, "tmax": tmax})
    return out


def settle_stop(params):
    """The settling deck's stop time (s) for its parameters."""
    return 6e-9 + params["cycles"] * T_REF + params["phase"] + 0.75 * T_REF


def run_plain(b, template, name, params, stop, tries=3):
    """A plain deck of benches/ with its parameters; on 'Timestep too small' again with its largest step
    (its tmax parameter) cut to 0.7x, presets' rule, up to `tries` runs. Returns (path, cpu s of the last
    run)."""
    def attempt(k, tmax):
        path = b.plain(template, name, dict(params, tmax=tmax))
        return path, b.run(path, stop=stop)[2]

    return on_smaller_steps([params["tmax"] * 0.7 ** k for k in range(tries)], attempt,
                            lambda text: b.note(f"{name}: {text}"))


def judge(w, n, vdd, dinj, ref=None):
    """Per reference cycle k = 1..K after the capture edge (k = 0): the block's injected edge t_inj,k (its
    tau, w["xosc.tau"] in V a ns, rising through dinj: the one such crossing in [ref_k, ref_k + T/2)), its
    natural edges (its phase p, w["xosc.p"], rising through 1) in [t_inj,k - T/2, t_inj,k + T/2),
    counts_k = N + (their number) - 1 (N when there is one), e_k = t_inj,k - the last natural edge before
    t_inj,k + T/2 (s), and vctrl at ref_k + T/2 (V, where w holds it). Both crossings are of linear ramps,
    exact by linear interpolation. ref: the reference's rising edges (else from w["ref"] at vdd/2).
    Returns {counts, errors, vctrl, tinj}."""
    t = w.get("time")
    if not isinstance(n, (int, np.integer)) or n < 1:
        raise MeasureError(f"N = {n!r} is not a positive integer")
    if dinj is None or not math.isfinite(dinj) or dinj <= 0:
        raise MeasureError(f"dinj = {dinj!r} is not a positive number")
    if ref is None:
        ref = measure.edge_times(t, w.get("ref"), vdd / 2, rising=True)
    ref = measure._increasing(measure._array(ref, "reference edges", 2), "reference edges")
    tinj = measure.edge_times(t, w.get("xosc.tau"), dinj * 1e9, rising=True)
    tnat = measure.edge_times(t, w.get("xosc.p"), 1.0, rising=True)
    counts, errors, inj = [], [], []
    for k in range(1, ref.size):
        a = _one(tinj, ref[k], ref[k] + T_REF / 2, f"injected edges after reference edge {k}")
        near = tnat[(tnat >= a - T_REF / 2) & (tnat < a + T_REF / 2)]
        before = tnat[tnat < a + T_REF / 2]
        if before.size == 0:
            raise MeasureError(f"no natural edge before the injected edge of cycle {k}")
        counts.append(n + near.size - 1)
        errors.append(a - before[-1])
        inj.append(a)
    out = {"counts": np.array(counts), "errors": np.array(errors), "tinj": np.array(inj)}
    if w.get("vctrl") is not None:
        out["vctrl"] = np.interp(ref[1:] + T_REF / 2, t, measure._array(w["vctrl"], "vctrl", 2))
    return out


def settled(errors, last=LAST):
    """The settled error: the mean of the last `last` cycles, and the limit of e_k = e_inf + A rho^k fitted
    over the last 2*last cycles (measure.settled_fit; the cycles after the start drift at a near-constant
    rate before the loop's own decay shows, so the fit takes the tail only)."""
    e = measure._array(errors, "errors", 2 * last)
    return measure.static_error(e, last), measure.settled_fit(e[-2 * last:])


# ---- the hand run ---------------------------------------------------------------------------------------

def run_n(b, n, vpre, codes, capture, cycles, transistors, cpu, tmax=TMAX):
    """The presets of N at the bench's corner (benches/presets.py), then run()."""
    return run(b, n, presets.presets(b, n, vpre, codes, transistors, cpu), capture, cycles, transistors, cpu, tmax)


def run(b, n, p, capture, cycles, transistors, cpu, tmax=TMAX):
    """The fit and the settling run of N from presets p: {p, fitted, locked (measure.locked over the last
    LAST cycles; None for a run shorter than that), mean, tail (settled), cpu, cycles, res (judge)}."""
    fitted = fit(b, n, p, cpu, transistors, tmax)
    params = deck_params(n, p, fitted, presets.pump_on(capture), cycles, tmax=fitted["tmax"])
    path, c = run_plain(b, "settle", f"settle_n{n}", params, settle_stop(params))
    cpu[f"settle_n{n}"] = c
    w = read(path, "settle.raw")
    res = judge(w, n, b.params["vdd"], fitted["dinj"])
    b.note(f"N={n}: counts {res['counts'].tolist()}")
    b.note(f"N={n}: errors ps {np.round(res['errors'] * 1e12, 3).tolist()}")
    b.note(f"N={n}: vctrl mV {np.round(res['vctrl'] * 1e3, 4).tolist()}")
    if cycles < LAST + 1:
        # too short for the lock rule (a timing run): the CPU figure only
        return {"p": p, "fitted": fitted, "locked": None, "cpu": c, "cycles": cycles, "res": res}
    ok, why = measure.locked(n, res["counts"], res["errors"], res["vctrl"], last=LAST)
    b.note(f"N={n}: locked {ok}: {why}")
    mean, tail = settled(res["errors"])
    return {"p": p, "fitted": fitted, "locked": ok, "mean": mean, "tail": tail, "cpu": c, "cycles": cycles,
            "res": res}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--n", type=int, action="append")
    ap.add_argument("--cycles", type=int, default=SETTLE_CYCLES)
    ap.add_argument("--tmax", type=float, default=TMAX, help="largest step of the check and settling decks")
    args = ap.parse_args(argv)
    ns = args.n or [16, 10]
    transistors = loopdeck.BLOCKS
    b = Bench("settle")
    b.note(f"corner {b.corner}; N = {ns}; {args.cycles} cycles; largest step {args.tmax:.3g} s")
    cpu = {}
    capture = presets.capture_cycles()
    path = b.deck("bias", presets.bias_deck(transistors))
    values, _, cpu["bias"] = b.run(path, want=["vpre_v"])
    vpre = values["vpre_v"]
    codes = presets.model_codes(b.corner, ns)
    with ThreadPoolExecutor(len(ns)) as pool:
        futures = {n: pool.submit(run_n, b, n, vpre, codes[n], capture, args.cycles, transistors, cpu, args.tmax)
                   for n in ns}
        results = {n: f.result() for n, f in futures.items()}
    for n, r in results.items():
        for k in ("f0", "kv", "kv2", "i0", "gi", "dinj", "dd", "dfb", "dout", "trise", "cin"):
            scale = {"dinj": 1e12, "dd": 1e12, "dfb": 1e12, "dout": 1e12, "trise": 1e12, "cin": 1e15,
                     "i0": 1e3, "gi": 1e3, "f0": 1e-9}.get(k, 1.0)
            unit = {"dinj": "ps", "dd": "ps", "dfb": "ps", "dout": "ps", "trise": "ps", "cin": "ff", "i0": "ma",
                    "gi": "ma_per_v", "f0": "ghz", "kv": "per_v", "kv2": "per_v2"}[k]
            figure(f"fit_{k}_n{n}_{unit}", r["fitted"][k] * scale, 7)
        figure(f"check_err_n{n}_ps", r["fitted"]["check"]["err_max"] * 1e12)
        figure(f"fit_e_n{n}_ps", r["fitted"]["check"]["e_fit"] * 1e12)
        figure(f"vlock_n{n}_mv", r["p"]["vlock"] * 1e3, 7)
        if r["locked"] is not None:
            figure(f"locked_settle_n{n}", r["locked"])
            figure(f"settle_err_mean_n{n}_ps", r["mean"] * 1e12)
            figure(f"settle_err_fit_n{n}_ps", r["tail"]["e_inf"] * 1e12)
            figure(f"settle_rho_n{n}", r["tail"]["rho"])
        figure(f"cpu_min_per_cycle_n{n}", r["cpu"] / 60 / r["cycles"], 3)
    for job, c in cpu.items():
        figure(f"cpu_min_{job}", c / 60, 3)


if __name__ == "__main__":
    entry("settle", lambda: main(sys.argv[1:]))
