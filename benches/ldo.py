"""Regulator bench: spice/ldo.sp fed by spice/bias.sp, at one corner (design review R11; supply jitter).

What it runs (plain ngspice decks in the run folder, each runnable by hand with `ngspice -b`):
- ac: at vref 0.30/0.40/0.50 V and loads of 0.2 mA and 2 mA (a resistor vref/I on vreg), three copies
  of regulator + bias, each on its own vdd source and with the pump's diode (NMOS lvt, nfin=2, l=40n)
  on ibcp:
    a) vref -> vreg, closed loop: the -3 dB bandwidth;
    b) vdd -> vreg, closed loop, the bias on the same rippling vdd: PSRR at 100 MHz;
    c) loop gain by an AC break: a copy of the regulator whose sense device Nfb takes its gate from a
       port fb instead of vreg (the only change); fb is tied to vreg through 1 kH (DC closes the loop,
       AC opens it) and driven through 1 kF by the AC source. The sense input is a MOS gate, so the
       break does not load vreg and T = -v(vreg)/v(fb) is the loop gain itself; the phase margin is
       180 deg + arg T at |T| = 1.
  The operating point gives vreg - vref, the regulator's quiescent current from vdd (all of its vdd
  current, bleed included, less the load's current) and the bias outputs (ibcp, ibldo, vpre).
- step: vref 0.40 V, 1 mA on a resistor plus a 1 mA current step (1 ns edges) up and back: the dip
  and the time to settle within 1 mV.
- spikes: vref 0.40 V, the ring's switching current as 8 mA, 60 ps triangles-with-top every 250 ps
  (1.9 mA average): the ripple on vreg, peak to peak, over the last 10 ns.
- preset: bias's vpre charging 4 pF through a transmission gate of kit devices (nfin=16 each, a
  stand-in for the loop filter's preset switch) from 0 V and from vdd with top low: time to within 1 % of
  vpre; and a third copy with top high from the start (the logic's vc_top), from 0 V: vtop, the preset
  at the top of the control window, and its time to within 1 % (from 0 V: longer than from vpre).
  The bias's top and bot ports are tied low in every other deck (bot in this one too).

Figures (stdout, 'name = number'): ldo_bw_mhz (least), ldo_pm_deg (least), psrr_db_100m (least),
vreg_err_mv (worst |vreg - vref| at DC), iq_ua (largest), step_dip_mv, step_settle_ns, ripple_mv_pp,
ibcp_ua, ibldo_ua, vpre_v, vpre_settle_ns, vtop_v, vtop_settle_ns. The per-case table goes to the run
folder's bench.log.
Usage: CORNER=tt python3 benches/ldo.py [--plot FILE.png]
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spicerun import END_MARK, Bench, SimError, figure, help_asked  # noqa: E402

VREFS = (0.30, 0.40, 0.50)
LOADS = (0.2e-3, 2e-3)
F_PSRR = 100e6
CP_DIODE = "nmos_lvt l=40n nfin=2"


# ---------------------------------------------------------------- pure functions (tested)

def subckt_text(path, name, seen=None):
    """The text of '.subckt NAME ... .ends' in a netlist file, following its .include lines."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return None
    seen.add(path)
    if not path.is_file():
        raise SimError(f"no netlist file {path}")
    text = path.read_text()
    m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if m:
        return m.group(0)
    for inc in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', text, re.M | re.I):
        found = subckt_text((path.parent / inc) if not Path(inc).is_absolute() else Path(inc), name, seen)
        if found:
            return found
    return None


def break_loop(ldo_text):
    """The regulator with its loop opened for the AC break: subckt ldo_brk with a first port fb, and
    the sense device Nfb's gate moved from vreg to fb. Nothing else changes."""
    head = re.compile(r"^(\s*\.subckt\s+)ldo(\s)", re.M | re.I)
    if not head.search(ldo_text):
        raise SimError("break_loop: no '.subckt ldo' line")
    text = head.sub(r"\1ldo_brk fb\2", ldo_text, count=1)
    sense = re.compile(r"^(\s*Nfb\s+\S+\s+)vreg(\s)", re.M | re.I)
    text, n = sense.subn(r"\1fb\2", text)
    if n != 1:
        raise SimError(f"break_loop: expected one sense device 'Nfb d vreg ...', found {n}")
    return text


