#!/usr/bin/env python3
"""Ring bench: tuning curves of the ring oscillator (spice/ring.sp with its three capbank banks).

What runs: the ring free-running (seli and refd held low through 200 ohm), vreg from a stiff source, the
band bits as static vdd-level levels through 200 ohm into the ring's vreg band buffers. Loads used in this
version: the real div (clock on x1; N = 16, n bits at vdd level, rst low), the real win (x1 and x3;
inj_en low) and the real outbuf (x2; on vdd, ckout into 20 fF), each ring with its own copies, the
vreg-domain ones on their own ammeter; their outputs carry the stated capacitors of LOAD_OUT. (LOADS
can set a tap back to the stated capacitor of STATED, for a block that is not there; a block that LOADS
calls real and the cells lack stops the bench.) The frequency comes from the times of x1's rising
crossings of vreg/2: SKIP cycles of start-up, then the mean period of COUNT cycles.

Runs (one ngspice thread each, at most three side by side), each a deck in its own folder:
  band_vVVV_bBB  band BB at vreg VVV/100 V (0.30, 0.40, 0.50): 96 decks of one ring
  vdd_bBB        band BB (0, 16, 31) at vreg 0.40 V, vdd - 10 mV and vdd + 10 mV (bits, n bits, outbuf)
  kv_m, kv_p     band 16 at vreg 0.39 and 0.41 V
  taps           the loads alone, their taps driven by ring-like edges at 0.40 V (input capacitance)
  bias           the bias block (spice/bias.sp) at DC, top low and top high, its current outputs into the
                 pump's and the regulator's diodes: vpre and vtop, the band search's presets at the corner
  preset_bBB     band BB (0, 1, 30, 31) at vreg = vpre; preset_top_b00: band 0 at vreg = vtop

Figures (name = number):
  fmin_ghz      lowest frequency reached: min over bands of f(0.30 V)
  fmax_ghz      highest frequency reached: max over bands of f(0.50 V)
  overlap_pct   least overlap of adjacent bands: min over k of (f_{k+1}(0.50) - f_k(0.30)) / f_k(0.30) * 100,
                band k+1 being the slower one
  fine_pct      least fine range: min over bands of (f(0.50) / f(0.30) - 1) * 100
  step_pct      largest band step at 0.40 V: max over k of |f_k(0.40) / f_{k+1}(0.40) - 1| * 100
  kv_ghz_per_v, dlnf_dv_per_v   band 16, central difference of f over vreg 0.39 and 0.41 V
  dfdvdd_pct_per_10mv  |f(vdd+10m) - f(vdd-10m)| / 2 / f(vdd) * 100, worst over bands 0, 16, 31
  ring_current_ua, ring_power_uw  the ring's own mean supply current (not its loads') at band 16,
                vreg 0.40 V, and the power vreg delivers with it (vreg x current)
  cin_x1_ff, cin_x2_ff, cin_x3_ff  the loads' input capacitance on each tap (charge of an edge / vreg)
  preset_vpre_v, preset_vtop_v  the bias block's presets at the corner (DC, top low and high)
  preset_fast_margin_pct  (f_0(vpre) / f_top - 1) * 100: band 0 at the preset against the top of the range
  preset_slow_margin_pct  (1 - f_31(vpre) / f_bottom) * 100: band 31 at the preset against the bottom
  preset_top_margin_pct   (f_0(vtop) / f_top - 1) * 100: band 0 recounted at the top of the window
  preset_spare_pct  the lesser preset margin (fast, slow) less step_pct: >= 0 where both margins are at
                least the largest band step
                f_top and f_bottom are the specification's range (the limits of fmax_ghz and fmin_ghz, read
                from signoff/mdll.limits.toml). The band search agrees with the ring when both preset
                margins are at least one band step (step_pct): band 0 then counts fast and band 31 slow
                at every N with a step to spare (design review L1). The end steps at vpre (f_0/f_1,
                f_30/f_31) go to bench.log.
Also writes tuning.csv (f per band per vreg) into the run folder. BENCH_WORKERS (default 3) sets how many
decks run side by side.
"""
import csv
import math
import os
import sys
import tomllib

