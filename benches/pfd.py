#!/usr/bin/env python3
"""pfd: the detector bench (phase-frequency detector with its pump and loop filter), at one corner.

Sources: refp and fb are vdd-level edges (20 ps ramps, through 200 ohm) into the detector; refp is the
250 MHz reference (50 % duty), fb a pulse from t_refp + tau that falls 250 ps after refp's rise (when the
window closes) or 150 ps after its own rise, whichever is later. The pump is biased by 20 uA pushed into
ibias (the bias block's output, here a bench current source); the filter starts preset to vpre = 0.40 V
(0.40 V through 1 kOhm) and is released before the first edge, so vctrl sits near 0.40 V; en high,
cal low. A 0 V ammeter between the pump's vcp and the filter measures the pump's charge.
Loads: up/upb/dn/dnb drive the pump (their next stage); sign and wide each drive a vdd inverter of one
LVT fin a side (a logic flip-flop's input); vctrl carries 0.5 fF (the regulator's input pair).

Decks: sweep (8 reference cycles: tau = 0, 0, then -140 -50 -20 +20 +50 +140 ps, lt = 16);
tau_ltCC_N (three cycles at one tau, the charge of the third; a secant search for the zero, lt = CC);
sign_coarse, sign_fine (one cycle at each of a 1 ps grid of tau, then a 0.1 ps grid in the step);
wrong (one refp edge alone sets up, then fb 20 ps before refp every cycle); pump (the pump alone with
vcp held at 0.30/0.40/0.50 V, 200 ps pulses of up, dn and both, and en low); filter (2 ns of up into
the filter, cal low and high, vctrl after 40 ns). Time step: 5 ps at most, and a point every 1 ps
where the detector switches (a dummy source's corners), which the pump's charge per cycle needs.

Figures:
  wide_fails               cases of the sweep where wide is not 0/1/1 at |tau| = 20/50/140 ps (both signs),
                           read 100 ps before and 300 ps after refp falls (the logic samples in between)
  sign_fails               cases where sign is not 1 for fb before refp and 0 after, read the same way
  trst_ps                  reset pulse: mean width of up and dn at vdd/2 with tau = 0
  tau0_ps                  lock point at lt = 16: the refp-to-fb offset (t_fb - t_refp) at which the
                           pump's net charge per reference cycle is zero
  lt_lsb_ps                (tau0 at lt 31 - tau0 at lt 0) / 31
  sign_zero_ps             the offset at which sign changes (the sign flop's own zero), to 0.1 ps
  lt_bracket_lsb           how far tau0 at lt 0 and lt 31 lie beyond sign_zero_ps on each side, the
                           smaller, in lt steps: the lock-point calibration needs it positive
  wrong_state_recovered    1 if the pump's net charge in the third reference cycle of the wrong-state
                           case (after refp alone, then one cycle of fb 20 ps early) is down (slow the ring)
  icp_ua                   pump current at vcp 0.40 V: charge of a 200 ps dn pulse / 200 ps
  cp_mismatch_pct          (I_up - I_dn) / I_dn at vcp 0.30/0.40/0.50 V, from the net charge of a 200 ps
                           pulse of both (as in the reset, which sets the lock point), largest magnitude
  cp_off_na                current into vcp at 0.40 V with en low, magnitude
  lf_c_pf, lf_c_cal_pf     charge / step of vctrl: the filter's total capacitance, cal low and high

`python3 benches/pfd.py selftest` checks the measuring functions on inputs with known answers.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spicerun import END_MARK, Bench, SimError, figure, entry, must_raise  # noqa: E402

T_REF = 4e-9            # reference period
T_FIRST = 3e-9          # first refp rise; the filter's preset ends at T_PRESET
T_PRESET = 1.5e-9
EDGE = 20e-12           # source ramps
R_SRC = 200             # source impedance of refp and fb
FB_FALL = 250e-12       # fb falls this long after refp's rise (window closes)...
FB_MIN = 150e-12        # ...or this long after its own rise, whichever is later
VPRE = 0.40
IBIAS = 20e-6
LT_MID = 16
SWEEP_TAUS_PS = (0.0, 0.0, -140.0, -50.0, -20.0, 20.0, 50.0, 140.0)
SWEEP_FIRST = 2                     # cycles before this are the warm-up and the reset pulse
TRST_CYCLE = 1
WIDE_WANT = {20.0: 0, 50.0: 1, 140.0: 1}
READ_BEFORE = 100e-12               # wide and sign are read this long before refp falls...
READ_AFTER = 300e-12                # ...and this long after
TAU_CYCLES = 3
SECANT_TOL_PS = 0.05
SECANT_MAXIT = 8
WRONG_FB_PS = -20.0
WRONG_CYCLES = 3                    # cycle 0: refp alone; cycles 1, 2: fb 20 ps early
WRONG_JUDGED = 2                    # the third reference cycle, after two
SIGN_COARSE_PS = tuple(float(t) for t in range(-6, 7))    # sign flop's zero: 1 ps grid, then 0.1 ps
SIGN_FINE_STEPS = 10
PUMP_VCP = (0.30, 0.40, 0.50)
PUMP_W = 200e-12
FILTER_Q_T = 2e-9
FILTER_SETTLE = 40e-9
MAXSTEP = "5p"          # largest step; where the detector switches, GRID sets 1 ps
GRID = 1e-12
GRID_BEFORE = 30e-12    # grid window: from 30 ps before the earlier edge of refp and fb...
GRID_AFTER = 200e-12    # ...to 200 ps after the later one, and the same around refp's fall


# ---------------------------------------------------------------- measuring functions (pure)

def logic_level(v, vdd):
    """0 or 1 for a node voltage within 20 % of a rail; None for one in between (neither)."""
    measure.finite([v, vdd], "logic level")
    if v < 0.2 * vdd:
        return 0
    if v > 0.8 * vdd:
        return 1
    return None


def wide_wanted(tau_ps):
    """What wide must read for an offset: 0, 1, or None where the bench sets no bar (|tau| not listed)."""
    measure.finite([tau_ps], "wide wanted")
    return WIDE_WANT.get(abs(tau_ps))


def sign_wanted(tau_ps):
    """sign = 1 when fb comes before refp (tau < 0), 0 after; None at tau = 0."""
    measure.finite([tau_ps], "sign wanted")
    return None if tau_ps == 0 else int(tau_ps < 0)


def count_fails(cases):
    """Number of cases whose readings are not all the wanted value. cases: [(wanted, [readings])];
    a reading of None (between the rails) is a fail; a case with wanted None is not judged."""
    fails = 0
    for wanted, readings in cases:
        if wanted is None:
            continue
        if not readings:
            raise SimError("count_fails: a case with no readings")
        if any(r != wanted for r in readings):
            fails += 1
    return fails


def sign_edge(taus, signs):
    """(lo, hi): the neighbouring offsets where sign goes from 1 (fb early) to 0 (fb late). The readings,
    in order of tau, must be 1s then 0s, each a clean level; anything else raises."""
    taus = measure.finite(taus, "sign edge")
    if len(taus) != len(signs) or len(taus) < 2 or sorted(taus) != taus:
        raise SimError("sign edge: offsets must be increasing, one reading each")
    if any(s not in (0, 1) for s in signs):
        raise SimError(f"sign edge: a reading between the rails in {signs}")
    flips = [i for i in range(len(signs) - 1) if signs[i] != signs[i + 1]]
    if len(flips) != 1 or signs[0] != 1:
        raise SimError(f"sign edge: sign {signs} over {taus} ps does not go once from 1 to 0")
    return taus[flips[0]], taus[flips[0] + 1]


def pulse_width(t_rise, t_fall, limit):
    """Width of a pulse from its rising to its falling crossing; must be positive and under limit."""
    measure.finite([t_rise, t_fall, limit], "pulse width")
    w = t_fall - t_rise
    if not 0 < w < limit:
        raise SimError(f"pulse width {w:.4g} s is not between 0 and {limit:.3g} s")
    return w


def secant(f, x0, x1, tol, maxit):
    """A root of f by the secant method from x0, x1; stops when a step is under tol. Returns (x, [(x, f)])."""
    measure.finite([x0, x1, tol], "secant start")
    if x0 == x1 or tol <= 0:
        raise SimError("secant: the two starting points must differ and tol must be positive")
    f0, f1 = f(x0), f(x1)
    seen = [(x0, f0), (x1, f1)]
    for _ in range(maxit):
        measure.finite([f0, f1], "secant values")
        if f1 == f0:
            raise SimError(f"secant: equal values {f0:.4g} at {x0:.4g} and {x1:.4g}")
        x2 = x1 - f1 * (x1 - x0) / (f1 - f0)
        if abs(x2 - x1) < tol:
            return x2, seen
        x0, f0 = x1, f1
        x1, f1 = x2, f(x2)
        seen.append((x1, f1))
    raise SimError(f"secant: no convergence in {maxit} steps; last points {seen[-2:]}")


def overlap_mismatch_pct(i_net, i_dn):
    """(I_up - I_dn) / I_dn, percent, from the net current with both on and the current of dn alone."""
    measure.finite([i_net, i_dn], "mismatch")
    if i_dn <= 0:
        raise SimError(f"pump current {i_dn:.4g} A of dn alone must be positive")
    return 100.0 * i_net / i_dn


def cap_by_charge(q, dv):
    """Capacitance from a charge and the step it made, both of the same sign."""
    measure.finite([q, dv], "capacitance")
    if q == 0 or dv == 0 or (q > 0) != (dv > 0):
        raise SimError(f"capacitance: charge {q:.4g} C and step {dv:.4g} V do not agree")
    return q / dv


# ---------------------------------------------------------------- decks

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.5g}" for t, v in points) + ")"


def refp_points(vdd, n_cycles):
    """refp: 50 % duty, rising at T_FIRST + k T_REF."""
    pts = [(0.0, 0.0)]
    for k in range(n_cycles):
        t = T_FIRST + k * T_REF
        pts += [(t - EDGE / 2, 0.0), (t + EDGE / 2, vdd), (t + T_REF / 2 - EDGE / 2, vdd),
                (t + T_REF / 2 + EDGE / 2, 0.0)]
    return pts


def fb_points(vdd, taus):
    """fb: for each cycle k with tau (seconds, or None for no edge), a pulse from t_k + tau."""
    pts = [(0.0, 0.0)]
    for k, tau in enumerate(taus):
        if tau is None:
            continue
        t = T_FIRST + k * T_REF
        rise = t + tau
        fall = max(t + FB_FALL, rise + FB_MIN)
        pts += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return pts


def grid_windows(taus, judged=None, fall=True, after=GRID_AFTER, spacing=GRID, warm=None, warm_after=None):
    """[(start, end, spacing)] of the spans that get a time point every `spacing`: in each cycle k from
    GRID_BEFORE before the earlier of refp's and fb's rise to `after` past the later one, and, with fall,
    the same around refp's fall. judged: the cycles read (None: every cycle); the others get points every
    `warm` (None: none) to warm_after past the edges (None: after)."""
    out = []
    for k, tau in enumerate(taus):
        read = judged is None or k in judged
        step, end = (spacing, after) if read else (warm, after if warm_after is None else warm_after)
        if step is None:
            continue
        t = cycle_t(k)
        tau = tau or 0.0
        out.append((t + min(0.0, tau) - GRID_BEFORE, t + max(0.0, tau) + end, step))
        if fall:
            out.append((t + T_REF / 2 - GRID_BEFORE, t + T_REF / 2 + end, step))
    return out


def grid_lines(taus, judged=None, fall=True, after=GRID_AFTER, spacing=GRID, warm=None, warm_after=None):
    """A dummy source whose corners force a time point every GRID where the detector switches: the
    pump's charge per cycle needs ~1 ps steps on the edges (a uniform 2 ps step is 1 ps of lock point
    off), and 5 ps is enough in between. It drives only its own 1 GOhm load. Each corner is a breakpoint,
    after which ngspice starts again at a tenth of the spacing: the points in a span come ~a quarter of
    the spacing apart. The spans: grid_windows (by default both edges of every cycle, to GRID_AFTER past
    them, every GRID)."""
    pts = [(0.0, 0.0)]
    for a, e, step in grid_windows(taus, judged, fall, after, spacing, warm, warm_after):
        n = int(round((e - a) / step))
        pts += [(a + i * step, 1e-3 * (i % 2)) for i in range(n + 1)]
    return f"Vgrid grid 0 {pwl(pts)}\nRgrid grid 0 1g\n"


def code_lines(code):
    if not 0 <= code <= 31:
        raise SimError(f"lt code {code} outside 0-31")
    return "\n".join(f"Vlt{i} lt{i} 0 {{vdd*{(code >> i) & 1}}}" for i in range(5))


def loop_body(vdd, taus, code, grid=None):
    """Detector + pump + filter with refp over len(taus) cycles and fb at the given offsets (s); grid:
    grid_lines' keywords (None: its defaults)."""
    n = len(taus)
    return f"""* supplies, bias, controls
Vdd vdd 0 {{vdd}}
Ib vdd ibias {IBIAS:.4g}
Ven en 0 {{vdd}}
Vpre vpres 0 {VPRE}
Rpre vpres vpre 1k
Vpreset preset 0 pwl(0 {{vdd}} {T_PRESET - EDGE:.4g} {{vdd}} {T_PRESET:.4g} 0)
Vcal cal 0 0
{code_lines(code)}
* refp and fb: real edges through {R_SRC} ohm
Vrefs refs 0 {pwl(refp_points(vdd, n))}
Rref refs refp {R_SRC}
Vfbs fbs 0 {pwl(fb_points(vdd, taus))}
Rfb fbs fb {R_SRC}
* the blocks
Xpfd vdd 0 refp fb lt4 lt3 lt2 lt1 lt0 up upb dn dnb sign wide pfd
Xcp vdd 0 up upb dn dnb en ibias vcpp cp
Vam vcpp vcp 0
Xlf vdd 0 vcp vctrl preset vpre cal lf
* loads: a logic input on sign and wide, the regulator's input on vctrl
Nlsp sl sign vdd vdd pmos_lvt l=20n nfin=1
Nlsn sl sign 0 0 nmos_lvt l=20n nfin=1
Nlwp wl wide vdd vdd pmos_lvt l=20n nfin=1
Nlwn wl wide 0 0 nmos_lvt l=20n nfin=1
Clv vctrl 0 0.5f
* time points
{grid_lines(taus, **(grid or {}))}* the detector's flip-flops start clear: held so for the operating point, which is
* otherwise the reset loop's unstable mid-rail balance (an .ic without uic holds the nodes only for the op)
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.wsr)=0
"""