def _check_axis(f, *ys):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 2 or not np.all(np.isfinite(f)) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequency axis must be positive, finite and strictly increasing")
    out = []
    for y in ys:
        y = np.asarray(y)
        if y.shape != f.shape or not np.all(np.isfinite(y)):
            raise ValueError("a trace is missing values or does not match the frequency axis")
        out.append(y)
    return f, out


def falls_below(f, y, level):
    """First frequency (log-interpolated) where y falls from above `level` to below it."""
    f, (y,) = _check_axis(f, y)
    y = y.astype(float)
    if y[0] <= level:
        raise ValueError(f"the trace starts at {y[0]:.4g}, not above {level:.4g}")
    below = np.nonzero(y < level)[0]
    if below.size == 0:
        raise ValueError(f"the trace never falls below {level:.4g}")
    k = below[0]
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    return math.exp(x0 + (level - y[k - 1]) * (x1 - x0) / (y[k] - y[k - 1]))


def at_frequency(f, y, f0):
    """y at f0, interpolated on log f; f0 must lie on the axis."""
    f, (y,) = _check_axis(f, y)
    if not f[0] <= f0 <= f[-1]:
        raise ValueError(f"{f0:.4g} Hz is off the axis {f[0]:.4g}-{f[-1]:.4g} Hz")
    return float(np.interp(math.log(f0), np.log(f), y))


def bandwidth_hz(f, gain):
    """-3 dB bandwidth of a closed-loop response (complex or magnitude), from its first point."""
    f, (gain,) = _check_axis(f, gain)
    db = 20 * np.log10(np.abs(gain))
    return falls_below(f, db, db[0] - 3.0)


def phase_margin(f, loop):
    """(crossover Hz, phase margin deg) of a loop gain T given as complex values, T > 0 at DC."""
    f, (loop,) = _check_axis(f, loop)
    loop = np.asarray(loop, dtype=complex)
    if loop[0].real <= 0 or abs(loop[0].imag) > abs(loop[0].real):
        raise ValueError("the loop gain is not positive at the first frequency (sign of the break?)")
    fc = falls_below(f, 20 * np.log10(np.abs(loop)), 0.0)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return fc, 180.0 + at_frequency(f, phase, fc)


def psrr_db(f, vreg_per_vdd, f0=F_PSRR):
    """Supply rejection at f0, dB (positive = vreg ripple smaller than the vdd ripple)."""
    f, (h,) = _check_axis(f, vreg_per_vdd)
    return -at_frequency(f, 20 * np.log10(np.abs(h)), f0)


