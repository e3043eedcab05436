"""The documentation's plots, each from one bench run's folder; the title names the run.

    python3 benches/plots.py tuning RUN_FOLDER OUT.png     ring bench: tuning curves from tuning.csv
    python3 benches/plots.py lock RUN_FOLDER N OUT.png     loop bench: the lock run of N, injected-edge
                                                           error and vctrl against reference cycles
    python3 benches/plots.py noise RUN_FOLDER OUT.png    model bench: phase noise at 4 GHz by source, from
                                                           the model's phase_noise.csv
    python3 benches/plots.py coldstart CSV OUT.png RUN     the model's trace of one cold start (mdll_model
                                                           --trace): injected-edge error, vctrl, codes; RUN
                                                           names the run (its command) in the title
RUN_FOLDER is a bench's run folder (build/run/BENCH-CORNER or a signoff run's folder).
"""
import csv
import sys
from pathlib import Path

import numpy as np

import measure

T_REF = 4e-9


def run_name(folder):
    """The run's folder as the project names it: build/run/BENCH-CORNER (make BENCH CORNER=c) or a
    signoff run's folder, its last three names."""
    return "/".join(Path(folder).resolve().parts[-3:])


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def tuning(folder, out):
    folder = Path(folder)
    with open(folder / "tuning.csv") as stream:
        rows = list(csv.reader(stream))
    head, rows = rows[0], rows[1:]
    volts = [float(h.rsplit("_", 1)[1]) for h in head[1:]]
    f = np.array([[float(x) for x in r[1:]] for r in rows])
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(0, f.shape[0]):
        ax.plot(volts, f[band], color=plt.cm.viridis(band / max(1, f.shape[0] - 1)), lw=0.8)
    ax.axhspan(2.5, 4.0, color="0.9", zorder=0)
    ax.set_xlabel("vreg (V)")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title(f"Ring tuning curves, bands 0 (top) to 31, transistors\nrun: {run_name(folder)}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def lock(folder, n, out):
    folder = Path(folder)
    w = measure.read_raw(folder / f"lock_n{n}" / "loop.raw")
    t = w["time"]
    vdd = float(np.max(w["ref"]))
    ref = measure.edge_times(t, w["ref"], vdd / 2, rising=True)
    vmid = float(np.median(w["vreg"]))
    x1f = measure.edge_times(t, w["x1"], vmid / 2, rising=False)
    err = measure.injected_error(x1f, ref)
    vctrl = np.interp(ref[1:] + T_REF / 2, t, w["vctrl"])
    k = np.arange(1, err.size + 1)
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    # where the first cycle's error is the capture (the ring waited in its first window, nanoseconds), it
    # is off the scale of the settling and is given in words
    skip = 1 if abs(err[0]) > 100e-12 else 0
    a1.plot(k[skip:], err[skip:] * 1e12, "o-", ms=3)
    note = f"; cycle 1 (capture) {err[0] * 1e12:.0f} ps, not drawn" if skip else ""
    a1.set_ylabel("injected-edge error (ps)")
    a1.axhline(0, color="0.6", lw=0.8)
    a2.plot(k, vctrl * 1e3, "o-", ms=3, color="C1")
    a2.set_ylabel("vctrl (mV)")
    a2.set_xlabel("reference cycle")
    # the deck's first line names a reference step where the run has one (loopdeck.deck_body)
    deck = (folder / f"lock_n{n}" / f"lock_n{n}.sp").read_text().splitlines()
    step = next((ln.split(", the reference ")[1] for ln in deck[:8] if ", the reference " in ln), "")
    step = f"\nthe reference {step}" if step else ""
    a1.set_title(f"Lock from calibrated codes with a 30 ps phase error, N = {n}, transistors{step}\n"
                 f"run: {run_name(folder)}{note}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def noise(folder, out):
    folder = Path(folder)
    with open(folder / "phase_noise.csv") as stream:
        rows = [r for r in csv.reader(stream) if r and not r[0].startswith("#")]
    head, data = rows[0], np.array([[float(x) for x in r] for r in rows[1:]])
    if data.shape[0] < 10 or head[0] != "f_hz":
        raise measure.MeasureError(f"{folder}/phase_noise.csv holds no spectrum")
    f = data[:, 0]
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for j, name in enumerate(head[1:], start=1):
        label = name.removeprefix("L_").removesuffix("_dbc_hz")
        if label == "none":
            continue
        ax.semilogx(f, data[:, j], lw=1.6 if label == "all" else 0.9, label=label,
                    color="k" if label == "all" else None)
    ax.axvspan(10e3, 100e6, color="0.93", zorder=0)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("phase noise at 4 GHz (dBc/Hz)")
    ax.legend(fontsize=7, ncol=2)
    ax.set_title("Phase noise by source, N = 16 (model: an estimate from simulated sensitivities\n"
                 f"and device noise; shaded: 10 kHz-100 MHz)  run: {run_name(folder)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def coldstart(trace_csv, out, run):
    with open(trace_csv) as stream:
        rows = [r for r in csv.reader(stream) if r and not r[0].startswith("#")]
    head, body = rows[0], rows[1:]
    col = {name: i for i, name in enumerate(head)}
    t = np.array([float(r[col["t_us"]]) for r in body])
    e = np.array([float(r[col["e_ps"]]) for r in body])
    vc = np.array([float(r[col["vctrl_mv"]]) for r in body])
    codes = {k: np.array([int(r[col[k]]) for r in body]) for k in ("band", "trim", "ltrim", "lock")}
    plt = _plt()
    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=(6, 6), dpi=100, sharex=True)
    a1.plot(t, np.clip(e, -50, 50), lw=0.8)
    a1.set_ylabel("injected-edge error (ps)\n(clipped at +-50)")
    a2.plot(t, vc, lw=0.8, color="C1")
    a2.set_ylabel("vctrl (mV)")
    for k in ("band", "trim", "ltrim"):
        a3.step(t, codes[k], where="post", lw=0.9, label=k)
    lock_t = t[np.argmax(codes["lock"] > 0)] if codes["lock"].any() else None
    for a in (a1, a2, a3):
        if lock_t is not None:
            a.axvline(lock_t, color="0.5", lw=0.8, ls="--")
    a3.set_ylabel("code")
    a3.set_xlabel("time from reset (us)")
    a3.legend(fontsize=7)
    a1.set_title(f"Cold start (model with the Verilated logic); dashed: lock flag\nrun: {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def main(argv):
    if argv in (["-h"], ["--help"]):
        print(__doc__.strip())
        return
    if argv[:1] == ["tuning"] and len(argv) == 3:
        tuning(argv[1], argv[2])
    elif argv[:1] == ["lock"] and len(argv) == 4:
        lock(argv[1], int(argv[2]), argv[3])
    elif argv[:1] == ["noise"] and len(argv) == 3:
        noise(argv[1], argv[2])
    elif argv[:1] == ["coldstart"] and len(argv) == 4:
        coldstart(argv[1], argv[2], argv[3])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
