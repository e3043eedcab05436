"""Ripple bench: the deterministic jitter that a 10 mV peak, 100 MHz ripple on the core supply vdd (ahead of
the regulator) puts on the output, the whole MDLL on transistors in lock at one corner (the
specification's supply-ripple row; the architecture plan, Benches, figures and runs, and Budgets, Supply DJ).

At the corner it finds its own presets with the shared preset functions (benches/presets.py): vpre from the bias
deck, the codes the logic calibrates (`mdll_model --codes` on the corner's parameter file), then for N = 16
and N = 10 side by side the free-running ring's lock voltage and the regulator's vref for it. Then whole
transistor runs of the plain deck benches/ripple.sp (the loop bench's lock deck, benches/loopdeck.py, with
every block as transistors and the regulator and bias on a supply net of their own, vddreg), two ngspice
jobs at a time (RIPPLE_WORKERS), one thread each; the script sets the deck's parameters only (ripple_params). Every run
starts in lock without an operating point as the loop bench starts its own: reference edges on the grid
of the first (phase error 0), the filter at vref, vreg at the lock voltage, the regulator's inner nodes at
their DC values with the ring's load, the logic's start (divider reset, injection, then the pump from the
falling edge of ref that the logic's sequence gives, presets.pump_on); a run whose time step collapses
goes again with a smaller largest step (TMAX_RETRY):
  ripple_n16, ripple_n10   10 mV peak, 100 MHz on vdd and vddreg (SINs, each behind the deck's rvdd,
                           1 mohm), SETTLE + MEASURED reference cycles;
  reg_n16                  the same ripple on the regulator's supply pins only (ldo, and bias, whose
                           ibldo sets the regulator's bias: the regulator bench measures its PSRR with
                           bias on the same rippling vdd), every other block on a clean vdd;
  vdd_n16                  the complement: the ripple on every vdd-domain block (refbuf, trim, pulse,
                           pfd, cp, lf, the level shifters, outbuf), the regulator and bias on a clean
                           supply. reg + vdd is the whole ripple, each on its own path;
  quiet_n16                no ripple, the same SETTLE + MEASURED cycles: the output's own pattern in
                           lock (the injected edge's static error), which repeats every reference cycle
                           (quiet_n10 too with --quiet-all: the CPU budget, the architecture plan's Run
                           cost, leaves room for one).
SETTLE = 5 cycles let the pump settle after its turn-on (the capture cycle, the pump's first cycles);
MEASURED = 10 cycles are two whole 5-cycle patterns of 100 MHz against 250 MHz (the plan's CI budget,
review P1: ripple runs of 5 + 10 cycles).

The measurement (ckout's rising edges at vdd/2):
- the window: from the first rising edge at or after the reference edge that ends the SETTLE cycles,
  exactly MEASURED*N edges; the edge after them must lie within half an output period of MEASURED
  reference periods after the first (N periods in each reference cycle on average), and every interval
  within 0.5-1.5 of their median (no missing or extra edge);
- the ideal grid: the least-squares straight line t_i = t_0 + i*T through the window's edge times against
  their index i = 0 .. MEASURED*N-1 (both t_0 and T fitted); the deviation of each edge is its time minus
  the line's;
- dj_pp: the largest minus the smallest deviation over the window. The fitted line also takes a small
  ramp out of the ripple's own deviation: over four 100 MHz periods (10 reference cycles) a sinusoid of
  amplitude A reads between 2.0 A and 2.3 A, by the ripple's phase at the window's start (computed over
  all phases at N = 16 and 10), so the figure errs high, by up to 15 %;
- the threshold is the corner's vdd/2, fixed: the output's swing follows the rippling vdd, as a receiver
  on that supply with a fixed threshold would see it;
- the part due to ripple (dj_async): 100 MHz against 250 MHz repeats every 5 reference cycles, so over a
  whole number of those patterns (MEASURED = 10 is two) the ripple's share sums to zero at each of the N
  edge positions of a reference cycle. The deviations are fitted by least squares with one value for
  each position (the pattern locked to the reference: what a run without ripple
  shows, the sawtooth of the injected edge's static error) and, for each position, a line in the cycle
  index (that pattern drifting as the lock point settles: the injected error moved about 2.5 ps over
  the window at N = 10, tt); the deviation less that fit is the asynchronous part, whose peak-to-peak is
  dj_async (dj_sync is the fitted pattern's at the window's middle). The fit has 2N unknowns against
  10 N deviations and full rank over any 3 or more cycles, so two patterns determine it. The per-position
  lines take a ramp out of the ripple too: over 10 cycles a sinusoid of amplitude A alone reads
  2.16-2.29 A in dj_async (up to 15 % high) and up to 0.045 A in dj_sync (computed over all phases at
  N = 16 and 10).

Figures (name = number, ps): dj_pp_ps (worst of dj_pp_n16_ps and dj_pp_n10_ps: the row's figure, the
whole deviation with ripple, the reference-locked pattern included), dj_async_n16_ps, dj_async_n10_ps,
dj_async_ps (worst; the ripple's part), dj_sync_n16_ps, dj_sync_n10_ps (peak-to-peak of the
reference-locked pattern of the ripple runs), dj_pp_quiet_n16_ps (the run without ripple;
dj_pp_quiet_n10_ps with --quiet-all), dj_pp_reg_n16_ps, dj_pp_vdd_n16_ps, dj_async_reg_n16_ps,
dj_async_vdd_n16_ps (the split), band_n16, band_n10, vlock_n16_mv, vlock_n10_mv, and cpu_min_<deck> for
every ngspice deck. A run that fails leaves the others' figures printed and the bench exits non-zero.

Options (by hand): --n 16 (one N only), --cycles K (measured cycles, a multiple of the pattern), --settle K,
--no-split, --no-quiet, --quiet-all. Every block is transistors (mixed decks are the loop bench's).
"""
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import loopdeck
import measure
import presets
from spicerun import Bench, SimError, figure, on_smaller_steps

