"""The whole-loop deck: every block of the MDLL, each as transistors (spice/NAME.sp, instance of NAME)
or behavioural (benches/behav/NAME_b.sp, instance of NAME_b), so that blocks can be swapped one at a time.

Top-level nets follow the architecture plan's signal flow:

    ref -> refbuf -> refi -> pulse -> refd -> ring (mux)
           refbuf (refd's tap) -> refp -> pfd <- fbv <- trim <- fbh <- hold <- fbl <- lvl <- fb <- win
    ring x1 -> div (clock), win;  x3 -> win;  x2 -> outbuf -> ckout (20 fF)
    div -> arm -> win;  div -> divo -> lvl -> divov (logic);  win -> seli -> ring
    pfd -> up/upb/dn/dnb -> cp -> vcp -> lf -> vctrl -> ldo -> vreg (the ring's supply)
    bias -> ibcp (cp), ibldo (ldo), vpre (lf);  pfd -> sign, wide (logic)

The logic's outputs are vdd-level sources behind a gate's output resistance (1 kohm): band bb4..bb0,
trim t4..t0, ltrim lt4..lt0, ndiv n3..n0 = N-1, inj_en, cp_cal, vc_preset, vc_top, vc_bot and div_rst static;
cp_en rises on the falling edge of ref one reference cycle after the first injection, unless told otherwise:
the sequence turns injection on before the pump, and the pump must not act on the capture cycles (the
ring's divider is not yet in step with the reference there: at N = 10 they held 5 and 9 periods and the
first injected cycle erred 2.4 ns; a pump enabled after the first injection moved vctrl 11 mV on them).
ref is a 250 MHz clock with 25.3 ps ramps through 200 ohm: the ramp is not a whole number of maximum steps,
because with whole numbers a time point lands within rounding of the next corner, the step collapses (1e-24 s)
and decks with transistor blocks stop with "timestep too small". Its first rising edge (at ref_first) releases
the ring, which starts from x1 low and waits in its first window (capture); every later edge is moved by
phase_ps from the grid of that first edge (positive: the reference comes late, the ring's edge early: a ring
that looks fast). vdd is a source (optionally with ripple) behind rvdd (1 mohm), optionally with a decoupling
capacitor cvdd on vdd; the control voltage starts at vc0 on both filter nodes (.ic), preset released. A start
without an operating point (uic, with vreg0) begins from those node voltages and the ring in a state that is
no point of its cycle; with it, div_rst_until and inj_on give the logic's start: the divider held in reset
while the ring runs free, then injection enabled before the capture edge. Integration is trap with a maximum
step tmax and abstol (the absolute current tolerance) 1e-10 A in place of ngspice's 1e-12: on the loop bench's
N = 16 lock deck at tt, its first 21 ns (capture and the first injected cycles) took 141 CPU s against 367 s
at the default, with every falling edge of x1 within 0.036 ps and every fb edge within 0.17 ps of the default
run.

A skip test (skip_edge = k: the injection trim's reading, as the logic's trim search mdll_trim makes it):
inj_en falls at the falling edge of ref before reference edge k and rises at the falling edge after it, so
the ring runs free through edge k; cp_en falls at that same falling edge and rises at the falling edge
after edge k + 1, so the pump acts on neither comparison k nor k + 1; the logic reads the sign flop at
that last falling edge. The times are those of the deck's own reference edges (phase and step included,
ref_rise), each switch a 20 ps ramp from the falling edge's middle, as inj_on and cp_on are.

The deck writes the waveforms that measure.py reads (binary raw file, full double precision: ngspice's
meas rounds its results to 7 digits, 0.1 ps at 400 ns) and ends with spicerun.END_MARK.
"""
from pathlib import Path

from spicerun import END_MARK

ROOT = Path(__file__).resolve().parent.parent
BEHAV = ROOT / "benches" / "behav"

