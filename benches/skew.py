#!/usr/bin/env python3
"""skew: static error of the injected edge against the ring's natural edge, at trim codes 0, 16 and 31.

What e is. The loop lines fb up with refp at the detector. With injection, the ring's x1 falling edge is
made by refd instead of by x3. e(code) = (time of the injected x1 falling edge, caused by refd)
- (time the natural x1 falling edge would have if fb lined up with refp at the detector). e > 0: the
injected edge is late, the ring's period that ends on it is long. The architecture plan's "The loop"
gives e = trim(code) - trim(16) + residuals; refbuf carries replicas (trim at 16, pulse's rising path,
refd's loads, the window's x3 -> fb gate, lvl) so that the residuals are small and e(0) < 0 < e(31).

Construction, one pair of decks per vreg (0.30, 0.40, 0.50 V, the control window; vreg is a bench
source standing in for the regulator), all of them the project's blocks from spice/:
  ref (25 ps ramps, 200 ohm) -> refbuf -> refi -> trim(code) -> pulse -> refd -> ring (band 16)
                                refbuf -> refp -> pfd refp input
  ring x1 -> div (N = 10, clock) and win; x3 -> win; x2 -> outbuf into 20 fF
  win fb -> lvl -> pfd fb input; div divo -> lvl (to the logic)
In lock, injecting, the window's fb rises d_fb_inj after x3 rises (x3 rises while the ring waits for
refd), and the loop puts that fb edge on refp: x3 rises at t_refp - d_fb_inj. Left to itself the ring
would pull x1 down d_mux_nat after x3 rises, through the mux's x3 branch, as in a window with injection
off (the skip test's cycle). So the natural edge would fall at t_refp - d_fb_inj + d_mux_nat, and
    e(code) = t_inj - t_refp - (d_mux_nat - d_fb_inj).
1. Natural deck: injection off (inj_en = 0), ref held low. div arms a window every N ring cycles; in
   each window after the reset, d_mux_nat = t(x1 falls) - t(x3 rises), at vreg/2 (the same in every
   window: checked over two). Also gives the free-running period T_nat and when the first window after
   the reset opens.
2. Injected deck: inj_en = 1 from the reset's release (no window is open then: checked) and reference
   edges T_ref = N*T_nat + 1 ns apart, the first 0.4 ns after the first window after the reset opens (the
   two decks are the same circuit until then), so in every window the ring, held by the mux, waits for
   refd with x3 already high. Trim code per injection: 0, 16, 31, switched at the falling edge of ref
   between injections, as the logic does. For each injection: d_fb_inj = t(fb rises at the detector,
   vdd/2) - t(x3 rises) in that window; t_inj = x1 falls after refd rises; t_refp = refp rises at the
   detector. Checked for each injection: the window is open and x3 has been high >= 50 ps when refd
   rises.
The fb delay differs between windows with injection on and off (the select latch loads x3's inverter in
the window only with inj_en): both are logged.
Loads: every block drives the next real block; pfd's outputs (up, upb, dn, dnb to the pump; sign, wide
to the logic) carry 0.5 fF each, stated, in place of the pump's and the logic's inputs; the pump itself
is not in the deck (it does not load fb or refp).

By hand, `SKEW_BAND=B make skew CORNER=tt` runs the ring at band B (run folder build/run/skew-bB-tt/),
refd's bank (in the ring) and the replica's (in refbuf) switched by the same band: how e at a code moves
with the band the loop picks.

Figures (worst over vreg, each vreg's values in bench.log):
  e_ps_code0    e at code 0, the largest over vreg (nearest to zero from below is the worst)
  e_ps_code16   e at code 16, the largest magnitude, signed
  e_ps_code31   e at code 31, the smallest over vreg
  trim_lsb_ps   mean trim step (e(31) - e(0)) / 31, the largest over vreg
  bracket_lsb   min(-e(0), e(31)) / LSB with that vreg's LSB, the least over vreg; >= 5 means both ends
                of the trim reach at least 5 LSB past zero (negative: a side that never changes sign)
  pulse_width_ps  refd's width at vreg/2, the shortest over vreg and injections (>= 200 ps wanted)

`python3 benches/skew.py selftest` checks the measuring functions on signals with known answers.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spicerun import END_MARK, Bench, SimError, figure, entry, must_raise  # noqa: E402

VREGS = (0.30, 0.40, 0.50)
BAND = 16             # ring band (reset code); refd's and the replica's banks follow it, as x3's does;
                      # SKEW_BAND=B runs the ring at band B by hand
N_DIV = 10            # divide ratio: the shortest run
CODES = (0, 16, 31)   # trim code of each injection, one injection a window
T_RST = 1.0e-9        # div reset released and inj_en raised here (no window is open then: checked)
WAIT = 0.4e-9         # first reference edge after the first window opens
SLACK = 1.0e-9        # T_ref - N*T_nat: how long the ring waits for each later reference edge
MIN_X3_HIGH = 50e-12  # x3 must have been high this long when refd rises (a clean injection)
T_GUESS = 0.6e-9      # first guess of the ring period, for the natural deck's length
TSTEP = "0.5p"        # transient step and its ceiling
TMAX = "1p"
EDGE = 25e-12         # reference and logic ramps
RAMP = 50e-12         # supplies ramp up from zero (no operating point)
R_SRC = 200           # source impedance, ohm (bench, not scaled)


# ---------------------------------------------------------------- measuring functions (pure)

def crossings(t, v, level, rising):
    """Times at which v crosses level upwards (rising) or downwards, by linear interpolation."""
    t, v = measure.finite(t, "time"), measure.finite(v, "signal")
    if len(t) != len(v) or len(t) < 2:
        raise SimError("crossings: time and signal differ in length or are too short")
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            if t[k] <= t[k - 1]:
                raise SimError("crossings: time does not increase")
            out.append(t[k - 1] + (t[k] - t[k - 1]) * a / (a - b))
    return out


def first_after(times, t0, within, what):
    """The first time in times after t0, which must come within `within` of t0."""
    later = [u for u in measure.finite(times, what) if u > t0] if times else []
    if not later or later[0] - t0 > within:
        raise SimError(f"{what}: no edge within {within * 1e12:.0f} ps after {t0 * 1e9:.4f} ns")
    return later[0]


def last_before(times, t0, what):
    earlier = [u for u in measure.finite(times, what) if u < t0] if times else []
    if not earlier:
        raise SimError(f"{what}: no edge before {t0 * 1e9:.4f} ns")
    return earlier[-1]


def value_at(t, v, t0):
    """v at time t0, linearly interpolated."""
    t, v = measure.finite(t, "time"), measure.finite(v, "signal")
    if not t[0] <= t0 <= t[-1]:
        raise SimError(f"value_at: {t0:.4g} s is outside the record")
    for k in range(1, len(t)):
        if t[k] >= t0:
            return v[k - 1] + (v[k] - v[k - 1]) * (t0 - t[k - 1]) / (t[k] - t[k - 1])
    raise SimError("value_at: not found")


def natural_offsets(x3_rise, x1_fall, period):
    """For each x3 rising edge, the delay to the first x1 falling edge after it (within a period)."""
    return [first_after(x1_fall, t, period, "natural x1 fall") - t
            for t in measure.finite(x3_rise, "x3 edges")]


def skew_error(t_inj, t_refp, d_nat):
    """e = t_inj - (t_refp + d_nat): the injected edge minus where the natural edge would be, with
    d_nat = d_mux_nat - d_fb_inj the natural edge's time after refp when fb lines up with refp."""
    measure.finite([t_inj, t_refp, d_nat], "skew_error")
    return t_inj - (t_refp + d_nat)


