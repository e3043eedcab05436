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

The settled form (--settled; `make settled CORNER=c`, a hand run, not CI: about 45 CPU minutes a run): bench
"settled" (its own run folder, build/run/settled-<corner>/), SETTLED_SETTLE = 100 + SETTLED_MEASURED = 40
cycles (eight whole patterns), no split; ripple_nN at each N (16 and 10) and quiet_n16. The ripple runs are
measured as above over the 40 cycles, where a sinusoid of amplitude A reads 1.99-2.11 A in dj_pp, 2.09-2.12 A
in dj_async and up to 0.003 A in dj_sync (computed over all phases at N = 16 and 10). quiet_n16's figures
are over the last SPUR_CYCLES = 32 whole reference cycles before its last reference edge: measure.spur_dbc
on ckout's rising and falling edges at vdd/2 (the window ends on the last output edge before that reference
edge, as the loop bench's settled() takes its spur), and the injected-edge error (measure.injected_error on
x1's falling edges at vreg/2, as judge() reads them): its mean (measure.static_error) and its drift, the
mean of the window's last DRIFT_CYCLES = 8 less that of its first 8 (positive: still rising). With --cycles
under 32 (a check of the path: its figures mean nothing) the window is the measured cycles, a quarter of
them at each end. Figures: settled_dj_pp_nN_ps, settled_dj_async_nN_ps, settled_dj_sync_nN_ps,
settled_spur_n16_dbc, settled_err_n16_ps, settled_drift_n16_ps, band_nN, trim_nN, ltrim_nN, vlock_nN_mv,
settle_cycles, measured_cycles, cpu_min_<deck>; printed, and written to figures.txt in the run folder
(a first line naming the corner, then the same 'name = number' lines; an earlier run's file is removed at
the start). A run that fails leaves the others' figures and the bench exits non-zero.

report: `python3 benches/ripple.py report [--out doc/settled_runs.md] --run TEXT FOLDER...` writes a markdown
table of the settled runs' figures.txt, one row a figure, one column a run (its corner and the codes of each N
it ran; 'not run' in the rows of an N it did not run); its first line names the folders, a line the run
(TEXT: what ran, its commit and date). A folder without the file, a line not 'name = number', a figure
missing for an N it ran or the same corner and codes twice fail it (exit 1), the file unwritten.