import measure
from spicerun import END_MARK, LIMITS, Bench, SimError, figure, help_asked, run_smaller_steps

VREGS = (0.30, 0.40, 0.50)
BANDS = 32
SKIP = 1            # start-up cycles left out
COUNT = 3           # cycles averaged (edge times hold ~0.05 ps: 1e-4 of a frequency)
COUNT_AUX = 6       # cycles averaged for df/dvdd and Kv
DV_KV = 0.01        # half-interval of the Kv difference, V
DV_VDD = 0.010      # vdd step for df/dvdd, V
AUX_BANDS = (0, 16, 31)
R_SRC = 200         # ohm, source impedance of every static input
PRESET_BANDS = (0, 1, 30, 31)   # the band search's end codes and their neighbours, run at vreg = vpre
# the bias block's loads at DC, as the regulator bench loads it: the pump's diode on ibcp, the regulator's
# reference diode on ibldo
BIAS_LOADS = ("nmos_lvt l=40n nfin=2", "nmos_slvt l=80n nfin=8")
WORKERS = int(os.environ.get("BENCH_WORKERS", "3"))

# taps and their loads: "real" uses the block of the cells; "stated" the capacitor of STATED (farads)
LOADS = {"div": "real", "win": "real", "outbuf": "real"}
STATED = {"div": 2e-15, "win_x1": 0.5e-15, "win_x3": 0.5e-15, "outbuf": 1e-15}
# the real blocks' outputs: divo and fb go to level shifters, win to the logic, seli to the ring's seli
# (held low here, so win's seli drives the ring's seli input capacitance, 11 fF at 0.40 V, tt, measured
# as the charge of a seli edge), ckout into 20 fF
LOAD_OUT = {"divo": 1e-15, "win": 1e-15, "seli": 11e-15, "fb": 1e-15, "ckout": 20e-15}

# One ring a deck: in one deck the loads' fast edges of every ring set the time step of all of them
# (eight rings with their loads in one deck took four times the CPU of eight decks of one).
# A rough tuning model sets each deck's length and time step: f(band, vreg) ~ K[corner][vreg] F0[vreg] /
# (1 + A[vreg] band), fitted to this ring's runs (within 4 % over bands). A deck runs SKIP + COUNT + 1.5
# cycles at 0.90 of the model, with 50 points a cycle at 1.04 of it. A ring more than 10 % slower than
# the model fails its measure and the bench with it: refit the model then.
F0 = {0.30: 2.82e9, 0.39: 4.60e9, 0.40: 4.76e9, 0.41: 4.92e9, 0.50: 6.42e9}
A = {0.30: 0.036, 0.39: 0.041, 0.40: 0.041, 0.41: 0.041, 0.50: 0.045}
K = {"tt": {0.30: 1.0, 0.40: 1.0, 0.50: 1.0},
     "ss": {0.30: 0.97, 0.40: 0.88, 0.50: 0.86},
     "ff": {0.30: 1.03, 0.40: 1.13, 0.50: 1.14}}
SLOW, FAST = 0.90, 1.04


def model_f(corner, band, vreg):
    """The rough model; between the table's vregs F0 is interpolated in ln and A linearly."""
    k = K.get(corner, {}).get(round(vreg, 1), 0.8)
    points = sorted(F0)
    if vreg in F0:
        f0, a = F0[vreg], A[vreg]
    elif points[0] < vreg < points[-1]:
        hi = next(v for v in points if v > vreg)
        lo = points[points.index(hi) - 1]
        x = (vreg - lo) / (hi - lo)
        f0 = math.exp(math.log(F0[lo]) * (1 - x) + math.log(F0[hi]) * x)
        a = A[lo] * (1 - x) + A[hi] * x
    else:
        raise ValueError(f"vreg {vreg} V is outside the tuning model's {points[0]}-{points[-1]} V")
    return k * f0 / (1 + a * band)