# Port order of each block (the architecture plan's table, with the shared decisions' changes).
PORTS = {
    "refbuf": "vdd vreg vss ref refd refp refi",
    "hold": "vdd vss in rst out",
    "trim": "vdd vss in out t4 t3 t2 t1 t0",
    "pulse": "vdd vreg vss in out",
    "ring": "vreg vss refd seli bb4 bb3 bb2 bb1 bb0 x1 x2 x3",
    "win": "vreg vss arm x1 x3 inj_en win seli fb",
    "div": "vreg vss x1 n3 n2 n1 n0 rst arm divo",
    "lvl": "vdd vreg vss in out",
    "pfd": "vdd vss refp fb lt4 lt3 lt2 lt1 lt0 up upb dn dnb sign wide",
    "cp": "vdd vss up upb dn dnb en ibias vcp",
    "lf": "vdd vss vcp vctrl preset vpre cal",
    "ldo": "vdd vss vref vreg ibias",
    "bias": "vdd vss top bot ibcp ibldo vpre",
    "outbuf": "vdd vss in out",
}
BLOCKS = tuple(PORTS)

# Instances: (instance name, block, the top-level nets on its ports, in port order).
INSTANCES = (
    ("xrefbuf", "refbuf", "vdd vreg vss ref refd refp refi"),
    ("xpulse", "pulse", "vdd vreg vss refi refd"),
    ("xring", "ring", "vreg vss refd seli bb4 bb3 bb2 bb1 bb0 x1 x2 x3"),
    ("xwin", "win", "vreg vss arm x1 x3 inj_en win seli fb"),
    ("xdiv", "div", "vreg vss x1 n3 n2 n1 n0 div_rst arm divo"),
    ("xlvlfb", "lvl", "vdd vreg vss fb fbl"),
    ("xholdfb", "hold", "vdd vss fbl ref fbh"),
    ("xtrim", "trim", "vdd vss fbh fbv t4 t3 t2 t1 t0"),
    ("xlvldivo", "lvl", "vdd vreg vss divo divov"),
    ("xpfd", "pfd", "vdd vss refp fbv lt4 lt3 lt2 lt1 lt0 up upb dn dnb sign wide"),
    ("xcp", "cp", "vdd vss up upb dn dnb cp_en ibcp vcp"),
    ("xlf", "lf", "vdd vss vcp vctrl vc_preset vpre cp_cal"),
    ("xldo", "ldo", "vdd vss vctrl vreg ibldo"),
    ("xbias", "bias", "vdd vss vc_top vc_bot ibcp ibldo vpre"),
    ("xoutbuf", "outbuf", "vdd vss x2 ckout"),
)

# Waveforms written for measure.py.
SAVED = ("ref", "refp", "refi", "refd", "fb", "fbv", "x1", "x2", "x3", "seli", "win", "arm", "up", "dn",
         "ckout", "vcp", "vctrl", "vreg")
SKIP_SAVED = ("sign", "inj_en", "cp_en")   # and in a deck with a skip test: the sign flop's bit, the switches


def bits(value, width, name):
    """{name+str(i): 0/1} of an unsigned code, MSB first as the ports are written."""
    if not 0 <= value < 2 ** width or int(value) != value:
        raise ValueError(f"{name} = {value} does not fit {width} bits")
    return {f"{name}{i}": (int(value) >> i) & 1 for i in reversed(range(width))}


def ref_pwl(t_first, f_ref, cycles, phase, edge=25.3e-12, step=0.0, step_cycle=None):
    """PWL points of the reference: a rising edge at t_first, then every rising edge k >= 1 at
    t_first + k/f_ref + phase, and `step` later still from edge step_cycle on (a phase step of the
    reference: positive, the reference comes late); falling edges half a period after each rise; linear
    ramps of edge."""
    if step and (step_cycle is None or step_cycle < 1):
        raise ValueError("a reference step needs the cycle it starts at (1 or later)")
    period = 1.0 / f_ref
    pts = [(0.0, 0.0)]
    for k in range(cycles + 2):
        rise = ref_rise(k, t_first, f_ref, phase, step, step_cycle)
        fall = rise + period / 2
        pts += [(rise - edge / 2, 0), (rise + edge / 2, 1), (fall - edge / 2, 1), (fall + edge / 2, 0)]
    return pts