def prints(names):
    """Control lines that print each measured value as 'name = number' on a line of its own."""
    return "".join(f'echo "{n} = $&{n}"\n' for n in names)


def cycle_t(k):
    return T_FIRST + k * T_REF


def charge_meas(name, k):
    """Net pump charge into vcp over reference cycle k (one full period, from 1 ns before refp rises)."""
    t = cycle_t(k)
    return f"meas tran {name} integ i(Vam) from={t - 1e-9:.6g} to={t + T_REF - 1e-9:.6g}"


def sweep_deck(b):
    vdd = b.params["vdd"]
    taus = [t * 1e-12 for t in SWEEP_TAUS_PS]
    meas, want = [], []
    half = vdd / 2
    for k, tau in enumerate(SWEEP_TAUS_PS):
        t = cycle_t(k)
        fall = t + T_REF / 2
        for node in ("wide", "sign"):
            for tag, at in (("a", fall - READ_BEFORE), ("b", fall + READ_AFTER)):
                meas.append(f"meas tran {node}_{k}{tag} find v({node}) at={at:.6g}")
                want.append(f"{node}_{k}{tag}")
        for node in ("up", "dn"):
            meas.append(f"meas tran {node}r_{k} when v({node})={half:.5f} rise=1 td={t - 1e-9:.6g}")
            meas.append(f"meas tran {node}f_{k} when v({node})={half:.5f} fall=1 td={t - 1e-9:.6g}")
            want += [f"{node}r_{k}", f"{node}f_{k}"]
        meas.append(charge_meas(f"q_{k}", k))
        want.append(f"q_{k}")
    stop = cycle_t(len(taus)) - 0.5e-9
    body = (loop_body(vdd, taus, LT_MID) + f".tran 0.1p {stop:.6g} 0 {MAXSTEP}\n.control\nrun\n"
            + "\n".join(meas) + "\n" + prints(want) + END_MARK + "\n.endc\n")
    title = "pfd: detector, pump and filter; fb at 0, 0, -140, -50, -20, +20, +50, +140 ps, lt 16"
    return b.deck("sweep", body, title), want, stop