# ---- worst-case pickers: small pure functions (tests feed them known values) ----

def _checked(values, n=None):
    """A list of finite positive numbers (n of them if n is given); anything else raises ValueError."""
    if values is None:
        raise ValueError("no values")
    out = list(values)
    if n is not None and len(out) != n:
        raise ValueError(f"{len(out)} values, {n} expected")
    if not out:
        raise ValueError("no values")
    for v in out:
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v) or v <= 0:
            raise ValueError(f"not a frequency: {v!r}")
    return out


def lowest(freqs):
    """Lowest frequency over bands."""
    return min(_checked(freqs))


def highest(freqs):
    """Highest frequency over bands."""
    return max(_checked(freqs))


def least_overlap_pct(f_low_end, f_high_end):
    """Least overlap of adjacent bands, %: min over k of (f_{k+1}(high end) - f_k(low end)) / f_k(low end).

    f_low_end[k], f_high_end[k]: band k's frequency at the window's low and high end; band k+1 is the
    slower neighbour of band k."""
    lo = _checked(f_low_end)
    hi = _checked(f_high_end, len(lo))
    if len(lo) < 2:
        raise ValueError("overlap needs two bands")
    return min((hi[k + 1] - lo[k]) / lo[k] * 100 for k in range(len(lo) - 1))


def least_fine_pct(f_low_end, f_high_end):
    """Least fine range over bands, %: min over bands of f(high end) / f(low end) - 1."""
    lo = _checked(f_low_end)
    hi = _checked(f_high_end, len(lo))
    return min((h / l - 1) * 100 for l, h in zip(lo, hi))


def largest_step_pct(f_mid):
    """Largest step between adjacent bands, %: max over k of |f_k / f_{k+1} - 1|."""
    f = _checked(f_mid)
    if len(f) < 2:
        raise ValueError("a step needs two bands")
    return max(abs(f[k] / f[k + 1] - 1) * 100 for k in range(len(f) - 1))


def preset_margins_pct(f_fast_end, f_slow_end, f_top, f_bottom):
    """(fast, slow) margins of the preset, %: band 0's frequency at the preset above the top of the range,
    (f_fast_end / f_top - 1) * 100, and band 31's below its bottom, (1 - f_slow_end / f_bottom) * 100.
    Negative where the end band misses. Band 0 must be the faster band and f_top above f_bottom."""
    f_fast_end, f_slow_end, f_top, f_bottom = _checked([f_fast_end, f_slow_end, f_top, f_bottom])
    if f_slow_end >= f_fast_end:
        raise ValueError(f"band 31 ({f_slow_end:.4g} Hz) is not slower than band 0 ({f_fast_end:.4g} Hz)")
    if f_bottom >= f_top:
        raise ValueError(f"the range's bottom {f_bottom:.4g} Hz is not below its top {f_top:.4g} Hz")
    return (f_fast_end / f_top - 1) * 100, (1 - f_slow_end / f_bottom) * 100


def preset_spare_pct(fast_pct, slow_pct, step):
    """The lesser of the two preset margins less the largest band step, % (negative: a margin short of a
    step). Every argument must be a finite number; the step must be positive."""
    for v in (fast_pct, slow_pct, step):
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise ValueError(f"not a percentage: {v!r}")
    if step <= 0:
        raise ValueError(f"a band step of {step} %")
    return min(fast_pct, slow_pct) - step


def range_ends(limits_text):
    """(f_bottom, f_top) in Hz from the limits file's text: the max of ring.fmin_ghz and the min of
    ring.fmax_ghz. A missing or doubled row raises ValueError."""
    specs = tomllib.loads(limits_text).get("spec", [])
    ends = []
    for name, bound in (("ring.fmin_ghz", "max"), ("ring.fmax_ghz", "min")):
        rows = [s for s in specs if s.get("figure") == name and bound in s]
        if len(rows) != 1:
            raise ValueError(f"{len(rows)} rows give {name} a {bound} in the limits, one expected")
        ends.append(float(rows[0][bound]) * 1e9)
    return tuple(_checked(ends))


