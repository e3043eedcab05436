"""The logic inside the whole-loop deck: mdll_ctrl runs in ngspice through d_cosim (Verilator), wrapped by
tb/cosim/mdll_cosim.sv, in place of the static sources that stand for its outputs in a loopdeck deck body.

cosim_body(body) turns a body of loopdeck.deck_body into one where:
- the logic's clock is the deck's reference (net ref through an adc_bridge at vdd/2), ORed with a pre-roll
  source that is low from half a reference period before the deck's first reference edge on. The logic
  is held in reset from t = 0 (divider in reset, preset on, injection and pump off, codes at their reset
  values) while the ring runs free, as a power-on reset holds it; then PRE_EDGES fast rising edges (10 ps
  apart) carry the wrapper's six register writes, the edge that sees the last write's restart (Idle),
  the edge that enters DivWait and 63 more of DivWait's 64 cycles; they end 50 ps before one cycle on
  the reference's own grid: a rising edge one reference period before the first reference edge (it
  leaves DivWait for Capture) and a falling edge half a period before it (it raises inj_en and releases
  the preset, as the real part's falling edge before its capture edge does). From the first reference
  edge on, the logic's clock is the reference itself. With the first reference edge at 6 ns (the loop
  bench's lock runs) reset is released at 1.235 ns and div_rst falls at 1.32 ns (the static deck's
  divider reset: 1 ns); at 5 ns, 0.235 ns and 0.32 ns.
  What this changes against the real part: DivWait lasts 0.7 ns instead of 256 ns. The preset is on from
  reset to the capture's falling edge (4 ns with the first reference edge at 6 ns), through the filter's
  1 kohm switches; the filter starts the capture between the deck's initial voltage and the preset
  voltage (in the behavioural filter the time constant is about 4 ns), where the real part starts from
  the preset voltage itself. The ring free-runs with the divider released for 2.7 ns before injection
  (the real part for 256 ns). The deck's reference has no edge before its first (as today), so the edge
  that enters Capture is the pre-roll's.
  The codes (band, trim, ltrim, N) reach the ring, trim, detector and divider from the logic's
  falling-edge flops 0.1 ns after reset's release (the reset values 16, 16, 16 and N = 16 before), not
  from t = 0; the logic's outputs start at 0 V and take their reset levels 33 ps into the run.
- the logic's inputs: divov (the divider's output through lvl), sign and wide through adc_bridges at
  vdd/2; the codes and lockcfg's lock count as static digital levels (d_pullup, d_pulldown) that the
  wrapper writes into the registers after reset, with ctrl = enable | auto_restart | manual_band |
  manual_trims (the lock run starts from calibrated codes: "lock from preset", DivWait -> Capture ->
  Settle -> Run) and the product's loss-of-lock threshold.
- the logic's outputs (band bb4..bb0, trim t4..t0, ltrim lt4..lt0, ndiv n3..n0, inj_en, cp_en, cp_cal (the
  logic's cal), vc_preset, vc_top, vc_bot, div_rst, lock, ref_lost) leave through dac_bridges at vdd level
  (10 ps edges) and the deck's rlogic, as today's sources do (a gate's output resistance: not scaled by
  rscale, like the deck's); v(lock), v(ref_lost) and the sequence's enables are saved in the raw file.
Bridges: adc_bridge and the OR gate take 1 ps delays (XSPICE's default is 1 ns); d_cosim runs with
delay = 1 ps (without it every output comes 1 ns late). With any XSPICE device in a deck ngspice sets
trtol to 1 for the whole transient (its log says "Reducing trtol to 1 for xspice 'A' devices"); the deck
keeps that.

Cycle counts (the logic's README, Sequence, from preset codes): inj_en rises at the falling edge before
the first reference edge, cp_en two reference cycles later (the same falling edge as the static deck's
cp_on = loop.pump_on(2), 30 ps later with the deck's phase error on every edge after the first), Run
after Settle's 128 cycles, and lock after lock_count more cycles of wide low: lock rises just after
reference edge 130 + lock_count (edges counted from the deck's first, 1) at the earliest. A lock run
that is to show the logic's own flag needs at least that many cycles: 150 with a lock count of 20, 194
with the product's 64.

Measurements: logic_events() reads the enables and the lock flag from a raw file, with the reference
edge each of them follows.

python3 benches/cosim.py build    builds build/cosim/mdll_cosim.so (ngspice vlnggen, about 20 s)
python3 benches/cosim.py [--band B] [--lock-count L]
                                  (make cosim CORNER=tt) the loop bench's lock run at N = 16 on the
                                  all-behavioural deck (its presets, the model's codes), with the static
                                  sources and with the logic through d_cosim, side by side: the enables'
                                  reference edges, the lock flag, the loop bench's lock rule, CPU
python3 benches/cosim.py --transistors [--cycles K]
                                  the same on the whole-transistor lock run (loop.lock_run_body), K = 16
                                  cycles by default: the deck runs and what d_cosim costs
"""
import argparse
import fcntl
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError
from spicerun import SimError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "cosim"
SO = BUILD / "mdll_cosim.so"
WRAPPER = ROOT / "tb" / "cosim" / "mdll_cosim.sv"

