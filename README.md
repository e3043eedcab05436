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
 ref ─refbuf─┬─ refp ─[trim replica @16]─[fb-path replica]─► pfd ─up/dn─► cp ─► lf ─vctrl─► ldo ─vreg─┐
             └─ refi ─trim[4:0]─► pulse ─ refd (≈250 ps) ─┐   ▲ fb    sign, wide ─► logic            │
                                                          ▼   │ (x3 while win)  ltrim[4:0] in pfd    ▼
                    ┌─► mux ─x1─► inv ─x2─► inv ─x3─┬───────┘             ring: vreg domain, each node
                    │   ▲ seli = win·inj_en         │                     loaded by capbank band[4:0]
                    └───┴──────── x3 ◄──────────────┘
           x1, x3 ─► win (latch: armed by div, opens x1↑, closes x1↓·x3, timeout ≈ 1.5 T_ref)
           x1 ─► div ÷N (TSPC, mod N, clocked by the ring) ─► arm, divo ─► lvl ─► logic
           x2 ─► outbuf ─► ckout (20 fF)
 logic (rtl/, clk = ref): sequencer, band search (divo counted against ref), trims by the sign flop,
        lock and loss of lock from wide, divo-clocked watchdog, registers ─► band, trim, ltrim, ndiv,
        inj_en, cp_en, cal, vc_preset, vc_top, vc_bot (bias presets), div_rst
