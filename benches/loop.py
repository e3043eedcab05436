"""Loop bench: the whole MDLL closed on transistors at one corner, from preset codes and voltages with a
phase error (the specification's lock rows; design review R10 for the way it is run).

At the corner it measures what the presets need, then runs the whole loop:
 1. vpre: the bias block's output at DC (the voltage the filter is preset to).
 2. band, for each N: the ring with its loads (div, win, outbuf, the level shifters behind them) runs
    free at vreg = vpre; a binary search over the band code keeps the slowest band that still runs faster
    than N*f_ref (the logic's rule), five ring runs; two more give df/dvreg for the first guess.
 3. lock voltage, for each N: the whole loop but the filter and the regulator, with vreg driven and the
    pump's output held at vpre; a secant search on vreg zeroes the pump's net charge per reference cycle
    (averaged over the last cycles), to 0.02 mV or a fixed count of steps.
 4. regulator offset: the regulator alone at DC, loaded with the ring's average current from step 3;
    vref for that vreg by interpolation in a fine DC sweep.
 5. lock runs, side by side, one ngspice thread each: N = 16 and N = 10, every block as transistors, the
    filter preset to that vref and the regulator's output to the lock voltage, injection on from the
    start and the pump from the falling edge of ref that the logic's sequence gives (the Verilated logic
    through `mdll_model --sequence`: two cycles after inj_en, after the capture cycles), the reference's
    edges 30 ps late on the first injected edge's grid, 60 reference cycles.
Trim and lock-point trim stand at code 16 (their reset codes); the calibrated codes come with the logic.

Figures (name = number): locked (1 only if both N lock by the rule of measure.locked), locked_n16,
locked_n10, power_mw (N = 16, from the core supply over the last 20 cycles), spur_dbc (N = 16, the
specification's 4 GHz, from the output's edge times over the last 20 cycles; spur_n10_dbc the same at
2.5 GHz), static_err_nom_ps (the mean injected-edge error over the last 20 cycles at trim code 16, worst
|.| of the two N, no mismatch: not the specification's static error), tau_first_ps (worst |injected-edge
error| in cycles 2-4, design review R10), halfper_dev_ps (worst deviation of any half-period of x1 but the
injected one, last 20 cycles, design review R2), each of these three also per N (_n16, _n10), band_n16,
band_n10, vlock_n16_mv, vlock_n10_mv, and cpu_min_<job> for every ngspice job.

Options (by hand): --behavioural runs every block behavioural (benches/behav), --transistors a,b,... takes
only those blocks as transistors (swapping one block at a time), --cycles K, --n 16 (one N only).
"""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from concurrent.futures import ThreadPoolExecutor

import numpy as np

import loopdeck
import measure
from spicerun import END_MARK, Bench, SimError, figure

ROOT = Path(__file__).resolve().parent.parent
F_REF = 250e6
T_REF = 1.0 / F_REF
LAST = 20             # cycles the lock rule reads
CYCLES = 60           # reference cycles of a lock run: 40 to settle, the last 20 judged
SECANT_STEPS = 6      # most secant steps for the lock voltage
SECANT_TOL = 0.02e-3  # V
RING_DECK_NS = 6.0    # ring run length; frequency from the rising edges after the first 2 ns
TMAX = 5e-12          # largest time step: 50 steps a period at 4 GHz (a frequency and timing run, not a
                      # jitter run); against 1 ps it moved a 353 ps period by 0.2 ps and ran 4x faster
SECANT_CYCLES = 5     # reference cycles of a secant run; the charge is averaged over the last 3


def include_lines(blocks, transistors):
    """.include lines for the behavioural blocks in use (transistor blocks come with the cells)."""
    return [f'.include "{loopdeck.BEHAV / (b + "_b.sp")}"' for b in blocks if b not in transistors]


def instance(name, transistors):
    return name if name in transistors else name + "_b"


