"""The loop's presets at one corner, shared by the benches that run the whole loop (loop, ripple,
mismatch): the codes the logic calibrates in the model (`mdll_model --codes`) and its start sequence
(`mdll_model --sequence`), the bias block's vpre, the free-running ring's frequency and the lock voltage
by a secant search, the regulator's vref and inner nodes for it, and the lock deck started from them
(loopdeck.deck_body). Every deck runs through spicerun.Bench; a deck that stops on 'Timestep too small'
runs again at a smaller step (run_retrying).
"""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import loopdeck
import measure
from spicerun import END_MARK, SimError, run_smaller_steps

ROOT = Path(__file__).resolve().parent.parent
F_REF = 250e6
T_REF = 1.0 / F_REF
SECANT_STEPS = 6      # most secant steps for the lock voltage
SECANT_TOL = 0.02e-3  # V
RING_DECK_NS = 6.0    # ring run length; frequency from the rising edges after the first 2 ns
TMAX = 5e-12          # largest time step: 50 steps a period at 4 GHz (a frequency and timing run, not a
                      # jitter run); against 1 ps it moved a 353 ps period by 0.2 ps and ran 4x faster
# the lock decks' first largest step at a corner where the 5 ps step is known to stop: at ff, -40 C, trap
# rings the detector's 1-1.5 ps nodes from one time point to the next and Newton fails (benches/supply.sp);
# the runs that stopped there ran at 3.5 ps
TMAX_FIRST = {"ff": 3.5e-12}
SECANT_CYCLES = 5     # reference cycles of a secant run; the charge is averaged over the last 3




def include_lines(blocks, transistors):
    """.include lines for the behavioural blocks in use (transistor blocks come with the cells)."""
    return [f'.include "{loopdeck.BEHAV / (b + "_b.sp")}"' for b in blocks if b not in transistors]


def instance(name, transistors):
    return name if name in transistors else name + "_b"


def bias_deck(transistors):
    """vpre at DC, with the pump's and the regulator's diode loads."""
    lines = include_lines(("bias", "cp", "ldo"), transistors)
    lines += ["Vvss vss 0 0", "Vvdd vdd vss {vdd}",
              f"xbias vdd vss vss vss ibcp ibldo vpre {instance('bias', transistors)}",
              "* loads: the pump's and the regulator's bias diodes (their blocks, idle)",
              "Vzero z vss 0",
              f"xcp vdd vss z vdd z vdd z ibcp vcp {instance('cp', transistors)}",
              "Vvcp vcp vss 0.4",
              f"xldo vdd vss vpre vreg ibldo {instance('ldo', transistors)}",
              "Rload vreg vss 1k",
              ".op", ".control", "run", "let vpre_v = v(vpre)", "print vpre_v", ".endc"]
    return "\n".join(lines)


def ring_deck(vreg, band, n, transistors, tmax=TMAX):
    """The ring free-running (seli low) with its real loads, vreg from a stiff source."""
    lines = include_lines(("ring", "win", "div", "lvl", "outbuf"), transistors)
    lines += ["Vvss vss 0 0", "Vvdd vdd vss {vdd}", f"Vvreg vreg vss {vreg:.6f}", "Vrefd refd vss 0",
              "Vinj inj_en vss 0", "Vrst div_rst vss 0"]
    for net, bit in loopdeck.bits(band, 5, "bb").items():
        lines.append(f"V{net} {net} vss {'{vdd}' if bit else 0}")
    for net, bit in loopdeck.bits(n - 1, 4, "n").items():
        lines.append(f"V{net} {net} vss {'{vdd}' if bit else 0}")
    lines += [f"xring vreg vss refd seli bb4 bb3 bb2 bb1 bb0 x1 x2 x3 {instance('ring', transistors)}",
              f"xwin vreg vss arm x1 x3 inj_en win seli fb {instance('win', transistors)}",
              f"xdiv vreg vss x1 n3 n2 n1 n0 div_rst arm divo {instance('div', transistors)}",
              f"xlvlfb vdd vreg vss fb fbv {instance('lvl', transistors)}",
              f"xlvldivo vdd vreg vss divo divov {instance('lvl', transistors)}",
              f"xoutbuf vdd vss x2 ckout {instance('outbuf', transistors)}",
              "Cckout ckout vss 20f", "Cwin win vss 0.5f",
              # uic from a state that is no point of the ring's cycle, as the ring bench starts its decks:
              # at ff the operating point of this deck failed (timestep too small at xring.selb)
              # and !seli high (seli is held low with inj_en low): from 0 V the 40-fin inverter's first
              # edge collapsed the step at xring.selb at ff
              f".ic v(x1)=0 v(x2)={vreg:.6f} v(x3)=0"
              + (f" v(xring.selb)={vreg:.6f}" if "ring" in transistors else ""),
              ".options method=trap rshunt=1e12",
              f".tran {tmax:.3g} {RING_DECK_NS}n 0 {tmax:.3g} uic", ".save v(x1) i(vvreg)",
              ".control", "set filetype=binary", "run", "write ring.raw", END_MARK, ".endc"]
    return "\n".join(lines), RING_DECK_NS * 1e-9