def tau_deck(b, code, tau_ps, n):
    vdd = b.params["vdd"]
    taus = [tau_ps * 1e-12] * TAU_CYCLES
    k = TAU_CYCLES - 1
    stop = cycle_t(k) + T_REF - 0.9e-9
    body = (loop_body(vdd, taus, code) + f".tran 0.1p {stop:.6g} 0 {MAXSTEP}\n.control\nrun\n"
            + charge_meas("q_net", k) + "\n" + prints(["q_net"]) + END_MARK + "\n.endc\n")
    title = f"pfd: pump charge per cycle at fb - refp = {tau_ps:+.3f} ps, lt {code}"
    return b.deck(f"tau_lt{code:02d}_{n}", body, title), ["q_net"], stop


def sign_deck(b, taus_ps, name, grid=None, warm_ps=0.0):
    """One warm-up cycle at tau = warm_ps, then one cycle at each offset, in the order given; sign read 100
    ps before refp falls. grid: loop_body's (None: time points on every edge)."""
    vdd = b.params["vdd"]
    taus = [warm_ps] + list(taus_ps)
    meas, want = [], []
    for k in range(1, len(taus)):
        meas.append(f"meas tran sign_{k} find v(sign) at={cycle_t(k) + T_REF / 2 - READ_BEFORE:.6g}")
        want.append(f"sign_{k}")
    stop = cycle_t(len(taus) - 1) + T_REF / 2
    body = (loop_body(vdd, [t * 1e-12 for t in taus], LT_MID, grid) + f".tran 0.1p {stop:.6g} 0 {MAXSTEP}\n"
            f".control\nrun\n" + "\n".join(meas) + "\n" + prints(want) + END_MARK + "\n.endc\n")
    title = f"pfd: sign at fb - refp = {taus_ps[0]:+.2f} to {taus_ps[-1]:+.2f} ps"
    return b.deck(name, body, title), want, stop