def trim_lsb(e0, e31):
    """Mean step over the 31 steps of the trim."""
    measure.finite([e0, e31], "trim_lsb")
    lsb = (e31 - e0) / 31
    if lsb <= 0:
        raise SimError(f"trim_lsb: e(31) {e31 * 1e12:.2f} ps is not after e(0) {e0 * 1e12:.2f} ps")
    return lsb


def bracket_lsb(e0, e31, lsb):
    """How far both ends of the trim reach past zero, in LSB: min(-e(0), e(31)) / LSB."""
    measure.finite([e0, e31, lsb], "bracket_lsb")
    if lsb <= 0:
        raise SimError("bracket_lsb: the LSB is not positive")
    return min(-e0, e31) / lsb


def read_wrdata(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: {name: [values]}, names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"no data file {path}")
    lines = path.read_text(errors="replace").split("\n")
    names = [n.lower() for n in lines[0].split()] if lines else []
    if len(names) < 2 or names[0] != "time":
        raise SimError(f"{path}: no header line starting with time")
    cols = {n: [] for n in names}
    for k, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != len(names):
            raise SimError(f"{path}:{k}: {len(parts)} columns, not {len(names)}")
        try:
            for n, p in zip(names, parts):
                cols[n].append(float(p))
        except ValueError:
            raise SimError(f"{path}:{k}: not a number") from None
    if len(cols["time"]) < 100:
        raise SimError(f"{path}: only {len(cols['time'])} points")
    return {n.replace("v(", "").replace(")", ""): c for n, c in cols.items()}