F_REF = 250e6
WRITES = 6              # the wrapper's register writes after reset (ctrl, ndiv, band, trim, ltrim, lockcfg)
DIVWAIT = 64            # DivWait's cycles (the logic's README, Sequence)
CAPTURE = 2             # Capture's cycles: cp_en rises two reference cycles after inj_en
SETTLE = 128            # Settle's cycles (with manual_trims, Settle -> Run)
# Fast pre-roll rising edges: the six writes (each restarts), the edge that sees the last restart (Idle),
# the edge that leaves Idle for DivWait and the 63 more of DivWait's 64 cycles; the next edge, on the
# reference's grid, leaves DivWait for Capture.
PRE_EDGES = WRITES + 1 + DIVWAIT
PRE_PERIOD = 10e-12     # fast cycles: 10 ps apart, so that the 3 ps of bridge and gate delays settle
PRE_GAP = 50e-12        # from the last fast cycle's end to the pre-roll's edge on the reference's grid
PRE_RAMP = 1e-12
PRODUCT_LOCK_COUNT = 64

# The logic's outputs, in the wrapper's output order (MSB first), as the deck's nets.
OUT_NETS = (["lock", "ref_lost", "inj_en", "cp_en", "cp_cal", "vc_preset", "vc_top", "vc_bot", "div_rst"]
            + [f"bb{i}" for i in range(4, -1, -1)] + [f"t{i}" for i in range(4, -1, -1)]
            + [f"lt{i}" for i in range(4, -1, -1)] + [f"n{i}" for i in range(3, -1, -1)])
# The deck's static sources that the logic replaces (cp_en is a PWL there).
STATIC_NETS = tuple(n for n in OUT_NETS if n not in ("lock", "ref_lost", "cp_en"))
SAVED = ("lock", "ref_lost", "inj_en", "cp_en", "vc_preset", "div_rst", "cp_cal", "wide", "divov", "lpre_a")


def sources():
    return [WRAPPER] + sorted((ROOT / "rtl").glob("*.sv"))