def wrong_deck(b):
    vdd = b.params["vdd"]
    taus = [None] + [WRONG_FB_PS * 1e-12] * (WRONG_CYCLES - 1)
    meas = [charge_meas(f"q_{k}", k) for k in range(WRONG_CYCLES)]
    want = [f"q_{k}" for k in range(WRONG_CYCLES)]
    meas.append(f"meas tran up_set find v(up) at={cycle_t(0) + 0.5e-9:.6g}")
    want.append("up_set")
    stop = cycle_t(WRONG_CYCLES) - 0.5e-9
    body = (loop_body(vdd, taus, LT_MID) + f".tran 0.1p {stop:.6g} 0 {MAXSTEP}\n.control\nrun\n"
            + "\n".join(meas) + "\n" + prints(want) + END_MARK + "\n.endc\n")
    title = "pfd: wrong start state (refp alone, then fb 20 ps early every cycle)"
    return b.deck("wrong", body, title), want, stop


def pump_deck(b):
    """Four pumps: vcp held at 0.30/0.40/0.50 V, and one at 0.40 V with en low. Each gets a 200 ps pulse of
    up alone, of dn alone, then of both together (the overlap, as in the detector's reset)."""
    vdd = b.params["vdd"]
    t_up, t_dn, t_both, t_end = 5e-9, 10e-9, 15e-9, 20e-9

    def pulse(starts, active):
        hi, lo = (vdd, 0.0) if active else (0.0, vdd)
        pts = [(0.0, lo)]
        for t0 in starts:
            pts += [(t0, lo), (t0 + EDGE, hi), (t0 + EDGE + PUMP_W, hi), (t0 + 2 * EDGE + PUMP_W, lo)]
        return pwl(pts)

    lines = ["Vdd vdd 0 {vdd}",
             f"Vup_s ups 0 {pulse((t_up, t_both), True)}", f"Vupb_s upbs 0 {pulse((t_up, t_both), False)}",
             f"Vdn_s dns 0 {pulse((t_dn, t_both), True)}", f"Vdnb_s dnbs 0 {pulse((t_dn, t_both), False)}",
             "Ven en 0 {vdd}", "Venl enl 0 0"]
    meas, want = [], []
    copies = [(f"p{round(v * 100):02d}", v, "en") for v in PUMP_VCP] + [("off", 0.40, "enl")]
    for tag, v, en in copies:
        lines += [f"* pump {tag}: vcp held at {v:.2f} V",
                  f"Rup_{tag} ups up_{tag} {R_SRC}", f"Rupb_{tag} upbs upb_{tag} {R_SRC}",
                  f"Rdn_{tag} dns dn_{tag} {R_SRC}", f"Rdnb_{tag} dnbs dnb_{tag} {R_SRC}",
                  f"Ib_{tag} vdd ib_{tag} {IBIAS:.4g}",
                  f"X_{tag} vdd 0 up_{tag} upb_{tag} dn_{tag} dnb_{tag} {en} ib_{tag} vcp_{tag} cp",
                  f"Vcp_{tag} vcp_{tag} 0 {v:.3f}"]
        if en == "en":
            for name, t0 in (("qu", t_up), ("qd", t_dn), ("qb", t_both)):
                meas.append(f"meas tran {name}_{tag} integ i(Vcp_{tag}) from={t0 - 0.5e-9:.6g} to={t0 + 4.5e-9:.6g}")
                want.append(f"{name}_{tag}")
        else:
            meas.append(f"meas tran i_{tag} avg i(Vcp_{tag}) from=1n to={t_up - 0.5e-9:.6g}")
            want.append(f"i_{tag}")
    stop = t_end
    body = ("\n".join(lines) + f"\n.tran 0.1p {stop:.6g} 0 0.5p\n.control\nrun\n" + "\n".join(meas)
            + "\n" + prints(want) + END_MARK + "\n.endc\n")
    return b.deck("pump", body, "pfd: pump currents at vcp 0.30/0.40/0.50 V and with en low"), want, stop, PUMP_W


