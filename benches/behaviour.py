"""Bench: the whole loop with every block behavioural (benches/behav/), at N = 16 and N = 10.

Each run starts from the band that the band search would keep (the slowest band whose ring still runs
fast at the preset vpre = 0.40 V), the trims at code 16, and vctrl a few mV off the lock voltage that the
behavioural ring's equation gives (N = 16: +3 mV, a fast ring; N = 10: -2 mV, a slow one). The first
reference edge releases the ring from its first window; every later edge comes 30 ps late (a ring that
looks 30 ps fast in the next cycle). 80 reference cycles, trap, 1 ps maximum step.

It prints, per N (suffix _n16, _n10) and worst over both:
  locked         1 if the last 20 cycles hold N periods each, the injected-edge errors lie within
                 +-2 ps of their mean and vctrl drifts under 0.1 mV per 10 cycles (measure.locked)
  static_err_ps  mean injected-edge error of the last 20 cycles (positive = ring fast)
  spur_dbc       largest reference sideband of ckout over the last 20 cycles
and, per N, the polarities:
  capture_wait_ps  how much longer x1 stayed high in the first window than its natural high time
                   (> 0: the ring waited for the reference)
  first_err_ps     injected error of the cycle with the 30 ps phase error (+30 plus the ring's own error)
  phase_step_ps    first_err_ps minus the next cycle's error: the phase error's own share, +30 ps when the
                   injected edge corrects a late reference with the right sign and size
  vctrl_move_mv    vctrl over the run, end minus start (opposite in sign to the start's offset: the
                   loop's sign)
  win_open_ps      rising edge of win after the rising edge of x1 that opened it (small, > 0: the window
                   opens on x1)
  win_close_ps     falling edge of win after the injected falling edge of x1 (> 0 and under two stages:
                   it closes after the injection and before x3 falls)
  polarity_ok      1 if all of the above have their right sign (phase_step_ps within 5 ps of +30)
Run: make behaviour CORNER=tt (or CORNER=tt python3 benches/behaviour.py).
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopdeck  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
CYCLES = 80
PHASE_PS = 30.0
CASES = ((16, +3e-3), (10, -2e-3))  # (N, vctrl start minus lock voltage)


def subckt_params(block):
    """Default parameters of a behavioural block, from its .subckt line: {name: float}."""
    text = re.sub(r"\n\+", " ", (loopdeck.BEHAV / f"{block}_b.sp").read_text())
    line = next(ln for ln in text.splitlines() if ln.lower().startswith(".subckt"))
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    out = {}
    for name, num, unit in re.findall(r"(\w+)=([-+0-9.eE]+)(meg|[fpnumkg])?\b", line):
        out[name] = float(num) * scale.get(unit or "", 1.0)
    return out


def period(ring, band, vreg):
    """The behavioural ring's period: T = t0*(1 + span*band/31)*exp(-kv*(vreg - v0))."""
    return ring["t0"] * (1 + ring["span"] * band / 31) * math.exp(-ring["kv"] * (vreg - ring["v0"]))


def band_for(ring, n, vpre=0.40):
    """The band search's choice: the slowest band whose ring still runs fast at vpre."""
    fast = [b for b in range(32) if period(ring, b, vpre) <= T_REF / n]
    if not fast:
        raise spicerun.SimError(f"no band runs fast enough for N = {n}")
    return max(fast)


def lock_vctrl(ring, ldo, band, n):
    """vctrl at which the ring runs at N*f_ref: vreg from the period equation, plus the regulator's DC
    error I_ring/gm with I_ring = 3*cn*vreg/T."""
    t = T_REF / n
    vreg = ring["v0"] + math.log(ring["t0"] * (1 + ring["span"] * band / 31) / t) / ring["kv"]
    return vreg + 3 * ring["cn"] * vreg / t / ldo["gm"]