F_REF = presets.F_REF
T_REF = presets.T_REF
RIPPLE_MV = 10.0        # peak, on vdd ahead of the regulator (the specification's row)
RIPPLE_MHZ = 100.0
SETTLE = 5              # reference cycles before the window: the capture cycle, the pump's turn-on, settling
# largest time steps, the first presets.TMAX: a run whose step collapses ("Timestep too small" on node vdd,
# met at tt, N = 10, before the detector's flip-flops were cleared at the start) goes again with the
# next; none is a whole fraction of the reference's 25.3 ps ramps (benches/loopdeck.py)
TMAX_RETRY = (presets.TMAX, 4.1e-12, 3.3e-12)
MEASURED = 10           # reference cycles measured: two whole ripple patterns
SPLIT_N = 16            # the split runs: N = 16 only (the CPU budget: the architecture plan, Run cost)
WHERE = ("all", "reg", "vdd", "none")


def workers(env=os.environ):
    """ngspice jobs at a time: RIPPLE_WORKERS, 2 when unset (one thread each)."""
    text = env.get("RIPPLE_WORKERS", "2")
    if not text.isdigit() or int(text) < 1:
        raise SimError(f"RIPPLE_WORKERS = {text!r}: a positive whole number")
    return int(text)


def pattern_cycles(f_ref=F_REF, f_ripple=RIPPLE_MHZ * 1e6):
    """Reference cycles after which the ripple's phase at the reference edges repeats (5 for 100 MHz
    against 250 MHz); the frequencies are taken as whole hertz."""
    a, b = int(round(f_ref)), int(round(f_ripple))
    if a <= 0 or b <= 0:
        raise measure.MeasureError(f"frequencies {f_ref}, {f_ripple} must be positive")
    return a // math.gcd(a, b)


def window_edges(rise, ref, n, first, count, f_ref=F_REF):
    """The count*n output rising edges from the first one at or after reference edge ref[first]; the edge
    that follows them must lie count reference periods after the first, within half an output period
    (n periods to each reference cycle), and every interval within 0.5-1.5 of their median."""
    rise = measure._increasing(measure._array(rise, "output edges", 2), "output edges")
    ref = measure._increasing(measure._array(ref, "reference edges", 1), "reference edges")
    if not isinstance(n, (int, np.integer)) or n < 1 or not isinstance(count, (int, np.integer)) or count < 1:
        raise measure.MeasureError(f"N = {n!r} and count = {count!r} must be positive integers")
    if not 0 <= first < ref.size:
        raise measure.MeasureError(f"no reference edge {first}: {ref.size} edges")
    i0 = int(np.searchsorted(rise, ref[first], side="left"))
    want = count * n
    if i0 + want >= rise.size:
        raise measure.MeasureError(f"{rise.size - i0} output edges after reference edge {first}, "
                                   f"fewer than the {want + 1} needed")
    edges = rise[i0:i0 + want + 1]
    period = 1.0 / (n * f_ref)
    span = edges[-1] - edges[0]
    if abs(span - count / f_ref) > period / 2:
        raise measure.MeasureError(f"{want} output periods span {span * 1e9:.4f} ns, not {count} reference "
                                   f"periods ({count / f_ref * 1e9:.4f} ns): not {n} periods a cycle")
    steps = np.diff(edges)
    mid = np.median(steps)
    if np.any(steps < 0.5 * mid) or np.any(steps > 1.5 * mid):
        raise measure.MeasureError("an output period lies outside 0.5-1.5 of the median: a missing or "
                                   "extra edge")
    return edges[:-1]


