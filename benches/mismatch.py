#!/usr/bin/env python3
"""mismatch: the detector + pump + trims + replicas mismatch bench, at one corner (the architecture plan,
"Lock point and static error", "Budgets" and "Benches, figures and runs"; design review R4, R5, L3, M4).

Mismatch. The kit has no mismatch models, so every transistor of the blocks that set the static error's
offsets gets BSIM-CMG's instance parameter delvtrand, drawn independently per device from a normal
distribution of sigma 15 mV (SIGMA_V, the same for every device whatever its size) by numpy's
default_rng(seed), seeds 1..20 (SEEDS); seed 0 is the same netlist with every delvtrand at 0. The blocks:
pfd (with its two lock-point trims), cp, the injection trim (on the fb path), refbuf (its receiver
and its tap of refd: the copy of the fb path's inverter and NOR, its up-shifter, hold and trim at code 16),
and the real path's blocks that the tap stands for (design review M4): pulse, win, the fb path's lvl and
hold, drawn in that order. Each instance
gets its own copy of its subcircuit, written into the seed's run folder with delvtrand=<value> on each
device line and included in place of the cells' own: the decks instantiate the usual names (pfd, cp,
trim, refbuf, pulse, win, lvl, hold); the children inside pfd and refbuf are renamed copies
(trim_pfd_xlt, ...); every other block is the cells' own. In the kit's BSIM-CMG (OSDI) a positive
delvtrand lowers |Vth|: checked at tt on one 2-fin LVT device each way, +15 mV raised an NMOS's current
13 % (0.4 V on the gate), -15 mV lowered it 13 %, +15 mV raised a PMOS's 15 % (0.3 V). The draw is
symmetric, so the sign convention does not bias the result; each seed's draws are summarised in
bench.log and stand in its cells file.
Not drawn: the ring's mux (refd's pair against x3's pair pulling x1, and the PMOS that hold x1): it
sits inside the ring, and its drive is only seen with a running ring (no such deck here: the skew
bench's pair of ring decks takes about 6 CPU minutes). Its refd gates load refd in the skew deck as
dummies, undrawn.

Plain decks (benches/, each runs alone at tt from there; the script sets their parameters):
  mismatch_sign.sp    the detector bench's circuit (benches/pfd.py: refp and fb through 200 ohm, pump on
                      an ideal 20 uA, filter preset then released), lt the ltrim code: a 4 ns cycle
                      with fb at tauw = SIGN_WARM_PS (-20 ps, as the model bench's decks after a 1),
                      whose sign must read 1, then one at the offset tau; sign read 0.5 ns after that
                      edge (the flop's decision after a 1: the model bench's row sign_history holds it
                      within 0.5 ps of its decision after a 0). 1 ps time points from 12 ps before the
                      judged edges for 82 ps.
  mismatch_charge.sp  the same circuit, one cycle at one offset: the pump's net charge over it (the
                      detector bench's window), the first cycle after the operating point; 1 ps time
                      points from 30 ps before the edges for 170 ps (the charge needs them to about
                      120 ps after the later edge: seed 0, tt, a grid of 130 ps moved charges by up to
                      0.002 fC, one of 160 ps left those of one of 260 ps within 1e-6 fC)
  mismatch_skew.sp    ref -> refbuf -> refi -> pulse -> refd (into the mux's refd gates and band bank)
                      and refbuf's tap of refd -> refp at the detector, against the fb path x3 -> win
                      (window opened by x1, arm and inj_en high, as in an injecting cycle) -> fb -> lvl
                      -> hold -> the injection trim -> the detector's fb;
                      x1 and x3 vreg-level edges through 200 ohm, vreg 0.40 V (the model's skew is at
                      vreg 0.40 V), ref at 1 ns a cycle, one edge per trim code (the first a warm-up):
                      s(code) = [t(refd) - t(refp)] + [t(fbv) - t(x3)], each at its half swing (the
                      injected edge's lead on refp less the natural edge's, but for the mux's two
                      branches). No operating point: the supplies ramp up from zero (uic), the warm-up
                      edge at 0.5 ns (seed 0, tt: s as at 1.5 ns to 0.001 ps); nedge = 2 to 4 edges, one
                      more than the codes missing (a settling round's deck for one code runs 2 edges).
                      5 ps largest step (LTE between; seed 0, tt: s -10.96 ps at code 20, -10.28 at a
                      2.5 ps and -10.22 at a 1 ps step, so s carries about -0.7 ps of step error, the
                      same at every seed to the extent that the shifts from seed 0 cancel it; not changed).
  Time steps of the detector decks: between the judged grids a 50 ps largest step (tmax), and a breakpoint
  every 10 ps (steps of 1 to 4 ps) for 100 to 420 ps from every other edge: the preset's release, the first
  cycle's edges, fb's falls; every 5 ps at the sign deck's first refp fall, whose state sets the judged
  cycle's decision (at 10 ps there seed 0's decision point moved 0.025 ps from a run at 1 ps steps
  throughout, at 5 ps 0.003 ps). Without those points a 10 to 50 ps step steps over the detector's
  response to an edge (up and dn never rose in the first cycle) and the run stops ('timestep too small'
  at ibias). Checked at seed 0, tt, against the decks at 5 ps throughout: the charges at fb 4, 6.42 and
  9 ps within 0.00002 fC (a run at 1 ps steps throughout gives the same); the sign flop's decision point
  4.867-4.875 ps against 4.832 at 5 ps and 4.877 at 1 ps steps throughout (seed 4: 5.941 against 5.910): the
  5 ps step at the first cycle's refp fall put it 0.03 to 0.045 ps early. Seed 0's decision point lies
  within 0.003 ps of the search's point 4.875 ps: this deck reads 0 there, as the 5 ps deck did, while
  a form with its 1 ps grid from 30 ps before for 130 ps read 1 (and 0 at 4.8745 ps), which moved every
  seed's sign zero key by -0.25 ps and the codes of six of eighteen seeds (tt run of that form).
  Without an operating point (the last CI run's ff seed 8 sign deck; at ff these decks miss it for many
  seeds, seed 8 not among them: seed 2's sign deck missed it with DC supplies, with abstol at its default
  and without the filter's .ic, while the detector bench's own form of the deck found it; cause not found):
  a deck whose operating point is not found runs once more from stated initial values, noted in bench.log:
  the sign deck with uic = 1 (supplies ramped up from zero, a refp pulse at tclr = 1.5 ns to clear the flip-
  flops (ff, seed 4: at 0.5 ns with a 3.5 ps step it stopped on 'timestep too small'; at 1.5 ns it ran with
  5 ps and stopped with 3.5 ps), the first cycle at SIGN_WARM_UIC_PS = -20 ps: at 0 ps the first cycle after
  power-up read 0 at tt; seed 0, tt: 4.75 ps read 1 as with the operating point), the charge deck as
  mismatch_charge_uic.sp (the pump's dump node and the filter start at the preset level, the clearing pulse
  at 0.5 ns (at 1.5 ns the charge moved 0.004 fC), the preset lasts 4.5 ns; seed 0, tt, -1.04 ps: its charge
  0.0015 fC, 0.06 ps, from the operating point's). A deck that still fails is a failure of the bench. One
  that stops on 'timestep too small' runs again with each largest step of TMAX_RETRY smaller than its own
  in turn (5 ps, then 3.5 and 1 ps; ff, seeds 0 and 8: two of four skew decks, both then ran); a deck
  started without an operating point runs at TMAX_UIC = 5 ps (its supplies' ramp and the clearing pulse
  have no breakpoint grid). The detector decks set abstol = 1e-10 A, for fewer Newton
  iterations a time point (seed 0, tt: the charges of five cycles within 0.00002 fC of the default's);
  vntol 1e-5 or 1e-4 and reltol 2e-3 changed neither deck's iterations by 2 %.
Tried and not kept: one deck per seed walking a grid of offsets cycle by cycle. The pump's charge per
cycle needs the 4 ns reference period (at 1 ns cycles the lock point moved 1 ps) and 1 ps time points for
about 150 ps of each cycle, so a walked reading costs what a deck does; the sign flop's decision point
moved with a 2 ns period (seed 0 read 1 at 4.875 ps instead of 0) and with the 1 ps points left out
(2 ps). A walk at the resolutions below needs many more readings than the searches, which halve their
bracket with each deck. Also tried and not kept (seed 0, tt): the judged grids at a breakpoint every 2 or
2.5 ps (steps to 0.8 or 1 ps; charges moved up to 0.001 fC, 0.02 to 0.04 ps), or 1 ps to 50-90 ps after the
edge and 2 or 2.5 ps to 140 ps (up to 0.0014 fC); the other edges at a breakpoint every 20 ps (the run
stopped at fb's fall); a larger largest step without those points (stopped); a 0.8 ns skew cycle (s moved
0.09 ps); no warm-up edge in the skew deck (its first edge's fb path 0.6 ps off the others'); Gear
integration in the skew deck (s moved 0.8 ps).
The cost of a deck is its Newton iterations (the device evaluations, 85 % of a sign deck's CPU): about 4.5
time points a ps in a 1 ps breakpoint grid (ngspice starts each interval at a tenth of it) against 0.2 at
a 5 ps step, so after the cuts above the judged grids take 35 % (sign) and 70 % (charge) of a deck's points.

Per seed, the offsets (ps, the detector bench's frame):
  sign zero    sign_search: from the file's pfd_sign_zero_s, a step of 0.5 ps past the last reading on
               the side of the change (doubling while it stays on one side), then halving the bracket
               to 0.25 ps: the bracket's middle (+-0.125 ps)
  lock point   lock_search at the nominal ltrim code, from the file's pfd_tau0_s + pfd_lt_lsb_s (ltrim -
               16): a first step on the charge's expected shape (at most MAX_STEP_PS = 12 ps: at 4 ps
               the first step of seven of twenty seeds at tt was cut), then secant steps
               to the line's zero (SECANT_OVER = 1, once 1.1 times it, to make a bracket), until a
               bracket of 0.5 ps (its line's zero) or a reading within 0.05 ps of zero (at half the
               expected slope; the zero then along the measured slope). At tt the searches of seed 0 and
               the 20 seeds took 68 decks with a 4 ps step and 1.1, 59 with these
  s(trim)      the skew deck at the nominal trim code and its neighbours; the trim's step is the local
               one, (s(g + 1) - s(g - 1)) / 2
The model's keys for the seed are the file's values moved by the seed's shifts from seed 0 (so seed 0
gives the file's own, and its codes are the loop run's): pfd_sign_zero_s by the sign zero's shift,
pfd_tau0_s by the lock point's shift at the nominal ltrim code (pfd_lt_lsb_s is the file's), trim_lsb_s
scaled by the local steps' ratio, skew_e16_s such that e at the nominal trim code moves by s's shift there.
The codes: the Verilated logic's cold start in the model (benches/presets.py model_codes: build/model/
mdll_model --params tests/cases/params_<corner>.txt --set KEY=VALUE ... --codes --n 16). The model's trims
are linear in the code, and the transistors' are not (their steps move with mismatch), so the pick is
settled (settle_codes): the transistors are read at the picked codes (the lock point at the ltrim code,
s at the trim code and its neighbours), the model's keys re-anchored there (e and the lock point as
read, the trim's step the local one) and the model asked again, until it picks the codes it was anchored
at (at most 3 rounds; a seed that does not settle keeps the last pick and is counted).

Residual r at the codes (transistors at the seed's codes): in normal running the pump holds fb on its
charge balance for the ltrim code (the pump current is the calibration's, design review C2), and the
injected edge leads refp by s(trim); so, in the model's frame (model/refpath.h, model/detector.h: e =
t_inj - t_nat = inj_offset(trim) - tau with tau the lock point),
  r = [skew_e16_s + trim_lsb_s (g - 16) + s(trim) - s_0(g)] - [pfd_tau0_s + pfd_lt_lsb_s (l - 16)
      + tau_lock(ltrim) - tau_lock,0(l)],
the file's values, g and l the nominal codes, s_0 and tau_lock,0 seed 0's readings, at the settled
codes (a lock point there: lock_search from the nominal code's point along the file's step, accepting a
reading within 0.2 ps of zero along this seed's slope). r_0 is seed 0's r (the model's e at the nominal
codes less what the model adds to it). The model's own last-cycle e at the seed's keys (mdll_model
--trace --preset --n 16) is logged beside r for comparison; it is no figure.
Not measured: the ring's mux (above); the sign flop's repeatability (no noise in the decks) and its
dependence on the cycle before beyond the one case above; the lock-point trim's step per code at each
seed (the file's is used for the search's start only: the lock point is read at the seed's code); the
trims' steps away from the codes read (the model's search passes them on its way, with the linear trim
through the anchor); the fb path's delay with the ring's own x3 edge (the deck's x3 is a bench edge:
its shift from seed 0 is win's and lvl's).
Cost (make mismatch CORNER=c, MISMATCH_WORKERS=3, seed 0 and 20 seeds; CPU with the runs that failed and
ran again; before: the decks at 5 ps throughout, the 1 ps grids of 130 and 260 ps, 4 skew edges a deck,
the lock search's 4 ps step and 1.1, run from a copy of the tree before on the same machine):
  tt  before 19.6 CPU minutes, 7.1 wall, 224 decks (81 sign 4.7 s, 94 charge 5.2 s, 49 skew 6.1 s),
      1.18 M Newton iterations; now 11.5, 4.1 wall, 214 decks (79 sign 2.7 s, 85 charge 2.8 s, 50 skew
      4.7 s), 0.70 M iterations; every seed's sign zero and codes as before but seed 9's (sign zero 4.25
      to 4.5 ps: its decision point moved up with the accuracy above; codes 22, 22 to 24, 23; r_s - r_0
      -1.71 to -0.18 ps), the others' r_s - r_0 within 0.011 ps, r_0 -2.215 ps as before
  ss  before 18.4, 222 decks; now 12.2, 216 decks; every seed's sign zero and codes as before, r_s - r_0
      within 0.009 ps
  ff  before 30.3, 345 deck runs (125 of them stopped and ran again, 50 without an operating point); now
      21.7, 312 runs (98 again, 42 without an operating point); as before but seeds 3, 7 and 11 (trim
      codes 23, 29, 24 to 22, 28, 22; r_s - r_0 -1.25, -1.63, -1.12 ps: seed 3's lock point 13.21 to
      13.18 ps, both within the search's 0.05 ps, and seed 7's points 0.014 ps apart turned the model's
      pick; seed 11's sign zero 4.5 to 4.75 ps) and the sign zeros of seeds 1 and 13 (-0.25, +0.25 ps);
      2 seeds unsettled (4 before); r_0 -2.255 ps as before
A seed takes 5 to 15 decks (a skew deck, 3 to 5 sign decks, 1 to 4 charge decks, and one more charge
and skew deck for each code the settling moves). The judged 1 ps grids are now 35 % (sign) and 70 %
(charge) of a detector deck's time points, and most of a skew deck's points are at its 5 ps step; at ff
the runs that stop and run again at a smaller step, most of them started without an operating point,
take a third of the CPU. On a machine shared with other benches a deck took 2 to 3 times its CPU alone (the
bench's 47.4 CPU minutes at tt before, MISMATCH_WORKERS=2).

Static error (design review L3): loop.static_err_ps = max over seeds of |e_0 + (r_s - r_0)|, e_0 the loop
run's injected-edge error at the nominal codes: combine(e0, {seed: r_s}, r_0), which the loop bench calls.
A seed whose keys leave the model's cold start unlocked (the logic calibrates no codes: a trim that
cannot reach the seed's offset ends in trim_sat) has no residual; run() lists it, combine() refuses it,
and main() prints the other seeds' figures and then exits 1.

Figures (make mismatch CORNER=tt): mismatch_r0_ps; mismatch_worst_shift_ps (r_s - r_0 of the largest
magnitude, signed), mismatch_shift_max_ps, mismatch_shift_min_ps (the most positive and the most negative
r_s - r_0: with e_0 they give the worst |e_0 + shift|), mismatch_worst_seed, mismatch_unlocked_seeds
(the count of seeds the logic could not calibrate; any is a failure: exit 1), mismatch_unsettled_seeds;
with --e0-ps E also
mismatch_static_err_ps = combine(E, ...) and its seed; cpu_min_total and wall_min. Per seed lines
(offsets, codes, r_s, the model's e) in bench.log. $MISMATCH_WORKERS ngspice runs at a time (default 2),
one thread each, seeds side by side, a seed's decks one after another.

`python3 benches/mismatch.py selftest` checks the measuring functions on inputs with known answers.
"""
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

