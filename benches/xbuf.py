#!/usr/bin/env python3
"""xbuf: the vreg-to-vdd level shifter (lvl) and the output buffer (outbuf), at one corner.

Source: a vreg-level clock (0 to vreg, 20 ps ramps, through 200 ohm) into a vreg inverter of two SLVT
fins a side (a stand-in for the vreg gate that drives fb or x2), then a 0 V ammeter into the block's
input. Conditions:
vreg 0.30/0.40/0.50 V, 2.5 and 4.0 GHz; lvl also at vreg +-10 mV and vdd +-10 mV (central differences).
Loads: lvl drives a vdd inverter of two LVT fins a side (a flip-flop clock input, its next stage);
outbuf drives 20 fF (the specification's output load). Decks: f2p5 and f4p0 (transients of 7
periods, edges measured in periods 3-6), static (operating points with the input held) and
mismatch (20 seeded lvl samples at each vreg).

Figures (worst over the conditions, picked by measure.worst_max and worst_abs, and worst_from below):
  lvl_delay_ps                 in at vreg/2 to out at vdd/2, the slower edge, worst case
  lvl_delay_dvreg_ps_per_10mv  d(delay)/d(vreg), per 10 mV, largest magnitude (signed) of both edges
  lvl_delay_dvdd_ps_per_10mv   d(delay)/d(vdd), per 10 mV, same picking
  lvl_cin_ff, outbuf_cin_ff    input capacitance by charge: (Q rising - Q falling) / (2 vreg), largest
  outbuf_power_uw              vdd supply power at 4 GHz into 20 fF, vreg 0.40 V
  out_duty_pct                 output duty at 4 GHz, the one farthest from 50 %
  lvl_static_na                vdd + vreg current of lvl with its input held (leakage), largest
  outbuf_static_ua             vdd current of outbuf with its input held at vreg (first-stage crowbar)
  lvl_delay_sigma_ps           sigma of the rising (timing) delay over 20 seeded samples with 15 mV of
                               delvtrand on every device, 4 GHz, largest over vreg (deck mismatch)

`python3 benches/xbuf.py selftest` checks the measuring functions on signals with known answers.
"""
import math
import random
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spicerun import END_MARK, ROOT, Bench, SimError, figure, entry, must_raise  # noqa: E402

VREGS = (0.30, 0.40, 0.50)
FREQS_GHZ = (2.5, 4.0)
STEP = 0.010          # supply step for the sensitivities, V (each side)
PERIODS = 7           # simulated periods; edges are measured in periods FIRST..PERIODS-1
FIRST = 3
POWER_VREG = 0.40
POWER_FREQ = 4.0
LOAD_F = 20e-15       # outbuf load
SIGMA_VT = 0.015      # threshold mismatch, V (the specification's 15 mV sigma)
SEEDS = 20            # mismatch samples (fixed seed)


# ---------------------------------------------------------------- measuring functions (pure)

def pair_delays(t_in, t_out, period, what="delay"):
    """Delays from each input crossing to the first output crossing after it, seconds.

    The output crossing must come before the next input crossing of the same kind (one period later),
    or the edges are not paired: that raises."""
    t_in = sorted(measure.finite(t_in, what + " input edges"))
    t_out = sorted(measure.finite(t_out, what + " output edges"))
    delays = []
    for t in t_in:
        later = [u for u in t_out if u > t]
        if not later or later[0] - t >= period:
            raise SimError(f"{what}: no output edge within a period of the input edge at {t:.4g} s")
        delays.append(later[0] - t)
    return delays


def duty_pct(rises, falls, period):
    """Mean high time over the period, percent: each rise paired with the first fall after it
    (a last rise with no fall after it in the record is left out)."""
    rises, falls = measure.finite(rises, "duty rises"), measure.finite(falls, "duty falls")
    highs = pair_delays([r for r in rises if r < max(falls)], falls, period, "duty")
    return 100.0 * (sum(highs) / len(highs)) / period