def grid_deviation(edges):
    """Each edge's deviation (s) from the least-squares line t_i = t_0 + i*T through the edge times against
    their index i; at least 4 edges, strictly increasing, every interval within 0.5-1.5 of the median.
    Returns (deviations, T, t_0)."""
    t = measure._increasing(measure._array(edges, "edges", 4), "edges")
    steps = np.diff(t)
    mid = np.median(steps)
    if np.any(steps < 0.5 * mid) or np.any(steps > 1.5 * mid):
        raise measure.MeasureError("an interval lies outside 0.5-1.5 of the median: a missing or extra edge")
    i = np.arange(t.size, dtype=float)
    # centred times keep the fit well conditioned (edges near 100 ns, deviations of 1e-13 s)
    slope, icept = np.polyfit(i, t - t[0], 1)
    return t - t[0] - (icept + slope * i), float(slope), float(t[0] + icept)


def peak_to_peak(values):
    v = measure._array(values, "deviations", 2)
    return float(v.max() - v.min())


def dj_pp(edges):
    """Peak-to-peak deviation of the edges from their fitted grid (s)."""
    return peak_to_peak(grid_deviation(edges)[0])


def sync_split(dev, n, cycles_per_pattern=1):
    """Split the deviations of whole reference cycles (n edges each, at least 3 cycles, a whole number of
    patterns of cycles_per_pattern cycles) into the pattern locked to the reference and the rest, by least
    squares on one value for each of the n positions in a cycle and, for each position, a line in the
    cycle index (the pattern's slow drift as the lock point settles; together they span a line in the edge
    index). Returns (pp of the pattern at the window's middle, pp of the rest) in s."""
    d = measure._array(dev, "deviations", 3)
    if not isinstance(n, (int, np.integer)) or n < 1:
        raise measure.MeasureError(f"N = {n!r} is not a positive integer")
    if d.size % n:
        raise measure.MeasureError(f"{d.size} deviations are not whole cycles of {n} edges")
    cycles = d.size // n
    if cycles < 3 or cycles % cycles_per_pattern:
        raise measure.MeasureError(f"{cycles} cycles are not a whole number (at least 3 cycles) of "
                                   f"{cycles_per_pattern}-cycle patterns")
    # the per-position lines span a line in the edge index (i = n*cycle + position) too: the grid's line
    # is fitted again with the pattern, which a sawtooth tilts a little when fitted alone
    pos = np.arange(d.size) % n
    cyc = np.arange(d.size) // n
    x = np.zeros((d.size, 2 * n))
    x[np.arange(d.size), pos] = 1.0
    x[np.arange(d.size), n + pos] = (cyc - (cycles - 1) / 2) / cycles
    coef, *_ = np.linalg.lstsq(x, d, rcond=None)
    return peak_to_peak(coef[:n]), peak_to_peak(d - x @ coef)


def worst(named):
    """(key, value) of the largest of {key: number}."""
    return measure.worst_max(named)


DECK = "ripple"          # the plain deck benches/ripple.sp
LDO_PARAM = re.compile(r"\bldo_(\w+)=")


def deck_ldo_nodes(text):
    """The regulator's inner nodes that the plain deck starts from its ldo_* parameters."""
    params = "\n".join(ln for ln in text.splitlines() if ln.lower().startswith(".param"))
    return set(LDO_PARAM.findall(params))