def run_retrying(b, path, stop, want=(), tries=3):
    """b.run with the benches' rule for a collapsed time step (spicerun.run_smaller_steps): on 'Timestep
    too small' the deck's step and largest step are cut to 0.7x and it runs again, up to `tries` runs in
    all (met at ff: the ring decks at xring.selb, the lock decks at node vdd with the detector's dn ringing
    from one time point to the next; the N = 10 lock deck that stopped at 1.9 ns with a 5 ps step ran past
    it with 3.5 ps). Returns the (values, text, cpu) of the run that went through."""
    return run_smaller_steps(b, path, want, stop, tries)


def ring_freq(b, name, vreg, band, n, transistors, current=False):
    """The free-running ring's frequency (Hz) from x1's rising edges after 2 ns; with current=True also
    the mean current drawn from vreg over those edges (A). Returns (f, cpu) or (f, i, cpu)."""
    path = b.deck(name, *ring_deck(vreg, band, n, transistors)[:1])
    _, _, cpu = run_retrying(b, path, RING_DECK_NS * 1e-9)
    w = measure.read_raw(path.parent / "ring.raw")
    rise = measure.edge_times(w["time"], w["x1"], vreg / 2, rising=True)
    rise = rise[rise > 2e-9]
    if rise.size < 4:
        raise SimError(f"{path}: the ring gave {rise.size} rising edges after 2 ns")
    f = (rise.size - 1) / (rise[-1] - rise[0])
    if not current:
        return f, cpu
    i = -measure.power_mw(w["time"], w["i(vvreg)"], 1.0, rise[0], rise[-1]) * 1e-3
    return f, i, cpu


def secant_body(n, band, vreg, vpre, cycles, transistors):
    """The whole loop with vreg driven (the regulator idles on a resistor) and the pump's output held at
    vpre in place of the filter."""
    body, stop = loopdeck.deck_body(n=n, band=band, vc0=vpre, phase_ps=0.0, cycles=cycles,
                                    transistors=transistors, tmax=TMAX)
    out = []
    for line in body.splitlines():
        if line.startswith(("xlf ", ".ic ")):
            continue
        if line.startswith('.include') and "lf_b.sp" in line:
            continue
        if line.startswith("xldo "):
            # the regulator stays (it loads bias) but drives an idle load, not the ring
            line = line.replace(" vreg ", " vreg_idle ") + "\nRldo_idle vreg_idle vss 1k"
        if line.startswith(".save"):
            line += " i(vvcp_hold) i(vvreg_drv)"
        out.append(line)
        if line.startswith("* the blocks"):
            out += [f"Vvreg_drv vreg vss {vreg:.7f}", f"Vvcp_hold vcp vss {vpre:.6f}",
                    f"Vvctrl_stub vctrl vss {vpre:.6f}"]
    out.insert(0, ".ic v(x1)=0")
    return "\n".join(out), stop