import measure  # noqa: E402
import model  # noqa: E402
import pfd  # noqa: E402
import presets  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import Bench, SimError, entry, figure, must_raise, step_collapsed  # noqa: E402

SEEDS = tuple(range(1, 21))     # mismatch seeds; seed 0 is the netlist without mismatch
SIGMA_V = 0.015                 # delvtrand sigma, V, every device
N_CODES = 16                    # the N whose codes the logic calibrates (--codes --n 16)
CODE_ROUNDS = 3                 # the model's picks re-anchored at most this often
TOP = ("pfd", "cp", "trim", "refbuf", "pulse", "win", "lvl", "hold")    # replaced by the seed's copies
CHILDREN = {"pfd": ("trim",), "refbuf": ("trim", "capbank", "lvl", "hold"), "pulse": ("capbank",)}   # copied where present
VREG = 0.40                     # refbuf's vreg domain (the model's skew is at vreg 0.40 V)
MID = 16                        # the trims' centre code
SIGN_SPAN_PS = 0.5              # the sign search's first step from its centre
SIGN_STEP_PS = 0.25             # it ends on a bracket this wide (the zero +- 0.125 ps)
SIGN_MAX_DECKS = 12
CHARGE_BRACKET_PS = 0.5         # the lock search ends on a bracket this wide...
ZERO_NEAR_PS = 0.05             # ...or a reading this near zero along the bracket's slope,
ZERO_NEAR_SLOPE_PS = 0.2        # ...or, along a slope measured at this seed's lock point, this near
MAX_STEP_PS = 12.0              # its longest step without a bracket (tt: seeds' lock points 1.5-13.8 ps,
                                # the file's 6.4 ps; at 4 ps the first step of seven of twenty was cut)