def ref_rise(k, t_first, f_ref, phase, step=0.0, step_cycle=None):
    """The middle of rising edge k of the deck's reference (ref_pwl's rule): t_first for k = 0, else
    t_first + k/f_ref + phase, and `step` later from edge step_cycle on; its falling edge is half a period
    later."""
    rise = t_first + k * (1.0 / f_ref) + (phase if k else 0.0)
    if step and k >= step_cycle:
        rise += step
    return rise


def skip_times(skip_edge, t_first, f_ref, phase, step=0.0, step_cycle=None):
    """The logic's skip test around reference edge k = skip_edge (mdll_trim's header): {inj_off, inj_on,
    cp_off, cp_on, read}, the falling edges of ref (the middle of their ramps, s) at which inj_en falls
    (before edge k) and rises (after edge k), cp_en falls (the same edge) and rises (after edge k + 1),
    and the sign flop is read (after edge k + 1). Edge 0 is the capture edge: a skip needs k >= 1."""
    if not isinstance(skip_edge, int) or isinstance(skip_edge, bool) or skip_edge < 1:
        raise ValueError(f"a skip at reference edge {skip_edge!r}: it must be an edge after the capture (>= 1)")
    if step and (step_cycle is None or step_cycle < 1):
        raise ValueError("a reference step needs the cycle it starts at (1 or later)")
    fall = lambda j: ref_rise(j, t_first, f_ref, phase, step, step_cycle) + 0.5 / f_ref
    k = skip_edge
    return {"inj_off": fall(k - 1), "inj_on": fall(k), "cp_off": fall(k - 1), "cp_on": fall(k + 1),
            "read": fall(k + 1)}


def switches(start, changes, edge=20e-12):
    """A logic source's PWL from level `start` through changes [(t, level), ...]: each reached an edge
    after its t; the times must rise by more than an edge."""
    text, level, last = f"PWL(0 {start}", start, None
    for t, new in changes:
        if last is not None and t <= last + edge:
            raise ValueError(f"a logic source's changes at {last:.6e} and {t:.6e} s are not an edge apart")
        text += f" {t:.6e} {level} {t + edge:.6e} {new}"
        level, last = new, t
    return text + ")"


def switch(t, before, after, edge=20e-12):
    """A logic source's PWL that holds `before` until t and reaches `after` an edge later."""
    return f"PWL(0 {before} {t:.6e} {before} {t + edge:.6e} {after})"