def frequency(t_first, t_last, cycles):
    """Mean frequency from the times of two rising crossings `cycles` periods apart."""
    if cycles <= 0 or not (math.isfinite(t_first) and math.isfinite(t_last)) or t_last <= t_first:
        raise ValueError(f"edge times {t_first}, {t_last} give no frequency")
    return cycles / (t_last - t_first)


# ---- deck text ----

def _bits(band):
    return [(band >> k) & 1 for k in (4, 3, 2, 1, 0)]


def load_lines(tag, vl, vdd, hi="nhi"):
    """The three taps' loads of ring `tag` (nodes x1_tag ...), the vreg-domain ones fed from node vl,
    outbuf from node vdd; div's n bits (N = 16) at the vdd-level node hi."""
    x1, x2, x3 = f"x1_{tag}", f"x2_{tag}", f"x3_{tag}"
    out = []
    if LOADS["div"] == "real":
        out += [f"Xdiv_{tag} {vl} 0 {x1} {hi} {hi} {hi} {hi} nlo arm_{tag} divo_{tag} div",
                f"Cdivo_{tag} divo_{tag} 0 {LOAD_OUT['divo']}"]
    else:
        out.append(f"Cdiv_{tag} {x1} 0 {STATED['div']}")
    if LOADS["win"] == "real":
        arm = f"arm_{tag}" if LOADS["div"] == "real" else "nlo"
        out += [f"Xwin_{tag} {vl} 0 {arm} {x1} {x3} nlo win_{tag} ws_{tag} fb_{tag} win",
                f"Cwin_{tag} win_{tag} 0 {LOAD_OUT['win']}", f"Cws_{tag} ws_{tag} 0 {LOAD_OUT['seli']}",
                f"Cfb_{tag} fb_{tag} 0 {LOAD_OUT['fb']}"]
    else:
        out += [f"Cwin1_{tag} {x1} 0 {STATED['win_x1']}", f"Cwin3_{tag} {x3} 0 {STATED['win_x3']}"]
    if LOADS["outbuf"] == "real":
        out += [f"Xob_{tag} {vdd} 0 {x2} ck_{tag} outbuf", f"Cck_{tag} ck_{tag} 0 {LOAD_OUT['ckout']}"]
    else:
        out.append(f"Cob_{tag} {x2} 0 {STATED['outbuf']}")
    return out


def ring_lines(tag, vreg_node, band, hi_node, vdd_node):
    """One ring with its loads: own ammeters for the ring's and the loads' vreg supply, band bits at the
    level of hi_node (0 for a low bit) through R_SRC, refd and seli low through R_SRC."""
    out = [f"* ring {tag}: band {band}",
           f"Vam_{tag} {vreg_node} vr_{tag} 0",
           f"Vaml_{tag} {vreg_node} vl_{tag} 0"]
    for k, bit in zip((4, 3, 2, 1, 0), _bits(band)):
        out.append(f"Rbb{k}_{tag} bb{k}_{tag} {hi_node if bit else 0} {R_SRC}")
    out += [f"Rrefd_{tag} rf_{tag} 0 {R_SRC}", f"Rseli_{tag} sl_{tag} 0 {R_SRC}",
            f"X{tag} vr_{tag} 0 rf_{tag} sl_{tag} bb4_{tag} bb3_{tag} bb2_{tag} bb1_{tag} bb0_{tag} "
            f"x1_{tag} x2_{tag} x3_{tag} ring"]
    out += load_lines(tag, f"vl_{tag}", vdd_node, hi_node)
    return out