def filter_deck(b, tmax="2p"):
    """Pump + filter: one 2 ns up pulse after the preset, cal low and cal high side by side; tmax: the
    largest time step."""
    vdd = b.params["vdd"]
    t0 = 5e-9
    lines = ["Vdd vdd 0 {vdd}", f"Vpre vpres 0 {VPRE}",
             f"Vpreset preset 0 pwl(0 {{vdd}} {T_PRESET - EDGE:.4g} {{vdd}} {T_PRESET:.4g} 0)",
             f"Vup_s ups 0 {pwl([(0, 0), (t0, 0), (t0 + EDGE, vdd), (t0 + FILTER_Q_T, vdd), (t0 + FILTER_Q_T + EDGE, 0)])}",
             f"Vupb_s upbs 0 {pwl([(0, vdd), (t0, vdd), (t0 + EDGE, 0), (t0 + FILTER_Q_T, 0), (t0 + FILTER_Q_T + EDGE, vdd)])}",
             "Vdn_s dns 0 0", "Vdnb_s dnbs 0 {vdd}", "Ven en 0 {vdd}", "Vc0 c0 0 0", "Vc1 c1 0 {vdd}"]
    meas, want = [], []
    for tag, cal in (("n", "c0"), ("c", "c1")):
        lines += [f"* filter with cal = {cal}",
                  f"Rup_{tag} ups up_{tag} {R_SRC}", f"Rupb_{tag} upbs upb_{tag} {R_SRC}",
                  f"Rdn_{tag} dns dn_{tag} {R_SRC}", f"Rdnb_{tag} dnbs dnb_{tag} {R_SRC}",
                  f"Ib_{tag} vdd ib_{tag} {IBIAS:.4g}", f"Rpre_{tag} vpres vpre_{tag} 1k",
                  f"X_{tag}cp vdd 0 up_{tag} upb_{tag} dn_{tag} dnb_{tag} en ib_{tag} vcpp_{tag} cp",
                  f"Vam_{tag} vcpp_{tag} vcp_{tag} 0",
                  f"X_{tag}lf vdd 0 vcp_{tag} vctrl_{tag} preset vpre_{tag} {cal} lf",
                  f"Clv_{tag} vctrl_{tag} 0 0.5f"]
        meas += [f"meas tran v0_{tag} find v(vctrl_{tag}) at={t0 - 0.5e-9:.6g}",
                 f"meas tran v1_{tag} find v(vctrl_{tag}) at={t0 + FILTER_SETTLE:.6g}",
                 f"meas tran q_{tag} integ i(Vam_{tag}) from={t0 - 0.5e-9:.6g} to={t0 + FILTER_SETTLE:.6g}"]
        want += [f"v0_{tag}", f"v1_{tag}", f"q_{tag}"]
    stop = t0 + FILTER_SETTLE
    body = ("\n".join(lines) + f"\n.tran 0.1p {stop:.6g} 0 {tmax}\n.control\nrun\n" + "\n".join(meas)
            + "\n" + prints(want) + END_MARK + "\n.endc\n")
    return b.deck("filter", body, "pfd: filter capacitance, cal low and high"), want, stop