def per_10mv(low, high, step=STEP):
    """Central difference of a quantity measured at x - step and x + step, per 10 mV."""
    measure.finite([low, high], "sensitivity")
    return (high - low) / (2 * step) * 0.010


def worst_from(named, target):
    """(name, value) of the value farthest from target."""
    measure.finite(named.values(), "worst_from")
    key = max(named, key=lambda k: abs(named[k] - target))
    return key, named[key]


def sigma(values):
    """Sample standard deviation (needs two or more values)."""
    values = measure.finite(values, "sigma")
    if len(values) < 2:
        raise SimError("sigma: fewer than two samples")
    return statistics.stdev(values)


def cin_by_charge(q_rise, q_fall, swing):
    """Input capacitance from the charge into the input over a rising and a falling edge."""
    measure.finite([q_rise, q_fall, swing], "cin")
    if swing <= 0 or q_rise <= 0 or q_fall >= 0:
        raise SimError(f"cin: charge of the wrong sign (rise {q_rise:.3g} C, fall {q_fall:.3g} C)")
    return (q_rise - q_fall) / (2 * swing)


# ---------------------------------------------------------------- decks

def mv(v):
    return f"{round(v * 1000):d}"


def source(tag, vr, period, level=None):
    """The vreg-level clock (or a held level) through 200 ohm and a vreg inverter into in_TAG.

    The inverter has its own vreg source, so that Vreg_TAG carries the block's current alone."""
    if level is None:
        wave = f"pulse(0 {vr:.4f} 20p 20p 20p {period / 2 - 20e-12:.5g} {period:.5g})"
    else:
        wave = f"dc {level:.4f}"
    return (f"Vs_{tag} s_{tag} 0 {wave}\n"
            f"Rs_{tag} s_{tag} g_{tag} 200\n"
            f"Vrs_{tag} vrs_{tag} 0 {vr:.4f}\n"
            f"Nsp_{tag} d_{tag} g_{tag} vrs_{tag} vrs_{tag} pmos_slvt l=20n nfin=2\n"
            f"Nsn_{tag} d_{tag} g_{tag} 0 0 nmos_slvt l=20n nfin=2\n"
            f"Vm_{tag} d_{tag} in_{tag} 0\n")


def lvl_copy(tag, vr, vd, period, level=None):
    return (f"* lvl at vreg {vr:.3f} V, vdd {vd:.4f} V\n"
            f"Vdd_{tag} vdd_{tag} 0 {vd:.4f}\nVreg_{tag} vreg_{tag} 0 {vr:.4f}\n"
            + source(tag, vr, period, level) +
            f"X_{tag} vdd_{tag} vreg_{tag} 0 in_{tag} out_{tag} lvl\n"
            f"Nlp_{tag} ld_{tag} out_{tag} vdd_{tag} vdd_{tag} pmos_lvt l=20n nfin=2\n"
            f"Nln_{tag} ld_{tag} out_{tag} 0 0 nmos_lvt l=20n nfin=2\n")


def outbuf_copy(tag, vr, vd, period, level=None):
    return (f"* outbuf at vreg {vr:.3f} V, vdd {vd:.4f} V, 20 fF load\n"
            f"Vdd_{tag} vdd_{tag} 0 {vd:.4f}\nVreg_{tag} vreg_{tag} 0 {vr:.4f}\n"
            + source(tag, vr, period, level) +
            f"X_{tag} vdd_{tag} 0 in_{tag} out_{tag} outbuf\n"
            f"Cl_{tag} out_{tag} 0 {LOAD_F:.3g}\n")


def lvl_variants(vdd):
    """{tag: (vreg, vdd)}: each vreg nominal, and +-STEP on vreg and on vdd."""
    out = {}
    for vr in VREGS:
        base = f"l{mv(vr)}"
        out[base + "n"] = (vr, vdd)
        out[base + "rp"] = (vr + STEP, vdd)
        out[base + "rm"] = (vr - STEP, vdd)
        out[base + "dp"] = (vr, vdd + STEP)
        out[base + "dm"] = (vr, vdd - STEP)
    return out