def tran_control(tags, vreg_of, tstop, tmax, extra="", count=COUNT):
    """.tran with the crossing measures of every ring, started at once from a state that is no point of the
    ring's cycle (x1 low, x2 high, x3 low)."""
    ics = " ".join(f"v(x1_{t})=0 v(x2_{t})={vreg_of[t]} v(x3_{t})=0" for t in tags)
    meas = []
    for t in tags:
        half = vreg_of[t] / 2
        meas += [f"meas tran ta_{t} when v(x1_{t})={half} rise={SKIP + 1}",
                 f"meas tran tb_{t} when v(x1_{t})={half} rise={SKIP + 1 + count}"]
    # uic: start from these node voltages (all others at 0) without an operating point, which took up to
    # three quarters of a deck's CPU with the loads; the first period is already within 0.02 % of the rest
    return (f".ic {ics}\n.options method=trap\n.tran {tmax} {tstop} uic\n.control\nrun\n"
            + "\n".join(meas) + "\n" + extra + END_MARK + "\n.endc\n")


def sources(vdd):
    return [f"Vhi nhi 0 {vdd}", "Vlo nlo 0 0"]


def deck_times(corner, bands, vregs, count):
    """(tstop, tmax) of a deck holding these bands at these vregs."""
    slow = min(model_f(corner, band, v) for band in bands for v in vregs) * SLOW
    fast = max(model_f(corner, band, v) for band in bands for v in vregs) * FAST
    return float(f"{(SKIP + count + 1.5) / slow:.4g}"), float(f"{1 / fast / 50:.3g}")


def band_deck(b, vreg, band, name=None):
    """Band `band` at `vreg` (deck band_vVVV_bBB unless `name` is given)."""
    tag = f"b{band}"
    lines = sources(b.params["vdd"]) + [f"Vdd vdd 0 {b.params['vdd']}", f"Vreg vreg 0 {vreg:.6g}"]
    lines += ring_lines(tag, "vreg", band, "nhi", "vdd")
    tstop, tmax = deck_times(b.corner, [band], [vreg], COUNT)
    power = band == 16 and vreg == 0.40
    extra = (f"meas tran iavg avg i(vam_{tag}) from=$&ta_{tag} to=$&tb_{tag}\n"
             'echo "iring = $&iavg"\n') if power else ""
    body = "\n".join(lines) + "\n" + tran_control([tag], {tag: vreg}, tstop, tmax, extra)
    name = name or f"band_v{round(vreg * 100):03d}_b{band:02d}"
    want = [f"ta_{tag}", f"tb_{tag}"] + (["iring"] if power else [])
    return b.deck(name, body, f"ring tuning, vreg {vreg} V, band {band}"), want, tstop


def vdd_deck(b, band):
    """df/dvdd in one band at vreg 0.40 V: two rings, vdd - DV_VDD and vdd + DV_VDD on the band bits, div's
    n bits and outbuf, in one deck so that both see the same time steps."""
    vdd = b.params["vdd"]
    lines = ["Vlo nlo 0 0", "Vreg vreg 0 0.40"]
    tags = []
    for side, dv in (("m", -DV_VDD), ("p", DV_VDD)):
        tags.append(f"d{side}{band}")
        lines.append(f"Vdd{side} vdd{side} 0 {vdd + dv:.4f}")
        lines += ring_lines(tags[-1], "vreg", band, f"vdd{side}", f"vdd{side}")
    tstop, tmax = deck_times(b.corner, [band], [0.40], COUNT_AUX)
    body = "\n".join(lines) + "\n" + tran_control(tags, {t: 0.40 for t in tags}, tstop, tmax, count=COUNT_AUX)
    want = [f"ta_{t}" for t in tags] + [f"tb_{t}" for t in tags]
    return b.deck(f"vdd_b{band:02d}", body, f"ring df/dvdd at fixed vreg, band {band}"), want, tstop, tags