# ---------------------------------------------------------------- figures

def sweep_figures(b, v):
    vdd = b.params["vdd"]
    wide_cases, sign_cases = [], []
    for k, tau in enumerate(SWEEP_TAUS_PS):
        wide = [logic_level(v[f"wide_{k}{t}"], vdd) for t in "ab"]
        sign = [logic_level(v[f"sign_{k}{t}"], vdd) for t in "ab"]
        up_w = v[f"upf_{k}"] - v[f"upr_{k}"]
        dn_w = v[f"dnf_{k}"] - v[f"dnr_{k}"]
        b.note(f"sweep cycle {k}: tau {tau:+.0f} ps: up {up_w * 1e12:.1f} ps, dn {dn_w * 1e12:.1f} ps, "
               f"wide {wide}, sign {sign}, charge {v[f'q_{k}'] * 1e15:+.4f} fC")
        if k >= SWEEP_FIRST:
            wide_cases.append((wide_wanted(tau), wide))
            sign_cases.append((sign_wanted(tau), sign))
    if len(wide_cases) != 6:
        raise SimError("the sweep must judge six offsets")
    k = TRST_CYCLE
    widths = [pulse_width(v[f"{n}r_{k}"], v[f"{n}f_{k}"], 200e-12) for n in ("up", "dn")]
    return count_fails(wide_cases), count_fails(sign_cases), 1e12 * sum(widths) / 2