SECANT_OVER = 1.0               # a secant step's length over the step to the line's zero
CHARGE_MAX_DECKS = 5
SLOPE_GUESS = 0.045             # fC/ps: the charge's slope near the lock point before one is measured
                                # (the detector bench's tt runs: 0.048 fC/ps within 0.06 ps of zero)
SHAPE_A = 0.020                 # fC/ps and fC: the charge's shape for the lock search's first step
SHAPE_B = 0.015
SIGN_WARM_PS = -20.0            # a sign deck's first cycle: fb this early (sign 1 whatever a seed's zero), as
                                # the model bench's decks after a 1
SIGN_WARM_UIC_PS = -20.0        # ...and without an operating point
TMAX_UIC = 5e-12                # the largest step of a deck started without an operating point (the
                                # supplies' ramp and the clearing pulse have no breakpoint grid)
DECK_TMAX = {"mismatch_sign": 50e-12, "mismatch_charge": 50e-12,     # each deck's largest step, set by
             "mismatch_charge_uic": TMAX_UIC, "mismatch_skew": 5e-12}   # the bench (the decks' defaults)
TMAX_RETRY = (5e-12, 3.5e-12, 1e-12)   # a deck's largest steps on its tries after 'timestep too small': at ff
                                # the detector's 1-1.5 ps nodes ring at larger steps (benches/supply.sp);
                                # seed 2's sign deck, started without an operating point, stopped at 3.5 ps


# ================================================================ the netlist copies

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)
_INCLUDE = re.compile(r"""^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""", re.I)