Options (by hand): --n 16 (one N only), --cycles K (measured cycles, a multiple of the pattern), --settle K,
--no-split, --no-quiet, --quiet-all, --settled (without the three before), --codes N:BAND/TRIM/LTRIM (with
--settled: N runs at those codes, the lock voltage still aimed at the model's settled error). Every block is transistors (mixed
decks are the loop bench's).
"""
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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
# the settled form (--settled, make settled): a hand run, not CI
SETTLED_SETTLE = 100    # reference cycles before the window: the lock point's slow drift spent
SETTLED_MEASURED = 40   # reference cycles measured: eight whole ripple patterns
SPUR_CYCLES = 32        # the quiet run's spur and error window: the last cycles before its last reference edge
DRIFT_CYCLES = 8        # the drift figure: the window's last cycles less its first
FIGURES = "figures.txt"  # the settled form's figures in its run folder, read by `report`
FIGURES_HEAD = "# settled figures of benches/ripple.py --settled, corner "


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


def given_codes(items):
    """{N: {band, trim, ltrim}} from --codes items 'N:BAND/TRIM/LTRIM' (N 10-16, codes 0-31, one item an N)."""
    out = {}
    for item in items:
        m = re.fullmatch(r"(\d+):(\d+)/(\d+)/(\d+)", item.strip())
        if not m:
            raise SimError(f"--codes {item!r}: N:BAND/TRIM/LTRIM, such as 16:4/24/17")
        n, band, trim, ltrim = (int(g) for g in m.groups())
        if not 10 <= n <= 16 or max(band, trim, ltrim) > 31 or n in out:
            raise SimError(f"--codes {item!r}: N 10-16 once each, codes 0-31")
        out[n] = {"band": band, "trim": trim, "ltrim": ltrim}
    return out


def settled_window(measured):
    """(cycles, ends): the settled figures' window, SPUR_CYCLES cycles or all the measured ones where fewer
    (a short check of the path), and the DRIFT_CYCLES at each end of it that the drift compares (a quarter
    of a shorter window, at least one)."""
    if not isinstance(measured, (int, np.integer)) or measured < 2:
        raise measure.MeasureError(f"{measured!r} measured cycles: at least 2 for the settled window")
    cycles = min(SPUR_CYCLES, int(measured))
    return cycles, min(DRIFT_CYCLES, max(1, cycles // 4))


def settled_spur(rise, fall, ref, cycles, f_ref=F_REF):
    """The spur (dBc, measure.spur_dbc) of the output's rising and falling edges over the last `cycles`
    whole reference cycles before the last reference edge: the edges of the cycles + 1 before it, the
    window ending on the last output edge before it (as the loop bench's settled() takes its spur)."""
    ref = measure._increasing(measure._array(ref, "reference edges", 2), "reference edges")
    rise = measure._array(rise, "rising edges", 4)
    fall = measure._array(fall, "falling edges", 4)
    t1 = ref[-1]
    if ref[0] > t1 - cycles / f_ref:
        raise measure.MeasureError(f"the reference edges span {(t1 - ref[0]) * f_ref:.2f} cycles, "
                                   f"fewer than the {cycles} of the window")
    keep = lambda e: e[(e >= t1 - (cycles + 1) / f_ref) & (e <= t1)]
    return measure.spur_dbc(keep(rise), keep(fall), f_ref, n_ref=cycles)[0]


def settled_error(errors, cycles, ends):
    """(mean, drift) of the injected-edge errors (one a cycle, the last ending on the last reference edge)
    over their last `cycles`: measure.static_error, and the mean of the window's last `ends` less that of
    its first `ends` (positive: the error still rising)."""
    if not isinstance(ends, (int, np.integer)) or not 1 <= ends <= cycles // 2:
        raise measure.MeasureError(f"{ends!r} cycles at each end of a {cycles}-cycle window")
    e = measure._array(errors, "injected errors", cycles)[-cycles:]
    return measure.static_error(e, cycles), float(e[-ends:].mean() - e[:ends].mean())


def settled_quiet(b, path, vdd, measured):
    """The quiet run's settled figures over settled_window(measured): {spur (dBc), err, drift (s)}, the
    spur from ckout's edges at vdd/2, the injected-edge errors from x1's falling edges at vreg/2 (judge())."""
    cycles, ends = settled_window(measured)
    w = measure.read_raw(path.parent / "loop.raw")
    t = w["time"]
    ref = measure.edge_times(t, w["ref"], vdd / 2, rising=True)
    rise = measure.edge_times(t, w["ckout"], vdd / 2, rising=True)
    fall = measure.edge_times(t, w["ckout"], vdd / 2, rising=False)
    x1f = measure.edge_times(t, w["x1"], float(np.median(w["vreg"])) / 2, rising=False)
    errors = measure.injected_error(x1f, ref)
    spur = settled_spur(rise, fall, ref, cycles)
    err, drift = settled_error(errors, cycles, ends)
    b.note(f"{path.stem}: over the last {cycles} cycles: spur {spur:.2f} dBc, injected error "
           f"{err * 1e12:+.3f} ps, its last {ends} less its first {ends} {drift * 1e12:+.3f} ps")
    return {"spur": spur, "err": err, "drift": drift}


def run_list(ns, cycles, settled=False, split=True, quiet=True, quiet_all=False):
    """The runs, (deck name, N, where, measured cycles), the longest first: ripple_nN at each N; the split
    at SPLIT_N (split); quiet_n16 (quiet), at every N with quiet_all. The settled form: ripple_nN and
    quiet_n16 only."""
    if settled:
        split, quiet, quiet_all = False, True, False
    runs = [(f"ripple_n{n}", n, "all", cycles) for n in ns]
    if split and SPLIT_N in ns:
        runs += [(f"reg_n{SPLIT_N}", SPLIT_N, "reg", cycles), (f"vdd_n{SPLIT_N}", SPLIT_N, "vdd", cycles)]
    if quiet:
        runs += [(f"quiet_n{n}", n, "none", cycles) for n in ns if quiet_all or n == SPLIT_N]
    return runs


def put(lines, name, value, digits=4):
    """figure(), and the same line kept in lines (the settled form's figures file)."""
    figure(name, value, digits)
    lines.append(f"{name} = {value:.{digits}g}")


def ci_figures(b, got, pre, ns):
    """The CI form's figures."""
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


def settled_figures(got, pre, ns, settle, measured, cpu):
    """The settled form's figures, printed; returns their lines for the figures file."""
    ps, lines = 1e12, []
    for n in ns:
        r = got.get(f"ripple_n{n}")
        if r:
            put(lines, f"settled_dj_pp_n{n}_ps", r["pp"] * ps)
            put(lines, f"settled_dj_async_n{n}_ps", r["async"] * ps)
            put(lines, f"settled_dj_sync_n{n}_ps", r["sync"] * ps)
    q = got.get(f"quiet_n{SPLIT_N}")
    if q:
        put(lines, f"settled_spur_n{SPLIT_N}_dbc", q["spur"])
        put(lines, f"settled_err_n{SPLIT_N}_ps", q["err"] * ps)
        put(lines, f"settled_drift_n{SPLIT_N}_ps", q["drift"] * ps)
    for n in ns:
        for code in ("band", "trim", "ltrim"):
            put(lines, f"{code}_n{n}", pre[n][code])
        put(lines, f"vlock_n{n}_mv", pre[n]["vlock"] * 1e3, 7)
    put(lines, "settle_cycles", settle)
    put(lines, "measured_cycles", measured)
    for job, c in cpu.items():
        put(lines, f"cpu_min_{job}", c / 60, 3)
    return lines


# the report's rows: (figure, what it is); a folder's figures file holds every row of each N it ran (row_n)
REPORT_ROWS = (
    [(f"settled_dj_{k}_n{n}_ps", f"{what}, N = {n} (ps)") for k, what in
     (("pp", "ripple run: whole deviation"), ("async", "ripple run: the ripple's part"),
      ("sync", "ripple run: the reference-locked pattern")) for n in (16, 10)]
    + [("settled_spur_n16_dbc", "quiet run: reference spur, N = 16 (dBc)"),
       ("settled_err_n16_ps", "quiet run: mean injected-edge error, N = 16 (ps)"),
       ("settled_drift_n16_ps", "quiet run: that error's last cycles less its first, N = 16 (ps)")]
    + [(f"{k}_n{n}", f"{k} code, N = {n}") for n in (16, 10) for k in ("band", "trim", "ltrim")]
    + [(f"vlock_n{n}_mv", f"lock voltage, N = {n} (mV)") for n in (16, 10)]
    + [("settle_cycles", "reference cycles before the window"), ("measured_cycles", "reference cycles measured")]
    + [(f"cpu_min_{d}", f"CPU minutes, {d}") for d in ("ripple_n16", "ripple_n10", "quiet_n16")])
_FIGURE_LINE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")


def row_n(name):
    """The N a report row belongs to (its _nN), None for a row of the whole run."""
    m = re.search(r"_n(\d+)(?:_|$)", name)
    return int(m[1]) if m else None


def read_figures(folder):
    """(corner, {name: text}) from a run folder's figures file (FIGURES): its first line FIGURES_HEAD and
    the corner, then one 'name = number' a line. A missing file, a line of any other form, a number that is
    not finite or a name given twice raises SimError."""
    path = Path(folder) / FIGURES
    if not path.is_file():
        raise SimError(f"{path}: no figures file (not a run folder of ripple.py --settled, or the run stopped "
                       f"before its figures)")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(FIGURES_HEAD) or not re.fullmatch(r"\w+", lines[0][len(FIGURES_HEAD):]):
        raise SimError(f"{path}: the first line is not '{FIGURES_HEAD}CORNER'")
    corner, found = lines[0][len(FIGURES_HEAD):], {}
    for k, line in enumerate(lines[1:], 2):
        m = _FIGURE_LINE.fullmatch(line)
        try:
            ok = m is not None and math.isfinite(float(m[2]))
        except ValueError:
            ok = False
        if not ok:
            raise SimError(f"{path}:{k}: not 'name = number': {line!r}")
        if m[1] in found:
            raise SimError(f"{path}:{k}: {m[1]} given twice")
        found[m[1]] = m[2]
    return corner, found


def report_text(folders, run):
    """The markdown of the settled runs in folders, one column a run (its corner, and each N it ran at its
    codes), every row of REPORT_ROWS ('not run' for an N the run did not run) and the CPU minutes of every
    deck; run names the run (its commit and date). A missing figure of an N the run ran, or the same corner,
    N and codes twice, raises SimError."""
    if not folders:
        raise SimError("no run folder to report")
    if not run or not run.strip():
        raise SimError("--run: the run's name (what ran, its commit and date) is empty")
    shown = [os.path.relpath(Path(f).resolve(), presets.ROOT) if Path(f).resolve().is_relative_to(presets.ROOT)
             else str(f) for f in folders]
    cols = [read_figures(f) for f in folders]
    heads, runs = [], {}
    for (corner, found), folder in zip(cols, shown):
        ns = [n for n in (16, 10) if f"band_n{n}" in found]
        if not ns:
            raise SimError(f"{folder}/{FIGURES} (corner {corner}): no band_n16 or band_n10: no run to report")
        missing = [name for name, _ in REPORT_ROWS if name not in found and row_n(name) in ns + [None]]
        if missing:
            raise SimError(f"{folder}/{FIGURES} (corner {corner}): no {', '.join(missing)}")
        head = f"{corner}, " + ", ".join(
            f"N = {n} at {found[f'band_n{n}']}/{found[f'trim_n{n}']}/{found[f'ltrim_n{n}']}" for n in ns)
        if head in runs:
            raise SimError(f"{folder} and {runs[head]}: the same corner, N and codes twice")
        runs[head] = folder
        heads.append(head)
    out = [f"Generated by `benches/ripple.py report` from {', '.join(shown)}; not edited by hand.", "",
           "# Settled ripple runs", "", f"Run: {run.strip().rstrip('.')}.", "",
           f"The ripple bench's settled form (`make settled CORNER=c`, `benches/ripple.py --settled`): the "
           f"whole MDLL on transistors in lock, ripple_nN with a {RIPPLE_MV:g} mV peak {RIPPLE_MHZ:g} MHz ripple "
           f"on vdd and quiet_n16 without it; the jitter over the measured cycles after the settling ones, the "
           f"quiet run's spur and injected-edge error over the last {SPUR_CYCLES} cycles (all the measured ones "
           f"where fewer; the drift: the mean of their last {DRIFT_CYCLES} less that of their first "
           f"{DRIFT_CYCLES}, a quarter of a shorter window).", "",
           "Each column is a run: its corner, and the N it ran at its codes (band/trim/ltrim).", "",
           "| figure | what | " + " | ".join(heads) + " |", "|---|---|" + "---|" * len(heads)]
    for name, what in REPORT_ROWS:
        out.append(f"| {name} | {what} | " + " | ".join(found.get(name, "not run") for _, found in cols) + " |")
    total = [sum(float(v) for k, v in found.items() if k.startswith("cpu_min_")) for _, found in cols]
    out.append("| cpu_min_all | CPU minutes, every deck of the run | "
               + " | ".join(f"{t:.4g}" for t in total) + " |")
    return "\n".join(out) + "\n"


def report(argv):
    """python3 benches/ripple.py report [--out FILE] --run TEXT FOLDER...: the settled runs' markdown."""
    ap = argparse.ArgumentParser(prog="ripple.py report",
                                 description="the settled runs' figures files as one markdown table")
    ap.add_argument("--out", default=str(presets.ROOT / "doc" / "settled_runs.md"))
    ap.add_argument("--run", required=True, help="the run's name: what ran, its commit and date")
    ap.add_argument("folders", nargs="+", help="run folders of ripple.py --settled (build/run/settled-CORNER)")
    args = ap.parse_args(argv)
    text = report_text(args.folders, args.run)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")


def main(argv):
    if argv[:1] == ["report"]:
        return report(argv[1:])
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--settled", action="store_true",
                    help=f"the settled form: bench 'settled', {SETTLED_SETTLE} + {SETTLED_MEASURED} cycles, "
                         "ripple_nN and quiet_n16 (a hand run, not CI)")
    ap.add_argument("--cycles", type=int, help=f"measured cycles ({MEASURED}; {SETTLED_MEASURED} settled)")
    ap.add_argument("--settle", type=int, help=f"cycles before them ({SETTLE}; {SETTLED_SETTLE} settled)")
    ap.add_argument("--n", type=int, action="append")
    ap.add_argument("--no-split", action="store_true")
    ap.add_argument("--no-quiet", action="store_true")
    ap.add_argument("--quiet-all", action="store_true", help="a run without ripple at every N, not N = 16 only")
    ap.add_argument("--codes", action="append", default=[], metavar="N:BAND/TRIM/LTRIM",
                    help="with --settled: run N at these codes in place of the model's")
    args = ap.parse_args(argv)
    given = given_codes(args.codes)
    if given and not args.settled:
        raise SimError("--codes goes with --settled (the CI form runs at the logic's codes)")
    if args.settled and (args.no_split or args.no_quiet or args.quiet_all):
        raise SimError("--settled runs no split and its own quiet run: without --no-split, --no-quiet, "
                       "--quiet-all")
    if args.cycles is None:
        args.cycles = SETTLED_MEASURED if args.settled else MEASURED
    if args.settle is None:
        args.settle = SETTLED_SETTLE if args.settled else SETTLE
    per_pattern = pattern_cycles()
    if args.cycles < per_pattern or args.cycles % per_pattern:
        raise SimError(f"--cycles {args.cycles}: a whole number of {per_pattern}-cycle ripple patterns")
    if args.settle < 3:
        raise SimError("--settle: at least 3 cycles (the capture cycle and the pump's turn-on)")
    transistors = loopdeck.BLOCKS
    ns = args.n or [16, 10]
    b = Bench("settled" if args.settled else "ripple")
    b.nice = 10  # beside the loop bench's lock runs, CI's longest chain (spicerun.Bench)
    if args.settled:
        # figures of an earlier run never stand for this one's
        (b.folder / FIGURES).unlink(missing_ok=True)
    vdd = b.params["vdd"]
    b.note(f"corner {b.corner}; ripple {RIPPLE_MV} mV peak {RIPPLE_MHZ} MHz; settle {args.settle} cycles, "
           f"measured {args.cycles}; the plain deck benches/{DECK}.sp"
           + ("; the settled form" if args.settled else ""))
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
    if set(given) - set(ns):
        raise SimError(f"--codes for N = {sorted(set(given) - set(ns))}, which this run does not run")
    for n, c in given.items():
        codes[n] = dict(codes[n], **c)
        b.note(f"N={n}: run at the given codes band {c['band']}, trim {c['trim']}, ltrim {c['ltrim']} (the "
               "lock voltage still aims at the model's settled error at its own codes)")

    jobs = workers()
    with ThreadPoolExecutor(min(jobs, len(ns))) as pool:
        futures = {n: pool.submit(presets.presets, b, n, vpre, codes[n], transistors, cpu) for n in ns}
    pre = {n: f.result() for n, f in futures.items()}

    runs = run_list(ns, args.cycles, args.settled, not args.no_split, not args.no_quiet, args.quiet_all)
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
            r = judge(b, decks[name], n, vdd, args.settle, measured, per_pattern if where != "none" else 1)
            if args.settled and where == "none":
                r.update(settled_quiet(b, decks[name], vdd, measured))
            got[name] = r
        except (SimError, measure.MeasureError) as err:
            failed[name] = err
            b.note(f"{name} failed: {err}")
    if args.settled:
        lines = settled_figures(got, pre, ns, args.settle, args.cycles, cpu)
        (b.folder / FIGURES).write_text(FIGURES_HEAD + b.corner + "\n" + "\n".join(lines) + "\n")
        b.note(f"figures in {b.folder / FIGURES}")
    else:
        ci_figures(b, got, pre, ns)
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