def build(force=False, run=subprocess.run):
    """Build build/cosim/mdll_cosim.so with ngspice's vlnggen (Verilator) unless it is newer than every
    source. vlnggen names its library after a .v file among its arguments; with .sv sources only it writes
    '.so' in its folder, which is moved into place. Returns the library's path; a failed build raises."""
    srcs = sources()
    missing = [str(p) for p in srcs if not p.exists()]
    if missing:
        raise SimError(f"cosim sources missing: {', '.join(missing)}")
    BUILD.mkdir(parents=True, exist_ok=True)
    # one build at a time (two benches or test sessions may ask at once): the second waits, then finds
    # the library current
    with open(BUILD / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not force and SO.exists() and SO.stat().st_mtime > max(p.stat().st_mtime for p in srcs):
            return SO
        return _vlnggen(srcs, run)


def _vlnggen(srcs, run):
    work = BUILD / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cmd = ["ngspice", "vlnggen", "--", "--top-module", "mdll_cosim", "-O2"] + [str(p) for p in srcs]
    proc = run(cmd, cwd=work, capture_output=True, text=True)
    (BUILD / "vlnggen.log").write_text(proc.stdout + proc.stderr)
    built = work / ".so"
    if proc.returncode != 0 or not built.exists():
        raise SimError(f"vlnggen failed (exit {proc.returncode}), see {BUILD / 'vlnggen.log'}: "
                       f"{(proc.stdout + proc.stderr)[-400:]}")
    os.replace(built, SO)
    return SO


def _bits(value, width):
    """Bits of an unsigned value, MSB first."""
    return [(int(value) >> i) & 1 for i in reversed(range(width))]


def _code(levels, names):
    """The unsigned code of 0/1 levels (dict) read MSB first over names."""
    value = 0
    for name in names:
        value = 2 * value + levels[name]
    return value


CODE_NETS = tuple(n for n in STATIC_NETS if re.fullmatch(r"(bb|t|lt|n)\d", n))


def static_levels(body):
    """From a loopdeck body: {net: 0/1} of the codes' static sources (band, trim, ltrim, N - 1), rlogic
    (ohm) and the indices of the lines that make the logic's sources (codes, flags and cp_en), which the
    logic replaces. The flags (inj_en, div_rst, ...) may be levels or PWLs; the codes must be levels.
    Every source must be there exactly once."""
    lines = body.splitlines()
    levels, seen, rs, drop = {}, set(), {}, set()
    for k, line in enumerate(lines):
        m = re.match(r"^V(\w+) (\w+)_s vss (.+)$", line)
        if m and m[1] == m[2] and m[1] in STATIC_NETS + ("cp_en",):
            if m[1] in seen:
                raise SimError(f"the deck drives {m[1]} twice")
            seen.add(m[1])
            if m[1] in CODE_NETS:
                if m[3] == "{vdd}":
                    levels[m[1]] = 1
                elif m[3] == "0":
                    levels[m[1]] = 0
                else:
                    raise SimError(f"the deck's {m[1]} is {m[3]}, not a logic level")
            elif not (m[3] in ("{vdd}", "0") or m[3].startswith("PWL(")):
                raise SimError(f"the deck's {m[1]} is {m[3]}, neither a logic level nor a PWL")
            drop.add(k)
        m = re.match(r"^R(\w+) (\w+)_s (\w+) (\S+)$", line)
        if m and m[1] == m[2] == m[3] and m[1] in STATIC_NETS + ("cp_en",):
            if m[1] in rs:
                raise SimError(f"the deck loads {m[1]} twice")
            rs[m[1]] = m[4]
            drop.add(k)
    want = set(STATIC_NETS + ("cp_en",))
    missing = sorted(want - seen) + sorted(want - set(rs))
    if missing:
        raise SimError(f"the deck body lacks the logic's sources: {', '.join(missing)}")
    try:
        values = {float(v) for v in rs.values()}
    except ValueError:
        raise SimError("the logic's source resistance is not a number") from None
    if len(values) != 1:
        raise SimError(f"the logic's sources have different resistances: {sorted(values)}")
    return levels, values.pop(), drop


def ref_first_edge(body):
    """The deck's first reference rising edge (s): the middle of the first ramp of Vref's PWL to {vdd}."""
    m = re.search(r"^Vref ref_s vss PWL\(([^)]*)\)$", body, re.M)
    if not m:
        raise SimError("the deck body has no reference PWL")
    tokens = m[1].split()
    if len(tokens) < 4 or len(tokens) % 2:
        raise SimError("the reference PWL is garbled")
    pts = [(float(tokens[i]), tokens[i + 1]) for i in range(0, len(tokens), 2)]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if v0 == "0" and v1 == "{vdd}":
            return 0.5 * (t0 + t1)
    raise SimError("the reference PWL never rises")


def preroll_pwl(ref_first, f_ref=F_REF):
    """PWL points (time, level 0/1) of the logic's reset and pre-roll clock: reset held from t = 0 (the
    divider in reset, the preset on, injection off, while the ring runs free), released half a fast
    period before the first of PRE_EDGES fast rising edges; the fast edges end PRE_GAP before a rising
    edge at ref_first - 1/f_ref, whose falling edge at ref_first - 0.5/f_ref raises inj_en; low after.
    Returns (reset points, clock points)."""
    period = 1.0 / f_ref
    rise0 = ref_first - period
    first = rise0 - PRE_GAP - PRE_EDGES * PRE_PERIOD
    if first - PRE_PERIOD < 2 * PRE_PERIOD:
        raise SimError(f"the first reference edge at {ref_first * 1e9:.3f} ns leaves no room for the "
                       "logic's pre-roll: it needs a reference period plus 0.8 ns before it")
    h = PRE_RAMP / 2
    release = first - PRE_PERIOD / 2
    rst = [(0.0, 0), (release - h, 0), (release + h, 1)]
    clk = [(0.0, 0)]
    edges = [(first + k * PRE_PERIOD, first + (k + 0.5) * PRE_PERIOD) for k in range(PRE_EDGES)]
    edges.append((rise0, ref_first - period / 2))
    for r, f in edges:
        clk += [(r - h, 0), (r + h, 1), (f - h, 1), (f + h, 0)]
    return rst, clk


def _pwl_text(pts):
    return " ".join(f"{t:.6e} {'{vdd}' if v else 0}" for t, v in pts)


def cosim_body(body, lock_count=PRODUCT_LOCK_COUNT, f_ref=F_REF, so=None):
    """A loopdeck body with the logic running through d_cosim in place of its static sources (see the
    module's text). The codes the deck's static sources held are written into the logic's registers.
    lock_count: lockcfg's lock count (1-127; the product's is 64). Returns the new body."""
    if not 1 <= lock_count <= 127 or int(lock_count) != lock_count:
        raise SimError(f"lock count {lock_count} is outside 1-127")
    so = Path(so) if so is not None else SO
    levels, rlogic, drop = static_levels(body)
    n = _code(levels, [f"n{i}" for i in range(3, -1, -1)]) + 1
    if not 10 <= n <= 16:
        raise SimError(f"N = {n} is outside 10-16: the logic would refuse it")
    ref_first = ref_first_edge(body)
    codes = {"band": _code(levels, [f"bb{i}" for i in range(4, -1, -1)]),
             "trim": _code(levels, [f"t{i}" for i in range(4, -1, -1)]),
             "ltrim": _code(levels, [f"lt{i}" for i in range(4, -1, -1)])}

    ins = ["lrst", "lclk", "ldivo", "lsign", "lwide"]
    statics = (_bits(n - 1, 4) + _bits(codes["band"], 5) + _bits(codes["trim"], 5)
               + _bits(codes["ltrim"], 5) + _bits(lock_count, 7))
    ins += [f"lk{i}_{v}" for i, v in enumerate(statics)]
    rst, pre = preroll_pwl(ref_first, f_ref)
    block = [
        f"* the logic (mdll_ctrl in tb/cosim/mdll_cosim.sv) through d_cosim: N = {n}, band {codes['band']}, "
        f"trim {codes['trim']}, ltrim {codes['ltrim']}, lock count {lock_count}; manual band and trims",
        f".model cosim_ctrl d_cosim simulation=\"{so}\" delay=1e-12",
        ".model cosim_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12",
        ".model cosim_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10e-12 t_fall=10e-12",
        ".model cosim_or d_or rise_delay=1e-12 fall_delay=1e-12",
        ".model cosim_hi d_pullup",
        ".model cosim_lo d_pulldown",
        "* reset, and the pre-roll clock that gives the logic its start before the first reference edge",
        f"Vlrst lrst_a vss PWL({_pwl_text(rst)})",
        f"Vlpre lpre_a vss PWL({_pwl_text(pre)})",
        "Aladc [lrst_a lpre_a ref divov sign wide] [lrst lpre lref ldivo lsign lwide] cosim_adc",
        "Alclk [lref lpre] lclk cosim_or",
        "* static inputs: N - 1, band, trim, ltrim, lock count (MSB first)",
    ]
    for i, v in enumerate(statics):
        block.append(f"Alk{i} lk{i}_{v} {'cosim_hi' if v else 'cosim_lo'}")
    douts = [f"l_{net}" for net in OUT_NETS]
    block.append(f"Alogic [{' '.join(ins)}] [{' '.join(douts)}] cosim_ctrl")
    block.append("* outputs at vdd level, each through a logic gate's output resistance rlogic")
    block.append(f"Aldac [{' '.join(douts)}] [{' '.join(net + '_s' for net in OUT_NETS)}] cosim_dac")
    for net in OUT_NETS:
        block.append(f"R{net} {net}_s {net} {rlogic:g}")
    block += ["* a logic input's load on the flags the deck leaves otherwise open", "Clock lock vss 1f",
              "Cref_lost ref_lost vss 1f"]

    lines = body.splitlines()
    out, placed, saved = [], False, False
    for k, line in enumerate(lines):
        if k in drop:
            if not placed:
                out += block
                placed = True
            continue
        if line.startswith("* logic outputs (vdd level)"):
            continue
        if line.startswith(".save "):
            have = set(line.split())
            line += "".join(f" v({s})" for s in SAVED if f"v({s})" not in have)
            saved = True
        out.append(line)
    if not saved:
        raise SimError("the deck body has no .save line")
    return "\n".join(out) + "\n"


def first_edge(t, v, level, rising, after=0.0):
    """The first crossing of level after time `after` (s), or None."""
    e = measure.edge_times(t, v, level, rising=rising)
    e = e[e > after]
    return float(e[0]) if e.size else None


def logic_events(w, vdd, names=("inj_en", "cp_en", "vc_preset", "lock")):
    """The logic's enables and lock flag in a run's waveforms (measure.read_raw's dict): for inj_en,
    cp_en and lock the first rising edge, for vc_preset the first falling edge (None where there is
    none: a static source holds its level from the start), each with the count of reference rising
    edges at or before it (0: before the first reference edge); and whether lock fell after it rose.
    Returns {name: (time, cycle)} plus {"lock_fell": bool}."""
    for need in ("time", "ref") + tuple(names):
        if need not in w:
            raise MeasureError(f"the waveforms lack {need}")
    if vdd is None or not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError("vdd is not a positive number")
    t = w["time"]
    ref = measure.edge_times(t, w["ref"], vdd / 2, rising=True)
    if ref.size < 2:
        raise MeasureError("fewer than two reference edges")
    out = {}
    for name in names:
        if name not in ("inj_en", "cp_en", "vc_preset", "lock"):
            raise MeasureError(f"no event {name}")
        at = first_edge(t, w[name], vdd / 2, name != "vc_preset")
        out[name] = None if at is None else (at, int(np.searchsorted(ref, at, side="right")))
    if "lock" in names:
        out["lock_fell"] = (out["lock"] is not None
                            and first_edge(t, w["lock"], vdd / 2, False, after=out["lock"][0]) is not None)
    return out


def logic_lock(ev, capture, lock_count, edges):
    """The logic's own verdict on a lock run with the logic through d_cosim, from logic_events(): 1 when
    lock rose and did not fall again, 0 when it never rose. The run must be able to decide: it must hold
    the reference edge after which lock can rise at the earliest (lock_edge_expected) plus one, and the
    logic's sequence must be the deck's: inj_en before the first reference edge, cp_en `capture` edges
    later, the preset released with inj_en. Anything else raises. Returns (1 or 0, reason)."""
    for name in ("inj_en", "cp_en", "vc_preset", "lock"):
        if name not in ev:
            raise MeasureError(f"no {name} among the logic's events")
    if ev["inj_en"] is None or ev["inj_en"][1] != 0:
        raise MeasureError(f"inj_en rose at {ev['inj_en']}, not before the first reference edge")
    if ev["vc_preset"] is None or ev["vc_preset"][1] != 0:
        raise MeasureError(f"the preset was released at {ev['vc_preset']}, not with inj_en")
    if ev["cp_en"] is None or ev["cp_en"][1] != capture:
        raise MeasureError(f"cp_en rose at {ev['cp_en']}, not after reference edge {capture}")
    first = lock_edge_expected(lock_count)
    if edges < first + 1:
        raise MeasureError(f"a run of {edges} reference edges cannot show lock: it rises after edge {first} "
                           "at the earliest")
    if ev["lock"] is None:
        return 0, f"lock never rose in {edges} reference edges (earliest: after edge {first})"
    if ev["lock_fell"]:
        return 0, f"lock rose after reference edge {ev['lock'][1]} and fell again"
    return 1, f"lock rose after reference edge {ev['lock'][1]} (earliest {first}) and held"


def lock_edge_expected(lock_count):
    """The reference edge (counted from the deck's first, 1) after which lock rises when wide stays low
    from Run on: Capture (2) + Settle (128) + the lock count."""
    return CAPTURE + SETTLE + lock_count


def _judge_run(b, path, vdd, n=None, names=("inj_en", "cp_en", "vc_preset", "lock")):
    """Events of one run (logic_events) and, for a run of at least LOCK_LAST + 2 cycles with n, the loop
    bench's lock rule over its last LOCK_LAST cycles. Returns (events, (locked, why) or None)."""
    w = measure.read_raw(path.parent / "loop.raw")
    ev = logic_events(w, vdd, names)
    t = w["time"]
    ref = measure.edge_times(t, w["ref"], vdd / 2, rising=True)
    ev["edges"] = int(ref.size)
    rule = None
    if n is not None:
        if ref.size >= LOCK_LAST + 3:
            vreg_mid = float(np.median(w["vreg"]))
            x1f = measure.edge_times(t, w["x1"], vreg_mid / 2, rising=False)
            x1r = measure.edge_times(t, w["x1"], vreg_mid / 2, rising=True)
            counts = measure.cycles(ref, x1r)
            errors = measure.injected_error(x1f, ref)
            vctrl = np.interp(ref[1:] + 0.5 / F_REF, t, w["vctrl"])
            rule = measure.locked(n, counts[1:], errors, vctrl, last=LOCK_LAST)
    return ev, rule


LOCK_LAST = 20     # cycles the loop bench's lock rule reads
TMAX = 5e-12       # the loop bench's largest step (its lock runs)


def _show(ev):
    ev = {k: v for k, v in ev.items() if k != "edges"}
    return ", ".join(f"{k} {'-' if v is None else (f'{v[0] * 1e9:.4f} ns (ref edge {v[1]})' if isinstance(v, tuple) else v)}"
                     for k, v in ev.items())


def _errors(w, ref):
    """Injected-edge error per reference cycle (s; NaN for a cycle with fewer than two periods of x1)."""
    vm = float(np.median(w["vreg"]))
    fall = measure.edge_times(w["time"], w["x1"], vm / 2, rising=False)
    k = np.searchsorted(fall, ref)
    out = []
    for a, b in zip(k[:-1], k[1:]):
        p = np.diff(fall[a:b + 1])
        out.append(p[-1] - p[:-1].mean() if p.size >= 2 else np.nan)
    return np.array(out)


def plot(folder, out, vdd, what=""):
    """The run folder's static and cosim lock runs against reference cycles: injected-edge error, vctrl,
    and the logic's inj_en, cp_en and lock (from d_cosim). The title names the run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder = Path(folder)
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    for k, style in (("static", "C0-"), ("cosim", "C1--")):
        w = measure.read_raw(folder / k / "loop.raw")
        t = w["time"]
        ref = measure.edge_times(t, w["ref"], vdd / 2, rising=True)
        cyc = (t - ref[0]) / (1.0 / F_REF) + 1          # reference edge k at cycle k
        ax[0].plot(np.arange(1, ref.size), _errors(w, ref) * 1e12, style, lw=1, label=k)
        ax[1].plot(cyc, w["vctrl"] * 1e3, style, lw=1, label=k)
        if k == "cosim":
            for i, name in enumerate(("inj_en", "cp_en", "lock")):
                ax[2].plot(cyc, w[name] / vdd + 1.2 * i, lw=1, label=name)
    ax[0].set_ylim(-20, 20)
    ax[0].set_ylabel("injected-edge error (ps)")
    ax[1].set_ylabel("vctrl (mV)")
    ax[2].set_ylabel("logic (offset)")
    ax[2].set_xlabel("reference cycle (edge 1 at the first reference edge)")
    for a, where in zip(ax, ("upper right", "upper right", "center left")):
        a.grid(alpha=0.3)
        a.legend(fontsize=7, loc=where)
    fig.suptitle(f"{'/'.join(folder.resolve().parts[-3:])}: lock run{', ' + what if what else ''}; static "
                 "sources and the logic through d_cosim", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def main(argv):
    from concurrent.futures import ThreadPoolExecutor
    import loopdeck
    from spicerun import Bench, figure

    ap = argparse.ArgumentParser(description="the logic through d_cosim in the whole-loop deck")
    ap.add_argument("what", nargs="?", default="run", choices=["run", "build"])
    ap.add_argument("--transistors", action="store_true", help="the short whole-transistor run")
    ap.add_argument("--cycles", type=int, default=None)
    ap.add_argument("--lock-count", type=int, default=PRODUCT_LOCK_COUNT)
    ap.add_argument("--n", type=int, default=16)
    ap.add_argument("--band", type=int, default=None, help="the band in place of the model's code")
    ap.add_argument("--rvdd", type=float, default=None, help="the supply's resistance (deck default if none)")
    ap.add_argument("--cvdd", default=None, help="a decoupling capacitor on vdd, e.g. 20p")
    args = ap.parse_args(argv)
    so = build()
    if args.what == "build":
        print(so)
        return
    import loop
    transistors = loopdeck.BLOCKS if args.transistors else ()
    b = Bench("cosim-tr" if args.transistors else "cosim")
    vdd = b.params["vdd"]
    cpu = {}
    # the loop bench's lock run (loop.lock_run_body): its presets at this corner for these blocks, the
    # codes the logic calibrates in the model, the pump from the falling edge the logic's sequence gives
    capture = loop.capture_cycles()
    values, _, cpu["bias"] = b.run(b.deck("bias", loop.bias_deck(transistors)), want=["vpre_v"])
    codes = loop.model_codes(b.corner, [args.n])
    if args.band is not None:
        b.note(f"band {args.band} in place of the model's {codes[args.n]['band']}")
        codes[args.n]["band"] = args.band
    p = loop.presets(b, args.n, values["vpre_v"], codes[args.n], transistors, cpu)
    b.note(f"presets N={args.n}: {p}")
    if args.transistors:
        cycles = args.cycles or 16
    else:
        cycles = args.cycles or (lock_edge_expected(args.lock_count) + 6)
    supply = {k: v for k, v in (("rvdd", args.rvdd), ("cvdd", args.cvdd)) if v is not None}
    if args.transistors:
        body, stop = loop.lock_run_body(args.n, p, cycles, transistors, capture, **supply)
    else:
        # the lock run's deck without uic: from uic the all-behavioural deck stopped at its first time point
        # ("timestep too small ... vvss#branch", with 1 ohm and 20 pF on vdd); the operating point starts
        # the regulator at vref. The
        # behavioural blocks' default step, 1 ps: at the lock runs' 5 ps the behavioural detector lost
        # its reset when up and dn rose within 0.1 ps (a 2 ns up pulse), and the locked loop slipped
        body, stop = loopdeck.deck_body(n=args.n, band=p["band"], trim=p["trim"], ltrim=p["ltrim"],
                                        vc0=p["vref"], cycles=cycles, transistors=(), tmax=1e-12,
                                        ref_first=loop.REF_FIRST, cp_on=loop.pump_on(capture),
                                        div_rst_until=loop.DIV_RST_UNTIL,
                                        inj_on=loop.REF_FIRST - 0.5 / loop.F_REF, **supply)
    # the static deck saves the enables too, for the comparison
    static = re.sub(r"^(\.save .*)$", lambda m: m[1] + " v(inj_en) v(cp_en) v(vc_preset)", body, flags=re.M)
    paths = {"static": b.deck("static", static),
             "cosim": b.deck("cosim", cosim_body(body, lock_count=args.lock_count, so=so))}
    with ThreadPoolExecutor(2) as pool:
        futures = {k: pool.submit(b.run, path, (), stop) for k, path in paths.items()}
    for k, f in futures.items():
        cpu[k] = f.result()[2]
    ev = {}
    for k, path in paths.items():
        names = ("inj_en", "cp_en", "vc_preset") + (("lock",) if k == "cosim" else ())
        ev[k], rule = _judge_run(b, path, vdd, None if args.transistors else args.n, names)
        b.note(f"{k}: {_show(ev[k])}; lock rule: {rule}")
        print(f"{k}: {_show(ev[k])}")
        if rule is not None:
            print(f"{k}: the loop bench's lock rule over the last {LOCK_LAST} cycles: {rule[0]} ({rule[1]})")
            figure(f"locked_rule_{k}", rule[0])
    c = ev["cosim"]
    for name in ("inj_en", "cp_en", "vc_preset"):
        if c[name] is None:
            raise MeasureError(f"the logic's {name} never moved")
    figure("inj_en_ns", c["inj_en"][0] * 1e9, 6)
    figure("inj_en_ref_edge", c["inj_en"][1])
    figure("preset_release_ns", c["vc_preset"][0] * 1e9, 6)
    figure("cp_en_ns", c["cp_en"][0] * 1e9, 6)
    figure("cp_en_ref_edge", c["cp_en"][1])
    if ev["static"]["cp_en"] is None:
        raise MeasureError("the static deck's cp_en never rose")
    figure("cp_en_static_ns", ev["static"]["cp_en"][0] * 1e9, 6)
    figure("cp_en_static_ref_edge", ev["static"]["cp_en"][1])
    if c["edges"] > lock_edge_expected(args.lock_count):
        ok, why = logic_lock(c, capture, args.lock_count, c["edges"])
        print(f"cosim: the logic's lock flag: {ok} ({why})")
        b.note(f"the logic's lock flag: {ok} ({why})")
        figure("logic_locked", ok)
    figure("lock_ref_edge", c["lock"][1] if c["lock"] else -1)
    figure("lock_ref_edge_earliest", lock_edge_expected(args.lock_count))
    figure("lock_fell", int(c["lock_fell"]))
    for k, v in cpu.items():
        figure(f"cpu_min_{k}", v / 60, 3)
    plot(b.folder, b.folder / "cosim.png", vdd,
         f"N = {args.n}, band {p['band']}, {'all transistors' if args.transistors else 'all behavioural'}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimError, MeasureError) as err:
        sys.exit(f"cosim bench failed: {err}")