def bias_deck(transistors):
    """vpre at DC, with the pump's and the regulator's diode loads."""
    lines = include_lines(("bias", "cp", "ldo"), transistors)
    lines += ["Vvss vss 0 0", "Vvdd vdd vss {vdd}",
              f"xbias vdd vss vss vss ibcp ibldo vpre {instance('bias', transistors)}",
              "* loads: the pump's and the regulator's bias diodes (their blocks, idle)",
              "Vzero z vss 0",
              f"xcp vdd vss z vdd z vdd z ibcp vcp {instance('cp', transistors)}",
              "Vvcp vcp vss 0.4",
              f"xldo vdd vss vpre vreg ibldo {instance('ldo', transistors)}",
              "Rload vreg vss 1k",
              ".op", ".control", "run", "let vpre_v = v(vpre)", "print vpre_v", ".endc"]
    return "\n".join(lines)


def ring_deck(vreg, band, n, transistors):
    """The ring free-running (seli low) with its real loads, vreg from a stiff source."""
    lines = include_lines(("ring", "win", "div", "lvl", "outbuf"), transistors)
    lines += ["Vvss vss 0 0", "Vvdd vdd vss {vdd}", f"Vvreg vreg vss {vreg:.6f}", "Vrefd refd vss 0",
              "Vinj inj_en vss 0", "Vrst div_rst vss 0"]
    for net, bit in loopdeck.bits(band, 5, "bb").items():
        lines.append(f"V{net} {net} vss {'{vdd}' if bit else 0}")
    for net, bit in loopdeck.bits(n - 1, 4, "n").items():
        lines.append(f"V{net} {net} vss {'{vdd}' if bit else 0}")
    lines += [f"xring vreg vss refd seli bb4 bb3 bb2 bb1 bb0 x1 x2 x3 {instance('ring', transistors)}",
              f"xwin vreg vss arm x1 x3 inj_en win seli fb {instance('win', transistors)}",
              f"xdiv vreg vss x1 n3 n2 n1 n0 div_rst arm divo {instance('div', transistors)}",
              f"xlvlfb vdd vreg vss fb fbv {instance('lvl', transistors)}",
              f"xlvldivo vdd vreg vss divo divov {instance('lvl', transistors)}",
              f"xoutbuf vdd vss x2 ckout {instance('outbuf', transistors)}",
              "Cckout ckout vss 20f", "Cwin win vss 0.5f",
              ".ic v(x1)=0", ".options method=trap noopiter rshunt=1e12",
              f".tran {TMAX:.0e} {RING_DECK_NS}n 0 {TMAX:.0e}", ".save v(x1) i(vvreg)",
              ".control", "set filetype=binary", "run", "write ring.raw", END_MARK, ".endc"]
    return "\n".join(lines), RING_DECK_NS * 1e-9


def ring_freq(b, name, vreg, band, n, transistors, current=False):
    """The free-running ring's frequency (Hz) from x1's rising edges after 2 ns; with current=True also
    the mean current drawn from vreg over those edges (A). Returns (f, cpu) or (f, i, cpu)."""
    path = b.deck(name, *ring_deck(vreg, band, n, transistors)[:1])
    _, _, cpu = b.run(path, stop=RING_DECK_NS * 1e-9)
    w = measure.read_raw(path.parent / "ring.raw")
    rise = measure.edge_times(w["time"], w["x1"], vreg / 2, rising=True)
    rise = rise[rise > 2e-9]
    if rise.size < 4:
        raise SimError(f"{path}: the ring gave {rise.size} rising edges after 2 ns")
    f = (rise.size - 1) / (rise[-1] - rise[0])
    if not current:
        return f, cpu
    i = -measure.power_mw(w["time"], w["i(vvreg)"], 1.0, rise[0], rise[-1]) * 1e-3
    return f, i, cpu


def pick_band(freq_at, target):
    """Binary search over band codes 0 (fastest) .. 31 (slowest): the slowest band whose frequency at
    vpre is still above target. freq_at(code) -> Hz. Returns (code, {code: f}). If even band 0 is slower
    than target, returns 0; if band 31 is faster, 31 (the logic would flag either)."""
    seen = {}
    lo, hi = 0, 31
    while lo < hi:
        mid = (lo + hi + 1) // 2
        seen[mid] = freq_at(mid)
        if seen[mid] > target:
            lo = mid
        else:
            hi = mid - 1
    if lo not in seen:
        seen[lo] = freq_at(lo)
    return lo, seen