def kv_deck(b, side):
    """Kv: band 16 at vreg 0.40 - DV_KV (side m) or 0.40 + DV_KV (side p)."""
    vdd = b.params["vdd"]
    tag, vreg = f"k{side}", round(0.40 + (DV_KV if side == "p" else -DV_KV), 3)
    lines = sources(vdd) + [f"Vdd vdd 0 {vdd}", f"Vreg vreg 0 {vreg}"]
    lines += ring_lines(tag, "vreg", 16, "nhi", "vdd")
    tstop, tmax = deck_times(b.corner, [16], [vreg], COUNT_AUX)
    body = "\n".join(lines) + "\n" + tran_control([tag], {tag: vreg}, tstop, tmax, count=COUNT_AUX)
    path = b.deck(f"kv_{side}", body, f"ring Kv, band 16 at vreg {vreg} V")
    return path, [f"ta_{tag}", f"tb_{tag}"], tstop, [tag]


def taps_deck(b):
    """The loads alone, their taps driven by ideal sources with ring-like edges (3 GHz, 0.40 V, 20 ps
    edges, x2 = !x1 and x3 = x1 a sixth and a third of a period late). The charge each source gives
    on its rising edges, over vreg, is that tap's input capacitance."""
    v, period, edge = 0.40, 1 / 3e9, 20e-12
    sixth = period / 6
    lines = sources(b.params["vdd"]) + [f"Vdd vdd 0 {b.params['vdd']}", f"Vl vl_t 0 {v}"]
    lines += [f"Vx1 x1_t 0 pulse(0 {v} 0 {edge} {edge} {period / 2 - edge:.4g} {period:.4g})",
              f"Vx2 x2_t 0 pulse({v} 0 {sixth:.4g} {edge} {edge} {period / 2 - edge:.4g} {period:.4g})",
              f"Vx3 x3_t 0 pulse(0 {v} {2 * sixth:.4g} {edge} {edge} {period / 2 - edge:.4g} {period:.4g})"]
    lines += load_lines("t", "vl_t", "vdd")
    cycles, first = 4, 4
    meas = []
    for n, (src, delay, rising_level) in enumerate((("vx1", 0, 0), ("vx2", sixth, 1), ("vx3", 2 * sixth, 0))):
        # rising edge of the tap: x1, x3 rise at the period's start (+delay); x2 rises half a period later
        start = first * period + delay + (period / 2 if rising_level else 0)
        parts = []
        for c in range(cycles):
            t0 = start + c * period
            meas.append(f"meas tran q{n}_{c} integ i({src}) from={t0:.5g} to={t0 + period / 2:.5g}")
            parts.append(f"q{n}_{c}")
        meas.append(f"let cin_{n} = -({' + '.join(parts)}) / {cycles} / {v}")
        meas.append(f'echo "cin_{n} = $&cin_{n}"')
    tstop = float(f"{(first + cycles + 1) * period:.4g}")
    body = "\n".join(lines) + f"\n.options method=trap\n.tran 2p {tstop} uic\n.control\nrun\n" + \
        "\n".join(meas) + "\n" + END_MARK + "\n.endc\n"
    return b.deck("taps", body, "input capacitance of the ring's loads"), ["cin_0", "cin_1", "cin_2"], tstop


def bias_deck(b):
    """The bias block at DC, top low (vpre) and top high (vtop), each copy with its current outputs into
    the pump's and the regulator's diodes."""
    lines = [f"Vdd vdd 0 {b.params['vdd']}"]
    for tag, top in (("p", "0"), ("t", "vdd")):
        lines += [f"Xbias_{tag} vdd 0 {top} 0 cp_{tag} ib_{tag} vp_{tag} bias",
                  f"Ncp_{tag} cp_{tag} cp_{tag} 0 0 {BIAS_LOADS[0]}",
                  f"Nld_{tag} ib_{tag} ib_{tag} 0 0 {BIAS_LOADS[1]}"]
    body = "\n".join(lines) + ("\n.control\nop\nlet vpre = v(vp_p)\nlet vtop = v(vp_t)\n"
                              'echo "vpre = $&vpre"\necho "vtop = $&vtop"\n.endc\n')
    return b.deck("bias", body, "bias block at DC: the presets vpre and vtop"), ["vpre", "vtop"]