def crossings(tag, node, level, period, kind):
    """meas lines for the crossings of NODE at LEVEL in periods FIRST..PERIODS-1, one per period."""
    lines, names = [], []
    for k in range(FIRST, PERIODS):
        name = f"t_{tag}_{node}_{kind[0]}{k}"
        lines.append(f"meas tran {name} when v({node}_{tag})={level:.5f} {kind}=1 td={k * period:.6g}")
        names.append(name)
    return lines, names


def charge_windows(period):
    """(rise window, fall window) of the input in period FIRST, seconds: each half a period wide and
    centred on the edge (the source's ramps centre at 30 ps and period/2 + 30 ps, the input is inverted)."""
    t0 = FIRST * period + 30e-12
    return ((t0 + 0.25 * period, t0 + 0.75 * period), (t0 + 0.75 * period, t0 + 1.25 * period))


def charge_meas(tag, period):
    (r0, r1), (f0, f1) = charge_windows(period)
    return [f"meas tran q_{tag}_r integ i(Vm_{tag}) from={r0:.6g} to={r1:.6g}",
            f"meas tran q_{tag}_f integ i(Vm_{tag}) from={f0:.6g} to={f1:.6g}"]


def check_windows(v, tag, period):
    """The charge windows must hold the input's rising and falling edge of period FIRST (+1)."""
    (r0, r1), (f0, f1) = charge_windows(period)
    t_r, t_f = v[f"t_{tag}_in_r{FIRST}"], v[f"t_{tag}_in_f{FIRST + 1}"]
    if not (r0 + 0.1 * period < t_r < r1 - 0.1 * period and f0 + 0.1 * period < t_f < f1 - 0.1 * period):
        raise SimError(f"{tag}: input edges at {t_r:.4g}/{t_f:.4g} s are not inside the charge windows")


def transient_deck(b, fghz):
    period = 1e-9 / fghz
    vdd = b.params["vdd"]
    body, meas, want = [], [], []
    lv = lvl_variants(vdd)
    for tag, (vr, vd) in lv.items():
        body.append(lvl_copy(tag, vr, vd, period))
        for node, level in (("in", vr / 2), ("out", vd / 2)):
            for kind in ("rise", "fall"):
                lines, names = crossings(tag, node, level, period, kind)
                meas += lines
                want += names
        if tag.endswith("n"):
            meas += charge_meas(tag, period)
            want += [f"q_{tag}_r", f"q_{tag}_f"]
    for vr in VREGS:
        tag = f"o{mv(vr)}"
        body.append(outbuf_copy(tag, vr, vdd, period))
        for node, level in (("in", vr / 2), ("out", vdd / 2)):
            for kind in ("rise", "fall"):
                lines, names = crossings(tag, node, level, period, kind)
                meas += lines
                want += names
        meas += charge_meas(tag, period)
        meas.append(f"meas tran i_{tag} avg i(Vdd_{tag}) from={FIRST * period:.6g} "
                    f"to={(PERIODS - 1) * period:.6g}")
        meas.append(f"meas tran tr_{tag} when v(out_{tag})={0.2 * vdd:.5f} rise=1 td={FIRST * period:.6g}")
        meas.append(f"meas tran tr8_{tag} when v(out_{tag})={0.8 * vdd:.5f} rise=1 td={FIRST * period:.6g}")
        meas.append(f"meas tran tf_{tag} when v(out_{tag})={0.8 * vdd:.5f} fall=1 td={FIRST * period:.6g}")
        meas.append(f"meas tran tf2_{tag} when v(out_{tag})={0.2 * vdd:.5f} fall=1 td={FIRST * period:.6g}")
        want += [f"q_{tag}_r", f"q_{tag}_f", f"i_{tag}", f"tr_{tag}", f"tr8_{tag}", f"tf_{tag}", f"tf2_{tag}"]
    stop = PERIODS * period
    prints = "\n".join(f"print {w}" for w in want)
    deck = ("\n".join(body) +
            f"\n.tran 0.1p {stop:.6g} 0 0.25p\n.control\nrun\n" + "\n".join(meas) + "\n" + prints +
            "\n" + END_MARK + "\n.endc\n")
    title = f"xbuf: lvl and outbuf at {fghz} GHz, vreg 0.30/0.40/0.50 V"
    return b.deck(f"f{str(fghz).replace('.', 'p')}", deck, title), want, stop, period