def secant_body(n, band, vreg, vpre, cycles, transistors):
    """The whole loop with vreg driven (the regulator idles on a resistor) and the pump's output held at
    vpre in place of the filter."""
    body, stop = loopdeck.deck_body(n=n, band=band, vc0=vpre, phase_ps=0.0, cycles=cycles,
                                    transistors=transistors, tmax=TMAX)
    out = []
    for line in body.splitlines():
        if line.startswith(("xlf ", ".ic ")):
            continue
        if line.startswith('.include') and "lf_b.sp" in line:
            continue
        if line.startswith("xldo "):
            # the regulator stays (it loads bias) but drives an idle load, not the ring
            line = line.replace(" vreg ", " vreg_idle ") + "\nRldo_idle vreg_idle vss 1k"
        if line.startswith(".save"):
            line += " i(vvcp_hold) i(vvreg_drv)"
        out.append(line)
        if line.startswith("* the blocks"):
            out += [f"Vvreg_drv vreg vss {vreg:.7f}", f"Vvcp_hold vcp vss {vpre:.6f}",
                    f"Vvctrl_stub vctrl vss {vpre:.6f}"]
    out.insert(0, ".ic v(x1)=0")
    return "\n".join(out), stop


def secant_charge(b, name, n, band, vreg, vpre, transistors):
    """Net pump charge per reference cycle (C, positive = up: ring slow) and the ring's mean current."""
    body, stop = secant_body(n, band, vreg, vpre, SECANT_CYCLES, transistors)
    path = b.deck(name, body)
    _, _, cpu = b.run(path, stop=stop)
    w = measure.read_raw(path.parent / "loop.raw")
    t = w["time"]
    ref = measure.edge_times(t, w["ref"], b.params["vdd"] / 2, rising=True)
    if ref.size < 5:
        raise SimError(f"{path}: {ref.size} reference edges")
    t0, t1 = ref[-4] + T_REF / 2, ref[-1] + T_REF / 2
    if t1 > t[-1]:
        t0, t1 = t0 - T_REF, t1 - T_REF
    # i(V) is the current into the source's + node: the pump's up current flows into vcp and into the source.
    charge = measure.power_mw(t, w["i(vvcp_hold)"], 1.0, t0, t1, F_REF) * 1e-3 * (t1 - t0) / 3
    iring = -measure.power_mw(t, w["i(vvreg_drv)"], 1.0, t0, t1, F_REF) * 1e-3
    return charge, iring, cpu


def secant(evaluate, v0, dv):
    """Secant search on vreg for a zero of evaluate(step, vreg) -> (value, ring current), from v0 and
    v0 + dv, at most SECANT_STEPS runs, to SECANT_TOL; each next vreg is where the line through the last
    two points is zero (the value is near linear in vreg over a few mV), kept within 0.25-0.60 V.
    Returns (vreg, ring current at the last run, converged)."""
    xs, values, iring = [v0, v0 + dv], [], None
    for step in range(SECANT_STEPS):
        value, iring = evaluate(step, xs[step])
        values.append(value)
        if step == 0:
            continue
        if values[-1] == values[-2]:
            break
        nxt = xs[step] - values[-1] * (xs[step] - xs[step - 1]) / (values[-1] - values[-2])
        nxt = min(max(nxt, 0.25), 0.6)
        if abs(nxt - xs[step]) < SECANT_TOL:
            return nxt, iring, True
        xs.append(nxt)
    return xs[int(np.argmin(np.abs(values)))], iring, False