# ---- the bench ----

class RingBench(Bench):
    """Bench whose run() gives a deck one second try when its transient stopped on 'Timestep too small'
    (met at ff, inside div, in 3 of 102 decks; any other time step passed): the .tran line's largest
    step is cut to 0.7x and the deck, so rewritten, runs again. Every retry goes to bench.log."""

    def run(self, path, want=(), stop=None):
        return run_smaller_steps(super(), path, want, stop, tries=2)


def edge_freq(values, tag, count=COUNT):
    return frequency(values[f"ta_{tag}"], values[f"tb_{tag}"], count)


def check_blocks(b):
    """Every block that LOADS names as real must be defined in the cells the decks include."""
    text = b.cells.read_text(errors="replace")
    for line in text.splitlines():
        if line.strip().lower().startswith(".include"):
            path = line.split(None, 1)[1].strip().strip('"')
            try:
                text += "\n" + open(path, errors="replace").read()
            except OSError:
                pass
    defined = {ln.split()[1].lower() for ln in text.splitlines() if ln.strip().lower().startswith(".subckt")}
    for need in ["ring", "capbank", "bias"] + [k for k, v in LOADS.items() if v == "real"]:
        if need not in defined:
            raise SimError(f"the cells define no subcircuit {need} (LOADS says real)")