def static_deck(b):
    vdd = b.params["vdd"]
    body, lines, want = [], [], []
    for vr in (VREGS[0], VREGS[-1]):
        for held, level in (("lo", 0.0), ("hi", vr)):
            tag = f"sl{mv(vr)}{held}"
            # the source inverter inverts: its input is held at the opposite level
            body.append(lvl_copy(tag, vr, vdd, 1e-9, level=vr - level))
            lines.append(f"let i_{tag} = -i(Vdd_{tag}) - i(Vreg_{tag})")
            want.append(f"i_{tag}")
    for vr in VREGS:
        tag = f"so{mv(vr)}hi"
        body.append(outbuf_copy(tag, vr, vdd, 1e-9, level=0.0))
        lines.append(f"let i_{tag} = -i(Vdd_{tag})")
        want.append(f"i_{tag}")
    # noopiter: straight to gmin stepping; plain Newton from zero fails on this deck at ff (-40 C)
    deck = ("\n".join(body) + "\n.option noopiter\n.control\nop\n" + "\n".join(lines) + "\n"
            + "\n".join(f"print {w}" for w in want) + "\n.endc\n")
    return b.deck("static", deck, "xbuf: lvl and outbuf with the input held"), want


def mismatched_cells(text, name, seeds, seed=1):
    """Copies NAME_mcK of subcircuit NAME with a delvtrand drawn for each device (N...) line."""
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise SimError(f"no subcircuit {name}")
    rng = random.Random(seed)
    copies = []
    for k in range(seeds):
        lines = []
        for line in m[0].splitlines():
            if re.match(rf"\.subckt\s+{name}\b", line, re.I):
                line = re.sub(rf"(\.subckt\s+){name}\b", rf"\g<1>{name}_mc{k}", line, flags=re.I)
            elif line[:1] in "Nn":
                code = line.partition(";")[0]
                line = f"{code.rstrip()} delvtrand={rng.gauss(0.0, SIGMA_VT):.5f}"
            lines.append(line)
        copies.append("\n".join(lines))
    return "\n".join(copies) + "\n"


def mismatch_deck(b, fghz=4.0):
    period = 1e-9 / fghz
    vdd = b.params["vdd"]
    cells = mismatched_cells((ROOT / "spice" / "lvl.sp").read_text(), "lvl", SEEDS)
    body, meas, want = [cells], [], []
    for vr in VREGS:
        for k in range(SEEDS):
            tag = f"m{mv(vr)}s{k}"
            body.append(lvl_copy(tag, vr, vdd, period).replace(" lvl\n", f" lvl_mc{k}\n"))
            # the copy is a latch with no memory past one edge: the second rising edge (period 1) serves
            meas.append(f"meas tran d_{tag} trig v(in_{tag}) val={vr / 2:.5f} rise=1 td={period:.6g} "
                        f"targ v(out_{tag}) val={vdd / 2:.5f} rise=1 td={period:.6g}")
            want.append(f"d_{tag}")
    stop = 2 * period
    deck = ("\n".join(body) + f"\n.tran 0.1p {stop:.6g} 0 0.25p\n.control\nrun\n" + "\n".join(meas) + "\n"
            + "\n".join(f"print {w}" for w in want) + "\n" + END_MARK + "\n.endc\n")
    return b.deck("mismatch", deck, f"xbuf: lvl with 15 mV threshold mismatch, {SEEDS} seeds, {fghz} GHz"), \
        want, stop


# ---------------------------------------------------------------- figures