# ---------------------------------------------------------------- decks

def _ps10(t):
    """A time rounded to 10 ps, so that the deck prints it back exactly."""
    return round(t / 10e-12) * 10e-12


def bits(value, width):
    if not 0 <= value < 2 ** width:
        raise SimError(f"code {value} does not fit {width} bits")
    return [(value >> k) & 1 for k in reversed(range(width))]


def level_source(name, node, level_v):
    """A static logic level through the source impedance."""
    return f"V{name} {node}_s 0 {level_v}\nR{name} {node}_s {node} {R_SRC}\n"


def pwl_source(name, node, points):
    """A PWL source through the source impedance; points [(t, v)] with the ramps already in."""
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"V{name} {node}_s 0 pwl({body})\nR{name} {node}_s {node} {R_SRC}\n"


def steps(initial, changes, high):
    """PWL points of a logic bit: initial level, then [(t, bit)] changes with EDGE ramps."""
    pts, cur = [(0.0, initial * high)], initial
    for t, bit in changes:
        if bit != cur:
            pts += [(t, cur * high), (t + EDGE, bit * high)]
            cur = bit
    return pts


def deck_body(vr, vdd, inj, ref_rises, t_ref, codes, stop, tmax=TMAX):
    """The common circuit; inj = 0/1; ref_rises: reference rising edges (empty: ref held low);
    codes: the trim code for each reference edge (switched at the falling edge before it); tmax: the
    largest time step (TMAX unless a caller sets another)."""
    lines = [f"* vreg {vr:.2f} V, band {BAND}, N = {N_DIV}, inj_en = {inj}",
             f"Vdd vdd 0 pwl(0 0 {RAMP:.3e} {vdd})", f"Vreg vreg 0 pwl(0 0 {RAMP:.3e} {vr})"]
    if ref_rises:
        pts = [(0.0, 0.0)]
        for t in ref_rises:
            pts += [(t, 0.0), (t + EDGE, vdd), (t + t_ref / 2, vdd), (t + t_ref / 2 + EDGE, 0.0)]
        lines.append(pwl_source("ref", "ref", pts).strip())
    else:
        lines.append(level_source("ref", "ref", 0).strip())
    # trim code per injection, switched at the falling edge of ref before it (as the logic does)
    for k, name in enumerate(("t4", "t3", "t2", "t1", "t0")):
        first = bits(codes[0], 5)[k]
        changes = [(ref_rises[j - 1] + t_ref / 2, bits(codes[j], 5)[k]) for j in range(1, len(codes))]
        lines.append(pwl_source(name, name, steps(first, changes, vdd)).strip())
    for k, name in enumerate(("bb4", "bb3", "bb2", "bb1", "bb0")):
        lines.append(level_source(name, name, bits(BAND, 5)[k] * vdd).strip())
    for k, name in enumerate(("n3", "n2", "n1", "n0")):
        lines.append(level_source(name, name, bits(N_DIV - 1, 4)[k] * vdd).strip())
    for k, name in enumerate(("lt4", "lt3", "lt2", "lt1", "lt0")):
        lines.append(level_source(name, name, bits(16, 5)[k] * vdd).strip())
    lines.append(pwl_source("inj", "inj_en", steps(0, [(T_RST, inj)], vdd)).strip())
    lines.append(pwl_source("rst", "rst", steps(1, [(T_RST, 0)], vdd)).strip())
    lines += [
        "Xrefbuf vdd vreg 0 ref refd refp refi refbuf",
        "Xpulse vdd vreg 0 refi refd pulse",
        "Xring vreg 0 refd seli bb4 bb3 bb2 bb1 bb0 x1 x2 x3 ring",
        "Xdiv vreg 0 x1 n3 n2 n1 n0 rst arm divo div",
        "Xwin vreg 0 arm x1 x3 inj_en win seli fbw win",
        "Xlvfb vdd vreg 0 fbw fbl lvl",
        "Xhofb vdd 0 fbl ref fbh hold",
        "Xtrim vdd 0 fbh fb t4 t3 t2 t1 t0 trim",
        "Xlvdv vdd vreg 0 divo divov lvl",
        "Xpfd vdd 0 refp fb lt4 lt3 lt2 lt1 lt0 up upb dn dnb sign wide pfd",
        "Xout vdd 0 x2 ckout outbuf",
        "Cck ckout 0 20f",
    ]
    lines += [f"C{n} {n} 0 0.5f" for n in ("up", "upb", "dn", "dnb", "sign", "wide", "divov")]
    # no operating point (a ring's is its metastable mid-rail point, where the latches around it do not
    # converge): the supplies ramp up from zero and the latches settle during the div reset
    lines.append(".ic v(x1)=0")
    lines += [".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TSTEP} {stop:.6e} 0 {tmax} uic",
              "wrdata edges.txt v(x1) v(x3) v(refd) v(win) v(fb) v(refp) v(ref)",
              END_MARK, ".endc"]
    return "\n".join(lines)