def deck_body(n=16, band=16, trim=16, ltrim=16, vc0=0.40, phase_ps=30.0, cycles=80, transistors=(),
              f_ref=250e6, ref_first=5e-9, cp_on=None, inj_en=1, cp_cal=0, tmax=1e-12, rvdd=1e-3,
              rref=200.0, rlogic=1e3, ripple_mv=0.0, ripple_mhz=100.0, raw="loop.raw", block_params=None,
              abstol=1e-10, step_ps=0.0, step_cycle=None, vreg0=None, uic=False, cvdd=None, div_rst_until=None,
              inj_on=None, skip_edge=None):
    """The deck body (for spicerun.Bench.deck) and the transient's stop time in seconds.

    transistors: names of the blocks taken as transistors from spice/; the rest are behavioural.
    block_params: {block: "name=value ..."} appended to a block's instance lines (behavioural fits).
    skip_edge: reference edge k whose injection the logic skips (skip_times), the pump off for
    comparisons k and k + 1; it must come after inj_on and cp_on, with edge k + 1 inside the run.
    Returns (body, stop)."""
    unknown = sorted(set(transistors) - set(BLOCKS))
    if unknown:
        raise ValueError(f"no block {', '.join(unknown)}; blocks are {', '.join(BLOCKS)}")
    if not 10 <= n <= 16:
        raise ValueError(f"N = {n} is outside 10-16")
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    block_params = block_params or {}
    period = 1.0 / f_ref
    phase = phase_ps * 1e-12
    stop = ref_first + cycles * period + phase + step_ps * 1e-12 + 0.75 * period
    cp_on = ref_first + 1.5 * period if cp_on is None else cp_on
    skip = None
    if skip_edge is not None:
        if not inj_en:
            raise ValueError("a skip test needs injection on")
        if not isinstance(skip_edge, int) or isinstance(skip_edge, bool) or skip_edge + 1 > cycles:
            raise ValueError(f"a skip at edge {skip_edge!r} needs edge {skip_edge!r} + 1 inside {cycles} cycles")
        skip = skip_times(skip_edge, ref_first, f_ref, phase, step_ps * 1e-12, step_cycle)
        if skip["cp_off"] <= cp_on + 20e-12 or (inj_on is not None and skip["inj_off"] <= inj_on + 20e-12):
            raise ValueError(f"a skip at edge {skip_edge} comes before injection and the pump are on")

    logic = {}
    logic.update(bits(band, 5, "bb"))
    logic.update(bits(trim, 5, "t"))
    logic.update(bits(ltrim, 5, "lt"))
    logic.update(bits(n - 1, 4, "n"))
    logic.update({"inj_en": int(bool(inj_en)), "cp_cal": int(bool(cp_cal)), "vc_preset": 0, "vc_top": 0,
                  "vc_bot": 0, "div_rst": 0})

    lines = [f"* whole loop: N = {n}, band {band}, trim {trim}, ltrim {ltrim}, vctrl(0) = {vc0} V, "
             f"phase error {phase_ps} ps, {cycles} reference cycles"
             + (f", the reference {step_ps} ps late from edge {step_cycle} on" if step_ps else "")
             + (f", injection skipped at edge {skip_edge}" if skip else ""),
             f"* transistors: {', '.join(sorted(transistors)) or 'none'}; behavioural: "
             f"{', '.join(sorted(set(BLOCKS) - set(transistors))) or 'none'}"]
    for block in BLOCKS:
        if block not in transistors:
            lines.append(f'.include "{BEHAV / (block + "_b.sp")}"')

    lines += ["* supplies: the core supply behind rvdd (ripple optional), ground through a 0 V source",
              "Vvss vss 0 0"]
    if ripple_mv:
        lines.append(f"Vvdd vdd_s vss SIN({{vdd}} {ripple_mv * 1e-3} {ripple_mhz * 1e6} 0 0 0)")
    else:
        lines.append("Vvdd vdd_s vss {vdd}")
    # rvdd 1 mohm by default: at ff the 5 ps step rings the detector's 1-1.5 ps nodes from one time point to
    # the next (trap) and Newton fails; behind 1 or 0.1 ohm the supply node follows the chip's current
    # between iterations and is the node named. Numerical, not a loop through the supply: the regulator
    # damps a package network, and at a 1 ps step nothing rings (benches/supply.sp). ff decks start at a
    # smaller step (presets.TMAX_FIRST)
    lines.append(f"Rvdd vdd_s vdd {rvdd}")
    if cvdd:
        lines.append(f"Cvdd vdd vss {cvdd}")

    lines.append("* reference: 25.3 ps ramps through the source resistance")
    pwl = " ".join(f"{t:.6e} {'{vdd}' if v else 0}"
                   for t, v in ref_pwl(ref_first, f_ref, cycles, phase, step=step_ps * 1e-12, step_cycle=step_cycle))
    lines.append(f"Vref ref_s vss PWL({pwl})")
    lines.append(f"Rref ref_s ref {rref}")

    lines.append("* logic outputs (vdd level), each through a logic gate's output resistance rlogic")
    timed = {}
    if div_rst_until is not None:
        # the divider reset at the start, released while the ring runs free: its flops take the reset
        # state on the ring's clock edges, so the divider counts from a legal state
        timed["div_rst"] = switch(div_rst_until, "{vdd}", 0)
    if inj_on is not None:
        # injection enabled at inj_on (the logic's falling edge of ref before the capture edge); the ring
        # runs free before it
        timed["inj_en"] = switch(inj_on, 0, "{vdd}")
    if skip:
        # the skip test: inj_en low across edge k (the ring runs free), then high again
        timed["inj_en"] = switches(0 if inj_on is not None else "{vdd}",
                                   ([(inj_on, "{vdd}")] if inj_on is not None else [])
                                   + [(skip["inj_off"], 0), (skip["inj_on"], "{vdd}")])
    for net, value in logic.items():
        level = "{vdd}" if value else 0
        lines.append(f"V{net} {net}_s vss {timed.get(net, level)}")
        lines.append(f"R{net} {net}_s {net} {rlogic}")
    cp = switch(cp_on, 0, "{vdd}")
    if skip:
        # the pump off for comparisons k and k + 1 (the skip test's reading is comparison k + 1)
        cp = switches(0, [(cp_on, "{vdd}"), (skip["cp_off"], 0), (skip["cp_on"], "{vdd}")])
    lines.append(f"Vcp_en cp_en_s vss {cp}")
    lines.append(f"Rcp_en cp_en_s cp_en {rlogic}")

    lines.append("* the blocks")
    for inst, block, nets in INSTANCES:
        sub = block if block in transistors else block + "_b"
        extra = block_params.get(block, "")
        lines.append(f"{inst} {nets} {sub}{(' ' + extra) if extra else ''}")

    lines += ["* loads: the output's 20 fF; a logic flip-flop's input on sign, wide, divo; the window tap",
              "Cckout ckout vss 20f", "Csign sign vss 1f", "Cwide wide vss 1f", "Cdivov divov vss 1f",
              "Cwin win vss 0.5f"]

    lines.append("* start: control voltage on both filter nodes, the ring from x1 low")
    ic = f".ic v(vcp)={vc0} v(vctrl)={vc0} v(x1)=0"
    if vreg0 is not None:
        ic = f".ic v(vreg)={vreg0:.7f} v(vcp)={vc0} v(vctrl)={vc0} v(x1)=0"
    if uic:
        # no operating point: at ss it fails on the whole transistor loop (gmin and source stepping both)
        # even with the detector's flip-flops held; from these node voltages (all others at 0, the ring in
        # a state that is no point of its cycle) the bias block settles within 1 ns at ss, before the
        # first reference edge at ref_first
        if vreg0 is None:
            raise ValueError("a start without operating point needs vreg0 (the regulator's decap from 0 V)")
        ic += f" v(x2)={vreg0:.7f} v(x3)=0"
    lines.append(ic)
    # 1 Tohm from every node to ground (without it the operating point of the whole transistor loop fails,
    # and a run takes 30 % more iterations); gmin stepping first where there is an operating point;
    # abstol as the module's text says
    lines.append(f".options method=trap {'' if uic else 'noopiter '}rshunt=1e12 abstol={abstol:.0e}")
    lines.append(f".tran {tmax:.3e} {stop:.6e} 0 {tmax:.3e}{' uic' if uic else ''}")
    lines.append(".save " + " ".join(f"v({s})" for s in SAVED + (SKIP_SAVED if skip else ())) + " i(vvdd)")
    lines += [".control", "set filetype=binary", "run", f"write {raw}", END_MARK, ".endc"]
    return "\n".join(lines) + "\n", stop


def main(argv):
    """python3 benches/loopdeck.py [transistor blocks...]: print a default deck body."""
    body, _ = deck_body(transistors=tuple(argv))
    print(body)


if __name__ == "__main__":
    import sys
    from spicerun import help_asked
    help_asked(__doc__)
    main(sys.argv[1:])