def edge_delays(v, tag, period):
    """{'rise': mean delay, 'fall': mean delay} of copy TAG, seconds."""
    out = {}
    for kind in ("r", "f"):
        t_in = [v[f"t_{tag}_in_{kind}{k}"] for k in range(FIRST, PERIODS)]
        t_out = [v[f"t_{tag}_out_{kind}{k}"] for k in range(FIRST, PERIODS)]
        d = pair_delays(t_in, t_out, period, f"{tag} {kind}")
        out["rise" if kind == "r" else "fall"] = sum(d) / len(d)
    return out


def main():
    b = Bench("xbuf")
    vdd = b.params["vdd"]
    b.note(f"corner {b.corner}: vdd {vdd} V")
    delay, dvreg, dvdd, cin_l, cin_o, duty = {}, {}, {}, {}, {}, {}
    power = None
    for fghz in FREQS_GHZ:
        path, want, stop, period = transient_deck(b, fghz)
        v, _, cpu = b.run(path, want=want, stop=stop)
        b.note(f"{path.name}: {cpu:.0f} s cpu")
        for vr in VREGS:
            base = f"l{mv(vr)}"
            d = {s: edge_delays(v, base + s, period) for s in ("n", "rp", "rm", "dp", "dm")}
            for edge in ("rise", "fall"):
                key = f"{fghz}GHz vreg {vr:.2f} {edge}"
                delay[key] = d["n"][edge] * 1e12
                dvreg[key] = per_10mv(d["rm"][edge], d["rp"][edge]) * 1e12
                dvdd[key] = per_10mv(d["dm"][edge], d["dp"][edge]) * 1e12
                b.note(f"lvl {key}: delay {delay[key]:.2f} ps, dvreg {dvreg[key]:+.3f} ps/10mV, "
                       f"dvdd {dvdd[key]:+.3f} ps/10mV")
            check_windows(v, base + "n", period)
            cin_l[f"{fghz}GHz vreg {vr:.2f}"] = cin_by_charge(v[f"q_{base}n_r"], v[f"q_{base}n_f"], vr) * 1e15
            tag = f"o{mv(vr)}"
            od = edge_delays(v, tag, period)
            check_windows(v, tag, period)
            cin_o[f"{fghz}GHz vreg {vr:.2f}"] = cin_by_charge(v[f"q_{tag}_r"], v[f"q_{tag}_f"], vr) * 1e15
            rises = [v[f"t_{tag}_out_r{k}"] for k in range(FIRST, PERIODS)]
            falls = [v[f"t_{tag}_out_f{k}"] for k in range(FIRST, PERIODS)]
            dut = duty_pct(rises, falls, period)
            p_uw = -v[f"i_{tag}"] * vdd * 1e6
            b.note(f"outbuf {fghz} GHz vreg {vr:.2f}: delay rise {od['rise'] * 1e12:.2f} ps fall "
                   f"{od['fall'] * 1e12:.2f} ps, 20-80 rise {(v[f'tr8_{tag}'] - v[f'tr_{tag}']) * 1e12:.2f} ps, "
                   f"80-20 fall {(v[f'tf2_{tag}'] - v[f'tf_{tag}']) * 1e12:.2f} ps, duty {dut:.2f} %, "
                   f"power {p_uw:.2f} uW, cin {cin_o[f'{fghz}GHz vreg {vr:.2f}']:.3f} fF")
            if fghz == POWER_FREQ:
                duty[f"vreg {vr:.2f}"] = dut
                if abs(vr - POWER_VREG) < 1e-9:
                    power = p_uw
    path, want = static_deck(b)
    v, _, _ = b.run(path, want=want)
    lvl_static = {w: v[w] * 1e9 for w in want if w.startswith("i_sl")}
    ob_static = {w: v[w] * 1e6 for w in want if w.startswith("i_so")}
    b.note(f"static lvl (nA): {lvl_static}; outbuf (uA): {ob_static}")

    path, want, stop = mismatch_deck(b)
    v, _, cpu = b.run(path, want=want, stop=stop)
    spread = {}
    for vr in VREGS:
        d = [v[f"d_m{mv(vr)}s{k}"] * 1e12 for k in range(SEEDS)]
        spread[f"vreg {vr:.2f}"] = sigma(d)
        b.note(f"lvl mismatch vreg {vr:.2f}: rise delay mean {sum(d) / len(d):.2f} ps, sigma "
               f"{spread[f'vreg {vr:.2f}']:.2f} ps, range {min(d):.2f}-{max(d):.2f} ps ({cpu:.0f} s cpu)")

    for name, (key, val) in (("lvl_delay_ps", measure.worst_max(delay)),
                             ("lvl_delay_sigma_ps", measure.worst_max(spread)),
                             ("lvl_delay_dvreg_ps_per_10mv", measure.worst_abs(dvreg)),
                             ("lvl_delay_dvdd_ps_per_10mv", measure.worst_abs(dvdd)),
                             ("lvl_cin_ff", measure.worst_max(cin_l)),
                             ("outbuf_cin_ff", measure.worst_max(cin_o)),
                             ("out_duty_pct", worst_from(duty, 50.0)),
                             ("lvl_static_na", measure.worst_max(lvl_static)),
                             ("outbuf_static_ua", measure.worst_max(ob_static))):
        b.note(f"{name}: worst at {key}")
        figure(name, val)
    if power is None:
        raise SimError("no outbuf power at 4 GHz, vreg 0.40 V")
    figure("outbuf_power_uw", power)