def ripple_params(n, p, cycles, capture, where, tmax=presets.TMAX, deck_text=None):
    """The plain deck's parameters for a run started in lock from presets p (presets.presets: the codes,
    vref on the filter, vreg at the lock voltage, the regulator's inner nodes at their DC values) with
    the logic's start (presets.REF_FIRST, DIV_RST_UNTIL, the pump on from presets.pump_on), cycles
    reference cycles after the first, the ripple where says (WHERE) and the largest step tmax.
    The regulator's nodes in p["ldo"] must be those the deck starts (deck_text: benches/ripple.sp's).
    Returns (params, the transient's stop time in s)."""
    if where not in WHERE:
        raise ValueError(f"ripple {where!r}: one of {', '.join(WHERE)}")
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise SimError(f"cycles = {cycles!r}: a positive integer")
    if deck_text is None:
        deck_text = (presets.ROOT / "benches" / f"{DECK}.sp").read_text()
    nodes = deck_ldo_nodes(deck_text)
    if set(p.get("ldo") or {}) != nodes:
        raise SimError(f"the regulator's nodes {sorted(p.get('ldo') or {})} are not those the deck starts "
                       f"({sorted(nodes)})")
    amp = RIPPLE_MV * 1e-3
    params = {"n": int(n), "band": int(p["band"]), "trimcode": int(p["trim"]), "ltrimcode": int(p["ltrim"]),
              "vref": float(p["vref"]), "vlock": float(p["vlock"])}
    params.update({f"ldo_{k}": float(v) for k, v in sorted(p["ldo"].items())})
    params.update({"rip_vdd": amp if where in ("all", "vdd") else 0.0,
                   "rip_reg": amp if where in ("all", "reg") else 0.0,
                   "frip": RIPPLE_MHZ * 1e6, "tper": T_REF, "tfirst": presets.REF_FIRST,
                   "divrst": presets.DIV_RST_UNTIL, "injon": presets.REF_FIRST - 0.5 * T_REF,
                   "cpon": presets.pump_on(capture), "cycles": int(cycles), "tmax": float(tmax)})
    stop = presets.REF_FIRST + cycles * T_REF + 0.75 * T_REF
    return params, stop