def settle_time(t, v, t_edge, t_end, band):
    """Time from t_edge until v stays within +-band of its mean over the last 10 % of [t_edge, t_end]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 10 or np.any(np.diff(t) < 0):
        raise ValueError("a transient trace is missing or garbled")
    if not (t[0] <= t_edge < t_end <= t[-1]):
        raise ValueError("the settling window is off the trace")
    win = (t >= t_edge) & (t <= t_end)
    tw, vw = t[win], v[win]
    tail = tw >= t_end - 0.1 * (t_end - t_edge)
    final = vw[tail].mean()
    out = np.abs(vw - final) > band
    if np.any(out[tail]):
        raise ValueError("the trace has not settled by the end of the window")
    if not np.any(out):
        return 0.0
    return float(tw[np.nonzero(out)[0][-1] + 1] - t_edge)


def read_table(path):
    """{name: column} from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"no data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as err:
        raise SimError(f"{path}: garbled data ({err})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimError(f"{path}: {len(names)} names but rows of another width")
    return {n.lower(): data[:, k] for k, n in enumerate(names)}


# ---------------------------------------------------------------- decks

def case_name(vref, load):
    return f"v{round(vref * 100):02d}i{round(load * 1e4):02d}"


def ac_deck(brk_text):
    """Three copies of regulator + bias per case: a (vref ac), b (vdd ac), c (loop break)."""
    lines = ["* loop-break copy of the regulator (sense device's gate on port fb)", brk_text, ""]
    prints, vecs = [], []
    for vref in VREFS:
        for load in LOADS:
            k = case_name(vref, load)
            r = vref / load
            for s in "abc":
                n = f"{k}{s}"
                lines += [f"* case {k}{s}: vref {vref} V, load {load * 1e3:.1f} mA",
                          f"Vdd_{n} vdd_{n} 0 {{vdd}}" + (" ac 1" if s == "b" else ""),
                          f"Vq_{n} vdd_{n} vddl_{n} 0",
                          f"Vr_{n} vr_{n} 0 {vref}" + (" ac 1" if s == "a" else ""),
                          f"Xb_{n} vdd_{n} 0 0 0 cp_{n} ib_{n} vp_{n} bias",
                          f"Vcp_{n} cp_{n} cpd_{n} 0",
                          f"Ncp_{n} cpd_{n} cpd_{n} 0 0 {CP_DIODE}",
                          f"Vib_{n} ib_{n} ibl_{n} 0",
                          f"Rl_{n} vreg_{n} 0 {r:.6g}"]
                if s == "c":
                    lines += [f"X_{n} fb_{n} vddl_{n} 0 vr_{n} vreg_{n} ibl_{n} ldo_brk",
                              f"Lb_{n} vreg_{n} fb_{n} 1k", f"Cb_{n} fb_{n} inj_{n} 1k",
                              f"Vi_{n} inj_{n} 0 0 ac 1"]
                else:
                    lines += [f"X_{n} vddl_{n} 0 vr_{n} vreg_{n} ibl_{n} ldo"]
            n = f"{k}a"
            prints += [f"let err_{k} = 1000*(v(vreg_{n})-v(vr_{n}))",
                       f"let iq_{k} = 1e6*(i(Vq_{n})-v(vreg_{n})/{r:.6g})",
                       f'echo "err_{k} = $&err_{k}"', f'echo "iq_{k} = $&iq_{k}"']
            vecs += [f"{k}{s}" for s in "abc"]
    mid = case_name(0.40, 0.2e-3) + "a"
    prints += [f"let ibcp = 1e6*i(Vcp_{mid})", f"let ibldo = 1e6*i(Vib_{mid})", f"let vpre = v(vp_{mid})",
               'echo "ibcp = $&ibcp"', 'echo "ibldo = $&ibldo"', 'echo "vpre = $&vpre"']
    lets = []
    for n in vecs:
        node = f"vreg_{n}"
        lets += [f"let re_{n} = real(v({node}))", f"let im_{n} = imag(v({node}))"]
        if n.endswith("c"):
            lets += [f"let rf_{n} = real(v(fb_{n}))", f"let if_{n} = imag(v(fb_{n}))"]
    names = " ".join(w.split()[1] for w in lets)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op"] + prints + \
             ["ac dec 40 10k 10g"] + lets + [f"wrdata ac.txt {names}", ".endc"]
    return "\n".join(lines)


def step_deck():
    return "\n".join([
        "* 1 mA load step at vref 0.40 V on top of 1 mA in a resistor",
        "Vdd vdd 0 {vdd}", "Vr vr 0 0.4",
        "Xb vdd 0 0 0 cp ib vp bias", "Ncp cp cp 0 0 " + CP_DIODE,
        "X1 vdd 0 vr vreg ib ldo",
        "Rl vreg 0 400",
        "Is vreg 0 PWL(0 0 100n 0 101n 1m 300n 1m 301n 0)",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "tran 20p 500n", END_MARK, "wrdata step.txt v(vreg)", ".endc"])


def spikes_deck():
    return "\n".join([
        "* the ring's switching current: 8 mA pulses, 20 ps edges, 20 ps top, every 250 ps (1.9 mA mean)",
        "Vdd vdd 0 {vdd}", "Vr vr 0 0.4",
        "Xb vdd 0 0 0 cp ib vp bias", "Ncp cp cp 0 0 " + CP_DIODE,
        "X1 vdd 0 vr vreg ib ldo",
        "Is vreg 0 PULSE(0 8m 0 20p 20p 20p 250p)",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "tran 2p 60n 0 2p", END_MARK,
        "meas tran vmax MAX v(vreg) FROM=50n TO=60n", "meas tran vmin MIN v(vreg) FROM=50n TO=60n",
        "meas tran vavg AVG v(vreg) FROM=50n TO=60n",
        "let ripple_pp = 1000*(vmax-vmin)", 'echo "ripple_pp = $&ripple_pp"',
        "let vreg_mean = vavg", 'echo "vreg_mean = $&vreg_mean"', ".endc"])


def preset_deck():
    lines = ["* vpre charging the loop filter's 4 pF through a kit transmission gate (stand-in switch)",
             "Vdd vdd 0 {vdd}",
             "Von on0 0 PWL(0 0 5n 0 5.02n {vdd})", "Ron on0 on 200",
             "Voff off0 0 PWL(0 {vdd} 5n {vdd} 5.02n 0)", "Roff off0 off 200"]
    for s, v0, top in (("lo", "0", "0"), ("hi", "{vdd}", "0"), ("tp", "0", "vdd")):
        lines += [f"Xb_{s} vdd 0 {top} 0 cp_{s} ib_{s} vp_{s} bias",
                  f"Ncp_{s} cp_{s} cp_{s} 0 0 {CP_DIODE}",
                  f"Nld_{s} ib_{s} ib_{s} 0 0 nmos_slvt l=80n nfin=8",
                  f"Nsn_{s} vp_{s} on lf_{s} 0 nmos_lvt l=20n nfin=16",
                  f"Nsp_{s} vp_{s} off lf_{s} vdd pmos_lvt l=20n nfin=16",
                  f"Clf_{s} lf_{s} 0 4p", f".ic v(lf_{s})={v0}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "tran 10p 100n", END_MARK,
              "wrdata preset.txt v(lf_lo) v(lf_hi) v(lf_tp) v(vp_lo) v(vp_hi) v(vp_tp)", ".endc"]
    return "\n".join(lines)


# ---------------------------------------------------------------- bench

def measure_ac(table):
    f = table["frequency"]
    bw, pm, ps, fc = {}, {}, {}, {}
    for vref in VREFS:
        for load in LOADS:
            k = case_name(vref, load)
            cl = table[f"re_{k}a"] + 1j * table[f"im_{k}a"]
            sup = table[f"re_{k}b"] + 1j * table[f"im_{k}b"]
            vreg = table[f"re_{k}c"] + 1j * table[f"im_{k}c"]
            vfb = table[f"rf_{k}c"] + 1j * table[f"if_{k}c"]
            bw[k] = bandwidth_hz(f, cl) / 1e6
            fc[k], pm[k] = phase_margin(f, -vreg / vfb)
            ps[k] = psrr_db(f, sup)
    return bw, pm, ps, fc


def plot(path, table, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = table["frequency"]
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for vref in VREFS:
        for load in LOADS:
            k = case_name(vref, load)
            lab = f"{vref:.2f} V, {load * 1e3:.1f} mA"
            t = -(table[f"re_{k}c"] + 1j * table[f"im_{k}c"]) / (table[f"rf_{k}c"] + 1j * table[f"if_{k}c"])
            ax[0].semilogx(f, 20 * np.log10(np.abs(t)), label=lab)
            ax[1].semilogx(f, -20 * np.log10(np.abs(table[f"re_{k}b"] + 1j * table[f"im_{k}b"])), label=lab)
    ax[0].set_ylabel("loop gain |T| (dB)")
    ax[0].axhline(0, color="k", lw=0.5)
    ax[0].set_ylim(-40, 70)
    ax[1].set_ylabel("PSRR vdd -> vreg (dB)")
    ax[1].axvline(F_PSRR, color="k", lw=0.5)
    ax[1].set_xlabel("frequency (Hz)")
    ax[0].legend(fontsize=7, ncol=2)
    ax[0].set_title(f"Regulator loop gain and PSRR (transistors, benches/ldo.py, corner {corner})")
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main(argv):
    b = Bench("ldo")
    ldo = subckt_text(b.cells, "ldo")
    if ldo is None:
        raise SimError(f"no subcircuit ldo in {b.cells}")
    if subckt_text(b.cells, "bias") is None:
        raise SimError(f"no subcircuit bias in {b.cells}")
    b.note(f"corner {b.corner}: {b.params}")

    path = b.deck("ac", ac_deck(break_loop(ldo)), title="ldo ac: bandwidth, loop gain, PSRR")
    values, _, _ = b.run(path, want=["ibcp", "ibldo", "vpre"] +
                         [f"{w}_{case_name(v, i)}" for v in VREFS for i in LOADS for w in ("err", "iq")])
    table = read_table(path.parent / "ac.txt")
    bw, pm, ps, fc = measure_ac(table)
    err = {k: values[f"err_{k}"] for k in bw}
    iq = {k: values[f"iq_{k}"] for k in bw}
    b.note("case      bw_MHz  fc_MHz  pm_deg  psrr_dB  err_mV  iq_uA")
    for k in bw:
        b.note(f"{k}  {bw[k]:7.1f} {fc[k] / 1e6:7.1f} {pm[k]:7.1f} {ps[k]:8.1f} {err[k]:7.2f} {iq[k]:6.1f}")

    path = b.deck("step", step_deck(), title="ldo load step")
    b.run(path, stop=500e-9)
    tr = read_table(path.parent / "step.txt")
    t, v = tr["time"], tr["v(vreg)"]
    base = v[(t > 90e-9) & (t < 100e-9)].mean()
    dip = 1000 * (base - v[(t > 100e-9) & (t < 300e-9)].min())
    settle = max(settle_time(t, v, 100e-9, 300e-9, 1e-3), settle_time(t, v, 300e-9, 500e-9, 1e-3))
    b.note(f"step: vreg {base:.4f} V before, dip {dip:.2f} mV, settles (1 mV) in {settle * 1e9:.1f} ns")

    path = b.deck("spikes", spikes_deck(), title="ldo under switching current")
    sv, _, _ = b.run(path, want=["ripple_pp", "vreg_mean"], stop=60e-9)
    b.note(f"spikes: vreg mean {sv['vreg_mean']:.4f} V, ripple {sv['ripple_pp']:.2f} mV pp")

    path = b.deck("preset", preset_deck(), title="bias vpre charging 4 pF")
    b.run(path, stop=100e-9)
    pr = read_table(path.parent / "preset.txt")
    t = pr["time"]
    tp = {}
    for s in ("lo", "hi", "tp"):
        vp = pr[f"v(vp_{s})"][-1]
        tp[s] = settle_time(t, pr[f"v(lf_{s})"], 5e-9, 100e-9, 0.01 * vp)
    vtop = pr["v(vp_tp)"][-1]
    b.note(f"preset: from 0 V {tp['lo'] * 1e9:.1f} ns, from vdd {tp['hi'] * 1e9:.1f} ns to 1 % of vpre; "
           f"top high: vtop {vtop:.4f} V, from 0 V {tp['tp'] * 1e9:.1f} ns to 1 % of it")

    if "--plot" in argv:
        plot(argv[argv.index("--plot") + 1], table, b.corner)

    worst = {"bw": measure.worst_min(bw), "pm": measure.worst_min(pm), "psrr": measure.worst_min(ps),
             "err": measure.worst_abs(err)}
    figure("ldo_bw_mhz", worst["bw"][1])
    figure("ldo_pm_deg", worst["pm"][1])
    figure("psrr_db_100m", worst["psrr"][1])
    figure("vreg_err_mv", abs(worst["err"][1]))
    figure("iq_ua", measure.worst_max(iq)[1])
    figure("step_dip_mv", dip)
    figure("step_settle_ns", settle * 1e9)
    figure("ripple_mv_pp", sv["ripple_pp"])
    figure("ibcp_ua", values["ibcp"])
    figure("ibldo_ua", values["ibldo"])
    figure("vpre_v", values["vpre"])
    figure("vpre_settle_ns", max(tp["lo"], tp["hi"]) * 1e9)
    figure("vtop_v", vtop)
    figure("vtop_settle_ns", tp["tp"] * 1e9)
    b.note("worst cases: " + ", ".join(f"{name} {key}" for name, (key, _) in worst.items()))


if __name__ == "__main__":
    help_asked(__doc__)
    try:
        main(sys.argv[1:])
    except (SimError, ValueError, KeyError) as err:
        print(f"ldo bench: {err}", file=sys.stderr)
        sys.exit(1)
