# dilate-mclk

A clock-multiplier IP for ASAP7: a multiplying delay-locked loop (MDLL) that multiplies a 250 MHz
reference by N = 10 to 16 (2.5 to 4.0 GHz) for a 0.665-0.735 V core supply from -40 to 110 C. Each
reference edge replaces one edge of a three-stage ring (edge injection), which resets the ring's
accumulated phase every reference cycle; a frequency-tracking loop holds the free-running ring near
N x f_ref, so the injected edge corrects only a small, linear error. SystemVerilog logic (rtl/) starts the
IP, searches the ring's band and calibrates the injection trim and the detector's lock-point trim; an
event-driven C++ model around the Verilated logic (model/) covers cold start, lock from preset codes,
calibration and jitter, with parameters measured from the blocks at each corner.

## Block diagram

```
 ref ─refbuf─ refi ─► pulse ─ refd (≈270 ps) ─┬─────────────► mux (ring)
                                              └─ refbuf's tap: x3f copy, NOR, lvl, hold, trim @16 ─ refp ─┐
 x3 (while win) ─ win: x3f, NOR ─ fb ─ lvl ─ hold ─ trim[4:0] ─ fbv ───────────────────────────► pfd ◄┘
                                                     pfd ─up/dn─► cp ─► lf ─vctrl─► ldo ─vreg─┐  (ltrim[4:0] in pfd)
                    ┌─► mux ─x1─► inv ─x2─► inv ─x3─┐       sign, wide ─► logic               ▼
                    │   ▲ seli = win·inj_en         │                     ring: vreg domain, each node
                    └───┴──────── x3 ◄──────────────┘                     (and refd) loaded by capbank band[4:0]
           x1, x3 ─► win (latch: armed by div, opens x1↑, closes x1↓·x3, timeout ≈ 1.5 T_ref)
           x1 ─► div ÷N (TSPC, mod N, clocked by the ring) ─► arm, divo ─► lvl ─► logic
           x2 ─► outbuf ─► ckout (20 fF)
 logic (rtl/, clk = ref): sequencer, band search (divo counted against ref), trims by the sign flop,
        lock and loss of lock from wide, divo-clocked watchdog, registers ─► band, trim, ltrim, ndiv,
        inj_en, cp_en, cal, vc_preset, vc_top, vc_bot (bias presets), div_rst
```

Every analog block is a hand-written SPICE subcircuit in `spice/` (one block a file, the reason for each
size beside the device). The detector's reference is tapped from refd itself, through copies of the cells
that fb passes after x3, so the pulse and everything ahead of refd are common to the injected edge and to
refp; the injection trim sits on the fb path (design reviews A5 and T1-T7, doc/design_review.rst). In the transistor loop runs, the logic's outputs (band, trims, N, enables) are
levels from sources: the codes are those the logic calibrates in the model at that corner (`mdll_model
--codes`), and the pump's start comes from the logic's own sequence (`mdll_model --sequence`); in the model
the Verilated logic runs the whole start. `make cosim` runs the logic inside a transistor deck through
ngspice's d_cosim (tb/cosim), which the lock runs do not use yet (signoff/pending: logic-in-deck).

## Results