```

Every analog block is a hand-written SPICE subcircuit in `spice/` (one block a file, the reason for each
size beside the device). In the transistor loop runs, the logic's outputs (band, trims, N, enables) are
static levels and the pump's start comes from the logic's own sequence (`mdll_model --sequence`); in the
model the Verilated logic runs the whole start.

## Results

"CI run" is `signoff run signoff/mdll.toml` in the CI run of commit db74ab7 on 2026-12-21 (a fresh clone
with an empty HOME, `bash .ci/run`; its table at build/signoff/mdll/spec/table.md). Its verdict was
SIGNOFF FAIL, on the fault check alone: under the circuit fault (tests/faults/refbuf_replica_code31.patch)
the model bench exited 1 where the loop no longer locked, so the cold-start row had no value to fail. Every
other miss was on the pending list. The commits after it make the model report a loop that does not lock
(cold start 20 us, lock 6 us, no jitter figure) instead of stopping, and change text and plots. `.ci/run`
on a clean clone of the next landed commit, 5b7c874, exited 0 after 3296 s; signoff exits 0 only for OPEN
or PASS, and with the pending rows failing that is OPEN (both faults caught). Its report was not kept
here, so the figures below stay those of db74ab7's run.
"Transistors" figures come from ngspice on the schematic netlists with estimated wire loads; "model"
figures from the event-driven model with the parameters its bench measured at that corner in the same
run; random jitter is an estimate from simulated sensitivities and device noise (BSIM-CMG's default noise
parameters: the kit's cards set none).

| Row (specification) | Limit | tt | ss | ff | Source, run | State |
|---|---|---|---|---|---|---|
| Output range, low end (ring.fmin_ghz) | <= 2.5 GHz | 1.33 | 1.31 | 1.34 | transistors, ring bench, CI run | met |
| Output range, high end (ring.fmax_ghz) | >= 4.0 GHz | 6.39 | 5.33 | 7.51 | transistors, ring bench, CI run | met |
| Band overlap (ring.overlap_pct) | >= 5 % | 98.6 | 78.0 | 117 | transistors, ring bench, CI run | met |
| Lock at tt (loop.locked) | 1 | 1 (N = 16: 1, N = 10: 1) | - | - | transistors, loop bench, CI run | met |
| Lock at every corner (loop.locked) | 1 | 1 | no value | no value | transistors, loop bench, CI run | pending |
| Static phase error (loop.static_err_ps) | <= 5 ps | not measured (nominal, no mismatch, trim codes 16: -4.5 ps at N = 16, +1.3 ps at N = 10) | - | - | transistors, loop bench, CI run | pending |
| Reference spur at 4 GHz (loop.spur_dbc, N = 16) | <= -32 dBc | -35.3 (N = 10: -41.1) | no value | no value | transistors, loop bench, CI run | pending (met at tt) |
| Supply deterministic jitter (ripple.dj_pp_ps) | <= 12 ps | not measured | | | ripple bench not built | pending |
| Random jitter, 10 kHz-100 MHz at 4 GHz (model.rj_ps) | <= 4 ps (stretch 3) | 1.14 | 1.23 | 1.37 | model (estimate), model bench, CI run | met, stretch met |
| Lock from preset codes (model.lock_us) | <= 2 us | 1.06 | 1.06 | 1.06 | model, model bench, CI run | met |
| Cold start (model.coldstart_us) | <= 10 us | 8.58 | 8.58 | 8.58 | model, model bench, CI run | met |
| Power at 4 GHz (loop.power_mw) | <= 7 mW | 0.685 | - | - | transistors, loop bench, CI run (N = 16) | met |
| Model agreement, step peak and settling | within 20 % | model side only: settling 44.0 cycles (tt), 54.4 (ss), 26.7 (ff) | | | model bench, CI run; transistor step run not built | pending |
| Logic bench (logic.failures) | 0 | 4 of 22 cases (listed misses) | | | Verilator with the model, logic bench, CI run | pending |
| Logic reset test (logic.unknown_outputs) | 0 | 0 | | | Icarus, logic bench, CI run | met |
| Flow (route, setup, hold) | 0 violations, slack >= 0 | not built | | | | pending |

The model's lock and cold-start times are the worst over N = 10, 13, 16, 16 start phases and band
residuals of 0, 1/3, 2/3 and 1 of the largest band step (192 starts a corner, each a cold start and then
a lock from the codes it calibrated; every one locked, no calibration flag). They are the same at every
corner because the logic's counts set them: the sequence's settle and search windows are long enough for
the loop at every corner's gain. Random jitter by source at tt (model, CI run): regulator 0.97 ps, ring
thermal 0.41, filter 0.36, reference path 0.25, pump 0.12, ring flicker 0.02; the sum of squares 1.144
against 1.140 with all sources at once. The regulator's noise is over its share of the architecture
plan's budget (0.8 ps a cycle), though the row is met (see doc/failures.md).

The logic bench's listed misses (a case that fails stays in; CI run): r5_trim_settle_gmin (review R5's
bound |e| <= 0.75 ps: a search on the sign alone ends anywhere within one 1.5 ps trim step below its
threshold), l2_halfperiod_d35 (D = 3.5 ps gives e = -2.9 ps, outside the case's -3.75 +- 0.75 ps, for the
same quantisation), f2_ss_largest_residual (the error at the lock flag, -5.9 ps at ss, is the settled
error set by the half-period lengthening D = 6.5 ps there, review R2, not the calibration switch), and
r5_trim_decisions_gmin (1 of 61 sweep points ends 0.0004 ps past the 0.2 ps the settle rule allows).

The project's own rows (design review cases), also in the CI run (transistors):

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| L1: preset against the bands (ring.preset_spare_pct) | >= 0 % | 10.4 | 10.7 | 8.4 | ring bench |
| R6: ring df/dvdd at fixed vreg (ring.dfdvdd_pct_per_10mv) | within +-0.03 % per 10 mV | 0.0012 | 0.0012 | 0.0009 | ring bench |
| R11: regulator bandwidth (ldo.ldo_bw_mhz) | >= 40 MHz | 104 | 46.7 | 204 | regulator bench |
| R11: regulator phase margin (ldo.ldo_pm_deg) | >= 45 deg | 63.1 | 72.2 | 52.4 | regulator bench |
| Regulator PSRR at 100 MHz (ldo.psrr_db_100m) | >= 36 dB | 47.3 | 39.3 | 49.7 | regulator bench |

Other figures of the CI run: the preset vpre = 0.408/0.439/0.387 V and vtop = 0.465/0.485/0.449 V at
tt/ss/ff (ring and regulator benches), tracking the ring (review L1); in the tt lock runs the worst
half-period of x1 but the injected one lies 0.34 ps (N = 16) and 1.43 ps (N = 10) from its mean, and the
error in the first cycles after the phase error (tau_first_ps) is 1.95 ps (reviews R2 and R10 ask for
1 and 0.5 ps); the model's 20 ps reference step settles in 44.0 cycles at tt, and 11.3 % slower and 9.1 %
faster for the loop gain 10 % lower and higher (review R9); fitted over 10 cycles of tail the settling
spreads 29 % for 0.1 ps of scatter, over 40 cycles 5.4 % (review L4).

Bench figures not gated yet (hand runs, transistors): window bench `make window`, the worst half-period
but the injected one at the lock point 1.6/3.9/2.8 ps at tt/ss/ff (review R2 asks for 1 ps); skew bench
`make skew CORNER=tt`, e at trim codes 0/16/31 = -24.5/-2.3/+19.5 ps (bracket 13.3 steps); detector
`make pfd`: wide and sign correct for fb at +-20/50/140 ps, lock point +0.46 ps at lock-point code 16
(tt); noise decks `make noise`: the ring's thermal jitter 0.214/0.276/0.168 ps a cycle at tt/ss/ff
(1.39-1.49 times its kT/P floor).

Plots: ring tuning curves at tt (doc/plots/ring_tuning_tt.png, ring bench, CI run of b99b782); lock
transients at tt, N = 16 and N = 10 (doc/plots/lock_tt_n16.png, lock_tt_n10.png: transistors, loop bench,
CI run of db74ab7); phase noise by source at tt (doc/plots/phase_noise_tt.png: model, model bench, CI run
of db74ab7); a cold start at tt, N = 16 (doc/plots/coldstart_tt_n16.png: model, `mdll_model --params
tests/cases/params_tt.txt --trace --n 16 --residual 0.021`, the parameters the model bench generated).

The model runs 48 us of loop time a CPU second (model bench, tt, CI run: 5.29 ms of simulated starts
and jitter records in 110 CPU s); the transistor lock run of N = 16 in the same run took 28.2 CPU minutes
for 248 ns: about 0.15 ns a CPU second. The model is about 3.3 x 10^5 times faster on the same simulated
time.

CPU time of each signoff bench at each corner in the CI run of db74ab7 (the sum over its ngspice decks
and the model, one thread each, from the bench's log; wall time from its run folder). The three corners
and the benches run side by side on 8 cores; signoff's benches took about 41 minutes of wall time, the
loop bench at tt the critical path:

| Bench | tt CPU / wall (min) | ss CPU / wall (min) | ff CPU / wall (min) |
|---|---|---|---|
| ring (about 110 decks) | 6.5 / 5.8 | 6.5 / 5.8 | 7.3 / 6.6 |
| loop | 63.1 / 40.6 | 10.1 / 11.3 (stops at the lock decks' operating point) | 2.9 / 6.5 (stops at the ring decks' operating point) |
| model (192 decks, 3 at a time, and the model: 1.8 CPU min) | 45.6 / 27.6 | 46.0 / 28.0 | 46.4 / 23.7 |
| ldo | 0.9 / 1.8 | 0.9 / 1.9 | 0.9 / 1.7 |
| logic (no corner: lint, synthesis, 22 cases, reset test) | - / 2.6 | | |

The lock runs at tt took 28.2 (N = 16) and 27.7 (N = 10) CPU minutes, under the specification's 30
minutes a corner, with the three model benches' decks on the same 8 cores.

![ring tuning](doc/plots/ring_tuning_tt.png) ![lock N=16](doc/plots/lock_tt_n16.png)
![phase noise](doc/plots/phase_noise_tt.png) ![cold start](doc/plots/coldstart_tt_n16.png)

## Commands

The project needs `signoff` (the sign-off tool installed on this machine; `signoff help`), ngspice 45
with OSDI, the ASAP7 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys with read_slang and g++. Only
a verdict of **SIGNOFF PASS** is signed off; OPEN means every miss is on the pending list.

- Main job, on its default (the whole transistor loop at tt, N = 16 and 10; about 30 minutes on two
  cores): `make loop CORNER=tt`
- Tests (what `.ci/run` calls): `make test`

Both first install the Python packages of `requirements.txt` (`make deps`, once a machine); the main job
also builds the loop model's executable (`make model-bin`), whose copy of the logic gives the pump's
start. The figures go to standard output and the decks, logs and waveforms to `build/run/loop-tt/`.

The loop bench (benches/loop.py) measures its presets at the corner (vpre from the bias block; the band by
a binary search on the free-running ring with its loads; the ring's vreg for exactly N x f_ref by a secant
search; the regulator's vref for that vreg), then runs the whole loop on transistors from those presets,
trim and lock-point trim at their reset code 16, with the reference's edges 30 ps late after the first
injection, N = 16 and N = 10 side by side (one ngspice thread each). Injection is on from the start; the
pump comes on where the logic's sequence raises it, two reference cycles after inj_en, once the capture
cycles are over. A run holds 60 reference cycles (40 to settle, the last 20 judged by the lock rule). The
decks use a current tolerance (abstol) of 1e-10 A in place of ngspice's 1 pA: on the first 21 ns of the
N = 16 deck it took 0.38 of the default's CPU time with every x1 edge within 0.036 ps of it.

The model bench (benches/model.py, `make model CORNER=tt|ss|ff`) measures every block at the corner by
short decks (the ring's table over 32 bands and 5 vreg points, the skews and the trim step, the window's
half-period and timeout, the detector's reset, lock point, sign zero and wide threshold, the pump and the
filter, the regulator's loop, the bias presets, and the noise decks of benches/noise.py), writes
model.params in its run folder and runs the model (model/README.md). The logic bench (benches/logic.py,
`make logic`) lints and synthesises rtl/, runs the cases of tests/cases around the model with the
parameter files that `python3 benches/model.py --params-only` generated at each corner, and runs the
Icarus reset test. `make rtl-lint`, `make rtl-synth`, `make reset-test`, `make model-bin`, `make
logic-bin` and `make model-test` run the parts alone.

Every bench has a make target for each corner, `make BENCH CORNER=tt|ss|ff` (benches: ring, loop, model,
noise, window, ldo, skew, pfd, xbuf, behaviour; logic has no corner); its decks stay runnable by hand in
`build/run/BENCH-CORNER/`. `.ci/run` installs what it uses, builds the logic's checks and the model, runs
`make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Layout

`spice/` blocks; `benches/` bench scripts (`spicerun.py` runs decks, `measure.py` measures edge times and
fits the step response, `loopdeck.py` writes the whole-loop deck, `behav/` the behavioural blocks,
`model.py` and `noise.py` the model bench, `logic.py` the logic bench); `rtl/` the logic (its register map
and sequence in rtl/README.md); `model/` the C++ loop model; `tb/` the logic bench's C++ and the Icarus
reset test; `signoff/` configuration, locked limits and the pending list; `tests/` the measurement code's
tests, `tests/cases/` the logic bench's cases and the model's generated parameter files, `tests/faults/`
the deliberate test bugs; `doc/` design review, failure notes and plots.