def secant_charge(b, name, n, band, vreg, vpre, transistors):
    """Net pump charge per reference cycle (C, positive = up: ring slow) and the ring's mean current."""
    body, stop = secant_body(n, band, vreg, vpre, SECANT_CYCLES, transistors)
    path = b.deck(name, body)
    _, _, cpu = b.run(path, stop=stop)
    w = measure.read_raw(path.parent / "loop.raw")
    t = w["time"]
    ref = measure.edge_times(t, w["ref"], b.params["vdd"] / 2, rising=True)
    if ref.size < 5:
        raise SimError(f"{path}: {ref.size} reference edges")
    t0, t1 = ref[-4] + T_REF / 2, ref[-1] + T_REF / 2
    if t1 > t[-1]:
        t0, t1 = t0 - T_REF, t1 - T_REF
    # i(V) is the current into the source's + node: the pump's up current flows into vcp and into the source.
    charge = measure.power_mw(t, w["i(vvcp_hold)"], 1.0, t0, t1, F_REF) * 1e-3 * (t1 - t0) / 3
    iring = -measure.power_mw(t, w["i(vvreg_drv)"], 1.0, t0, t1, F_REF) * 1e-3
    return charge, iring, cpu


def secant(evaluate, v0, dv):
    """Secant search on vreg for a zero of evaluate(step, vreg) -> (value, ring current), from v0 and
    v0 + dv, at most SECANT_STEPS runs, to SECANT_TOL; each next vreg is where the line through the last
    two points is zero (the value is near linear in vreg over a few mV), kept within 0.25-0.60 V.
    Returns (vreg, ring current at the last run, converged)."""
    xs, values, iring = [v0, v0 + dv], [], None
    for step in range(SECANT_STEPS):
        value, iring = evaluate(step, xs[step])
        values.append(value)
        if step == 0:
            continue
        if values[-1] == values[-2]:
            break
        nxt = xs[step] - values[-1] * (xs[step] - xs[step - 1]) / (values[-1] - values[-2])
        nxt = min(max(nxt, 0.25), 0.6)
        if abs(nxt - xs[step]) < SECANT_TOL:
            return nxt, iring, True
        xs.append(nxt)
    return xs[int(np.argmin(np.abs(values)))], iring, False


def lock_voltage(b, n, band, v0, dv, vpre, transistors, cpu):
    """vreg for zero net pump charge per cycle on the whole loop (the charge secant)."""
    def charge(step, vreg):
        q, iring, cpu[f"secant_n{n}_{step}"] = secant_charge(b, f"secant_n{n}_{step}", n, band, vreg, vpre,
                                                              transistors)
        b.note(f"N={n} secant step {step}: vreg {vreg * 1e3:.4f} mV, charge {q * 1e15:.5f} fC/cycle")
        return q, iring
    return secant(charge, v0, dv)


def ring_lock_voltage(b, n, band, target, v0, dv, transistors, cpu):
    """vreg for the free-running ring (with its loads) at target Hz."""
    def error(step, vreg):
        f, iring, cpu[f"vlock_n{n}_{step}"] = ring_freq(b, f"vlock_n{n}_{step}", vreg, band, n, transistors,
                                                        current=True)
        b.note(f"N={n} ring secant step {step}: vreg {vreg * 1e3:.4f} mV, f/target - 1 = {f / target - 1:.3e}")
        return f / target - 1, iring
    return secant(error, v0, dv)


def ldo_deck(vreg_target, iload, transistors):
    lo, hi = vreg_target - 0.03, vreg_target + 0.03
    lines = include_lines(("ldo", "bias"), transistors)
    lines += ["Vvss vss 0 0", "Vvdd vdd vss {vdd}", "Vvref vref vss 0.4",
              f"xbias vdd vss vss vss ibcp ibldo vpre {instance('bias', transistors)}",
              "Vibcp ibcp vss 0.3",
              f"xldo vdd vss vref vreg ibldo {instance('ldo', transistors)}",
              f"Iload vreg vss {iload:.6e}",
              f".dc Vvref {lo:.5f} {hi:.5f} 0.0001",
              ".control", "run", "wrdata ldo_dc.txt v(vreg)", ".endc"]
    return "\n".join(lines)