def lock_point(b, code, start_ps):
    """tau0 (ps) at an lt code by a secant search on the net charge of the last of TAU_CYCLES cycles."""
    count = [0]

    def charge(tau_ps):
        path, want, stop = tau_deck(b, code, tau_ps, count[0])
        count[0] += 1
        v, _, cpu = b.run(path, want=want, stop=stop)
        b.note(f"lt {code}: tau {tau_ps:+.3f} ps -> charge {v['q_net'] * 1e15:+.5f} fC ({cpu:.0f} s cpu)")
        return v["q_net"] * 1e15

    x, seen = secant(charge, start_ps - 4.0, start_ps + 4.0, SECANT_TOL_PS, SECANT_MAXIT)
    slope = (seen[-1][1] - seen[-2][1]) / (seen[-1][0] - seen[-2][0])
    b.note(f"lt {code}: tau0 = {x:+.3f} ps after {len(seen)} runs; slope {slope * 1e3:.2f} uA "
           f"(fC/ps x 1000)")
    if slope <= 0:
        raise SimError(f"lt {code}: the pump charge does not rise with fb's delay (slope {slope:.4g} fC/ps)")
    return x


def sign_zero(b):
    """The offset (ps) at which the sign flop's reading changes: a 1 ps grid, then 0.1 ps inside its step."""
    vdd = b.params["vdd"]
    grid = list(SIGN_COARSE_PS)
    for name in ("sign_coarse", "sign_fine"):
        path, want, stop = sign_deck(b, grid, name)
        v, _, _ = b.run(path, want=want, stop=stop)
        signs = [logic_level(v[f"sign_{k}"], vdd) for k in range(1, len(grid) + 1)]
        lo, hi = sign_edge(grid, signs)
        b.note(f"{name}: sign {signs} over {grid[0]:+.2f}..{grid[-1]:+.2f} ps: changes in {lo:+.2f}..{hi:+.2f} ps")
        grid = [lo + (hi - lo) * i / SIGN_FINE_STEPS for i in range(SIGN_FINE_STEPS + 1)]
    return 0.5 * (lo + hi)


def main():
    b = Bench("pfd")
    vdd = b.params["vdd"]
    b.note(f"corner {b.corner}: vdd {vdd} V")

    path, want, stop = sweep_deck(b)
    v, _, cpu = b.run(path, want=want, stop=stop)
    b.note(f"sweep: {cpu:.0f} s cpu")
    wide_fails, sign_fails, trst = sweep_figures(b, v)

    path, want, stop = wrong_deck(b)
    v, _, _ = b.run(path, want=want, stop=stop)
    for k in range(WRONG_CYCLES):
        b.note(f"wrong state: cycle {k}: charge {v[f'q_{k}'] * 1e15:+.4f} fC")
    if logic_level(v["up_set"], vdd) != 1:
        raise SimError("wrong-state case: refp alone did not set up")
    recovered = int(v[f"q_{WRONG_JUDGED}"] < 0)

    path, want, stop, width = pump_deck(b)
    v, _, _ = b.run(path, want=want, stop=stop)
    mism, icp = {}, None
    for vc in PUMP_VCP:
        tag = f"p{round(vc * 100):02d}"
        i_up = v[f"qu_{tag}"] / width
        i_dn = -v[f"qd_{tag}"] / width
        i_net = v[f"qb_{tag}"] / width
        mism[f"vcp {vc:.2f}"] = overlap_mismatch_pct(i_net, i_dn)
        b.note(f"pump at vcp {vc:.2f} V: up alone {i_up * 1e6:.3f} uA, dn alone {i_dn * 1e6:.3f} uA, both "
               f"{i_net * 1e6:+.4f} uA net: mismatch {mism[f'vcp {vc:.2f}']:+.3f} %")
        if abs(vc - 0.40) < 1e-9:
            icp = i_dn
    off = abs(v["i_off"])

    path, want, stop = filter_deck(b)
    v, _, _ = b.run(path, want=want, stop=stop)
    caps = {}
    for tag in ("n", "c"):
        caps[tag] = cap_by_charge(v[f"q_{tag}"], v[f"v1_{tag}"] - v[f"v0_{tag}"])
        b.note(f"filter cal={'high' if tag == 'c' else 'low'}: charge {v[f'q_{tag}'] * 1e15:.2f} fC, vctrl "
               f"{v[f'v0_{tag}']:.5f} -> {v[f'v1_{tag}']:.5f} V, C {caps[tag] * 1e12:.3f} pF")

    zero = sign_zero(b)
    tau16 = lock_point(b, LT_MID, 0.0)
    tau0 = lock_point(b, 0, tau16 - 1.5 * LT_MID)
    tau31 = lock_point(b, 31, tau16 + 1.5 * (31 - LT_MID))
    b.note(f"lock point: lt 0 {tau0:+.3f} ps, lt 16 {tau16:+.3f} ps, lt 31 {tau31:+.3f} ps")

    figure("wide_fails", wide_fails)
    figure("sign_fails", sign_fails)
    figure("trst_ps", trst)
    figure("wrong_state_recovered", recovered)
    figure("tau0_ps", tau16)
    lsb = (tau31 - tau0) / 31
    figure("lt_lsb_ps", lsb)
    figure("sign_zero_ps", zero)
    figure("lt_bracket_lsb", min(zero - tau0, tau31 - zero) / lsb)
    figure("icp_ua", icp * 1e6)
    key, val = measure.worst_abs(mism)
    b.note(f"cp_mismatch_pct: worst at {key}")
    figure("cp_mismatch_pct", val)
    figure("cp_off_na", off * 1e9)
    figure("lf_c_pf", caps["n"] * 1e12)
    figure("lf_c_cal_pf", caps["c"] * 1e12)