def judge(b, path, n, vdd, settle, measured, per_pattern):
    """The figures of one run: {pp, sync, async} in s, from ckout's rising edges over the window."""
    w = measure.read_raw(path.parent / "loop.raw")
    t = w["time"]
    ref = measure.edge_times(t, w["ref"], vdd / 2, rising=True)
    rise = measure.edge_times(t, w["ckout"], vdd / 2, rising=True)
    edges = window_edges(rise, ref, n, settle, measured)
    dev, period, _ = grid_deviation(edges)
    sync, rest = sync_split(dev, n, per_pattern)
    vreg_mid = float(np.median(w["vreg"]))
    x1f = measure.edge_times(t, w["x1"], vreg_mid / 2, rising=False)
    errors = measure.injected_error(x1f, ref)
    b.note(f"{path.stem}: grid period {period * 1e12:.4f} ps (N f_ref: {T_REF / n * 1e12:.4f}), "
           f"pp {peak_to_peak(dev) * 1e12:.3f} ps, reference-locked pattern {sync * 1e12:.3f} ps, "
           f"the rest {rest * 1e12:.3f} ps")
    b.note(f"{path.stem}: injected errors ps {np.round(errors * 1e12, 2).tolist()}")
    b.note(f"{path.stem}: deviations ps {np.round(dev * 1e12, 2).tolist()}")
    return {"pp": peak_to_peak(dev), "sync": sync, "async": rest}


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cycles", type=int, default=MEASURED)
    ap.add_argument("--settle", type=int, default=SETTLE)
    ap.add_argument("--n", type=int, action="append")
    ap.add_argument("--no-split", action="store_true")
    ap.add_argument("--no-quiet", action="store_true")
    ap.add_argument("--quiet-all", action="store_true", help="a run without ripple at every N, not N = 16 only")
    args = ap.parse_args(argv)
    per_pattern = pattern_cycles()
    if args.cycles < per_pattern or args.cycles % per_pattern:
        raise SimError(f"--cycles {args.cycles}: a whole number of {per_pattern}-cycle ripple patterns")
    if args.settle < 3:
        raise SimError("--settle: at least 3 cycles (the capture cycle and the pump's turn-on)")
    transistors = loopdeck.BLOCKS
    ns = args.n or [16, 10]
    b = Bench("ripple")
    b.nice = 10  # beside the loop bench's lock runs, CI's longest chain (spicerun.Bench)
    vdd = b.params["vdd"]
    b.note(f"corner {b.corner}; ripple {RIPPLE_MV} mV peak {RIPPLE_MHZ} MHz; settle {args.settle} cycles, "
           f"measured {args.cycles}; the plain deck benches/{DECK}.sp")
    cpu = {}

    capture = presets.capture_cycles()
    b.note(f"the logic raises cp_en {capture} reference cycles after inj_en (mdll_model --sequence)")
    path = b.deck("bias", presets.bias_deck(transistors))
    values, _, cpu["bias"] = b.run(path, want=["vpre_v"])
    vpre = values["vpre_v"]
    b.note(f"vpre = {vpre:.4f} V")
    codes = presets.model_codes(b.corner, ns)
    for n in ns:
        b.note(f"N={n}: the logic calibrates band {codes[n]['band']}, trim {codes[n]['trim']}, "
               f"ltrim {codes[n]['ltrim']} (mdll_model --codes on {presets.params_file(b.corner).name})")

    jobs = workers()
    with ThreadPoolExecutor(min(jobs, len(ns))) as pool:
        futures = {n: pool.submit(presets.presets, b, n, vpre, codes[n], transistors, cpu) for n in ns}
    pre = {n: f.result() for n, f in futures.items()}

    # (deck name, N, where, measured cycles), the longest first
    runs = [(f"ripple_n{n}", n, "all", args.cycles) for n in ns]
    if not args.no_split and SPLIT_N in ns:
        runs += [(f"reg_n{SPLIT_N}", SPLIT_N, "reg", args.cycles), (f"vdd_n{SPLIT_N}", SPLIT_N, "vdd", args.cycles)]
    if not args.no_quiet:
        runs += [(f"quiet_n{n}", n, "none", args.cycles) for n in ns if args.quiet_all or n == SPLIT_N]
    decks = {}

    def run(name, n, where, measured):
        """One run; on a collapsed time step, again with the next smaller largest step (TMAX_RETRY). Its CPU
        time is the attempt that ran through (a failed attempt's stands in bench.log). Where the 5 ps step
        is known to stop (presets.TMAX_FIRST: ff) the runs start at the next step, so that every run of the
        bench, the split ones too, runs at one step."""
        steps = TMAX_RETRY[1:] if b.corner in presets.TMAX_FIRST else TMAX_RETRY

        def attempt(k, tmax):
            params, stop = ripple_params(n, pre[n], args.settle + measured, capture, where, tmax)
            decks[name] = b.plain(DECK, name if k == 0 else f"{name}_t{k}", params,
                                  title=f"{name} (ripple bench, corner {b.corner})")
            return b.run(decks[name], (), stop)[2]

        return on_smaller_steps(steps, attempt, lambda text: b.note(f"{name}: {text}"))

    # RIPPLE_WORKERS jobs at a time; a run that fails does not stop the others, whose figures are printed
    # before the bench exits non-zero
    with ThreadPoolExecutor(jobs) as pool:
        futures = {r[0]: pool.submit(run, *r) for r in runs}
    got, failed = {}, {}
    for name, n, where, measured in runs:
        try:
            cpu[name] = futures[name].result()
            got[name] = judge(b, decks[name], n, vdd, args.settle, measured,
                              per_pattern if where != "none" else 1)
        except (SimError, measure.MeasureError) as err:
            failed[name] = err
            b.note(f"{name} failed: {err}")
    ps = 1e12
    for n in ns:
        r = got.get(f"ripple_n{n}")
        if r:
            figure(f"dj_pp_n{n}_ps", r["pp"] * ps)
            figure(f"dj_async_n{n}_ps", r["async"] * ps)
            figure(f"dj_sync_n{n}_ps", r["sync"] * ps)
        if f"quiet_n{n}" in got:
            figure(f"dj_pp_quiet_n{n}_ps", got[f"quiet_n{n}"]["pp"] * ps)
        figure(f"band_n{n}", pre[n]["band"])
        figure(f"vlock_n{n}_mv", pre[n]["vlock"] * 1e3, 7)
    for part in ("reg", "vdd"):
        if f"{part}_n{SPLIT_N}" in got:
            figure(f"dj_pp_{part}_n{SPLIT_N}_ps", got[f"{part}_n{SPLIT_N}"]["pp"] * ps)
            figure(f"dj_async_{part}_n{SPLIT_N}_ps", got[f"{part}_n{SPLIT_N}"]["async"] * ps)
    if all(f"ripple_n{n}" in got for n in ns):
        key, value = worst({n: got[f"ripple_n{n}"]["pp"] for n in ns})
        b.note(f"dj_pp: worst at N = {key}")
        figure("dj_pp_ps", value * ps)
        figure("dj_async_ps", worst({n: got[f"ripple_n{n}"]["async"] for n in ns})[1] * ps)
    for job, c in cpu.items():
        figure(f"cpu_min_{job}", c / 60, 3)
    b.note("cpu minutes: " + ", ".join(f"{k} {v / 60:.2f}" for k, v in cpu.items()))
    if failed:
        raise SimError("; ".join(f"{k}: {v}" for k, v in failed.items()))

if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimError, measure.MeasureError) as err:
        sys.exit(f"ripple bench failed: {err}")