def subckt_nodes(b, block):
    """The internal nodes of a block (every node of its subcircuit's devices but its ports), from the cells
    the bench's decks include (one level of .include followed)."""
    text = b.cells.read_text()
    for inc in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.M):
        text += "\n" + Path(inc).read_text()
    m = re.search(rf"^\.subckt\s+{block}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise SimError(f"no subcircuit {block} in the cells")
    ports = set(m.group(1).split())
    nodes = set()
    for line in m.group(2).splitlines():
        words = line.split(";")[0].split()
        if not words or words[0][0] in "*.":
            continue
        count = {"n": 4, "r": 2, "c": 2}.get(words[0][0].lower())
        if count is None:
            raise SimError(f"{block}: a device line this reader does not know: {line}")
        nodes.update(words[1:1 + count])
    return sorted(nodes - ports - {"0"})


def ldo_state(b, name, vref, iload, transistors):
    """The regulator's internal node voltages at DC for vref and the ring's load, {node: V}, for the lock
    decks' .ic: started from zero (uic), its lag network (Rg Cg, 66 ns) held vreg 5 mV low for about 100 ns
    at ss, the ring slow and the window missing an injection."""
    if "ldo" not in transistors:
        return {}
    nodes = subckt_nodes(b, "ldo")
    lines = include_lines(("bias",), transistors)
    lines += ["Vvss vss 0 0", "Vvdd vdd vss {vdd}", f"Vvref vref vss {vref:.7f}",
              f"xbias vdd vss vss vss ibcp ibldo vpre {instance('bias', transistors)}",
              "Vibcp ibcp vss 0.3",
              f"xldo vdd vss vref vreg ibldo {instance('ldo', transistors)}",
              f"Iload vreg vss {iload:.6e}", ".op", ".control", "run"]
    lines += [f"let ldo_{k} = v(xldo.{k})" for k in nodes]
    lines += [f"print ldo_{k}" for k in nodes] + [".endc"]
    path = b.deck(name, "\n".join(lines))
    values, _, _ = b.run(path, want=[f"ldo_{k}" for k in nodes])
    return {k: values[f"ldo_{k}"] for k in nodes}


def vref_for(b, name, vreg_target, iload, transistors):
    path = b.deck(name, ldo_deck(vreg_target, iload, transistors))
    b.run(path)
    data = np.loadtxt(path.parent / "ldo_dc.txt")
    vref, vreg = data[:, 0], data[:, 1]
    if not (vreg.min() <= vreg_target <= vreg.max()) or np.any(np.diff(vreg) <= 0):
        raise SimError(f"{path}: vreg does not pass {vreg_target:.4f} V monotonically over the sweep")
    return float(np.interp(vreg_target, vreg, vref))


MODEL_BIN = ROOT / "build" / "model" / "mdll_model"
REF_FIRST = 6e-9      # the deck's first reference edge: the first injection (the capture cycle); the divider,
                      # released at DIV_RST_UNTIL, arms its window about 4.5 ns later, before this edge
PFD_CLEAR = "v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.wsr)=0"  # the detector bench's .ic
DIV_RST_UNTIL = 1e-9  # the lock decks' divider reset, released while the ring runs free; from uic alone the
                      # divider counted from an illegal state (ss, N = 10: cycles of 7 and 2 periods after
                      # capture, the pump moving vctrl 13 mV on them)


def capture_cycles(run=subprocess.run):
    """The logic's count of reference cycles from the falling edge that raises inj_en to the one that raises
    cp_en (the Verilated logic, through the model's executable: `mdll_model --sequence`)."""
    if not MODEL_BIN.exists():
        raise SimError(f"{MODEL_BIN} is missing: make model-bin")
    proc = run([str(MODEL_BIN), "--sequence"], capture_output=True, text=True)
    found = re.findall(r"^capture_cycles = (\d+)$", proc.stdout, re.M)
    if proc.returncode != 0 or len(found) != 1:
        raise SimError(f"mdll_model --sequence failed: {proc.stdout}{proc.stderr}")
    return int(found[0])


def pump_on(capture, ref_first=REF_FIRST, f_ref=F_REF):
    """When cp_en rises in a lock deck: the logic raises inj_en at a falling edge of ref, half a period before
    the deck's first (capture) reference edge, and cp_en `capture` reference cycles after it."""
    if capture < 1:
        raise SimError(f"capture cycles {capture}: the pump would act on the capture cycle")
    return ref_first - 0.5 / f_ref + capture / f_ref


def lock_run_body(n, p, cycles, transistors, capture, phase_ps=30.0, step_ps=0.0, step_cycle=None, tmax=TMAX,
                  **extra):
    """The lock run's deck from presets p (presets()): the codes, vref on the filter, vreg at the lock
    voltage, started without an operating point (uic), a phase error of phase_ps, and optionally the
    reference step_ps late from edge step_cycle on; the regulator's nodes from p["ldo"] where given;
    extra goes to loopdeck.deck_body (ripple_mv ...)."""
    body, stop = loopdeck.deck_body(
        n=n, band=p["band"], trim=p["trim"], ltrim=p["ltrim"], vc0=p["vref"], vreg0=p["vlock"], uic=True,
        phase_ps=phase_ps, cycles=cycles, transistors=transistors, tmax=tmax, ref_first=REF_FIRST,
        cp_on=pump_on(capture), step_ps=step_ps, step_cycle=step_cycle, div_rst_until=DIV_RST_UNTIL,
        inj_on=REF_FIRST - 0.5 / F_REF, **extra)
    ic = []
    if "pfd" in transistors:
        # the detector's flip-flops clear, as the detector bench holds them: from every node at 0 V its
        # flops started in no legal state, up stayed low on a reference edge and the tt lock run stopped
        # with "Timestep too small" (node vdd) at 10.35 ns
        ic.append(PFD_CLEAR)
    if p.get("ldo"):
        # the regulator's own nodes at their DC values (ldo_state)
        ic.append(" ".join(f"v(xldo.{k})={v:.7f}" for k, v in sorted(p["ldo"].items())))
    if ic:
        body = body.replace("\n.ic ", f"\n.ic {' '.join(ic)} ", 1)
    return body, stop


def params_file(corner):
    """The model's parameter file of a corner (tests/cases, generated by the model bench); with
    MDLL_PARAMS_DIR set, that folder's params_<corner>.txt (the wire-doubling study's, benches/wire2.py)."""
    folder = os.environ.get("MDLL_PARAMS_DIR")
    return (Path(folder) if folder else ROOT / "tests" / "cases") / f"params_{corner}.txt"


CODES = re.compile(r"^codes_n(\d+): band = (\d+) trim = (\d+) ltrim = (\d+) lock_us = \S+ e_ps = (\S+)$", re.M)
# the same settled error as the loop bench measures it (the period ending on the injected edge less the mean
# of the others: e - D/(N-1)), on the line after each
CODES_E = re.compile(r"^codes_n(\d+)_e: e_ps = \S+ e_bench_ps = (\S+)$", re.M)


def parse_codes(stdout, ns):
    """{n: {band, trim, ltrim, e (the model's settled injected-edge error, s), e_bench (the same as the loop
    bench measures it, s)}} from `mdll_model --codes`; every N asked for must be there, once, with both."""
    found = {}
    for m in CODES.finditer(stdout):
        n = int(m.group(1))
        if n in found:
            raise SimError(f"mdll_model --codes printed N = {n} twice")
        e = float(m.group(5))
        if not math.isfinite(e):
            raise SimError(f"mdll_model --codes printed a settled error of {m.group(5)} at N = {n}")
        found[n] = {"band": int(m.group(2)), "trim": int(m.group(3)), "ltrim": int(m.group(4)), "e": e * 1e-12}
    missing = sorted(set(ns) - set(found))
    if missing:
        raise SimError(f"mdll_model --codes printed no codes for N = {missing}: {stdout!r}")
    for m in CODES_E.finditer(stdout):
        n = int(m.group(1))
        e = float(m.group(2))
        if n in found:
            if "e_bench" in found[n] or not math.isfinite(e):
                raise SimError(f"mdll_model --codes printed the bench's settled error at N = {n} twice or garbled")
            found[n]["e_bench"] = e * 1e-12
    missing = sorted(n for n in ns if "e_bench" not in found[n])
    if missing:
        raise SimError(f"mdll_model --codes printed no e_bench_ps for N = {missing}")
    return {n: found[n] for n in ns}


class CodesNotLocked(SimError):
    """The model's cold start did not lock: the logic calibrated no codes."""


def model_codes(corner, ns, sets=(), run=subprocess.run, path=None):
    """The codes the logic calibrates at the corner: the Verilated logic's cold start in the model
    (`mdll_model --codes`) on the corner's parameter file (or the file at path), with sets ("KEY=VALUE")
    overriding keys. A cold start that does not lock raises CodesNotLocked."""
    if not MODEL_BIN.exists():
        raise SimError(f"{MODEL_BIN} is missing: make model-bin")
    path = Path(path) if path is not None else params_file(corner)
    if not path.exists():
        raise SimError(f"{path} is missing: the model's parameter file of corner {corner}")
    cmd = [str(MODEL_BIN), "--params", str(path)]
    for kv in sets:
        cmd += ["--set", kv]
    cmd.append("--codes")
    for n in ns:
        cmd += ["--n", str(n)]
    proc = run(cmd, capture_output=True, text=True)
    if proc.returncode == 3:
        raise CodesNotLocked(f"{' '.join(cmd)}: {proc.stderr.strip()}")
    if proc.returncode != 0:
        raise SimError(f"{' '.join(cmd)}: exit {proc.returncode}: {proc.stdout}{proc.stderr}")
    return parse_codes(proc.stdout, ns)


def presets(b, n, vpre, codes, transistors, cpu, charge_secant=False):
    """The lock run's presets for one N at the bench's corner: the logic's codes (codes: band, trim,
    ltrim), the ring's frequency at vpre and vpre +- 10 mV for the first guess, the lock voltage (the
    free-running ring at N f_ref, or the charge secant) and the regulator's vref for it.
    The lock voltage puts the free-running ring where the injected-edge error e = T_ref - N T_ring is the
    model's settled error at these codes (codes["e"]), so that the lock run starts near its balance and
    its error drifts little before the step.
    Returns {band, trim, ltrim, vlock, vref, iring, converged}; the CPU time of each deck goes to cpu."""
    target = n / (T_REF - codes["e"])
    band = codes["band"]
    f0, cpu[f"ring_n{n}_b{band}"] = ring_freq(b, f"ring_n{n}_b{band}", vpre, band, n, transistors)
    f_lo, cpu[f"ring_n{n}_lo"] = ring_freq(b, f"ring_n{n}_lo", vpre - 0.01, band, n, transistors)
    f_hi, cpu[f"ring_n{n}_hi"] = ring_freq(b, f"ring_n{n}_hi", vpre + 0.01, band, n, transistors)
    slope = (f_hi - f_lo) / 0.02
    v0 = vpre + (target - f0) / slope
    b.note(f"N={n}: band {band} ({f0 / 1e9:.4f} GHz at vpre), df/dv {slope / 1e9:.3f} GHz/V, "
           f"first guess {v0 * 1e3:.2f} mV")
    if charge_secant:
        vlock, iring, conv = lock_voltage(b, n, band, v0, 2e-3, vpre, transistors, cpu)
    else:
        vlock, iring, conv = ring_lock_voltage(b, n, band, target, v0, 1e-3, transistors, cpu)
    b.note(f"N={n}: lock voltage {vlock * 1e3:.4f} mV ({'converged' if conv else 'NOT converged'}), "
           f"ring current {iring * 1e3:.3f} mA")
    vref = vref_for(b, f"ldo_n{n}", vlock, iring, transistors)
    b.note(f"N={n}: vref for that vreg {vref * 1e3:.4f} mV")
    ldo = ldo_state(b, f"ldo_state_n{n}", vref, iring, transistors)
    return {"band": band, "trim": codes["trim"], "ltrim": codes["ltrim"], "vlock": vlock, "vref": vref,
            "iring": iring, "converged": conv, "ldo": ldo}


def transistor_blocks(args):
    """The blocks a run takes as transistors: none with --behavioural, those of --transistors a,b,...,
    else every block (loopdeck.BLOCKS)."""
    if args.behavioural:
        return ()
    if args.transistors is not None:
        return tuple(x for x in args.transistors.split(",") if x)
    return loopdeck.BLOCKS


if __name__ == "__main__":
    import sys
    from spicerun import help_asked
    help_asked(__doc__)
    sys.exit(f"{sys.argv[0]}: a module of the benches; -h for its description")