# ---------------------------------------------------------------- self-test

def selftest():
    """Known answers; worst_from in both orders; garbled inputs must raise (the shared worst-case pickers
    are tested in tests/test_measure.py)."""
    per = 250e-12
    t_in = [k * per + 10e-12 for k in range(4)]
    assert all(abs(d - 12e-12) < 1e-18 for d in pair_delays(t_in, [t + 12e-12 for t in t_in], per))
    # an output edge that belongs to the previous input edge is not taken
    assert abs(pair_delays([100e-12], [90e-12, 130e-12], per)[0] - 30e-12) < 1e-18
    assert abs(duty_pct([0.0, per], [0.3 * per, 1.3 * per], per) - 30.0) < 1e-9
    assert abs(duty_pct([0.0, per], [0.7 * per, 1.7 * per], per) - 70.0) < 1e-9
    assert abs(duty_pct([0.5 * per, 1.5 * per], [0.1 * per, 1.1 * per], per) - 60.0) < 1e-9
    assert abs(per_10mv(10e-12, 12e-12) - 1e-12) < 1e-18            # 2 ps over 20 mV: 1 ps per 10 mV
    assert abs(per_10mv(12e-12, 10e-12) + 1e-12) < 1e-18            # the sign follows the slope
    assert abs(sigma([1.0, 3.0]) - math.sqrt(2.0)) < 1e-12
    cells = mismatched_cells(".subckt lvl a b\nNm1 a b 0 0 nmos_slvt nfin=1 ; why\nCw a 0 1f\n.ends lvl\n", "lvl", 2)
    assert cells.count(".subckt lvl_mc") == 2 and cells.count("delvtrand=") == 2 and "Cw a 0 1f" in cells
    assert abs(cin_by_charge(0.4e-15 * 0.3, -0.4e-15 * 0.3, 0.3) - 0.4e-15) < 1e-24
    for pairs in ((("a", 47.0), ("b", 52.0)), (("b", 52.0), ("a", 47.0))):
        assert worst_from(dict(pairs), 50.0) == ("a", 47.0)
    bad = [lambda: worst_from({"a": None}, 50.0), lambda: pair_delays([], [1.0], per),
           lambda: pair_delays([0.0], [2 * per], per), lambda: per_10mv(float("inf"), 1.0),
           lambda: cin_by_charge(-1e-16, 1e-16, 0.3), lambda: duty_pct([0.0], [], per),
           lambda: sigma([1.0]), lambda: mismatched_cells(".subckt other a\n.ends\n", "lvl", 2)]
    must_raise(bad)
    print("xbuf selftest: pass")


if __name__ == "__main__":
    entry("xbuf", main, selftest)
