#!/usr/bin/env python3
"""Window bench (design review R2): the ring with div, win and pulse, at vreg 0.40 V, one corner.

The ring (spice/ring.sp) runs with the blocks that load it in the IP: div on x1, win on x1 and x3, outbuf
on x2 (20 fF out), lvl on fb and divo; the reference is a vdd-level edge (20 ps ramp, 200 ohm) into pulse,
whose refd goes to the mux. vreg is an ideal 0.40 V here: the bench measures the window, not the supply.
Decks (each runs again by hand with ngspice -b in its folder of the run folder):
  free_bB    band B, inj_en low: the free-running half-periods of x1 (div and win switching as loads),
             the mux delay x3 up -> x1 down, and fb in a window that injects nothing.
  inj_nN_bB  band B, N = 16 and 10, inj_en high: a first window that waits for a late reference (a fast
             ring), then reference edges -50, -25, 0, +25, +50 ps from the ring's natural x1 falling edge,
             then (N = 10) no more reference edges: the timeout must close the window and the ring run on.
             refd rising on the natural edge puts the injected x1 edge one refd -> x1 delay late (27-133 ps
             over the sweep at tt), so the ring has waited in every injection of the sweep.
  lock_n10_bB  band B, N = 10: the capture, then one reference edge placed one refd -> x1 delay before the
             natural edge, so that the injected x1 edge lands on the natural one (within 5 ps), as in lock.
  cin        div and win alone with x1 and x3 driven at 4 GHz: the charge each input draws.
  vmin_Xmv   div alone at N = 10 and 16 on a 4 GHz clock at vreg X mV: counts right, arm in time; a
             bisection from 0.40 V down to 0.20 V, to 12.5 mV.
Figures (worst over bands, N and the sweep):
  halfper_dev_ps   worst deviation of an x1 half-period, all but the injected one, from the free one, in lock:
                   in the free runs, and in the lock-point runs from the lock edge to N periods after it
                   (design review R2, 1 ps; the capture's long wait before it is left out)
  halfper_dev_sweep_ps  the same over the sweep runs, from the first injected edge to N periods after the
                   last one (the timed-out window, with the reference lost, is not held to the spur's budget):
                   the half-period after an edge the ring waited for grows with the wait (x3 has settled
                   nearer vreg, so it falls later), so this is a record of the sweep, not the spur's budget
  runt_count       x1 pulses narrower than a third of the free period
  count_ok         1 if every reference cycle holds exactly N x1 periods
  fb_ok            1 if fb rises once per reference cycle, at x3 rising inside the window; fb_lag_ps x3 up
                   -> fb up, worst
  fb_shift_ps      worst change of x1 up -> fb up between injecting and free windows (the skip test)
  agree_margin_ps  least time from a seli edge to the end of the span where x3 and refd agree
  timeout_ns       how long a window stays open with the reference stopped; restart_ok 1 if the ring runs on
  inj_delay_ps     refd up -> x1 down (band 16, N = 16, offset 0); inj_delay_span_ps its spread over the sweep
  sweep_lo_ps, sweep_hi_ps  the reference offsets every run reached (measured: reference edge less the
                   window's opening x1 edge and the free high half-period)
  capture_wait_ps  least time a first window held x1 high past its natural falling edge, waiting for the
                   reference (a fast ring captured in its first window)
  cin_x1_div_ff, cin_x1_win_ff, cin_x3_win_ff   effective input capacitance per edge
  div_vmin_v       lowest vreg at which div counts right at 4 GHz (N = 10 and 16)
Bands: $WINDOW_BANDS (default "0 16 31", "all" for 0-31). Usage: make window CORNER=tt.
With --lock-point (the signoff bench, design review R2 and M1 at every corner) only the free and lock-point
runs of each band, three bands side by side: halfper_dev_ps (the lock-point runs and the free runs),
runt_count and agree_margin_ps; a lock point whose counts or fb fail stops the bench.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spicerun import END_MARK, Bench, SimError, entry, figure  # noqa: E402

VREG = 0.40                           # the window centre (vpre)
OFFSETS_PS = (-50, -25, 0, 25, 50)    # reference edge from the natural x1 falling edge
T_REL = 0.2e-9                        # div reset released
CAPTURE_WAIT = 0.6e-9                 # the first reference edge comes this late after the first window opens
TIMEOUT_SPAN = 10e-9                  # simulated time allowed for the timeout to close a window
CLOCK_4G = 250e-12                    # div clock for vmin
LOCK_N = 10                           # its divide ratio (the half-period after the injected edge does not
                                      # depend on N; 10 is the shorter run)
LOCK_TOL = 5e-12                      # its injected edges must land within this of the natural edge (the
                                      # specification's static-error limit: the loop never locks further out)
SIGNALS = ("x1", "x3", "refd", "seli", "win", "fb")
STEP = "2p"                           # the ring decks' transient step, also their largest


# ---- measurement: small pure functions -----------------------------------------------------------------
def crossings(t, v, level):
    """(rises, falls): times where v crosses level, linearly interpolated."""
    if len(t) != len(v) or len(t) < 2:
        raise SimError("a waveform is missing or has fewer than two points")
    rises, falls = [], []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0) != (b < 0):
            tc = t[i - 1] + (t[i] - t[i - 1]) * a / (a - b)
            (rises if b >= 0 else falls).append(tc)
    return rises, falls


def pulses(rises, falls):
    """Complete pulses between alternating edges: [(start, end, high)], high for a pulse between a rise and
    the next fall."""
    edges = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    return [(t0, t1, r0) for (t0, r0), (t1, r1) in zip(edges, edges[1:]) if r0 != r1]


def named(run, values):
    """{'<run> #k': value}: a run's values keyed for measure's worst-case pickers, in their order."""
    return {f"{run} #{k}": v for k, v in enumerate(values)}


def worst_note(values):
    """For a log note (never a figure): the value of largest magnitude in ps, or 'none' for no values."""
    return f"{measure.worst_abs(dict(enumerate(values)))[1] * 1e12:.3f} ps" if values else "none"


def lock_point_devs(res, tol):
    """Half-period deviations of a lock-point run (analyse_inj's result): those that start at or after the
    second injected edge (the first is the capture, after a long wait), once every injected edge after the
    capture has landed within +-tol of the natural edge. Raises SimError when an edge is missing or landed
    further out, or when no half-period was measured."""
    offs = res.get("x1_offsets") or []
    edges = res.get("inj_edges") or []
    if not res.get("captured") or len(offs) < 2 or len(edges) < 2:
        raise SimError("lock-point run: the reference was not captured or made fewer than two injected edges")
    late = offs[1:]
    if any(o is None or not abs(o) <= tol for o in late):
        shown = ", ".join("-" if o is None else f"{o * 1e12:.1f}" for o in late)
        raise SimError(f"lock-point run: injected edges at [{shown}] ps from the natural edge, not within "
                       f"+-{tol * 1e12:.0f} ps")
    devs = [d for a, d in res["dev_at"] if a >= edges[1]]
    if not devs:
        raise SimError("lock-point run: no half-period after the second injected edge")
    return devs


def last_before(times, t):
    """The latest of times that is <= t, or None."""
    found = [x for x in times if x <= t]
    return max(found) if found else None


def first_after(times, t):
    """The earliest of times that is > t, or None."""
    found = [x for x in times if x > t]
    return min(found) if found else None


def count_in(times, t0, t1):
    """How many of times lie in (t0, t1]."""
    return sum(1 for x in times if t0 < x <= t1)


def agreement_margin(s, rising, x3_edges, refd_edges):
    """Margin of one seli edge at time s: seli may switch only while x3 and refd agree (both low for a
    rise, both high for a fall). Returns the time from s to the nearer end of that span (negative: the
    distance to the edge that breaks it)."""
    (x3r, x3f), (rr, rf) = x3_edges, refd_edges
    on, off = (x3f, x3r) if rising else (x3r, x3f)      # x3 enters / leaves the wanted level
    ron, roff = (rf, rr) if rising else (rr, rf)
    starts, ends = [], []
    for enter, leave in ((on, off), (ron, roff)):
        e, lv = last_before(enter, s), last_before(leave, s)
        if lv is not None and (e is None or lv > e):    # left the wanted level before s: no agreement
            return -(s - lv)
        starts.append(e if e is not None else float("-inf"))
        nxt = first_after(leave, s)
        ends.append(nxt if nxt is not None else float("inf"))
    return min(s - max(starts), min(ends) - s)


def free_halves(x1_pulses, t_from):
    """Mean high and low x1 half-periods after t_from: (high, low)."""
    hi = [b - a for a, b, h in x1_pulses if a >= t_from and h]
    lo = [b - a for a, b, h in x1_pulses if a >= t_from and not h]
    if len(hi) < 3 or len(lo) < 3:
        raise SimError("the free-running ring gave fewer than three periods to measure")
    return sum(hi) / len(hi), sum(lo) / len(lo)


# ---- decks -----------------------------------------------------------------------------------------------
def bits(value, width):
    """MSB first."""
    return [(value >> k) & 1 for k in reversed(range(width))]


def logic_source(name, node, level):
    """A static vdd-level logic bit through 200 ohm."""
    return f"V{name} {node}_s 0 {{{level}*vdd}}\nR{name} {node}_s {node} 200"


def ring_deck(band, ndiv, inj_en, ref_edges, stop, wave, t_rel=T_REL, step=STEP):
    """ring + div + win + pulse + loads. div_rst falls at t_rel (the ring runs free before it, so the reset
    is clocked in), and inj_en, if wanted, rises with it; ref_edges: rises of the vdd-level reference;
    step: the transient's step, which is also its largest."""
    lines = [f".param vreg_v={VREG}",
             "Vvreg vreg 0 {vreg_v}  ; ideal regulator output: the bench measures the window",
             "Vvdd vdd 0 {vdd}"]
    for k, b in zip((4, 3, 2, 1, 0), bits(band, 5)):
        lines.append(logic_source(f"bb{k}", f"bb{k}", b))
    for k, b in zip((3, 2, 1, 0), bits(ndiv - 1, 4)):
        lines.append(logic_source(f"n{k}", f"n{k}", b))
    ramp = f"{t_rel:.4e} {{vdd}} {t_rel + 20e-12:.4e}"
    lines.append(f"Vrst rst_s 0 pwl(0 {{vdd}} {ramp} 0)\nRrst rst_s rst 200")
    if inj_en:
        lines.append(f"Vinj inj_en_s 0 pwl(0 0 {t_rel:.4e} 0 {t_rel + 20e-12:.4e} {{vdd}})\nRinj inj_en_s inj_en 200")
    else:
        lines.append(logic_source("inj", "inj_en", 0))
    pts = ["0 0", "1e-12 0"]
    for i, r in enumerate(ref_edges):
        nxt = ref_edges[i + 1] if i + 1 < len(ref_edges) else r + 4e-9
        high = min(2e-9, 0.5 * (nxt - r))
        pts += [f"{r:.5e} 0", f"{r + 20e-12:.5e} {{vdd}}", f"{r + high:.5e} {{vdd}}", f"{r + high + 20e-12:.5e} 0"]
    lines.append(f"Vref ref_s 0 pwl({' '.join(pts)})\nRref ref_s refi 200")
    lines += ["Xpulse vdd vreg 0 refi refd pulse",
              "Xring vreg 0 refd seli bb4 bb3 bb2 bb1 bb0 x1 x2 x3 ring",
              "Xdiv vreg 0 x1 n3 n2 n1 n0 rst arm divo div",
              "Xwin vreg 0 arm x1 x3 inj_en win seli fb win",
              "* loads: outbuf on x2 into 20 fF, lvl on fb and divo into a flip-flop input, the win tap",
              "Xob vdd 0 x2 ckout outbuf", "Cck ckout 0 20f",
              "Xlfb vdd vreg 0 fb fbv lvl", "Cfbv fbv 0 1f",
              "Xldv vdd vreg 0 divo divov lvl", "Cdivov divov 0 1f",
              "Cwin win 0 0.5f",
              ".ic v(x1)=0 v(xwin.wb)={vreg_v} v(xwin.sb)={vreg_v} v(xring.selb)={vreg_v} v(xring.seld)=0"
              "  ; ring from x1 low, window closed (seli low: the mux's select pair at its free-running state)",
              "* the operating point goes straight to gmin stepping: at ff the direct Newton start fails",
              ".option noopiter",
              f".tran {step} {stop:.5e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {wave} " + " ".join(f"v({s})" for s in SIGNALS),
              END_MARK, ".endc"]
    return "\n".join(lines)


def read_waves(path):
    """{name: [values]} from a wrdata file with one time column and vector names."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path} was not written")
    rows = path.read_text().split("\n")
    names = [n.strip().lower() for n in rows[0].split()]
    cols = [[] for _ in names]
    for row in rows[1:]:
        parts = row.split()
        if not parts:
            continue
        if len(parts) != len(names):
            raise SimError(f"{path}: a row with {len(parts)} columns, not {len(names)}")
        for c, p in zip(cols, parts):
            c.append(float(p))
    waves = {"time": cols[0]}
    for s in SIGNALS:
        key = f"v({s})"
        if key not in names:
            raise SimError(f"{path}: no column {key}")
        waves[s] = cols[names.index(key)]
    return waves


def edges_of(waves, level):
    t = waves["time"]
    return {s: crossings(t, waves[s], level) for s in SIGNALS}


# ---- analysis of one injection run -------------------------------------------------------------------
def analyse_free(e, t_settle):
    """Free half-periods, mux delay and fb timing of a free run (edges by signal)."""
    x1r, x1f = e["x1"]
    ps = pulses(x1r, x1f)
    hi, lo = free_halves(ps, t_settle)
    devs = [(b - a) - (hi if h else lo) for a, b, h in ps if a >= t_settle]
    x3r = e["x3"][0]
    tmux = [f - last_before(x3r, f) for f in x1f if f >= t_settle and last_before(x3r, f) is not None]
    fbd = []
    for f in e["fb"][0]:
        op = last_before([r for r in x1r if r < f], f)
        if op is not None and f > t_settle:
            fbd.append(f - op)
    if not fbd:
        raise SimError("no window opened in the free run (no fb edge)")
    return {"high": hi, "low": lo, "period": hi + lo, "devs": devs, "tmux": sum(tmux) / len(tmux),
            "fb_delay": sum(fbd) / len(fbd), "runts": sum(1 for a, b, h in ps if b - a < (hi + lo) / 3)}


def analyse_inj(e, ndiv, free, n_ref, stopped, t_rel):
    """Figures of one injection run. n_ref reference edges; stopped: the reference stops after them."""
    x1r, x1f = e["x1"]
    rr, rf = e["refd"]
    wr, wf = e["win"]
    x3r, x3f = e["x3"]
    per = free["period"]
    if len(rr) != n_ref:
        raise SimError(f"refd rose {len(rr)} times, not {n_ref}")
    inj = []
    for r in rr:
        f = first_after(x1f, r)
        if f is None or f - r > per / 2:
            inj.append(None)        # this reference edge did not make an x1 edge
        else:
            inj.append(f)
    out = {"inj_delay": [None if f is None else f - r for f, r in zip(inj, rr)]}
    good = [f for f in inj if f is not None]
    out["captured"] = len(good) == n_ref
    # count: exactly N x1 periods between injected edges
    out["count_ok"] = out["captured"] and all(count_in(x1r, a, b) == ndiv for a, b in zip(good, good[1:]))
    # window openings and the natural edge: opening x1 rise + free high half-period
    opens = [last_before(x1r, w) for w in wr]
    offs, x1_offs = [], []
    for r, f in zip(rr, inj):
        if f is None:
            continue
        op = last_before([o for o in opens if o is not None], f)
        offs.append(None if op is None else r - (op + free["high"]))
        x1_offs.append(None if op is None else f - (op + free["high"]))
    out["offsets"] = offs
    out["x1_offsets"] = x1_offs
    # timed-out window (reference stopped): the last window after the last injected edge
    out["timeout"] = None
    out["restart_ok"] = None
    t_to_fall = None
    if stopped and good:
        late = [w for w in wr if w > good[-1]]
        if late:
            close = first_after(wf, late[0])
            if close is None:
                out["timeout"] = float("nan")
                out["restart_ok"] = False
            else:
                out["timeout"] = close - late[0]
                t_to_fall = first_after(x1f, close - 1e-12)
                out["restart_ok"] = t_to_fall is not None and count_in(x1r, close, float("inf")) >= 2
                # the window after the timeout opens N periods after it
                if t_to_fall is not None and out["restart_ok"]:
                    nxt = [w for w in wr if w > close]
                    if nxt:
                        out["count_ok"] = out["count_ok"] and count_in(x1r, t_to_fall, nxt[0]) == ndiv
    # half-periods: every x1 pulse from the first injected edge to the last, but the injected ones (the
    # timed-out window, with the reference lost, is not held to the spur's budget)
    ps = pulses(x1r, x1f)
    t0, t1 = (good[0], good[-1] + ndiv * per) if good else (float("inf"), 0.0)
    dev_at = [(a, (b - a) - (free["high"] if h else free["low"])) for a, b, h in ps if t0 <= a and b <= t1
              and b not in set(good)]
    out["devs"] = [d for _, d in dev_at]
    out["dev_at"] = dev_at          # (start of the half-period, deviation)
    out["inj_edges"] = good
    out["runts"] = sum(1 for a, b, h in ps if a > t_rel and b - a < per / 3)
    # fb: once per window, at x3 rising inside it; one window per reference cycle
    fbr = e["fb"][0]
    windows = [(w, first_after(wf, w)) for w in wr if w > t_rel]
    last_close = max([c for _, c in windows if c is not None], default=t_rel)
    fb_ok = out["captured"] and count_in(fbr, t_rel, last_close) == sum(1 for w in windows if w[1])
    fb_ok = fb_ok and all(count_in([w for w, _ in windows], a, b) == 1 for a, b in zip(good, good[1:]))
    lags, shifts = [], []
    for k, (w, close) in enumerate(windows):
        if close is None:
            continue
        op = last_before(x1r, w)
        rises = [f for f in fbr if op < f <= close + per / 8]
        if len(rises) != 1:
            fb_ok = False
            continue
        f = rises[0]
        t3 = last_before(x3r, f)
        if t3 is None or not (0 < f - t3 < per / 4) or t3 < op:
            fb_ok = False
            continue
        lags.append(f - t3)
        if k > 0 and not (t_to_fall is not None and abs(close - t_to_fall) < per):
            shifts.append((f - op) - free["fb_delay"])   # the first window waits from start-up
    out["fb_ok"] = fb_ok
    out["fb_lag"] = max(lags) if lags else None
    out["fb_shifts"] = shifts
    # seli switches only while x3 and refd agree (the timed-out close is meant to break that)
    sr, sf = e["seli"]
    margins = [agreement_margin(s, True, (x3r, x3f), (rr, rf)) for s in sr if s > t_rel]
    for s in sf:
        if s <= t_rel:
            continue
        if t_to_fall is not None and abs(s - t_to_fall) < per / 2:
            continue
        margins.append(agreement_margin(s, False, (x3r, x3f), (rr, rf)))
    out["margins"] = margins
    return out


# ---- the runs --------------------------------------------------------------------------------------------
def bands_wanted():
    text = os.environ.get("WINDOW_BANDS", "0 16 31").strip()
    if text == "all":
        return list(range(32))
    try:
        found = [int(b) for b in text.split()]
    except ValueError:
        raise SimError(f"WINDOW_BANDS={text!r} is not a list of band codes")
    if not found or any(not 0 <= b <= 31 for b in found):
        raise SimError(f"WINDOW_BANDS={text!r}: band codes are 0-31")
    return found


def run_free(b, band, step=STEP):
    name = f"free_b{band}"
    guess = 250e-12 + 10e-12 * band   # a little above the tt period at 0.40 V; doubled if it was short
    for _ in range(3):
        stop = float(f"{T_REL + 22 * guess:.5e}")
        deck = b.deck(name, ring_deck(band, 10, False, [], stop, f"{name}.txt", step=step),
                      title=f"window bench: free-running ring, band {band}, inj_en low")
        b.run(deck, stop=stop)
        e = edges_of(read_waves(deck.parent / f"{name}.txt"), VREG / 2)
        x1r = e["x1"][0]
        if len(x1r) >= 16:
            break
        guess *= 2
    else:
        raise SimError(f"{name}: the ring made {len(x1r)} periods")
    free = analyse_free(e, x1r[5])
    b.note(f"{name}: high {free['high']*1e12:.2f} ps, low {free['low']*1e12:.2f} ps, "
           f"T {free['period']*1e12:.2f} ps, mux x3->x1 {free['tmux']*1e12:.2f} ps, "
           f"x1 up -> fb up {free['fb_delay']*1e12:.2f} ps, worst dev {worst_note(free['devs'])}")
    return free


def ref_edges(free, ndiv, offsets, correction):
    """Rises of the reference: a first one CAPTURE_WAIT after the first window can open (the ring waits),
    then one per offset: the previous injected x1 edge (ref + pulse delay + mux delay) plus N free periods
    is the natural edge, and correction is what a run at nominal 0 measured there."""
    per = free["period"]
    t_rel = T_REL + 3 * per
    edges = [t_rel + 3 * per + CAPTURE_WAIT]
    for off in offsets:
        edges.append(edges[-1] + free["tmux"] + ndiv * per + off * 1e-12 - correction)
    return t_rel, edges


def run_inj(b, band, ndiv, free, offsets, correction, stopped, name, step=STEP):
    per = free["period"]
    t_rel, edges = ref_edges(free, ndiv, offsets, correction)
    stop = float(f"{edges[-1] + (ndiv + 4) * per + (TIMEOUT_SPAN if stopped else 0):.5e}")
    deck = b.deck(name, ring_deck(band, ndiv, True, edges, stop, f"{name}.txt", t_rel, step),
                  title=f"window bench: injection, band {band}, N = {ndiv}")
    b.run(deck, stop=stop)
    e = edges_of(read_waves(deck.parent / f"{name}.txt"), VREG / 2)
    res = analyse_inj(e, ndiv, free, len(edges), stopped, t_rel)
    offs = ", ".join("-" if o is None else f"{o*1e12:.1f}" for o in res["offsets"])
    dels = ", ".join("-" if d is None else f"{d*1e12:.2f}" for d in res["inj_delay"])
    b.note(f"{name}: captured {res['captured']}, count_ok {res['count_ok']}, fb_ok {res['fb_ok']}, "
           f"offsets [{offs}] ps, refd->x1 [{dels}] ps, worst dev "
           f"{worst_note(res['devs'])}, runts {res['runts']}, "
           f"least agree margin {min(res['margins'])*1e12:.1f} ps, timeout {res['timeout']}")
    return res


def run_cal(b, band, free):
    """Capture and one reference edge at nominal 0: the offset measured there corrects the others."""
    res = run_inj(b, band, 10, free, (0,), 0.0, False, f"cal_b{band}")
    got = [o for o in res["offsets"][1:] if o is not None]
    if not res["captured"] or len(got) != 1:
        raise SimError(f"cal_b{band}: the reference was not captured at nominal offset 0")
    return sum(got) / len(got), res


def cin_deck():
    """div and win alone; x1 (one source per block) and x3 driven at 4 GHz with 30 ps edges."""
    t = CLOCK_4G
    lines = [f".param vreg_v={VREG}", "Vvreg vreg 0 {vreg_v}", "Vvdd vdd 0 {vdd}",
             f"Vrst rst 0 pwl(0 {{vdd}} {T_REL:.4e} {{vdd}} {T_REL + 20e-12:.4e} 0)",
             "Vn3 n3 0 {vdd}", "Vn2 n2 0 0", "Vn1 n1 0 0", "Vn0 n0 0 {vdd}", "Vinj inj_en 0 {vdd}",
             f"Vx1d x1d 0 pulse(0 {{vreg_v}} 50p 30p 30p {t/2 - 30e-12:.4e} {t:.4e})",
             f"Vx1w x1w 0 pulse(0 {{vreg_v}} 50p 30p 30p {t/2 - 30e-12:.4e} {t:.4e})",
             f"Vx3w x3w 0 pulse(0 {{vreg_v}} 130p 30p 30p {t/2 - 30e-12:.4e} {t:.4e})",
             "Xdiv vreg 0 x1d n3 n2 n1 n0 rst arm divo div",
             "Xwin vreg 0 arm x1w x3w inj_en win seli fb win",
             "Cseli seli 0 21f  ; the ring's seli input", "Cfb fb 0 0.4f", "Cdivo divo 0 0.4f",
             "* start from zero (uic): with x1 low at t = 0 the flops' precharge node floats in the operating",
             "* point and Newton fails at ff; the charge is measured from the fourth cycle on",
             f".tran 1p {T_REL + 24 * t:.5e} uic",
             ".control", "run",
             "let ia = abs(i(vx1d))", "let ib = abs(i(vx1w))", "let ic = abs(i(vx3w))"]
    t0, t1 = T_REL + 4 * t, T_REL + 24 * t
    for n, v in (("qx1div", "ia"), ("qx1win", "ib"), ("qx3win", "ic")):
        lines += [f"meas tran {n} integ {v} from={t0:.5e} to={t1:.5e}", f'echo "{n} = $&{n}"']
    lines += [END_MARK, ".endc"]
    return "\n".join(lines), (t1 - t0) / t


def run_cin(b):
    body, cycles = cin_deck()
    deck = b.deck("cin", body, title="window bench: charge drawn by div and win inputs")
    vals, _, _ = b.run(deck, want=("qx1div", "qx1win", "qx3win"), stop=T_REL + 24 * CLOCK_4G)
    scale = 1e15 / (2 * cycles * VREG)  # two edges a cycle
    return {k: vals[q] * scale for k, q in (("cin_x1_div_ff", "qx1div"), ("cin_x1_win_ff", "qx1win"),
                                             ("cin_x3_win_ff", "qx3win"))}


def vmin_deck(vreg, wave):
    t = CLOCK_4G
    lines = [f".param vreg_v={vreg}", "Vvreg vreg 0 {vreg_v}", "Vvdd vdd 0 {vdd}",
             f"Vrst rst_s 0 pwl(0 {{vdd}} {T_REL:.4e} {{vdd}} {T_REL + 20e-12:.4e} 0)", "Rrst rst_s rst 200",
             "Vhi hi 0 {vdd}"]
    for ndiv in (10, 16):
        nb = bits(ndiv - 1, 4)
        pins = " ".join("hi" if x else "0" for x in nb)
        lines += [f"Vck{ndiv} cks{ndiv} 0 pulse(0 {{vreg_v}} 50p 30p 30p {t/2 - 30e-12:.4e} {t:.4e})",
                  f"Rck{ndiv} cks{ndiv} ck{ndiv} 200",
                  f"Xd{ndiv} vreg 0 ck{ndiv} {pins} rst arm{ndiv} divo{ndiv} div",
                  f"Ca{ndiv} arm{ndiv} 0 1f  ; win's 32-fin set-stack gate", f"Cd{ndiv} divo{ndiv} 0 0.4f  ; lvl input"]
    stop = float(f"{T_REL + (2 * 16 + 4) * t:.5e}")
    lines += ["* start from zero (uic): with the clock low at t = 0 the flops' precharge node floats in the",
              "* operating point and Newton fails at ff; div_rst holds the counter for the first 0.2 ns",
              f".tran 1p {stop:.5e} uic", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {wave} v(ck10) v(arm10) v(divo10) v(ck16) v(arm16) v(divo16)", END_MARK, ".endc"]
    return "\n".join(lines), stop


def div_counts(t, ck, arm, divo, level, ndiv, t_from=0.0):
    """1 if arm rises every N clock periods, each arm edge comes >= 20 ps before the next x1 rise, arm
    spans exactly one x1 rise, and divo rises every N periods; edges before t_from (reset) are left out."""
    ckr, ckf = crossings(t, ck, level)
    ar, af = ([x for x in edges if x > t_from] for edges in crossings(t, arm, level))
    dr = [x for x in crossings(t, divo, level)[0] if x > t_from]
    if len(ar) < 3 or len(dr) < 2:
        return False
    if any(count_in(ckf, a, b) != ndiv for a, b in zip(ar, ar[1:])):
        return False
    if any(count_in(ckf, a, b) != ndiv for a, b in zip(dr, dr[1:])):
        return False
    for a in ar:
        f = first_after(af, a)
        if f is not None and count_in(ckr, a, f) != 1:
            return False
    for x in ar + af:
        nxt = first_after(ckr, x)
        if nxt is not None and nxt - x < 20e-12:
            return False
    return True


def vmin_pass(b, vreg):
    name = f"vmin_{int(round(vreg * 1000))}mv"
    body, stop = vmin_deck(vreg, f"{name}.txt")
    deck = b.deck(name, body, title=f"window bench: div at 4 GHz, vreg {vreg:.3f} V")
    b.run(deck, stop=stop)
    path = deck.parent / f"{name}.txt"
    rows = [r.split() for r in path.read_text().split("\n") if r.strip()]
    names = [n.lower() for n in rows[0]]
    data = [[float(x) for x in r] for r in rows[1:]]
    col = {n: [r[i] for r in data] for i, n in enumerate(names)}
    ok = all(div_counts(col[names[0]], col[f"v(ck{n})"], col[f"v(arm{n})"], col[f"v(divo{n})"], vreg / 2, n,
                        T_REL + CLOCK_4G) for n in (10, 16))
    b.note(f"{name}: div counts right at N = 10 and 16: {ok}")
    return ok


def div_vmin(b):
    lo, hi = 0.20, VREG
    if not vmin_pass(b, hi):
        return float("nan")
    while hi - lo > 0.0126:
        mid = round((lo + hi) / 2, 4)
        if vmin_pass(b, mid):
            hi = mid
        else:
            lo = mid
    return hi


NDIVS = (16, 10)


def lock_point_band(b, band):
    """One band's lock-point run (free run, the offset correction, one injected edge on the natural one):
    (its half-period deviations, runts, agree margins)."""
    free = run_free(b, band)
    correction, cal = run_cal(b, band, free)
    d_inj = [x for x in cal["inj_delay"][1:] if x is not None]
    if not d_inj:
        raise SimError(f"cal_b{band}: no refd -> x1 delay at nominal 0")
    run = f"lock_n{LOCK_N}_b{band}"
    res = run_inj(b, band, LOCK_N, free, [-d_inj[-1] * 1e12], correction, False, run)
    devs = lock_point_devs(res, LOCK_TOL)
    b.note(f"{run}: injected edges at [{', '.join(f'{o*1e12:.1f}' for o in res['x1_offsets'][1:] if o is not None)}]"
           f" ps from the natural edge; half-periods after them: {worst_note(devs)} worst")
    if not (res["count_ok"] and res["fb_ok"]):
        raise SimError(f"{run}: count_ok {res['count_ok']}, fb_ok {res['fb_ok']}: the lock point did not hold")
    return named(f"free_b{band}", free["devs"]) | named(run, devs), free["runts"] + res["runts"], res["margins"]


def main_lock_point():
    """--lock-point (the signoff bench): the lock-point runs only, bands side by side."""
    b = Bench("window")
    bands = bands_wanted()
    b.note(f"window bench (lock points), corner {b.corner}, vreg {VREG} V, bands {bands}")
    with ThreadPoolExecutor(min(3, len(bands))) as pool:
        results = list(pool.map(lambda band: lock_point_band(b, band), bands))
    devs, runts, margins = {}, 0, []
    for d, r, m in results:
        devs.update(d)
        runts += r
        margins += m
    key, dev = measure.worst_abs(devs)          # no half-period measured: that raises
    b.note(f"halfper_dev_ps: worst at {key}")
    figure("halfper_dev_ps", dev * 1e12)
    figure("runt_count", runts)
    figure("agree_margin_ps", min(margins) * 1e12 if margins else float("nan"))


def main():
    if sys.argv[1:] == ["--lock-point"]:
        return main_lock_point()
    if sys.argv[1:]:
        raise SimError(f"unknown arguments {' '.join(sys.argv[1:])} (the only option is --lock-point)")
    b = Bench("window")
    b.note(f"window bench, corner {b.corner}, vreg {VREG} V")
    bands = bands_wanted()
    devs, sweep_devs, runts, margins, shifts, spans = {}, {}, 0, [], {}, []
    count_ok = fb_ok = True
    lo_reach, hi_reach, waits = [], [], []
    timeouts, restarts = [], []
    inj_delay = None
    lags = []
    for band in bands:
        free = run_free(b, band)
        devs.update(named(f"free_b{band}", free["devs"]))
        runts += free["runts"]
        correction, cal = run_cal(b, band, free)
        b.note(f"band {band}: offset measured at nominal 0: {correction*1e12:.2f} ps (the correction)")
        # lock point: refd placed one refd -> x1 delay early, so the injected edge lands on the natural one
        d_inj = [x for x in cal["inj_delay"][1:] if x is not None]
        if not d_inj:
            raise SimError(f"cal_b{band}: no refd -> x1 delay at nominal 0")
        # one lock edge after the capture, as in the cal run (a second one would follow a ring that did not
        # wait, and land several ps off: the placement is open-loop)
        run = f"lock_n{LOCK_N}_b{band}"
        res = run_inj(b, band, LOCK_N, free, [-d_inj[-1] * 1e12], correction, False, run)
        b.note(f"{run}: injected edges at [{', '.join(f'{o*1e12:.1f}' for o in res['x1_offsets'][1:] if o is not None)}]"
               f" ps from the natural edge; half-periods after them: {worst_note(lock_point_devs(res, LOCK_TOL))} worst")
        devs.update(named(run, lock_point_devs(res, LOCK_TOL)))
        runts += res["runts"]
        margins += res["margins"]
        shifts.update(named(run, res["fb_shifts"]))
        count_ok = count_ok and res["count_ok"]
        fb_ok = fb_ok and res["fb_ok"]
        for ndiv in NDIVS:
            stopped = ndiv == min(NDIVS)
            run = f"inj_n{ndiv}_b{band}"
            res = run_inj(b, band, ndiv, free, OFFSETS_PS, correction, stopped, run)
            sweep_devs.update(named(run, res["devs"]))
            runts += res["runts"]
            margins += res["margins"]
            shifts.update(named(run, res["fb_shifts"]))
            count_ok = count_ok and res["count_ok"]
            fb_ok = fb_ok and res["fb_ok"]
            if res["fb_lag"] is not None:
                lags.append(res["fb_lag"])
            offs = [o for o in res["offsets"][1:] if o is not None]   # the first is the capture wait
            if res["offsets"] and res["offsets"][0] is not None:
                waits.append(res["offsets"][0])
            lo_reach.append(min(offs) if offs else float("nan"))
            hi_reach.append(max(offs) if offs else float("nan"))
            d = [x for x in res["inj_delay"][1:] if x is not None]
            if d:
                spans.append(max(d) - min(d))
            if ndiv == 16 and (inj_delay is None or band == 16):
                mid = [x for x, o in zip(res["inj_delay"][1:], OFFSETS_PS) if x is not None and o == 0]
                if mid:
                    inj_delay = mid[0]
            if res["timeout"] is not None:
                timeouts.append(res["timeout"])
                restarts.append(res["restart_ok"])
    cin = run_cin(b)
    vmin = div_vmin(b)
    key, dev = measure.worst_abs(devs)          # no half-period measured: that raises
    b.note(f"halfper_dev_ps: worst at {key}")
    figure("halfper_dev_ps", dev * 1e12)
    key, dev = measure.worst_abs(sweep_devs)
    b.note(f"halfper_dev_sweep_ps: worst at {key}")
    figure("halfper_dev_sweep_ps", dev * 1e12)
    figure("runt_count", runts)
    figure("count_ok", int(count_ok))
    figure("fb_ok", int(fb_ok))
    figure("fb_lag_ps", max(lags) * 1e12 if lags else float("nan"))
    key, shift = measure.worst_abs(shifts)      # no window measured: that raises
    b.note(f"fb_shift_ps: worst at {key}")
    figure("fb_shift_ps", shift * 1e12)
    figure("agree_margin_ps", min(margins) * 1e12 if margins else float("nan"))
    # a window that never closed left NaN: the pickers refuse it, wherever it stands in the list
    figure("timeout_ns", measure.worst_max(dict(enumerate(timeouts)))[1] * 1e9)
    figure("restart_ok", int(bool(restarts) and all(restarts)))
    figure("inj_delay_ps", inj_delay * 1e12 if inj_delay is not None else float("nan"))
    figure("inj_delay_span_ps", max(spans) * 1e12 if spans else float("nan"))
    figure("sweep_lo_ps", measure.worst_max(dict(enumerate(lo_reach)))[1] * 1e12)
    figure("sweep_hi_ps", measure.worst_min(dict(enumerate(hi_reach)))[1] * 1e12)
    figure("capture_wait_ps", min(waits) * 1e12 if waits else float("nan"))
    for k, v in cin.items():
        figure(k, v)
    figure("div_vmin_v", vmin)


if __name__ == "__main__":
    entry("window", main)