"CI run" is `signoff run signoff/mdll.toml` in the CI run of commit d15b9b6 on 2026-12-23 (a fresh clone
with ../shared beside it and an empty HOME, `bash .ci/run`). Its verdict was SIGNOFF OPEN: every miss of
the spec check (24 of 32 items passed) is on the pending list; its fault check passed, 3 of 3 faults
caught. The CI run of 6fb2f90 (only documents changed) gave every figure the same in 51 minutes of wall
time and about 294 CPU minutes of spec decks (the CPU section); the run of d15b9b6 took 63 minutes with
hand runs at the lowest priority beside it. The detector's sign flop decides at the same point after a
reading of 1 and after a 0 (row S1; design review S1), and the logic's codes in the model, which the
transistor runs take, are at N = 16 4/20/17, 3/20/16 and 6/18/17 (band/trim/ltrim at tt/ss/ff) and at N =
10 22/21/17, 21/21/16 and 23/18/17. Each transistor figure names the codes it is taken at: the model's, or
the trim code that the N = 16 skip test on transistors picks (21/23/18), which is where the logic's trim
search would end on transistors. "Settled runs" are hand runs of the ripple bench's settled form (`make
settled`: 100 + 40 reference cycles of the whole loop on transistors; doc/settled_runs.md names the run,
its codes and every figure).
"Transistors" figures come
from ngspice on the schematic netlists with estimated wire loads; "model" figures from the event-driven
model with the parameters its bench measured at that corner; random jitter is an estimate from simulated
sensitivities and device noise (BSIM-CMG's default noise parameters: the kit's cards set none).

| Row (specification) | Limit | tt | ss | ff | Source, run | State |
|---|---|---|---|---|---|---|
| Output range, low end (ring.fmin_ghz) | <= 2.5 GHz | 1.33 | 1.31 | 1.34 | transistors, ring bench, CI run | met |
| Output range, high end (ring.fmax_ghz) | >= 4.0 GHz | 6.39 | 5.31 | 7.53 | transistors, ring bench, CI run | met |
| Band overlap (ring.overlap_pct) | >= 5 % | 99.0 | 78.2 | 117 | transistors, ring bench, CI run | met |
| Lock at every corner (loop.locked) | 1 | 1 | 1 | 1 | the two-run form at N = 16 and 10: settling run (phase-domain oscillator, the rest transistors) and ten transistor cycles; loop bench, CI run | met |
| Static phase error (loop.static_err_ps) | <= 5 ps | 4.85 | 6.17 | 2.98 | transistors, loop bench with the mismatch bench (20 seeds, every seed calibrated at every corner): N = 16 at the trim code the transistor skip test picks (21/23/18; the model's 20/20/18), N = 10 at the model's codes (2.36/1.78/1.22); CI run | met at tt and ff, pending at ss |
| Reference spur at 4 GHz (loop.spur_dbc, N = 16) | <= -32 dBc | -39.4 | -50.5 | -39.3 | transistors, loop bench (the step-free twin at the model's codes, its last 20 cycles before its skip), CI run; settled runs over their last 32 cycles: at the model's codes -40.8/-54.2/-39.8, at the skip test's trim code -35.1/-33.9 (tt 21, ss 23; ff's is the model's) | met |
| Supply deterministic jitter (ripple.dj_pp_ps) | <= 12 ps | 5.68 | 3.66 | 3.66 | transistors, ripple bench (5 + 10 cycles, N = 16 and 10 at the model's codes), CI run; settled runs over 40 cycles after 100: at the model's codes N = 16 3.87/2.75/3.40 and N = 10 3.85/1.54/3.46, at the skip test's trim code N = 16 5.98/6.88 (tt, ss) | met |
| Random jitter, 10 kHz-100 MHz at 4 GHz (model.rj_ps) | <= 4 ps (stretch 3) | 1.08 | 1.14 | 1.26 | model (estimate), model bench, CI run | met, stretch met |
| Lock from preset codes (model.lock_us) | <= 2 us | 1.06 | 1.06 | 1.06 | model, model bench, CI run | met |
| Cold start (model.coldstart_us) | <= 10 us | 8.58 | 8.58 | 8.58 | model, model bench, CI run | met |
| Power at 4 GHz (loop.power_mw) | <= 7 mW | 0.653 | 0.628 | 0.758 | transistors, loop bench (twin, N = 16), CI run | met |
| Model agreement, step peak (loop.peak_diff_pct) | <= 20 % | 0.4 | 0.8 | 1.1 | model and transistors (each step run less its twin), loop bench, CI run | met |
| Model agreement, step settling (loop.settle_diff_pct) | <= 20 % | 2.4 | 35.2 | 10.5 | model and transistors, both fitted from cycle 3, loop bench, CI run | met at tt and ff, pending at ss |
| Logic bench (logic.failures) | 0 | 3 of 24 cases (listed misses) | | | Verilator with the model, logic bench, CI run | pending |
| Logic reset test (logic.unknown_outputs) | 0 | 0 | | | Icarus, logic bench, CI run | met |
| Flow (route, setup, hold) | 0 violations, slack >= 0 | not built | | | | pending |

The project's own rows (design review cases):

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| L1: preset against the bands (ring.preset_spare_pct) | >= 0 % | 10.4 | 10.5 | 8.3 | ring bench, CI run |
| R2, M1: half-periods at the lock point (window.halfper_dev_ps) | within +-1 ps | -0.50 | -0.61 | -0.41 | window bench (lock points, bands 0, 16, 31), CI run |
| L4: first correction after the step (loop.e1_diff_pct) | <= 20 % | 19.3 | 2.9 | 31.3 | loop bench, CI run (pending at ff) |
| P4: second point after the step (loop.e2_diff_ps) | <= 1 ps | 0.01 | 0.03 | 0.17 | loop bench, CI run |
| M2: settled error, transistors less model (loop.model_e_diff_ps) | within +-1 ps | +1.80 | -0.99 | +1.72 | loop bench, CI run (pending at tt and ff) |
| Supply-jitter budget, regulator path (ripple.dj_async_reg_n16_ps) | <= 4 ps | 0.79 | 0.67 | 1.00 | ripple bench, CI run |
| Supply-jitter budget, vdd-domain paths (ripple.dj_async_vdd_n16_ps) | <= 3 ps | 1.04 | 1.57 | 0.28 | ripple bench, CI run |
| The loop's codes are today's (model.codes_changed) | 0 | 0 | 0 | 0 | model bench, CI run |
| S1: the sign flop's decision point after a 1 less after a 0 (model.sign_history_ps) | within +-0.5 ps | 0 | -0.25 | -0.25 | model bench (0.25 ps search step), CI run |
| R6: ring df/dvdd at fixed vreg (ring.dfdvdd_pct_per_10mv) | within +-0.03 % per 10 mV | 0.0011 | 0.0012 | 0.0014 | ring bench, CI run |
| R11: regulator bandwidth (ldo.ldo_bw_mhz) | >= 40 MHz | 104 | 46.7 | 204 | regulator bench, CI run |
| R11: regulator phase margin (ldo.ldo_pm_deg) | >= 45 deg | 63.1 | 72.2 | 52.4 | regulator bench, CI run |
| Regulator PSRR at 100 MHz (ldo.psrr_db_100m) | >= 36 dB | 47.3 | 39.3 | 49.7 | regulator bench, CI run |

## Commands

The project needs `signoff` (the sign-off tool installed on this machine; `signoff help`), ngspice 45
with OSDI, the ASAP7 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys with read_slang and g++. Only
a verdict of **SIGNOFF PASS** is signed off; OPEN means every miss is on the pending list.

- Main job, on its default (the loop bench at tt: presets, the two-run form at N = 16 and 10, the N = 16
  step-free twin and step run, the mismatch bench; in a fresh clone of d15b9b6 with an empty HOME it took
  10 minutes of wall time and 45 CPU minutes on 8 cores, with hand runs at the lowest priority beside it,
  and printed the CI run's figures): `make loop CORNER=tt`
- Tests (what `.ci/run` calls): `make test`

Both first install the Python packages of `requirements.txt` (`make deps`, once a machine) and build the
loop model's executable (`make model-bin`; `make test` builds the logic bench's too). The figures go to
standard output, one progress line a deck to standard error, and the decks, logs and waveforms to
`build/run/loop-tt/`.

Other commands:
- One bench at one corner: `make BENCH CORNER=tt|ss|ff` (benches: ring, loop, ripple, mismatch, model,
  settle, noise, window, ldo, skew, pfd, xbuf, behaviour, cosim; logic has no corner); run folder
  `build/run/BENCH-CORNER/`. `python3 benches/BENCH.py --help` says what a bench runs and prints.
- The full transistor lock runs (N = 16 for 72 cycles with the 20 ps step at cycle 30, N = 10 for 40, from
  a 30 ps phase error; longer than the specification's 30 minutes a corner, so not in CI):
  `make lock-full CORNER=tt` (run folder `build/run/loop-full-tt/`).
- The settled loop at one corner (hand runs, not CI): `make settled CORNER=tt` runs the whole MDLL on
  transistors for 100 + 40 reference cycles at the logic's codes in the model, with the 10 mV, 100 MHz
  ripple at N = 16 and 10 and without it at N = 16 (about 85-110 CPU minutes, three decks side by side;
  `python3 benches/ripple.py --settled --n 16 --codes 16:4/21/17` at other codes), run folder
  `build/run/settled-tt/`; `python3 benches/ripple.py report --run TEXT --out doc/settled_runs.md FOLDER...` writes
  the table of such folders.
- A deck again by hand: `make spiceinit` writes ngspice's start-up file (one thread, the kit's BSIM-CMG
  through OSDI) to `build/spiceinit/` and the tt header and the cells to `build/deck/`. A deck a bench
  wrote runs again in its folder: `cd build/run/loop-tt/twin_n16 && SPICE_USERINIT_DIR=$(pwd)/../../../spiceinit ngspice -b twin_n16.sp`.
  The plain decks of `benches/` run from there at tt with their defaults: `cd benches &&
  SPICE_USERINIT_DIR=../build/spiceinit ngspice -b ring_free.sp` (ring_free and the mismatch decks were run
  so); settle.sp at its defaults stopped at 17 ps on 'Timestep too small' at vdd, and supply.sp prints its
  figures but exits 1 on a stray AC error line (both pending: plain-decks).
- Every wire load doubled: `make wire2` runs the model, ring, window, regulator, loop and ripple benches at
  tt, ss and ff with wire = 2 (`signoff sim --at wire=2`, about 280 CPU minutes; `WIRE1=` a sign-off run's
  spec/values.csv for the wire = 1 column, else those benches run at wire = 1 too) and writes
  `doc/wire_doubling.md` (its run at 5bf0d4c: the loop bench stopped at every corner, pending: wire-doubling).
- The plots (`benches/plots.py --help`): `python3 benches/plots.py tuning build/run/ring-tt OUT.png`, `lock
  build/run/loop-full-tt 16 OUT.png`, `noise build/run/model-tt OUT.png`, `coldstart CSV OUT.png RUN`.
- The logic alone: `make rtl-lint`, `make rtl-synth`, `make reset-test`, `make logic-bin`, `make logic`;
  the model: `make model-bin`, `make model-test`.
- Sign-off as CI runs it: `bash .ci/run` (installs what it uses, builds, `make test`, `signoff run` on
  every configuration in `signoff/`, prints `signoff/pending` and its own wall time); `make signoff` runs
  only the sign-off.

## How CI judges the loop

A whole transistor lock run from a phase error takes 37-53 CPU minutes a corner (the full runs, `make
lock-full`), over the specification's 30, so lock at every corner is judged by the specification's
two-run form, and the N = 16 work is split into runs of at most 45 cycles (the loop bench,
benches/loop.py; its `--help` says what each run does):
- The settling run (benches/settle.py): the ring, divider and window as one phase-domain block
  (benches/behav/pdosc_b.sp) fitted at the corner to the ring's frequency and current around the lock
  voltage and to a short transistor deck of ring, window, divider and pulse (the injected-edge delay, the
  half-period lengthening D, fb's delay, its edge and the mux's load on refd), checked on a known case to
  0.05 ps; every other block transistors; from the logic's codes and the presets with a 30 ps phase error
  for 60 reference cycles, judged by the lock rule over the last 20.
- Ten transistor cycles (ten_n16, ten_n10): every block transistors, started in lock from the presets, the
  reference 30 ps late from the pump's third cycle on; every cycle after capture holds N output periods
  between injected edges, and vcp's step across the error's cycle, less its drift over the two cycles
  before, falls by more than twice that drift (a late reference: the ring looks fast).
- loop.locked is 1 only where both hold at N = 16 and 10.
- The N = 16 step-free twin and step run (45 cycles each, side by side from the same presets): the twin
  gives the spur, the power and the settled error over its cycles up to edge 41 (an exponential with the
  model's ratio, printed beside the free fit and the mean of its last 20), and at edge 42 the skip test:
  injection dropped for one cycle with the pump off for it and the next, as the logic's trim search does;
  the skip comparison in ps less the sign flop's zero gives the code that search would end on, and the
  static error at N = 16 is judged there (at every code within the flop's repeatability plus twice the
  fit's leftover). The step response is the step run less the twin, cycle by cycle, fitted from cycle 3
  over the cycles before the skip, with the model's 20 ps step less its own twin over the same cycles; e(1)
  and e(2) are compared as points. The model's settled error at the logic's codes, as the bench measures
  it, stands beside the twin's and the ten cycles' (row m2_model_agreement).
- The mismatch bench (benches/mismatch.py, plain block decks, 21 seeds) runs beside them; the static
  error is the worst over N and seeds of |e0 + (r_s - r_0)|.

## Figures in detail

The two-run form (loop bench, CI run of d15b9b6; tt/ss/ff). The settling runs (60 cycles) locked at every
corner at both N, and in the ten transistor cycles every cycle after capture held N periods with vcp's
step of the right sign. The N = 16 step-free twin at the model's codes, started from presets that assume
the model's settled error, fitted with the model's ratio settles at +2.77/+0.71/+1.97 ps (the mean of its
last 20 cycles before the skip +2.89/+0.89/+1.95; the free fit -40/-30/-15 ps: too little decay left to
fit). The skip test at edge 42 (injection dropped for one cycle, the pump off for it and the next) reads a
margin of +1.78/+4.12/+0.37 ps over the sign flop's zero, so the logic's search would end at trim codes
21/23/18 where the model's logic picks 20/20/18, and the static error at N = 16 is judged there:
+4.14/+4.77/+1.97 ps before mismatch (two codes judged at each corner). The step run less its twin: peak
20.3/20.3/20.4 ps against the model's 20.4/20.2/20.6, e(1) -1.32/-1.38/-1.78 ps against -1.63/-1.43/-2.59,
e(2) -0.81/-0.46/-1.35 against -0.82/-0.50/-1.52; the tails fitted from cycle 3 settle in 49.8/86.1/33.1
cycles against the model's 48.7/63.7/30.0. Half-periods in the twin within 0.31/0.43/0.18 ps of the free
one (review R2).

The full transistor lock runs (`make lock-full`; the CI run of c5c8e14, when they were CI's form): N = 16
holds 72 reference cycles from a 30 ps phase error with the reference 20 ps late from edge 30 on, N = 10
holds 40; both lock at every corner by the lock rule over their last 20 cycles, settling at
-7.5/-9.5/-8.1 ps (N = 16) and -0.1/-7.1/-0.4 ps (N = 10); 30.5/29.7/40.6 and 16.2/15.5/22.0 CPU minutes.

The mismatch bench (run by the loop bench; 20 seeds of 15 mV on every device of refbuf with its tap, the
trims, the detector and the pump, the pulse, the window, the fb path's level shifter and hold; the ring's
mux is not drawn; CI run): every seed calibrates at every corner (no trim_sat), r_0 = +0.16/-1.23/-0.33 ps;
with e0 at the skip test's code the static error is 4.85/6.17/2.98 ps at N = 16 and 2.36/1.78/1.22 ps at
N = 10. The replica skew's spread at tt (the tap's skew deck, 20 seeds, hand runs): sigma 4.3 ps (9.3 ps
before refp was taken from refd), against the 3 ps budget.

Supply ripple (transistors, ripple bench, 5 cycles to settle and 10 measured, at the model's codes, CI run):
10 mV peak at 100 MHz on vdd ahead of the regulator moves the output's edges 5.68/3.66/3.66 ps peak to peak
at N = 16 and 3.47/2.39/1.92 ps at N = 10; through the regulator alone the ripple's own part is
0.79/0.67/1.00 ps (budget 4), through the vdd-domain paths alone 1.04/1.57/0.28 ps (budget 3).

Settled runs (`make settled`, and `benches/ripple.py --settled --n 16 --codes` at the skip test's code;
hand runs on clean clones of d15b9b6 on 2026-12-23, doc/settled_runs.md; tt/ss/ff): the whole loop on
transistors for 100 reference cycles from the lock voltage, then 40 measured. At the model's codes the
quiet N = 16 run's injected edge settles at +2.48/+0.28/+1.51 ps (its drift over the last 32 cycles within
0.03 ps), the reference spur is -40.8/-54.2/-39.8 dBc, and the ripple moves the edges 3.87/2.75/3.40 ps
peak to peak at N = 16 and 3.85/1.54/3.46 ps at N = 10 (the ripple's own part 1.24/1.71/0.96 and
0.90/1.35/0.66 ps, the rest a pattern locked to the reference). At the trim code
of the transistor skip test (tt 21, ss 23; ff's is the model's 18) the edge settles at +4.35/+4.86 ps, the
spur is -35.1/-33.9 dBc and the N = 16 ripple run moves the edges 5.98/6.88 ps. A deck took 27-30 CPU
minutes at tt and ss and 35-38 at ff.

The detector's sign flop (model bench, CI run): its decision point is +0.625/+0.375/+0.375 ps after a
cycle that read 1 and +0.625/+0.625/+0.625 ps after one that read 0 at tt/ss/ff, within the 0.25 ps step
of the search (row S1; doc/failures.md has the flop before its mend, 6-7 ps apart).

The model's lock and cold-start times are the worst over N = 10, 13, 16, 16 start phases and band
residuals of 0, 1/3, 2/3 and 1 of the largest band step (192 starts a corner, each a cold start and then a
lock from the codes it calibrated; every one locked, no calibration flag). They are the same at every
corner because the logic's counts set them. Random jitter by source at tt (model, CI run of 98dcd3b):
regulator 0.93 ps, ring thermal 0.40, reference path 0.22, and (model bench, hand run at tt on 98dcd3b's
netlists) filter 0.36, pump 0.12, ring flicker 0.02. The model bench
measures the ring in 20 decks (bands 0 and 16 at all five vreg points, bands 1, 2, 4, 8 and 31 at 0.30
and 0.50 V; each bit's added period between them a share of band 16's, linear in vreg) and interpolates
the other bands (a period per bit, the all-ones band correcting the sum): against a table with every band
measured the worst error is -0.24/-0.18/-0.24 % at tt/ss/ff (hand runs of `make model` on the code of
7c22a46; -0.24/-0.19/-0.26 % for the 35-deck table before it), and no code changed at any corner.

The logic bench's listed misses (a case that fails stays in; CI run): r5_trim_settle_gmin (review R5's
bound |e| <= 0.75 ps: a search on the sign alone ends anywhere within one 1.5 ps trim step below its
threshold; 34 of 61 runs), r5_trim_decisions_gmin (1 of 61 runs: at a skew of -14 ps the search ends with
e 1.73 ps against its threshold of 1.49 ps and a 0.2 ps tolerance; it passed on the parameter files before
the sign flop's mend) and l2_halfperiod_d35 (e -2.21 ps: its D is set at band 16, wait 0, where the loop's
band differs by -0.54 ps); f2_ss_largest_residual passes.

Bench figures not gated yet (hand runs, transistors): window bench `make window` (its sweep), the worst
half-period after an injection over the sweep 3.96/4.43/-4.44 ps at tt/ss/ff, 2 runts at ff, band 0, with
the reference 48 ps early; skew bench `make skew CORNER=tt` (refp from refd, the trim on fb), e at trim
codes 0/16/31 = -23.8/+0.2/+22.2 ps at vreg 0.30 V (bracket 15.0 steps); detector
`make pfd CORNER=tt` (a clean clone of d15b9b6): wide and sign correct for fb at +-20/50/140 ps, lock
point +0.43 ps at lock-point code 16, the sign flop's zero +0.55 ps; noise decks `make noise`: the ring's thermal jitter 0.214/0.276/0.168 ps a cycle at tt/ss/ff
(1.39-1.49 times its kT/P floor). The supply deck (benches/supply.sp, hand runs at ff): at the 5 ps step
the detector's 1-1.5 ps nodes ring from one time point to the next (trap) and the run stops; the
regulator damps a 1 ohm + 1 nH + 100 pF package network; ff's lock decks run at 3.5 ps.

Plots: ring tuning curves at tt (doc/plots/ring_tuning_tt.png, ring bench, CI run of b99b782); lock
transients at tt, N = 16 with the 20 ps step and N = 10 (doc/plots/lock_tt_n16.png, lock_tt_n10.png:
transistors, the full lock runs, hand run `make loop CORNER=tt` on the decks of fd470ab, now `make
lock-full`); phase noise by source at tt (doc/plots/phase_noise_tt.png: model, model bench, CI run of
db74ab7); a cold start at tt, N = 16 (doc/plots/coldstart_tt_n16.png: model, `mdll_model --params
tests/cases/params_tt.txt --trace --n 16 --residual 0.021`, the parameters the model bench generated).

![ring tuning](doc/plots/ring_tuning_tt.png) ![lock N=16](doc/plots/lock_tt_n16.png)
![phase noise](doc/plots/phase_noise_tt.png) ![cold start](doc/plots/coldstart_tt_n16.png)

## CPU

CPU and wall time of each signoff bench at each corner in the CI run of 6fb2f90 on 2026-12-23 (a fresh
clone with ../shared beside it and an empty HOME, `bash .ci/run`, nothing else running; CPU: the sum over
its ngspice decks, one thread each, from the lines of the bench's log; wall: from its run folder's first
file to the log's end). Signoff runs up to eight benches at once, each with its decks side by side. The
spec check took 40 minutes of wall time (2400 s) for about 294 CPU minutes of decks, the fault check 10
more (621 s), the install, build and tests (682 passed) about 1: 51 minutes in all, SIGNOFF OPEN with every
figure equal to the CI run of d15b9b6's. That is over the architecture plan's 50 minutes of wall on 8 cores
by one and within its about 360 CPU minutes (pending: ci-budget). At ff many of the loop and ripple
benches' decks stop on 'Timestep too small' at the ring's mux select and run again with a smaller largest
step (35 decks of the loop bench and 11 of the ripple bench at ff).

| Bench | tt CPU / wall (min) | ss CPU / wall (min) | ff CPU / wall (min) |
|---|---|---|---|
| ring (about 110 decks) | 3.3 / 2.4 | 3.1 / 2.2 | 3.4 / 2.4 |
| window (lock points, bands 0, 16, 31) | 3.8 / 1.8 | 4.4 / 2.0 | 3.4 / 1.4 |
| loop (presets, two-run form, twin and step, mismatch) | 49.0 / 32.6 | 49.8 / 33.2 | 74.0 / 35.1 |
| of which the ten transistor cycles, N = 16 / N = 10 | 2.7 / 2.6 | 2.6 / 2.5 | 3.8 / 3.6 (3.5 ps step) |
| of which the settling runs (60 cycles), N = 16 / N = 10 | 4.2 / 4.1 | 4.2 / 4.2 | 7.2 / 7.2 |
| of which the step-free twin / the step run, N = 16 | 8.9 / 9.2 | 8.8 / 8.8 | 11.8 / 12.3 (3.5 ps step) |
| of which the mismatch bench (21 seeds) | 13.6 | 15.1 | 21.0 |
| ripple (presets and five runs of 5 + 10 cycles) | 19.1 / 37.1 | 18.4 / 36.9 | 25.2 / 37.8 |
| model (block decks, the lock-state decks, the ring table, and the model) | 11.3 / 21.2 | 10.6 / 20.7 | 14.0 / 9.0 |
| ldo | 0.4 / 0.4 | 0.4 / 0.4 | 0.4 / 0.4 |
| logic (no corner: lint, synthesis, 24 cases, reset test) | - / 0.7 | | |

The ripple bench's and the model bench's wall time is mostly waiting: they run their decks at a lower
priority beside the loop bench's (nice), as the mismatch bench does. In the CI run of ba49b56 (the mismatch and
model benches before their cuts, 80-cycle settling runs) every core was busier and the decks that are
unchanged took about twice the CPU (the twin at tt 16.7 CPU minutes against 8.2, the ripple bench 37.6
against 18.2, the ring bench 6.9 against 2.9); there the loop bench took 120/122/135 CPU minutes at
tt/ss/ff, the model bench 33/35/32, the mismatch bench 47/47 at tt/ss: 107 minutes in all.

## Layout

`spice/` blocks; `benches/` bench scripts and plain decks (`spicerun.py` runs decks and writes the plain
decks into run folders, `measure.py` measures edge times, fits the step response and the settled error,
`presets.py` the loop's presets and lock deck, `loopdeck.py` writes the whole-loop deck, `settle.py` and
`settle.sp` the two-run form's settling run, `behav/` the behavioural blocks with the phase-domain
oscillator `pdosc_b.sp`, `model.py` and `noise.py` the model bench, `logic.py` the logic bench, `*.sp` the
plain decks); `rtl/` the logic (its register map and sequence in rtl/README.md); `model/` the C++ loop
model; `tb/` the logic bench's C++ and the Icarus reset test; `signoff/` configuration, locked limits and
the pending list; `tests/` the measurement code's tests, `tests/cases/` the logic bench's cases and the
model's generated parameter files, `tests/faults/` the deliberate test bugs; `doc/` design review, failure
notes, the settled runs' table and plots.