def read_cells(path, depth=0):
    """The cells' text with every .include line replaced by its file's text (recursively)."""
    path = Path(path)
    if depth > 8:
        raise SimError(f"{path}: .include nested too deep")
    if not path.is_file():
        raise SimError(f"no cells file {path}")
    out = []
    for line in path.read_text(errors="replace").splitlines():
        m = _INCLUDE.match(line)
        if m:
            inc = Path(m[1])
            inc = inc if inc.is_absolute() else path.parent / inc
            out.append(read_cells(inc, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def split_subckts(text):
    """(the lines outside every subcircuit, {name: [lines from .subckt to .ends]}); a nested, unended
    or repeated subcircuit raises."""
    rest, subs, cur = [], {}, None
    for line in text.splitlines():
        m = _SUBCKT.match(line)
        if m:
            if cur is not None:
                raise SimError(f"subcircuit {m[1]} starts inside {cur}")
            cur = m[1].lower()
            if cur in subs:
                raise SimError(f"subcircuit {cur} is defined twice")
            subs[cur] = [line]
        elif cur is not None:
            subs[cur].append(line)
            if _ENDS.match(line):
                cur = None
        else:
            rest.append(line)
    if cur is not None:
        raise SimError(f"subcircuit {cur} has no .ends")
    return rest, subs


def is_device(line):
    """A transistor instance line (instances start with N)."""
    s = line.lstrip()
    return bool(s) and s[0] in "Nn"


def with_delvtrand(lines, new_name, values, rename):
    """A copy of a subcircuit's lines named new_name, device k carrying delvtrand=values[k] (before any
    ';' comment), and each X line whose subcircuit is in rename ({(instance, subckt): new}) renamed."""
    out, k = [], 0
    for i, line in enumerate(lines):
        if i == 0:
            parts = line.split()
            out.append(" ".join([parts[0], new_name] + parts[2:]))
            continue
        body, sep, comment = line.partition(";")
        if is_device(line):
            if k >= len(values):
                raise SimError(f"{new_name}: more devices than drawn values")
            if re.search(r"\bdelvtrand\s*=", body, re.I):
                raise SimError(f"{new_name}: {body.split()[0]} already sets delvtrand")
            body = body.rstrip() + f" delvtrand={values[k]:.6e}"
            k += 1
            line = body + ("  " + sep + comment if sep else "")
        elif line.lstrip()[:1] in ("X", "x"):
            parts = body.split()
            key = (parts[0].lower(), parts[-1].lower())
            if key in rename:
                parts[-1] = rename[key]
                line = " ".join(parts) + ("  " + sep + comment if sep else "")
        out.append(line)
    if k != len(values):
        raise SimError(f"{new_name}: {k} devices, {len(values)} values")
    return out


def device_count(lines):
    return sum(1 for line in lines[1:] if is_device(line))


def seed_netlist(cells, seed, sigma=SIGMA_V):
    """The cells with TOP's subcircuits (and their CHILDREN's instances) replaced by copies carrying
    delvtrand. Returns (netlist text, {copy: [(device, delvtrand)]}). seed 0: every value 0."""
    rest, subs = split_subckts(cells)
    for name in set(TOP) | {c for cs in CHILDREN.values() for c in cs}:
        if name not in subs:
            raise SimError(f"the cells define no subcircuit {name}")
    rng = np.random.default_rng(seed)
    plan = []                       # (source subckt, copy name, rename map), in draw order
    for top in TOP:
        rename = {}
        kids = []
        for line in subs[top][1:]:
            if line.lstrip()[:1] in ("X", "x"):
                parts = line.partition(";")[0].split()
                if parts[-1].lower() in CHILDREN.get(top, ()):
                    new = f"{parts[-1].lower()}_{top}_{parts[0].lower()}"
                    rename[(parts[0].lower(), parts[-1].lower())] = new
                    kids.append((parts[-1].lower(), new, {}))
        plan.append((top, top, rename))
        plan += kids
    text, table = ["* every block; " + ", ".join(n for _, n, _ in plan) + f" with delvtrand (seed {seed})"], {}
    for src, name, rename in plan:
        n = device_count(subs[src])
        values = np.zeros(n) if seed == 0 else rng.normal(0.0, sigma, n)
        devices = [ln.split()[0] for ln in subs[src][1:] if is_device(ln)]
        table[name] = list(zip(devices, values.tolist()))
        text += with_delvtrand(subs[src], name, values, rename)
    replaced = set(TOP)
    for name, lines in subs.items():
        if name not in replaced:
            text += lines
    return "\n".join(rest + text) + "\n", table


_RUN_NOTE = re.compile(r"^\S+\.sp: exit -?\d+, cpu ([0-9.]+) s, wall ")   # Bench.run's line for each deck


class SeedBench(Bench):
    """A seed's run folder inside the bench's, whose decks include the seed's cells. Its decks run at a
    lower priority (spicerun.Bench.nice), beside the loop bench's lock runs."""

    nice = 10

    def __init__(self, parent, seed, cells_text):
        self.parent, self.seed = parent, seed
        self.name, self.corner, self.params = parent.name, parent.corner, parent.params
        self.header, self.env, self.log = parent.header, parent.env, parent.log
        self.folder = parent.folder / f"seed{seed:02d}"
        self.folder.mkdir(parents=True, exist_ok=True)
        netlist, self.table = seed_netlist(cells_text, seed)
        self.cells = self.folder / f"cells_seed{seed:02d}.spice"
        self.cells.write_text(netlist)
        self.cpu = 0.0
        self.decks = []             # (deck, cpu s, deck_effort) in the order run

    def note(self, text):
        self.parent.note(f"seed {self.seed}: {text}")
        m = _RUN_NOTE.match(text)
        if m:
            self.last_cpu = float(m[1])

    def run(self, path, want=(), stop=None):
        """Bench.run, its CPU time counted for the seed (a run that fails too: Bench.run notes its CPU time
        before it raises) and its effort (deck_effort) noted."""
        self.last_cpu = 0.0
        try:
            out = Bench.run(self, path, want, stop)
        except SimError:
            self.cpu += self.last_cpu
            raise
        self.cpu += out[2]
        eff = deck_effort(out[1])
        self.decks.append((Path(path).stem, out[2], eff))
        self.note(f"{Path(path).name}: {eff['points']} time points ({eff['rejected']} rejected), "
                  f"{eff['tran_iters']} transient and {eff['op_iters']} operating-point iterations, "
                  f"{eff['tran_iters'] / max(1, eff['points']):.2f} a point; transient {eff['tran_s']:.2f} s "
                  f"of {out[2]:.2f} cpu s")
        return out


# ================================================================ measuring functions (pure)

_EFFORT = {"iters": "Total iterations", "tran_iters": "Transient iterations", "points": "Transient timepoints",
           "rejected": "Rejected timepoints", "tran_s": "Transient analysis time"}


def deck_effort(log_text):
    """A deck's effort from the lines its `rusage totiter traniter tranpoints rejected trantime` printed:
    {iters, tran_iters, op_iters (the operating point's: iters - tran_iters), points, rejected, tran_s}.
    A line missing, twice or not a number raises."""
    out = {}
    for key, label in _EFFORT.items():
        found = re.findall(rf"^\s*{label}\s*=\s*(\S+)\s*$", log_text, re.M)
        if len(found) != 1:
            raise SimError(f"deck effort: {len(found)} lines '{label} = ...', not one")
        try:
            out[key] = float(found[0]) if key == "tran_s" else int(found[0])
        except ValueError:
            raise SimError(f"deck effort: {label} = {found[0]!r} is not a number") from None
    out["op_iters"] = out["iters"] - out["tran_iters"]
    if out["op_iters"] < 0 or min(out.values()) < 0:
        raise SimError(f"deck effort: inconsistent counts {out}")
    return out


def charge_zero(taus, charges):
    """The offset (ps) where the pump's net charge crosses zero: the line through the neighbouring readings
    in tau across which it changes sign (taus in ps, charges in fC, any order). The charge must rise
    through zero with tau (fb later: more up), once; one sign only, or a falling crossing, raises."""
    taus = measure.finite(taus, "charge zero offsets")
    charges = measure.finite(charges, "charge zero charges")
    if len(taus) != len(charges) or len(taus) < 2:
        raise SimError("charge zero: one charge for each offset, two at least")
    pts = sorted(zip(taus, charges))
    pairs = [(b[0] - a[0], a, b) for a, b in zip(pts, pts[1:]) if a[1] < 0 <= b[1]]
    if any(a[1] >= 0 > b[1] for a, b in zip(pts, pts[1:])):
        raise SimError(f"charge zero: the charge falls through zero in {pts}")
    if not pairs:
        raise SimError(f"charge zero: the charges {charges} do not change sign")
    if len(pairs) > 1:
        raise SimError(f"charge zero: the charge crosses zero more than once in {pts}")
    _, (t0, q0), (t1, q1) = pairs[0]
    return t0 + (t1 - t0) * (-q0) / (q1 - q0)


def bracket_width(taus, charges):
    """The width (ps) of the step of taus in which the charge crosses zero (as charge_zero finds it)."""
    pts = sorted(zip(measure.finite(taus, "offsets"), measure.finite(charges, "charges")))
    for a, b in zip(pts, pts[1:]):
        if a[1] < 0 <= b[1]:
            return b[0] - a[0]
    raise SimError("bracket width: the charge does not cross zero")


def sign_bounds(seen):
    """(the largest tau with sign 1, the smallest with sign 0), None where there is none; seen {tau: sign}.
    The readings must be 1s then 0s in tau (fb early reads 1), each a clean level."""
    pts = sorted(seen.items())
    signs = [v for _, v in pts]
    if any(v not in (0, 1) for v in signs):
        raise SimError(f"sign search: a reading between the rails in {signs}")
    if any(a < b for a, b in zip(signs, signs[1:])):
        raise SimError(f"sign search: sign {signs} over {[t for t, _ in pts]} ps rises with tau")
    ones = [t for t, v in pts if v == 1]
    zeros = [t for t, v in pts if v == 0]
    return (max(ones) if ones else None), (min(zeros) if zeros else None)


def sign_search(read, centre, span=None, step=None, most=None):
    """The sign flop's zero (ps): read(tau) -> sign at centre, then span past the last reading on the side
    the zero lies (doubling while it stays on one side), then halving the bracket until it is no wider
    than step. Returns (the bracket's middle, {tau: sign}). More than `most` readings raises."""
    span = SIGN_SPAN_PS if span is None else span
    step = SIGN_STEP_PS if step is None else step
    most = SIGN_MAX_DECKS if most is None else most
    measure.finite([centre, span, step], "sign search")
    if span <= 0 or step <= 0:
        raise SimError("sign search: span and step must be positive")
    seen, t, reach = {}, centre, span
    for _ in range(most):
        seen[round(t, 6)] = read(t)
        lo, hi = sign_bounds(seen)
        if lo is None:
            t, reach = hi - reach, 2 * reach
        elif hi is None:
            t, reach = lo + reach, 2 * reach
        elif hi - lo <= step + 1e-9:
            return 0.5 * (lo + hi), seen
        else:
            t = 0.5 * (lo + hi)
    raise SimError(f"sign search: no bracket of {step} ps after {most} readings: {sorted(seen.items())}")


def lock_search(read_q, start, slope, measured=False, most=None):
    """The lock point (ps) at one lt code, the zero of the pump's net charge; read_q(tau) -> fC. The first
    reading at start, then: with a bracket (a reading of each sign), its line's zero; without, SECANT_OVER
    times the step to zero along the line through the two readings nearest zero (rising), or from one
    reading the step on the charge's expected shape (shape_step), at most MAX_STEP_PS. Done when the
    bracket is no wider than CHARGE_BRACKET_PS (its line's zero), or a reading lies within ZERO_NEAR_PS
    of zero at half SLOPE_GUESS (the zero along the
    bracket's or those two readings' slope), or, with measured (slope is this seed's own at a lock
    point), within ZERO_NEAR_SLOPE_PS along slope. Returns (zero, slope there, [(tau, q)]); more than
    `most` readings raises."""
    most = CHARGE_MAX_DECKS if most is None else most
    measure.finite([start, slope], "lock search")
    if slope <= 0:
        raise SimError("lock search: the slope must be positive")
    pts, t = [], start
    for _ in range(most):
        pts.append((t, read_q(t)))
        taus, qs = [p[0] for p in pts], [p[1] for p in pts]
        near_t, near_q = min(pts, key=lambda p: abs(p[1]))
        try:
            width, local = bracket_width(taus, qs), local_slope(taus, qs)
        except SimError:
            width, local = None, None
        if local is None and len(pts) >= 2:
            (ta, qa), (tb, qb) = sorted(pts, key=lambda p: abs(p[1]))[:2]
            if ta != tb and (qb - qa) / (tb - ta) < 0:
                raise SimError(f"lock search: the charge falls with tau: {pts}")
            if ta != tb and (qb - qa) / (tb - ta) > 0:
                local = (qb - qa) / (tb - ta)
        if width is not None and width <= CHARGE_BRACKET_PS:
            return charge_zero(taus, qs), local, pts
        if abs(near_q) <= ZERO_NEAR_PS * SLOPE_GUESS / 2:
            use = local or slope
            return near_t - near_q / use, use, pts
        if measured and abs(near_q) / slope <= ZERO_NEAR_SLOPE_PS:
            return near_t - near_q / slope, slope, pts
        if width is not None:
            t = charge_zero(taus, qs)
            continue
        step = -SECANT_OVER * near_q / local if local else shape_step(near_q)
        t = near_t + max(-MAX_STEP_PS, min(MAX_STEP_PS, step))
    raise SimError(f"lock search: no zero after {most} readings: {pts}")


def shape_step(q):
    """The step (ps) to the charge's zero from one reading q (fC), on a shape like the pump's: q(x) =
    SHAPE_A x + SHAPE_B tanh(x / 1 ps), steeper near zero (0.035 fC/ps) than a few ps away (0.020); the
    detector bench's tt runs: 0.048 fC/ps at zero, -0.112 and +0.088 fC at -4 and +4 ps; a mismatch seed
    at tt: 0.017 fC/ps 1-2 ps away. Only the first step; the next are secants. Solved by bisection."""
    measure.finite([q], "shape step")
    lo, hi = -4 * MAX_STEP_PS, 4 * MAX_STEP_PS
    f = lambda x: SHAPE_A * x + SHAPE_B * math.tanh(x) + q     # zero where the reading's tau + x has q = 0
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if f(mid) > 0:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def local_slope(taus, charges):
    """The slope (fC/ps) of the bracketing pair (as charge_zero finds it)."""
    pts = sorted(zip(measure.finite(taus, "offsets"), measure.finite(charges, "charges")))
    for a, b in zip(pts, pts[1:]):
        if a[1] < 0 <= b[1]:
            return (b[1] - a[1]) / (b[0] - a[0])
    raise SimError("local slope: the charge does not cross zero")


def local_lsb(values, code):
    """The trim's step per code around a code: (s(code + 1) - s(code - 1)) / 2 from {code: s}; at an end
    code the one-sided step. It must be positive (the trim is monotonic)."""
    lo = code - 1 if code - 1 in values else code
    hi = code + 1 if code + 1 in values else code
    if hi == lo or lo not in values or hi not in values:
        raise SimError(f"local lsb: codes around {code} not read ({sorted(values)})")
    measure.finite([values[lo], values[hi]], "local lsb")
    lsb = (values[hi] - values[lo]) / (hi - lo)
    if lsb <= 0:
        raise SimError(f"local lsb: s({hi}) {values[hi]:.4g} is not after s({lo}) {values[lo]:.4g}")
    return lsb


def residual(e_inj, tau_lock):
    """The injected edge's error against the ring's natural edge once the codes are applied: e_inj (the
    injected edge's lead on refp) less the lock point (fb on the pump's balance), seconds or ps alike."""
    measure.finite([e_inj, tau_lock], "residual")
    return e_inj - tau_lock


def combine(e0, residuals, r0):
    """Design review L3: the static error over seeds, max |e0 + (r_s - r0)|, and the seed that gives it.
    e0: the loop run's error at the nominal codes; residuals {seed: r_s}; r0: the zero-mismatch
    residual, all in one unit. Returns (worst |.|, seed); of equal values the first seed in order. A seed
    without a residual (None: the logic did not lock with its offsets) raises: it has no static error."""
    measure.finite([e0, r0], "combine")
    if not isinstance(residuals, dict) or not residuals:
        raise MeasureError("combine: no seed residuals")
    if 0 in residuals:
        raise MeasureError("combine: seed 0 is the zero-mismatch residual, not a seed")
    for s, r in residuals.items():
        if r is None:
            raise MeasureError(f"combine: seed {s} has no residual (the logic calibrated no codes for it)")
        measure.finite([r], f"residual of seed {s}")
    seed, value = measure.worst_abs({s: e0 + (r - r0) for s, r in residuals.items()})
    return abs(value), seed


def shifts(residuals, r0):
    """{seed: r_s - r0}, and (seed, shift) of the largest magnitude, the most positive, the most negative."""
    measure.finite([r0], "shifts")
    if not isinstance(residuals, dict) or not residuals or 0 in residuals:
        raise MeasureError("shifts: no seed residuals (or seed 0 among them)")
    d = {s: r - r0 for s, r in residuals.items()}
    return d, measure.worst_abs(d), measure.worst_max(d), measure.worst_min(d)


_CODES_LINE = re.compile(r"^codes_n16: band = (\d+) trim = (\d+) ltrim = (\d+) lock_us = (\S+)$", re.M)


def parse_trace_end(stdout):
    """(e_ps, trim, ltrim) of the last cycle of `mdll_model --trace` (csv with a header line)."""
    rows = [ln for ln in stdout.splitlines() if ln and not ln.startswith("#")]
    if len(rows) < 2 or not rows[0].startswith("cycle,"):
        raise SimError("mdll_model --trace printed no cycles")
    head = rows[0].split(",")
    last = rows[-1].split(",")
    if len(last) != len(head):
        raise SimError(f"mdll_model --trace: a garbled last line {rows[-1]!r}")
    row = dict(zip(head, last))
    try:
        e = float(row["e_ps"])
        trim, ltrim = int(row["trim"]), int(row["ltrim"])
    except (KeyError, ValueError):
        raise SimError(f"mdll_model --trace: no e_ps, trim, ltrim in {rows[-1]!r}") from None
    measure.finite([e], "trace e")
    return e, trim, ltrim


# ================================================================ decks

_OP_FAILED = re.compile(r"source stepping failed|iteration limit reached|transient op failed", re.I)


def op_failed(log_text):
    """Whether an ngspice log shows that the operating point was not found (source stepping, the last of
    ngspice's tries, failed)."""
    return bool(_OP_FAILED.search(log_text))


def reached(values, name):
    """The transient reached the deck's own end: its printed sim_end is not short of its tstop."""
    for k in ("sim_end", "tstop"):
        if k not in values:
            raise SimError(f"{name}: no {k} printed")
    measure.finite([values["sim_end"], values["tstop"]], f"{name}: sim_end, tstop")
    if values["sim_end"] < values["tstop"] * (1 - 1e-6):
        raise SimError(f"{name}: the transient ended at {values['sim_end']:.6g} s, not {values['tstop']:.6g} s")


def plain_read(b, template, name, params, want, uic=None):
    """Run the plain deck benches/<template>.sp with params as NAME in the seed's folder; returns its values.
    Further tries on each of two failures, noted in bench.log, the failed deck kept: 'Timestep too
    small' (met at tt in one of about 160 detector decks, at the pump's ibias node): the largest step tmax
    cut to each of TMAX_RETRY in turn; an operating point not found (ff, seed 8, a sign deck): uic = (template, {param:
    value}), the deck that starts without one. Anything else, or a failure past the last try, raises."""
    tries = {"step": 0, "uic": False}
    params = dict(params)
    if "tmax" not in params and template in DECK_TMAX:
        params["tmax"] = DECK_TMAX[template]
    while True:
        path = b.plain(template, name, params)
        try:
            values, _, _ = b.run(path, list(want) + ["sim_end", "tstop"])
            reached(values, name)
            return values
        except SimError as err:
            log = path.with_suffix(".log")
            text = log.read_text(errors="replace") if log.exists() else ""
            if op_failed(text):
                # ngspice words it 'Transient op failed, timestep too small': no smaller step helps
                if uic is None or tries["uic"]:
                    raise
                tries["uic"] = True
                template = uic[0]
                params.update(uic[1])
                params["tmax"] = min(params.get("tmax", TMAX_UIC), TMAX_UIC)
                b.note(f"{name}: no operating point ({err}); again from stated initial values ({template}.sp, "
                       + ", ".join(f"{k} = {v:.4g}" for k, v in uic[1].items()) + ")")
                name += "_uic"
            elif step_collapsed(err) and tries["step"] < len(TMAX_RETRY):
                while tries["step"] < len(TMAX_RETRY) - 1 and TMAX_RETRY[tries["step"]] >= params.get("tmax", 1.0):
                    tries["step"] += 1          # a step no smaller than the one that stopped is skipped
                params["tmax"] = TMAX_RETRY[tries["step"]]
                tries["step"] += 1
                b.note(f"{name}: {err}; again with a largest step of {params['tmax']:.3g} s")
                name += "_step"
            else:
                raise


def detector_read(b, name, tau_ps, lt, charge=True, warm=None):
    """(sign, charge in fC or None) at fb - refp = tau_ps with the lock-point trim at lt. charge: the pump's
    net charge over the first reference cycle after the operating point (mismatch_charge.sp; without
    one, mismatch_charge_uic.sp); otherwise sign after a cycle at warm ps (SIGN_WARM_PS) that must read 1
    (mismatch_sign.sp; without an operating point uic = 1, the first cycle at SIGN_WARM_UIC_PS)."""
    vdd = b.params["vdd"]
    if charge:
        v = plain_read(b, "mismatch_charge", name, {"lt": lt, "tau": tau_ps * 1e-12}, ["q", "sign"],
                       uic=("mismatch_charge_uic", {}))
    else:
        warm = SIGN_WARM_PS if warm is None else warm
        v = plain_read(b, "mismatch_sign", name, {"lt": lt, "tau": tau_ps * 1e-12, "tauw": warm * 1e-12},
                       ["sign", "signw"], uic=("mismatch_sign", {"uic": 1, "tauw": SIGN_WARM_UIC_PS * 1e-12}))
        if pfd.logic_level(v["signw"], vdd) != 1:
            raise SimError(f"{name}: the first cycle read sign {v['signw']:.3f} V, not 1: no reading after a 1")
    sign = pfd.logic_level(v["sign"], vdd)
    if sign is None:
        raise SimError(f"{name}: sign {v['sign']:.3f} V is between the rails")
    q = v["q"] * 1e15 if charge else None
    if charge:
        measure.finite([q], "charge")
    b.note(f"{name}: lt {lt}, tau {tau_ps:+.4f} ps: sign {sign}" + (f", charge {q:+.5f} fC" if charge else ""))
    return sign, q


SKEW_EDGES = 4           # mismatch_skew.sp's reference edges at most: a warm-up, then one per code
TAP_SPREAD_PS = 0.5      # refbuf's tap (t(refd) - t(refp)) must agree over the edges to this (a deck fault
                         # moves it by far more; the hold's reset from a start without an operating point
                         # moved it 0.07 ps between edges at one seed, tt: each edge's sum is taken as it is)


def skew_values(v, codes):
    """{code: s in ps} from mismatch_skew.sp's printed values v (s2.., d2.., seconds) for codes[1:] (edge K
    at codes[K - 1]; a code twice: the mean): s = t(refd) - t(refp) + t(fbv) - t(x3), the first part
    refbuf's tap of refd (the same at every edge: it must agree to TAP_SPREAD_PS, and refp comes after
    refd), the second the fb path's delay through the injection trim at that edge's code. Returns (that
    dict, the tap's delay t(refp) - t(refd) in ps, the edges' mean). Each edge's value is its own tap
    delay plus its own fb path: the sum of one edge."""
    if not 2 <= len(codes) <= SKEW_EDGES:
        raise SimError(f"skew: {len(codes)} codes, not 2 to {SKEW_EDGES}")
    ks = range(2, len(codes) + 1)
    for k in ks:
        for n in (f"s{k}", f"d{k}"):
            if n not in v:
                raise SimError(f"skew: no {n} printed")
    s = measure.finite([v[f"s{k}"] * 1e12 for k in ks], "skew s")
    d = measure.finite([v[f"d{k}"] * 1e12 for k in ks], "skew fb delay")
    if max(s) - min(s) > TAP_SPREAD_PS:
        raise SimError(f"skew: the tap's delay {s} ps differs between edges by more than {TAP_SPREAD_PS} ps")
    if max(s) >= 0:
        raise SimError(f"skew: refp rises before refd ({s} ps): no tap delay")
    if min(d) <= 0:
        raise SimError(f"skew: fbv rises before x3 ({d} ps)")
    got = {}
    for k, x, y in zip(ks, s, d):
        got.setdefault(codes[k - 1], []).append(x + y)
    return {c: sum(x) / len(x) for c, x in got.items()}, -sum(s) / len(s)


def skew_read(b, name, codes):
    """{code: s in ps} for codes[1:] (codes[0] is the warm-up edge) from mismatch_skew.sp: pulse into
    refd's loads against refbuf's tap of it (refp at the detector), plus the fb path (win's fb inverter and
    NOR, lvl, hold, the injection trim), edge by edge. One edge a code (nedge = len(codes), 2 to SKEW_EDGES): a deck for one
    missing code runs 2 edges, not 4."""
    codes = list(codes)
    if not 2 <= len(codes) <= SKEW_EDGES or any(not 0 <= c <= 31 for c in codes):
        raise SimError(f"skew: codes {codes}: 2 to {SKEW_EDGES} codes within 0..31")
    want = [f"{x}{k}" for k in range(2, len(codes) + 1) for x in ("s", "d")]
    params = {f"c{k + 1}": c for k, c in enumerate(codes)} | {"nedge": len(codes), "vreg": VREG}
    v = plain_read(b, "mismatch_skew", name, params, want)
    out, tap = skew_values(v, codes)
    b.note(f"{name}: refbuf's tap {tap:.4f} ps; t(refd) - t(refp) + fb path: "
           + ", ".join(f"trim {c}: {x:.4f} ps" for c, x in out.items()))
    return out


# ================================================================ per seed

def near_codes(code):
    """A code and its neighbours within 0..31."""
    return [c for c in (code - 1, code, code + 1) if 0 <= c <= 31]


def seed_offsets(sb, nom):
    """The seed's offsets (ps): the skew s(trim) = t(refd) - t(refp) + the fb path through the trim, at
    the nominal trim code and its neighbours, the sign flop's zero, the lock point at the nominal ltrim code (and the charge's
    slope there). nom: the nominal codes and the searches' starting points (nominal())."""
    g_trim, g_lt = nom["trim"], nom["ltrim"]
    s = skew_read(sb, "skew", [g_trim] + near_codes(g_trim))
    count = [0]

    def sign_at(tau):
        count[0] += 1
        return detector_read(sb, f"sign_{count[0]}", tau, g_lt, charge=False, warm=SIGN_WARM_PS)[0]

    def charge_at(tau):
        count[0] += 1
        return detector_read(sb, f"lock_lt{g_lt:02d}_{count[0]}", tau, g_lt)[1]

    zero, seen = sign_search(sign_at, nom["sign_ps"])
    lock, slope, pts = lock_search(charge_at, nom["lock_ps"], SLOPE_GUESS)
    out = {"s": s, "trim_lsb": local_lsb(s, g_trim), "sign": zero, "lock": {g_lt: lock}, "slope": slope,
           "sign_seen": seen, "lock_pts": {g_lt: pts}}
    sb.note(f"offsets (ps): sign zero {zero:+.4f} (readings {sorted(seen.items())}), lock point at lt {g_lt} "
            f"{lock:+.4f} (slope {slope * 1e3:.2f} uA, {len(pts)} readings), s(trim) "
            + ", ".join(f"{c}: {v:.4f}" for c, v in sorted(s.items())) + f", trim step {out['trim_lsb']:.4f}")
    return out


def model_sets(nom, off, off0):
    """The model's keys for a seed: the file's values moved by the seed's shifts from seed 0 (so that seed
    0 gives the file's own): the sign zero (both decision points, after a 1 and after a 0, by the shift
    read after a 1), the lock point at ltrim 16 (pfd_tau0_s) by the lock point's
    shift at the nominal ltrim, the trim's step scaled by the local steps' ratio, and skew_e16_s such
    that e at the nominal trim code moves by the shift of s there. Returns {key: value in SI}."""
    g_trim, g_lt = nom["trim"], nom["ltrim"]
    f = nom["file"]
    lsb = f["trim_lsb_s"] * off["trim_lsb"] / off0["trim_lsb"]
    e_g = f["skew_e16_s"] + f["trim_lsb_s"] * (g_trim - MID) + (off["s"][g_trim] - off0["s"][g_trim]) * 1e-12
    sign = (off["sign"] - off0["sign"]) * 1e-12
    return {"pfd_sign_zero_s": f["pfd_sign_zero_s"] + sign,
            "pfd_sign_zero_after0_s": f["pfd_sign_zero_after0_s"] + sign,
            "pfd_tau0_s": f["pfd_tau0_s"] + (off["lock"][g_lt] - off0["lock"][g_lt]) * 1e-12,
            "skew_e16_s": e_g - lsb * (g_trim - MID),
            "trim_lsb_s": lsb}


def read_at_codes(sb, nom, off, codes):
    """Read what is missing at codes: the lock point at the ltrim code (a search from the nominal code's
    point along the file's step per code, accepting a reading within 0.2 ps of zero along this seed's
    slope) and s at the trim code and its neighbours (one skew deck)."""
    g_lt = nom["ltrim"]
    f = nom["file"]
    trim, ltrim = codes["trim"], codes["ltrim"]
    if ltrim not in off["lock"]:
        start = off["lock"][g_lt] + f["pfd_lt_lsb_s"] * 1e12 * (ltrim - g_lt)
        count = [0]

        def charge_at(tau):
            count[0] += 1
            return detector_read(sb, f"lock_lt{ltrim:02d}_{count[0]}", tau, ltrim)[1]

        off["lock"][ltrim], _, off["lock_pts"][ltrim] = lock_search(charge_at, start, off["slope"], measured=True)
    missing = [c for c in near_codes(trim) if c not in off["s"]]
    if missing:
        off["s"].update(skew_read(sb, f"skew_t{trim:02d}", [missing[0]] + missing))


def at_codes(nom, off, off0, codes):
    """(the injected edge's lead, the lock point) at codes in the model's frame (s): the file's values at
    the nominal codes moved by this seed's readings at its codes less seed 0's at the nominal codes."""
    g_trim, g_lt = nom["trim"], nom["ltrim"]
    f = nom["file"]
    e_inj = f["skew_e16_s"] + f["trim_lsb_s"] * (g_trim - MID) + (off["s"][codes["trim"]] - off0["s"][g_trim]) * 1e-12
    lock = (f["pfd_tau0_s"] + f["pfd_lt_lsb_s"] * (g_lt - MID)
            + (off["lock"][codes["ltrim"]] - off0["lock"][g_lt]) * 1e-12)
    return e_inj, lock


def anchored_sets(nom, off, off0, codes, sets):
    """The model's keys with its trims anchored at codes: e at the trim code and the lock point at the ltrim
    code as read there (at_codes), the trim's step the local one there (scaled as in model_sets);
    pfd_lt_lsb_s stays the file's."""
    f = nom["file"]
    e_inj, lock = at_codes(nom, off, off0, codes)
    lsb = f["trim_lsb_s"] * local_lsb(off["s"], codes["trim"]) / off0["trim_lsb"]
    out = dict(sets)
    out.update({"skew_e16_s": e_inj - lsb * (codes["trim"] - MID), "trim_lsb_s": lsb,
                "pfd_tau0_s": lock - f["pfd_lt_lsb_s"] * (codes["ltrim"] - MID)})
    return out


def settle_codes(sb, nom, off, off0, corner, sets, codes):
    """The model picks codes with its trims anchored at the nominal codes (model_sets); the transistors are
    then read at the picked codes, the trims re-anchored there (anchored_sets) and the model asked again,
    until it picks the codes it was anchored at (at most CODE_ROUNDS times). Returns (codes, keys,
    settled); codes that do not settle keep the last pick, noted."""
    seen = []
    for _ in range(CODE_ROUNDS):
        read_at_codes(sb, nom, off, codes)
        seen.append((codes["trim"], codes["ltrim"]))
        keys = anchored_sets(nom, off, off0, codes, sets)
        new = presets.model_codes(corner, [N_CODES], [f"{k}={v:.10g}" for k, v in keys.items()])[N_CODES]
        if (new["trim"], new["ltrim"]) == seen[-1]:
            return codes, keys, True
        sb.note(f"codes trim {codes['trim']} ltrim {codes['ltrim']} re-anchored: the model picks trim "
                f"{new['trim']} ltrim {new['ltrim']}")
        codes = new
    read_at_codes(sb, nom, off, codes)
    sb.note(f"codes did not settle in {CODE_ROUNDS} rounds ({seen}): kept trim {codes['trim']} ltrim {codes['ltrim']}")
    return codes, anchored_sets(nom, off, off0, codes, sets), False


def seed_residual(sb, nom, off, off0, corner, sets, codes):
    """The seed's residual at its settled codes (s), with the injected edge's lead and the lock point that
    make it (at_codes), the codes, the model's keys at them and whether they settled."""
    codes, keys, settled = settle_codes(sb, nom, off, off0, corner, sets, codes)
    e_inj, lock = at_codes(nom, off, off0, codes)
    return residual(e_inj, lock), e_inj, lock, codes, keys, settled


def nominal(corner, run=subprocess.run):
    """The file's values (tests/cases/params_<corner>.txt) and the nominal codes at N = 16 (the logic in
    the model, no key set), with the searches' starting points (ps)."""
    path = presets.params_file(corner)
    if not path.exists():
        raise SimError(f"{path} is missing: the model's parameter file of corner {corner}")
    text = model.read_params(path.read_text())
    keys = ("pfd_sign_zero_s", "pfd_sign_zero_after0_s", "pfd_tau0_s", "pfd_lt_lsb_s", "skew_e16_s", "trim_lsb_s")
    f = {}
    for k in keys:
        if k not in text:
            raise SimError(f"{path.name} has no {k}")
        try:
            f[k] = float(text[k])
        except ValueError:
            raise SimError(f"{path.name}: {k} = {text[k]!r} is not a number") from None
        measure.finite([f[k]], k)
    codes = presets.model_codes(corner, [N_CODES], run=run)[N_CODES]
    return {"file": f, "trim": codes["trim"], "ltrim": codes["ltrim"], "band": codes["band"],
            "sign_ps": f["pfd_sign_zero_s"] * 1e12,
            "lock_ps": (f["pfd_tau0_s"] + f["pfd_lt_lsb_s"] * (codes["ltrim"] - MID)) * 1e12}


def model_residual(corner, sets, run=subprocess.run):
    """The model's own last-cycle e (ps) and codes with the seed's keys (mdll_model --trace --preset --n 16),
    for comparison."""
    exe = presets.MODEL_BIN
    if not exe.exists():
        raise SimError(f"{exe} is missing: make model-bin")
    cmd = [str(exe), "--params", str(presets.params_file(corner))]
    for k, v in sets.items():
        cmd += ["--set", f"{k}={v:.10g}"]
    cmd += ["--trace", "--n", str(N_CODES), "--preset", "--t-stop-us", "3"]
    proc = run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        raise SimError(f"{' '.join(cmd)}: exit {proc.returncode}: {proc.stderr.strip()[:300]}")
    return parse_trace_end(proc.stdout)


def run(b, corner, workers, seeds=SEEDS):
    """The whole bench at the bench's corner: seed 0 and every seed's offsets side by side (`workers`
    ngspice runs at a time, a seed's decks one after another), the codes, the readings at codes.
    Returns {"nominal", "seeds": {seed: {offsets, sets, codes, r, e_inj, lock, model}}, "unlocked", "r0",
    "cpu", "wall"}: a seed whose keys leave the model's cold start unlocked is listed in "unlocked", with
    codes and r None (combine() refuses it; main() prints the other seeds' figures, then exits 1)."""
    t0 = time.time()
    nom = nominal(corner)
    b.note(f"corner {corner}: nominal codes at N = {N_CODES}: band {nom['band']}, trim {nom['trim']}, ltrim "
           f"{nom['ltrim']}; sign search from {nom['sign_ps']:+.3f} ps, lock search from {nom['lock_ps']:+.3f} ps "
           f"(the file's values); delvtrand sigma {SIGMA_V * 1e3:.0f} mV")
    cells = read_cells(b.cells)
    every = (0,) + tuple(seeds)
    benches = {s: SeedBench(b, s, cells) for s in every}
    for s in every:
        tab = benches[s].table
        vals = [v for dev in tab.values() for _, v in dev]
        b.note(f"seed {s}: {len(vals)} devices in {len(tab)} copies; delvtrand mean {np.mean(vals) * 1e3:+.3f} mV, "
               f"sd {np.std(vals) * 1e3:.3f} mV, first {', '.join(f'{d}={v * 1e3:+.2f}' for d, v in tab['pfd'][:3])} mV")
    with ThreadPoolExecutor(max(1, workers)) as pool:
        futures = {s: pool.submit(seed_offsets, benches[s], nom) for s in every}
        offs = {s: f.result() for s, f in futures.items()}
    out = {"nominal": nom, "seeds": {}, "unlocked": []}
    for s in every:
        sets = model_sets(nom, offs[s], offs[0])
        kv = [f"{k}={v:.10g}" for k, v in sets.items()]
        try:
            codes = presets.model_codes(corner, [N_CODES], kv)[N_CODES]
        except presets.CodesNotLocked as err:
            if s == 0:
                raise
            # the logic calibrates no codes for these offsets: the seed has no static error to give
            b.note(f"seed {s}: NOT LOCKED: the logic's cold start in the model did not lock with this seed's "
                   f"keys ({', '.join(kv)}): {err}")
            out["unlocked"].append(s)
            out["seeds"][s] = {"offsets": offs[s], "sets": sets, "codes": None, "r": None, "e_inj": None,
                               "lock": None, "model": None}
            continue
        if s == 0 and (codes["trim"], codes["ltrim"]) != (nom["trim"], nom["ltrim"]):
            raise SimError(f"seed 0's codes {codes} are not the nominal codes {nom}")
        out["seeds"][s] = {"offsets": offs[s], "sets": sets, "codes": codes}
    locked = [s for s in every if s not in out["unlocked"]]
    with ThreadPoolExecutor(max(1, workers)) as pool:
        futures = {s: pool.submit(seed_residual, benches[s], nom, offs[s], offs[0], corner,
                                  out["seeds"][s]["sets"], out["seeds"][s]["codes"]) for s in locked}
        for s, f in futures.items():
            try:
                r, e_inj, lock, codes, keys, settled = f.result()
            except presets.CodesNotLocked as err:
                if s == 0:
                    raise
                b.note(f"seed {s}: NOT LOCKED: the logic's cold start in the model did not lock with the keys "
                       f"re-anchored at its codes: {err}")
                out["unlocked"].append(s)
                out["seeds"][s].update({"codes": None, "r": None, "e_inj": None, "lock": None, "model": None})
                continue
            if s == 0 and (codes["trim"], codes["ltrim"]) != (nom["trim"], nom["ltrim"]):
                raise SimError(f"seed 0's settled codes {codes} are not the nominal codes")
            out["seeds"][s].update({"r": r, "e_inj": e_inj, "lock": lock, "codes": codes, "sets": keys,
                                    "settled": settled})
    locked = [s for s in every if s not in out["unlocked"]]
    out["unsettled"] = [s for s in locked if not out["seeds"][s]["settled"]]
    for s in locked:
        d = out["seeds"][s]
        try:
            d["model"] = model_residual(corner, d["sets"])
        except SimError as err:
            d["model"] = None
            b.note(f"seed {s}: the model's own residual did not run: {err}")
        o = d["offsets"]
        m = d["model"]
        b.note(f"seed {s}: sign zero {o['sign']:+.4f} ps, lock point {o['lock'][nom['ltrim']]:+.4f} ps at lt "
               f"{nom['ltrim']}, s({nom['trim']}) {o['s'][nom['trim']]:.4f} ps, trim lsb {o['trim_lsb']:.4f} ps; "
               f"codes trim {d['codes']['trim']} ltrim {d['codes']['ltrim']} band {d['codes']['band']}; "
               f"r {d['r'] * 1e12:+.4f} ps (e_inj {d['e_inj'] * 1e12:+.4f}, lock {d['lock'] * 1e12:+.4f})"
               + (f"; model: e {m[0]:+.4f} ps at trim {m[1]} ltrim {m[2]}" if m else "")
               + f"; {benches[s].cpu / 60:.2f} cpu min")
    out["r0"] = out["seeds"][0]["r"]
    out["cpu"] = {s: benches[s].cpu for s in every}
    out["wall"] = time.time() - t0
    return out


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="the detector + pump + trims + replicas mismatch bench")
    ap.add_argument("--e0-ps", type=float, default=None,
                    help="the loop run's injected-edge error at the nominal codes: print the static error")
    ap.add_argument("--seeds", type=int, default=len(SEEDS), help="run seeds 1..K only (by hand)")
    args = ap.parse_args(sys.argv[1:] if argv is None else argv)
    if not 1 <= args.seeds <= len(SEEDS):
        raise SimError(f"--seeds {args.seeds}: 1..{len(SEEDS)}")
    b = Bench("mismatch")
    workers = int(os.environ.get("MISMATCH_WORKERS", "2"))
    res = run(b, b.corner, workers, SEEDS[:args.seeds])
    r0 = res["r0"]
    rs = {s: d["r"] for s, d in res["seeds"].items() if s != 0 and d["r"] is not None}
    figure("mismatch_unlocked_seeds", len(res["unlocked"]))
    figure("mismatch_unsettled_seeds", len(res["unsettled"]))
    if not rs:
        raise SimError("no seed locked: no residual to show")
    d, (ws, wv), (xs, xv), (ns_, nv) = shifts(rs, r0)
    figure("mismatch_r0_ps", r0 * 1e12)
    figure("mismatch_worst_shift_ps", wv * 1e12)
    figure("mismatch_shift_max_ps", xv * 1e12)
    figure("mismatch_shift_min_ps", nv * 1e12)
    figure("mismatch_worst_seed", ws)
    figure("cpu_min_total", sum(res["cpu"].values()) / 60, 3)
    figure("wall_min", res["wall"] / 60, 3)
    if args.e0_ps is not None:
        worst, seed = combine(args.e0_ps, {s: (d["r"] * 1e12 if d["r"] is not None else None)
                                           for s, d in res["seeds"].items() if s != 0}, r0 * 1e12)
        figure("mismatch_static_err_ps", worst)
        figure("mismatch_static_err_seed", seed)
    if res["unlocked"]:
        raise SimError(f"seeds {', '.join(map(str, res['unlocked']))}: the logic's cold start did not lock with "
                       "their offsets (no codes, no static error): the figures above are over the other seeds")


# ================================================================ self-test

def selftest():
    """Known answers, both orders where a worst is picked; garbled inputs must raise (the tests in
    tests/test_mismatch_bench.py cover the rest)."""
    # design review L3: -3.75 + 1.2 ps nominal, r0 1.2 ps, a seed's -1.3 ps: 5.05 ps (not 3.85), both orders
    for rs in ({1: -1.3, 2: 1.0}, {1: 1.0, 2: -1.3}):
        worst, seed = combine(-3.75 + 1.2, rs, 1.2)
        assert abs(worst - 5.05) < 1e-9 and rs[seed] == -1.3
        worst, seed = combine(3.75 - 1.2, {k: -v for k, v in rs.items()}, -1.2)
        assert abs(worst - 5.05) < 1e-9 and rs[seed] == -1.3
    assert abs(charge_zero([1.0, 0.0], [0.03, -0.01]) - 0.25) < 1e-12
    assert abs(sign_search(lambda t: int(t < 4.8), 4.875)[0] - 4.8) <= 0.125
    assert abs(lock_search(lambda t: 0.048 * (t - 5.3), 6.4, SLOPE_GUESS)[0] - 5.3) < 0.01
    assert abs(local_lsb({19: -163.6, 20: -162.1, 21: -160.6}, 20) - 1.5) < 1e-9
    must_raise([lambda: combine(-2.0, {}, 1.0), lambda: combine(-2.0, {0: 1.0}, 1.0),
                lambda: combine(float("nan"), {1: 1.0}, 1.0), lambda: charge_zero([0.0, 1.0], [0.01, 0.02]),
                lambda: sign_search(lambda t: int(t > 4.8), 4.875), lambda: local_lsb({20: 1.0}, 20),
                lambda: parse_trace_end("garbled"), lambda: split_subckts(".subckt a x\nN1 x x 0 0 n"),
                lambda: lock_search(lambda t: -0.048 * (t - 5.3), 6.4, SLOPE_GUESS)])
    print("mismatch selftest: pass")


if __name__ == "__main__":
    entry("mismatch", main, selftest)