# ---------------------------------------------------------------- self-test

def selftest():
    """Known answers; garbled inputs must raise (measure's worst-case pickers: tests/test_measure.py)."""
    assert logic_level(0.69, 0.7) == 1 and logic_level(0.01, 0.7) == 0 and logic_level(0.35, 0.7) is None
    assert [wide_wanted(t) for t in (-140, -50, -20, 20, 50, 140, 0)] == [1, 1, 0, 0, 1, 1, None]
    assert [sign_wanted(t) for t in (-140, -20, 20, 140, 0)] == [1, 1, 0, 0, None]
    # one wrong reading, one reading between the rails, one unjudged case, two right ones
    assert count_fails([(1, [1, 0]), (0, [None, 0]), (None, [1, 1]), (0, [0, 0]), (1, [1, 1])]) == 2
    assert count_fails([(0, [0, 0]), (1, [1, 1])]) == 0
    assert abs(pulse_width(1e-9, 1.028e-9, 200e-12) - 28e-12) < 1e-18
    assert sign_edge([-2.0, -1.0, 0.0, 1.0], [1, 1, 0, 0]) == (-1.0, 0.0)
    assert sign_edge([-2.0, -1.0, 0.0, 1.0], [1, 1, 1, 0]) == (0.0, 1.0)
    # a line with its zero at 7.3 ps (slope 0.02 fC/ps) and a curved one: both found to 0.01 ps
    x, _ = secant(lambda t: 0.02 * (t - 7.3), -4.0, 4.0, 1e-4, 8)
    assert abs(x - 7.3) < 1e-6
    x, _ = secant(lambda t: 0.02 * (t + 3.0) + 0.001 * (t + 3.0) ** 2, -4.0, 4.0, 1e-4, 10)
    assert abs(x + 3.0) < 1e-3
    assert abs(overlap_mismatch_pct(2e-6, 20e-6) - 10.0) < 1e-9
    assert abs(overlap_mismatch_pct(-2e-6, 20e-6) + 10.0) < 1e-9     # the sign says which is larger
    assert abs(cap_by_charge(40e-15, 10e-3) - 4e-12) < 1e-24
    assert abs(cap_by_charge(-40e-15, -20e-3) - 2e-12) < 1e-24
    bad = [lambda: logic_level(float("nan"), 0.7), lambda: count_fails([(1, [])]),
           lambda: pulse_width(1e-9, 0.9e-9, 200e-12), lambda: pulse_width(0.0, 300e-12, 200e-12),
           lambda: secant(lambda t: 1.0, -1.0, 1.0, 1e-3, 5), lambda: secant(lambda t: t * t + 1, -1.0, 2.0, 1e-6, 6),
           lambda: secant(lambda t: float("nan"), 0.0, 1.0, 1e-3, 5), lambda: overlap_mismatch_pct(1e-6, -20e-6),
           lambda: cap_by_charge(40e-15, -10e-3), lambda: cap_by_charge(0.0, 1e-3),
           lambda: wide_wanted(None), lambda: sign_wanted("x"),
           lambda: sign_edge([0.0, 1.0, 2.0], [0, 0, 1]), lambda: sign_edge([0.0, 1.0, 2.0], [1, 0, 1]),
           lambda: sign_edge([0.0, 1.0, 2.0], [1, None, 0]), lambda: sign_edge([1.0, 0.0], [1, 0]),
           lambda: sign_edge([0.0, 1.0], [1, 1])]
    must_raise(bad)
    print("pfd selftest: pass")


if __name__ == "__main__":
    entry("pfd", main, selftest)