def natural(b, vr, vdd, guess=T_GUESS, tmax=TMAX):
    """Deck 1: injection off. Returns d_mux_nat, T_nat and when the first window after reset opens (s).

    The deck runs until two windows after the reset have closed; its length comes from a guess of the
    ring period (T_GUESS, which covers vreg 0.30 V, unless the caller gives one), lengthened (at most
    twice) when the ring turns out slower. tmax: the largest time step (deck_body)."""
    for t_guess in (guess, 1.6 * guess, 2.6 * guess):
        stop = _ps10(T_RST + (N_DIV + 2) * t_guess + 0.6e-9)
        path = b.deck(f"nat{round(vr * 1000)}", deck_body(vr, vdd, 0, [], 4e-9, (16,), stop, tmax),
                      f"skew: natural windows, vreg {vr:.2f} V")
        b.run(path, stop=stop)
        w = read_wrdata(path.parent / "edges.txt")
        t = w["time"]
        x1f = crossings(t, w["x1"], vr / 2, False)
        winr = [u for u in crossings(t, w["win"], vr / 2, True) if u > T_RST]
        fbr = [u for u in crossings(t, w["fb"], vdd / 2, True) if u > winr[0]] if winr else []
        if value_at(t, w["win"], T_RST) > vr / 2:
            raise SimError(f"natural deck at vreg {vr:.2f}: a window is open at the reset's release")
        if len(fbr) >= 2 and fbr[1] + 0.5e-9 < stop:
            break
        b.note(f"vreg {vr:.2f}: natural deck of {stop * 1e9:.2f} ns holds {len(fbr)} windows; longer")
    else:
        raise SimError(f"natural deck at vreg {vr:.2f}: fewer than two windows after reset")
    late = [u for u in x1f if u > T_RST]
    periods = [b2 - a for a, b2 in zip(late, late[1:])]
    t_nat = sorted(periods)[len(periods) // 2]
    x3r = crossings(t, w["x3"], vr / 2, True)
    x3_win = [last_before(x3r, u, "x3 rise before fb") for u in fbr]
    d_mux = natural_offsets(x3_win, x1f, t_nat)
    d_fb = [f - x for f, x in zip(fbr, x3_win)]
    spread = max(d_mux) - min(d_mux)
    b.note(f"vreg {vr:.2f}: natural: T_nat {t_nat * 1e12:.2f} ps, d_mux_nat per window "
           f"{', '.join(f'{o * 1e12:.2f}' for o in d_mux)} ps (spread {spread * 1e12:.3f} ps), fb delay "
           f"with injection off {', '.join(f'{o * 1e12:.2f}' for o in d_fb)} ps, "
           f"first window after reset opens at {winr[0] * 1e9:.4f} ns")
    if spread > 0.5e-12:
        raise SimError(f"natural deck at vreg {vr:.2f}: d_mux_nat differs by {spread * 1e12:.2f} ps between windows")
    return sum(d_mux) / len(d_mux), t_nat, winr[0]


def injected(b, vr, vdd, d_mux, t_nat, t_open, tmax=TMAX):
    """Deck 2: injection on, one reference edge a window. Returns {code: e}, [pulse widths] (s). tmax: the
    largest time step (deck_body)."""
    t_ref = _ps10(N_DIV * t_nat + SLACK)
    rises = [_ps10(t_open + WAIT) + k * t_ref for k in range(len(CODES))]
    stop = _ps10(rises[-1] + 0.8e-9)
    path = b.deck(f"inj{round(vr * 1000)}", deck_body(vr, vdd, 1, rises, t_ref, CODES, stop, tmax),
                  f"skew: injected windows, vreg {vr:.2f} V")
    b.run(path, stop=stop)
    w = read_wrdata(path.parent / "edges.txt")
    t = w["time"]
    x1f = crossings(t, w["x1"], vr / 2, False)
    x3r = crossings(t, w["x3"], vr / 2, True)
    rdr = crossings(t, w["refd"], vr / 2, True)
    rdf = crossings(t, w["refd"], vr / 2, False)
    rpr = crossings(t, w["refp"], vdd / 2, True)
    fbr = crossings(t, w["fb"], vdd / 2, True)
    e, widths = {}, []
    for k, (t0, code) in enumerate(zip(rises, CODES)):
        t_rd = first_after(rdr, t0, 1e-9, f"refd after reference edge {k}")
        t_inj = first_after(x1f, t_rd, 0.5e-9, f"injected x1 fall {k}")
        t_rp = first_after(rpr, t0, 1e-9, f"refp after reference edge {k}")
        t_x3 = last_before(x3r, t_rd, f"x3 rise before refd {k}")
        x3_high = t_rd - t_x3
        d_fb = first_after(fbr, t_x3, 0.5e-9, f"fb after x3 rise {k}") - t_x3
        err = skew_error(t_inj, t_rp, d_mux - d_fb)
        open_v = value_at(t, w["win"], t_rd)
        width = first_after(rdf, t_rd, 2e-9, f"refd fall {k}") - t_rd
        b.note(f"vreg {vr:.2f}: injection {k} code {code}: ref->refp {(t_rp - t0) * 1e12:.2f} ps, "
               f"ref->refd {(t_rd - t0) * 1e12:.2f} ps, refd->x1 {(t_inj - t_rd) * 1e12:.2f} ps, "
               f"x3 high for {x3_high * 1e12:.1f} ps, win {open_v:.3f} V, refd width {width * 1e12:.1f} ps, "
               f"fb delay {d_fb * 1e12:.2f} ps, e {err * 1e12:+.2f} ps")
        if x3_high < MIN_X3_HIGH or open_v < vr / 2:
            raise SimError(f"vreg {vr:.2f}, injection {k}: not a clean injection (x3 high "
                           f"{x3_high * 1e12:.1f} ps, window {open_v:.3f} V)")
        widths.append(width)
        e.setdefault(code, []).append(err)
    return {c: sum(v) / len(v) for c, v in e.items()}, widths


def ring_band(text):
    """The ring's band for a run: SKEW_BAND's text, or 16 when it is unset."""
    if text is None:
        return BAND
    try:
        band = int(text)
    except ValueError:
        raise SimError(f"SKEW_BAND={text!r} is not a band code") from None
    if not 0 <= band <= 31:
        raise SimError(f"SKEW_BAND={text!r}: band codes are 0-31")
    return band


def main():
    global BAND
    BAND = ring_band(os.environ.get("SKEW_BAND"))
    b = Bench("skew" if BAND == 16 else f"skew-b{BAND}")
    vdd = b.params["vdd"]
    b.note(f"corner {b.corner}: vdd {vdd} V, band {BAND}, N {N_DIV}")
    e0, e16, e31, lsb, br, pw = {}, {}, {}, {}, {}, {}
    for vr in VREGS:
        d_mux, t_nat, t_open = natural(b, vr, vdd)
        e, widths = injected(b, vr, vdd, d_mux, t_nat, t_open)
        key = f"vreg {vr:.2f}"
        e0[key], e16[key], e31[key] = e[0] * 1e12, e[16] * 1e12, e[31] * 1e12
        lsb[key] = trim_lsb(e[0], e[31]) * 1e12
        br[key] = bracket_lsb(e[0], e[31], lsb[key] * 1e-12)
        pw[key] = min(widths) * 1e12
        b.note(f"{key}: e(0) {e0[key]:+.2f} ps, e(16) {e16[key]:+.2f} ps, e(31) {e31[key]:+.2f} ps, "
               f"LSB {lsb[key]:.3f} ps, bracket {br[key]:.2f} LSB, refd width {pw[key]:.1f} ps")
    for name, (key, val) in (("e_ps_code0", measure.worst_max(e0)),
                             ("e_ps_code16", measure.worst_abs(e16)),
                             ("e_ps_code31", measure.worst_min(e31)),
                             ("trim_lsb_ps", measure.worst_max(lsb)),
                             ("bracket_lsb", measure.worst_min(br)),
                             ("pulse_width_ps", measure.worst_min(pw))):
        b.note(f"{name}: worst at {key}")
        figure(name, val)


# ---------------------------------------------------------------- self-test

def selftest():
    """Known answers; garbled inputs must raise (measure's worst-case pickers: tests/test_measure.py)."""
    t = [k * 1e-12 for k in range(101)]
    ramp = [0.01 * k for k in range(101)]                    # 0 -> 1 V over 100 ps
    assert abs(crossings(t, ramp, 0.25, True)[0] - 25e-12) < 1e-18
    assert crossings(t, ramp, 0.25, False) == []              # a rising ramp has no falling crossing
    down = ramp[::-1]
    assert abs(crossings(t, down, 0.25, False)[0] - 75e-12) < 1e-18
    assert abs(value_at(t, ramp, 40.5e-12) - 0.405) < 1e-12
    assert abs(first_after([1.0, 2.0, 3.0], 1.5, 1.0, "x") - 2.0) < 1e-15
    assert abs(last_before([1.0, 2.0, 3.0], 2.5, "x") - 2.0) < 1e-15
    assert natural_offsets([1.0e-9], [0.9e-9, 1.05e-9], 0.3e-9) == [1.05e-9 - 1.0e-9]
    # e: the injected edge 3 ps later than the natural one (refp at 100 ps, natural 20 ps after fb)
    assert abs(skew_error(123e-12, 100e-12, 20e-12) - 3e-12) < 1e-18
    assert abs(skew_error(117e-12, 100e-12, 20e-12) + 3e-12) < 1e-18
    assert abs(trim_lsb(-24e-12, 22.5e-12) - 1.5e-12) < 1e-18
    assert abs(bracket_lsb(-24e-12, 22.5e-12, 1.5e-12) - 15.0) < 1e-9
    assert abs(bracket_lsb(-6e-12, 40e-12, 1.5e-12) - 4.0) < 1e-9     # the near side decides
    assert abs(bracket_lsb(3e-12, 40e-12, 1.5e-12) + 2.0) < 1e-9      # never below zero: negative
    assert bits(16, 5) == [1, 0, 0, 0, 0] and bits(9, 4) == [1, 0, 0, 1]
    assert ring_band(None) == 16 and ring_band("4") == 4 and ring_band("31") == 31
    bad = [lambda: crossings([0.0, 1.0], [0.0], 0.5, True),
           lambda: crossings([1.0, 1.0], [0.0, 1.0], 0.5, True),
           lambda: first_after([1.0], 1.5, 1.0, "x"), lambda: first_after([3.0], 1.0, 1.0, "x"),
           lambda: last_before([3.0], 1.0, "x"), lambda: value_at(t, ramp, 2e-9),
           lambda: trim_lsb(5e-12, -5e-12), lambda: bracket_lsb(-1e-12, 1e-12, 0.0), lambda: bits(32, 5),
           lambda: read_wrdata("/nonexistent/edges.txt"), lambda: ring_band("32"), lambda: ring_band("-1"),
           lambda: ring_band("four")]
    must_raise(bad)
    print("skew selftest: pass")


if __name__ == "__main__":
    entry("skew", main, selftest)