def lock_voltage(b, n, band, v0, dv, vpre, transistors, cpu):
    """vreg for zero net pump charge per cycle on the whole loop (the charge secant)."""
    def charge(step, vreg):
        q, iring, cpu[f"secant_n{n}_{step}"] = secant_charge(b, f"secant_n{n}_{step}", n, band, vreg, vpre,
                                                              transistors)
        b.note(f"N={n} secant step {step}: vreg {vreg * 1e3:.4f} mV, charge {q * 1e15:.5f} fC/cycle")
        return q, iring
    return secant(charge, v0, dv)


def ring_lock_voltage(b, n, band, target, v0, dv, transistors, cpu):
    """vreg for the free-running ring (with its loads) at target Hz."""
    def error(step, vreg):
        f, iring, cpu[f"vlock_n{n}_{step}"] = ring_freq(b, f"vlock_n{n}_{step}", vreg, band, n, transistors,
                                                        current=True)
        b.note(f"N={n} ring secant step {step}: vreg {vreg * 1e3:.4f} mV, f/target - 1 = {f / target - 1:.3e}")
        return f / target - 1, iring
    return secant(error, v0, dv)


def ldo_deck(vreg_target, iload, transistors):
    lo, hi = vreg_target - 0.03, vreg_target + 0.03
    lines = include_lines(("ldo", "bias"), transistors)
    lines += ["Vvss vss 0 0", "Vvdd vdd vss {vdd}", "Vvref vref vss 0.4",
              f"xbias vdd vss vss vss ibcp ibldo vpre {instance('bias', transistors)}",
              "Vibcp ibcp vss 0.3",
              f"xldo vdd vss vref vreg ibldo {instance('ldo', transistors)}",
              f"Iload vreg vss {iload:.6e}",
              f".dc Vvref {lo:.5f} {hi:.5f} 0.0001",
              ".control", "run", "wrdata ldo_dc.txt v(vreg)", ".endc"]
    return "\n".join(lines)


def vref_for(b, name, vreg_target, iload, transistors):
    path = b.deck(name, ldo_deck(vreg_target, iload, transistors))
    b.run(path)
    data = np.loadtxt(path.parent / "ldo_dc.txt")
    vref, vreg = data[:, 0], data[:, 1]
    if not (vreg.min() <= vreg_target <= vreg.max()) or np.any(np.diff(vreg) <= 0):
        raise SimError(f"{path}: vreg does not pass {vreg_target:.4f} V monotonically over the sweep")
    return float(np.interp(vreg_target, vreg, vref))


MODEL_BIN = ROOT / "build" / "model" / "mdll_model"
REF_FIRST = 5e-9      # the deck's first reference edge: the first injection (the capture cycle)


def capture_cycles(run=subprocess.run):
    """The logic's count of reference cycles from the falling edge that raises inj_en to the one that raises
    cp_en (the Verilated logic, through the model's executable: `mdll_model --sequence`)."""
    if not MODEL_BIN.exists():
        raise SimError(f"{MODEL_BIN} is missing: make model-bin")
    proc = run([str(MODEL_BIN), "--sequence"], capture_output=True, text=True)
    found = re.findall(r"^capture_cycles = (\d+)$", proc.stdout, re.M)
    if proc.returncode != 0 or len(found) != 1:
        raise SimError(f"mdll_model --sequence failed: {proc.stdout}{proc.stderr}")
    return int(found[0])


def pump_on(capture, ref_first=REF_FIRST, f_ref=F_REF):
    """When cp_en rises in a lock deck: the logic raises inj_en at a falling edge of ref, half a period before
    the deck's first (capture) reference edge, and cp_en `capture` reference cycles after it."""
    if capture < 1:
        raise SimError(f"capture cycles {capture}: the pump would act on the capture cycle")
    return ref_first - 0.5 / f_ref + capture / f_ref


def lock_run_body(n, band, vc0, vlock, cycles, transistors, capture):
    body, stop = loopdeck.deck_body(n=n, band=band, vc0=vc0, phase_ps=30.0, cycles=cycles,
                                    transistors=transistors, tmax=TMAX, ref_first=REF_FIRST,
                                    cp_on=pump_on(capture))
    body = body.replace(".ic v(vcp)=", f".ic v(vreg)={vlock:.7f} v(vcp)=")
    return body, stop