def main():
    b = RingBench("ring")
    check_blocks(b)
    f_bottom, f_top = range_ends(LIMITS.read_text())
    b.note(f"corner {b.corner}: loads " + ", ".join(f"{k}={v}" for k, v in LOADS.items()))
    path, want = bias_deck(b)
    presets, _, cpu_bias = b.run(path, want)
    vpre, vtop = presets["vpre"], presets["vtop"]
    b.note(f"bias at DC: vpre {vpre:.4f} V, vtop {vtop:.4f} V")
    jobs, meta = [], []
    for vreg in VREGS:
        for band in range(BANDS):
            path, want, tstop = band_deck(b, vreg, band)
            jobs.append((path, want, tstop))
            meta.append(("band", vreg, [band]))
    aux_decks = [vdd_deck(b, band) for band in AUX_BANDS] + [kv_deck(b, side) for side in "mp"]
    for path, want, tstop, tags in aux_decks:
        jobs.append((path, want, tstop))
        meta.append(("aux", None, tags))
    path, want, tstop = taps_deck(b)
    jobs.append((path, want, tstop))
    meta.append(("taps", None, []))
    for band in PRESET_BANDS:
        path, want, tstop = band_deck(b, vpre, band, name=f"preset_b{band:02d}")
        jobs.append((path, want, tstop))
        meta.append(("preset", vpre, [band]))
    path, want, tstop = band_deck(b, vtop, 0, name="preset_top_b00")
    jobs.append((path, want, tstop))
    meta.append(("top", vtop, [0]))
    # the longest decks first, so that the workers finish together
    order = sorted(range(len(jobs)), key=lambda i: -jobs[i][2] * max(1, len(meta[i][2])))
    done = b.run_many([jobs[i] for i in order], workers=WORKERS)
    results = [None] * len(jobs)
    for i, result in zip(order, done):
        results[i] = result
    b.note("cpu total %.1f s" % (cpu_bias + sum(r[2] for r in results)))

    f = {v: [None] * BANDS for v in VREGS}
    aux, taps, iring, at_pre, at_top = {}, None, None, {}, None
    for (kind, vreg, tags), (values, _, _) in zip(meta, results):
        if kind == "preset":
            at_pre[tags[0]] = edge_freq(values, f"b{tags[0]}")
        elif kind == "top":
            at_top = edge_freq(values, "b0")
        elif kind == "band":
            for band in tags:
                f[vreg][band] = edge_freq(values, f"b{band}")
            if vreg == 0.40 and "iring" in values:
                iring = values["iring"]
        elif kind == "aux":
            aux.update({t: edge_freq(values, t, COUNT_AUX) for t in tags})
        else:
            taps = values
    if iring is None or taps is None or at_top is None or sorted(at_pre) != sorted(PRESET_BANDS):
        raise SimError("no ring current, tap capacitance or preset frequency was measured")

    with open(b.folder / "tuning.csv", "w", newline="") as stream:
        w = csv.writer(stream)
        w.writerow(["band"] + [f"f_ghz_vreg_{v:.2f}" for v in VREGS])
        for band in range(BANDS):
            w.writerow([band] + [f"{f[v][band] / 1e9:.5f}" for v in VREGS])
    b.note("tuning curves in " + str(b.folder / "tuning.csv"))
    for v in VREGS:
        for k in range(BANDS - 1):
            if f[v][k + 1] >= f[v][k]:
                b.note(f"band {k + 1} is not slower than band {k} at vreg {v} V")

    dvdd = {}
    for band in AUX_BANDS:
        fm, fp = aux[f"dm{band}"], aux[f"dp{band}"]
        dvdd[band] = (fp - fm) / 2 / ((fp + fm) / 2) * 100 * (0.010 / DV_VDD)
        b.note(f"band {band}: f(vdd-10m) {fm / 1e9:.7f} GHz, f(vdd+10m) {fp / 1e9:.7f} GHz")
    fkm, fkp = aux["km"], aux["kp"]

    figure("fmin_ghz", lowest(f[0.30]) / 1e9)
    figure("fmax_ghz", highest(f[0.50]) / 1e9)
    figure("overlap_pct", least_overlap_pct(f[0.30], f[0.50]))
    figure("fine_pct", least_fine_pct(f[0.30], f[0.50]))
    step = largest_step_pct(f[0.40])
    figure("step_pct", step)
    figure("kv_ghz_per_v", (fkp - fkm) / (2 * DV_KV) / 1e9)
    figure("dlnf_dv_per_v", math.log(fkp / fkm) / (2 * DV_KV))
    band, dfdvdd = measure.worst_abs(dvdd)
    b.note(f"dfdvdd_pct_per_10mv: worst at band {band}")
    figure("dfdvdd_pct_per_10mv", abs(dfdvdd))
    figure("ring_current_ua", iring * 1e6)
    figure("ring_power_uw", iring * 0.40 * 1e6)
    for n in range(3):
        figure(f"cin_x{n + 1}_ff", taps[f"cin_{n}"] * 1e15)
    fast, slow = preset_margins_pct(at_pre[0], at_pre[31], f_top, f_bottom)
    top, _ = preset_margins_pct(at_top, at_pre[31], f_top, f_bottom)
    b.note(f"at vpre {vpre:.4f} V: " + ", ".join(f"band {k} {at_pre[k] / 1e9:.5f} GHz" for k in PRESET_BANDS)
           + f"; end steps {(at_pre[0] / at_pre[1] - 1) * 100:.2f} % (0/1), "
           f"{(at_pre[30] / at_pre[31] - 1) * 100:.2f} % (30/31); at vtop {vtop:.4f} V band 0 "
           f"{at_top / 1e9:.5f} GHz; range {f_bottom / 1e9:g}-{f_top / 1e9:g} GHz")
    figure("preset_vpre_v", vpre)
    figure("preset_vtop_v", vtop)
    figure("preset_fast_margin_pct", fast)
    figure("preset_slow_margin_pct", slow)
    figure("preset_top_margin_pct", top)
    figure("preset_spare_pct", preset_spare_pct(fast, slow, step))


if __name__ == "__main__":
    help_asked(__doc__)
    try:
        main()
    except (SimError, ValueError, KeyError) as err:
        print(f"ring bench failed: {err}", file=sys.stderr)
        sys.exit(1)