def analyse(b, raw, n, vc0, vdd):
    """Figures of one run from its waveforms."""
    d = measure.read_raw(raw)
    t = d["time"]
    vreg = float(np.median(d["vreg"]))
    ref = measure.edge_times(t, d["ref"], vdd / 2, True)
    x1r = measure.edge_times(t, d["x1"], vreg / 2, True)
    x1f = measure.edge_times(t, d["x1"], vreg / 2, False)
    ck_r = measure.edge_times(t, d["ckout"], vdd / 2, True)
    ck_f = measure.edge_times(t, d["ckout"], vdd / 2, False)
    win_r = measure.edge_times(t, d["win"], vreg / 2, True)
    win_f = measure.edge_times(t, d["win"], vreg / 2, False)
    if ref.size != CYCLES + 1:
        raise spicerun.SimError(f"{raw}: {ref.size} reference edges, not {CYCLES + 1}")
    counts = measure.cycles(ref, ck_r)
    inj, _ = measure.injected_edges(x1f, ref)
    errors = measure.injected_error(x1f, ref)
    vctrl = np.interp(ref[1:] - T_REF / 8, t, d["vctrl"])  # one sample a cycle, pump idle
    ok, reason = measure.locked(n, counts, errors, vctrl)
    b.note(f"N = {n}: {reason}")
    b.note(f"N = {n}: injected errors (ps) {np.array2string(errors * 1e12, precision=2)}")
    b.note(f"N = {n}: vctrl (mV) {np.array2string(vctrl * 1e3, precision=3)}")
    static = measure.static_error(errors)
    last = ref[-1]
    rise = ck_r[ck_r > last - 21 * T_REF]
    fall = ck_f[ck_f > last - 21 * T_REF]
    spur, k, f_out = measure.spur_dbc(rise, fall, F_REF, n_ref=20)
    b.note(f"N = {n}: worst sideband k = {k:+d} at {(f_out + k * F_REF) / 1e9:.3f} GHz")

    # capture: the first window holds x1 high until the first injected edge
    up = x1r[x1r < inj[0]][-1]
    nxt = np.searchsorted(x1f, x1r)
    highs = [x1f[j] - r for r, j in zip(x1r, nxt) if r > inj[0] and j < x1f.size]
    wait = inj[0] - up - float(np.median(highs))
    # the window: opens just after the x1 rise that starts it, closes just after the injected edge
    last_inj = inj[-10:]
    opens = [win_r[win_r < e][-1] for e in last_inj]
    x1_before = [x1r[x1r < o][-1] for o in opens]
    closes = [win_f[win_f > e][0] for e in last_inj]
    win_open = float(np.mean(np.array(opens) - np.array(x1_before)))
    win_close = float(np.mean(np.array(closes) - last_inj))
    move = vctrl[-1] - vc0
    stage = T_REF / n / 6
    # the phase error's own share of the first error: the next cycle carries only the ring's frequency error
    phase_step = errors[0] - errors[1]
    polarity = int(wait > 0 and abs(phase_step - PHASE_PS * 1e-12) < 5e-12
                   and 0 < win_open < stage and 0 < win_close < 2 * stage)
    series = {"errors_ps": errors * 1e12, "vctrl_mv": vctrl * 1e3}
    figs = {"locked": ok, "static_err_ps": static * 1e12, "spur_dbc": spur,
            "capture_wait_ps": wait * 1e12, "first_err_ps": errors[0] * 1e12,
            "phase_step_ps": phase_step * 1e12,
            "vctrl_move_mv": move * 1e3, "win_open_ps": win_open * 1e12, "win_close_ps": win_close * 1e12,
            "polarity_ok": polarity}
    return series, figs


def main():
    b = spicerun.Bench("behaviour")
    vdd = b.params["vdd"]
    ring, ldo = subckt_params("ring"), subckt_params("ldo")
    found, series = {}, {}
    for n, offset in CASES:
        band = band_for(ring, n)
        v_lock = lock_vctrl(ring, ldo, band, n)
        vc0 = v_lock + offset
        b.note(f"N = {n}: band {band}, lock vctrl {v_lock * 1e3:.2f} mV by the ring's equation, "
               f"start {vc0 * 1e3:.2f} mV")
        body, stop = loopdeck.deck_body(n=n, band=band, vc0=round(vc0, 6), phase_ps=PHASE_PS,
                                        cycles=CYCLES, raw=f"loop_n{n}.raw")
        path = b.deck(f"loop_n{n}", body, title=f"behavioural loop, N = {n}")
        _, _, cpu = b.run(path, stop=stop)
        series[n], figs = analyse(b, path.parent / f"loop_n{n}.raw", n, vc0, vdd)
        # the loop's sign: vctrl moves against the start's offset
        figs["polarity_ok"] = int(figs["polarity_ok"] and np.sign(figs["vctrl_move_mv"]) == -np.sign(offset))
        figs["cpu_s"] = cpu
        found[n] = figs
    for n, figs in found.items():
        for name, value in figs.items():
            spicerun.figure(f"{name}_n{n}", value)
    spicerun.figure("locked", min(f["locked"] for f in found.values()))
    spicerun.figure("static_err_ps", max((f["static_err_ps"] for f in found.values()), key=abs))
    spicerun.figure("spur_dbc", max(f["spur_dbc"] for f in found.values()))
    plot(b, series)


def plot(b, series):
    """Lock transient (injected-edge error and vctrl per reference cycle) as a small PNG in the run folder."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        b.note("no matplotlib: no plot")
        return
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for n, s in series.items():
        k = np.arange(1, s["errors_ps"].size + 1)
        ax1.plot(k, s["errors_ps"], label=f"N = {n}")
        ax2.plot(k, s["vctrl_mv"] - s["vctrl_mv"][-1], label=f"N = {n}")
    ax1.set_ylabel("injected-edge error (ps)")
    ax1.axhline(0, color="0.7", lw=0.5)
    ax1.legend()
    ax2.set_ylabel("vctrl - final (mV)")
    ax2.set_xlabel("reference cycle")
    fig.suptitle(f"Behavioural loop, lock from preset + 30 ps phase error ({b.name} bench, corner {b.corner})",
                 fontsize=9)
    fig.tight_layout()
    out = b.folder / f"lock_behavioural_{b.corner}.png"
    fig.savefig(out, dpi=80)
    b.note(f"plot: {out}")


if __name__ == "__main__":
    spicerun.help_asked(__doc__)
    try:
        main()
    except (spicerun.SimError, measure.MeasureError) as err:
        print(f"behaviour: {err}", file=sys.stderr)
        sys.exit(1)