def halfperiod_deviation(rise, fall, ref, last):
    """Design review R2: over the last `last` reference cycles, the worst deviation of any half-period
    of x1 but the injected one (the high phase that ends on the injected falling edge) from the mean of
    the half-periods of its own polarity (s)."""
    inj, _ = measure.injected_edges(fall, ref)
    t0 = ref[-last - 1]
    rise, fall = np.asarray(rise), np.asarray(fall)
    highs, lows = [], []
    for r in rise[(rise >= t0) & (rise < ref[-1])]:
        k = np.searchsorted(fall, r, side="right")
        if k < fall.size and not np.any(np.isclose(fall[k], inj, rtol=0, atol=1e-15)):
            highs.append(fall[k] - r)
    for f in fall[(fall >= t0) & (fall < ref[-1])]:
        k = np.searchsorted(rise, f, side="right")
        if k < rise.size:
            lows.append(rise[k] - f)
    if len(highs) < 2 or len(lows) < 2:
        raise measure.MeasureError("too few half-periods of x1 in the last cycles")
    highs, lows = np.array(highs), np.array(lows)
    return float(max(np.max(np.abs(highs - highs.mean())), np.max(np.abs(lows - lows.mean()))))


def judge(b, path, n, vdd):
    """The lock rule and the figures of one lock run."""
    w = measure.read_raw(path.parent / "loop.raw")
    t = w["time"]
    ref = measure.edge_times(t, w["ref"], vdd / 2, rising=True)
    vreg_mid = float(np.median(w["vreg"]))
    x1f = measure.edge_times(t, w["x1"], vreg_mid / 2, rising=False)
    x1r = measure.edge_times(t, w["x1"], vreg_mid / 2, rising=True)
    counts = measure.cycles(ref, x1r)
    errors = measure.injected_error(x1f, ref)
    vctrl = np.interp(ref[1:] + T_REF / 2, t, w["vctrl"])
    ok, why = measure.locked(n, counts[1:], errors, vctrl, last=LAST)
    b.note(f"N={n}: locked {ok}: {why}")
    b.note(f"N={n}: counts {counts.tolist()}")
    b.note(f"N={n}: injected errors ps {np.round(errors * 1e12, 2).tolist()}")
    out = {"locked": ok, "static": measure.static_error(errors, LAST),
           "tau_first": float(np.max(np.abs(errors[1:4]))),
           "halfper": halfperiod_deviation(x1r, x1f, ref, LAST)}
    rise = measure.edge_times(t, w["ckout"], vdd / 2, rising=True)
    fall = measure.edge_times(t, w["ckout"], vdd / 2, rising=False)
    t1 = ref[-1]
    keep = lambda e: e[(e >= t1 - LAST * T_REF - 1e-12) & (e <= t1)]
    out["spur"] = measure.spur_dbc(keep(rise), keep(fall), F_REF, n_ref=LAST - 1)[0]
    out["power"] = measure.power_mw(t, -w["i(vvdd)"], vdd, t1 - LAST * T_REF, t1, F_REF)
    return out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--behavioural", action="store_true")
    ap.add_argument("--transistors", default=None)
    ap.add_argument("--cycles", type=int, default=CYCLES)
    ap.add_argument("--charge-secant", action="store_true")
    ap.add_argument("--n", type=int, action="append")
    args = ap.parse_args(argv)
    if args.behavioural:
        transistors = ()
    elif args.transistors is not None:
        transistors = tuple(x for x in args.transistors.split(",") if x)
    else:
        transistors = loopdeck.BLOCKS
    ns = args.n or [16, 10]
    b = Bench("loop" if transistors == loopdeck.BLOCKS else "loop-mixed")
    vdd = b.params["vdd"]
    b.note(f"corner {b.corner}; transistors: {', '.join(transistors) or 'none'}")
    cpu = {}

    capture = capture_cycles()
    b.note(f"the logic raises cp_en {capture} reference cycles after inj_en (mdll_model --sequence)")
    path = b.deck("bias", bias_deck(transistors))
    values, _, cpu["bias"] = b.run(path, want=["vpre_v"])
    vpre = values["vpre_v"]
    b.note(f"vpre = {vpre:.4f} V")

    def prepare(n):
        """Band, lock voltage and regulator preset for one N; returns the lock run's deck and stop."""
        target = n * F_REF

        def freq_at(code):
            f, cpu[f"ring_n{n}_b{code}"] = ring_freq(b, f"ring_n{n}_b{code}", vpre, code, n, transistors)
            return f

        band, seen = pick_band(freq_at, target)
        f_lo, cpu[f"ring_n{n}_lo"] = ring_freq(b, f"ring_n{n}_lo", vpre - 0.01, band, n, transistors)
        f_hi, cpu[f"ring_n{n}_hi"] = ring_freq(b, f"ring_n{n}_hi", vpre + 0.01, band, n, transistors)
        slope = (f_hi - f_lo) / 0.02
        v0 = vpre + (target - seen[band]) / slope
        b.note(f"N={n}: band {band} ({seen[band] / 1e9:.4f} GHz at vpre), df/dv {slope / 1e9:.3f} GHz/V, "
               f"first guess {v0 * 1e3:.2f} mV")
        if args.charge_secant:
            vlock, iring, conv = lock_voltage(b, n, band, v0, 2e-3, vpre, transistors, cpu)
        else:
            vlock, iring, conv = ring_lock_voltage(b, n, band, target, v0, 1e-3, transistors, cpu)
        b.note(f"N={n}: lock voltage {vlock * 1e3:.4f} mV ({'converged' if conv else 'NOT converged'}), "
               f"ring current {iring * 1e3:.3f} mA")
        vc0 = vref_for(b, f"ldo_n{n}", vlock, iring, transistors)
        b.note(f"N={n}: vref for that vreg {vc0 * 1e3:.4f} mV")
        body, stop = lock_run_body(n, band, vc0, vlock, args.cycles, transistors, capture)
        return n, band, vlock, b.deck(f"lock_n{n}", body), stop

    # one worker for each N: the presets of N = 16 and N = 10 are found side by side
    with ThreadPoolExecutor(len(ns)) as pool:
        runs = [f.result() for f in [pool.submit(prepare, n) for n in ns]]
    jobs = [(path, (), stop) for _, _, _, path, stop in runs]
    runs = [r[:4] for r in runs]
    results = b.run_many(jobs, workers=len(jobs))
    for (n, band, vlock, path), (_, _, c) in zip(runs, results):
        cpu[f"lock_n{n}"] = c
    figs = {}
    for n, band, vlock, path in runs:
        figs[n] = judge(b, path, n, vdd)
        figure(f"locked_n{n}", figs[n]["locked"])
        figure(f"band_n{n}", band)
        figure(f"vlock_n{n}_mv", vlock * 1e3, 7)
        figure(f"spur_n{n}_dbc", figs[n]["spur"])
        figure(f"static_err_nom_n{n}_ps", figs[n]["static"] * 1e12)
        figure(f"tau_first_n{n}_ps", figs[n]["tau_first"] * 1e12)
        figure(f"halfper_dev_n{n}_ps", figs[n]["halfper"] * 1e12)
    figure("locked", min(f["locked"] for f in figs.values()))
    if 16 in figs:
        # the specification's power and spur rows are at 4 GHz: N = 16
        figure("power_mw", figs[16]["power"])
        figure("spur_dbc", figs[16]["spur"])
    figure("static_err_nom_ps", max(abs(f["static"]) for f in figs.values()) * 1e12)
    figure("tau_first_ps", max(f["tau_first"] for f in figs.values()) * 1e12)
    figure("halfper_dev_ps", max(f["halfper"] for f in figs.values()) * 1e12)
    for job, c in cpu.items():
        figure(f"cpu_min_{job}", c / 60, 3)
    b.note("cpu minutes: " + ", ".join(f"{k} {v / 60:.2f}" for k, v in cpu.items()))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimError, measure.MeasureError) as err:
        sys.exit(f"loop bench failed: {err}")
