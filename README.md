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
levels from sources: the codes are those the logic calibrates in the model at that corner (`mdll_model
--codes`), and the pump's start comes from the logic's own sequence (`mdll_model --sequence`); in the model
the Verilated logic runs the whole start. `make cosim` runs the logic inside a transistor deck through
ngspice's d_cosim (tb/cosim), which the lock runs do not use yet (signoff/pending: logic-in-deck).

## Results

"CI run" is `signoff run signoff/mdll.toml` in the CI run of commit c5c8e14 on 2026-12-21 (a fresh clone
with an empty HOME, `bash .ci/run`; its table at build/signoff/mdll/spec/table.md). Its spec check was OPEN:
19 of its 28 items passed and every failing item is on the pending list (5537 s). Its fault check (the logic
fault and the two circuit faults, each circuit fault rerunning its bench at every corner), read from its
logs while its last part ran: the logic fault's cold-start cases failed 3 of 3, the regulator fault
(tests/faults/ldo_lag_resistor_tenth.patch) took r11_ldo_bandwidth to 20.0 MHz at ss, and the refbuf fault
took the model's cold start to 20 us at tt and ss; it passed, 3 of 3 faults caught (2159 s). The verdict:
SIGNOFF OPEN (not signed off), every miss on the pending list; the whole CI run took 130 minutes.
"Transistors" figures come from ngspice on the schematic netlists with estimated wire loads; "model"
figures from the event-driven model with the parameters its bench measured at that corner; random jitter
is an estimate from simulated sensitivities and device noise (BSIM-CMG's default noise parameters: the
kit's cards set none).

| Row (specification) | Limit | tt | ss | ff | Source, run | State |
|---|---|---|---|---|---|---|
| Output range, low end (ring.fmin_ghz) | <= 2.5 GHz | 1.33 | 1.31 | 1.34 | transistors, ring bench, CI run | met |
| Output range, high end (ring.fmax_ghz) | >= 4.0 GHz | 6.39 | 5.33 | 7.51 | transistors, ring bench, CI run | met |
| Band overlap (ring.overlap_pct) | >= 5 % | 98.6 | 78.0 | 117 | transistors, ring bench, CI run | met |
| Lock at every corner (loop.locked) | 1 | 1 | 1 | 1 | transistors, loop bench, CI run (N = 16 and 10 both lock) | met |
| Static phase error (loop.static_err_ps) | <= 5 ps | no figure: seed 7 of the mismatch bench gets no codes (trim saturated); settled error at the logic's codes -7.5 (N = 16), -0.1 (N = 10) | no figure; -9.5, -7.1 | no figure (the mismatch bench stopped: seed 8's sign deck had no operating point); -8.1, -0.4 | transistors, loop bench with the mismatch bench, CI run | pending |
| Reference spur at 4 GHz (loop.spur_dbc, N = 16) | <= -32 dBc | -30.0 | -28.3 | -28.2 | transistors, loop bench, CI run | pending |
| Supply deterministic jitter (ripple.dj_pp_ps) | <= 12 ps | 5.81 | 10.57 | 5.08 | transistors, ripple bench, CI run | met |
| Random jitter, 10 kHz-100 MHz at 4 GHz (model.rj_ps) | <= 4 ps (stretch 3) | 1.14 | 1.23 | 1.37 | model (estimate), model bench, CI run | met, stretch met |
| Lock from preset codes (model.lock_us) | <= 2 us | 1.06 | 1.06 | 1.06 | model, model bench, CI run | met |
| Cold start (model.coldstart_us) | <= 10 us | 8.58 | 8.58 | 8.58 | model, model bench, CI run | met |
| Power at 4 GHz (loop.power_mw) | <= 7 mW | 0.685 | - | - | transistors, loop bench, CI run (N = 16) | met |
| Model agreement, step peak (loop.peak_diff_pct) | <= 20 % | 10.0 | 11.5 | 11.7 | model and transistors, loop bench, CI run | met |
| Model agreement, step settling (loop.settle_diff_pct) | <= 20 % | 87.9 | 90.2 | 80.1 | model and transistors, loop bench, CI run | pending |
| Logic bench (logic.failures) | 0 | 4 of 22 cases (listed misses) | | | Verilator with the model, logic bench, CI run | pending |
| Logic reset test (logic.unknown_outputs) | 0 | 0 | | | Icarus, logic bench, CI run | met |
| Flow (route, setup, hold) | 0 violations, slack >= 0 | not built | | | | pending |

Lock runs (transistors, CI run; hand runs on the decks of fd470ab gave the same figures): N = 16 holds 72 reference cycles with the reference 20 ps late from
edge 30 on, N = 10 holds 40; both start from the codes the logic calibrates in the model (band 5/3/6, trim
20/18/19, lock-point trim 20 at N = 16, tt/ss/ff), and both lock at every corner by the lock rule over
their last 20 cycles. At N = 16 the settled error (-7.5/-9.5/-8.1 ps) is far from the model's at the same
codes (-2.1/-5.9/-2.1 ps) and sets the spur; at N = 10 it is -0.1/-7.1/-0.4 ps (at ss the half-period
lengthening D = 6.5 ps of review L2 stands in it). After the 20 ps step the transistor error peaks at
22.0/22.3/22.3 ps (the model 20.0) and is back within a few cycles, its first correction -3.2/-5.2/-3.8 ps
against the model's -0.44/-0.23/-0.99 ps (review L4's row l4_first_correction, pending): the transistor
loop answers a phase step otherwise than the model's small-signal loop (doc/failures.md). The mismatch
bench (run by the loop bench): 20 seeds of 15 mV on every device of refbuf, the trims, the detector and the
pump; r_0 = -2.22/-5.97 ps at tt/ss (CI run); at tt (hand run `make mismatch CORNER=tt`) r_s - r_0 lies from
-0.34 to -2.33 ps over 19 seeds, and seed 7 gets no codes (its replica skew of -20.4 ps saturates the
injection trim), so the static-error row has no figure. In the CI run seed 7 got no codes at tt and ss,
and at ff the bench stopped where seed 8's sign deck found no operating point (pending).

Supply ripple (transistors, ripple bench, CI run): 10 mV peak at 100 MHz on vdd ahead of the regulator
moves the output's edges 5.81/10.57/5.08 ps peak to peak from their ideal grid at N = 16
(2.41/8.47/1.98 at N = 10); much of it is the reference-locked sawtooth of the settled error
(2.87/7.28/5.42 ps without ripple). Through the regulator alone the ripple's own part is
1.09/0.88/1.83 ps (budget 4), through the vdd-domain paths alone 2.08/4.29/0.99 ps (budget
3: over it at ss, pending).

The model's lock and cold-start times are the worst over N = 10, 13, 16, 16 start phases and band
residuals of 0, 1/3, 2/3 and 1 of the largest band step (192 starts a corner, each a cold start and then
a lock from the codes it calibrated; every one locked, no calibration flag). They are the same at every
corner because the logic's counts set them. Random jitter by source at tt (model, CI run): regulator 0.97
ps, ring thermal 0.41, filter 0.36, reference path 0.25, pump 0.12, ring flicker 0.02; the sum of squares
1.144 against 1.140 with all sources at once. The regulator's noise is over its share of the architecture
plan's budget (0.8 ps a cycle), though the row is met (see doc/failures.md).

The logic bench's listed misses (a case that fails stays in; CI run): r5_trim_settle_gmin (review R5's
bound |e| <= 0.75 ps: a search on the sign alone ends anywhere within one 1.5 ps trim step below its
threshold), l2_halfperiod_d35 (D = 3.5 ps gives e = -2.9 ps, outside the case's -3.75 +- 0.75 ps, for the
same quantisation), f2_ss_largest_residual (the error at the lock flag, -5.9 ps at ss, is the settled
error set by the half-period lengthening D = 6.5 ps there, review R2, not the calibration switch), and
r5_trim_decisions_gmin (1 of 61 sweep points ends 0.0004 ps past the 0.2 ps the settle rule allows).

The project's own rows (design review cases):

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| L1: preset against the bands (ring.preset_spare_pct) | >= 0 % | 10.4 | 10.7 | 8.4 | ring bench, CI run |
| L4: first correction after the step (loop.e1_diff_pct) | <= 20 % | 617 | 2140 | 289 | loop bench, CI run |
| Supply-jitter budget, regulator path (ripple.dj_async_reg_n16_ps) | <= 4 ps | 1.09 | 0.88 | 1.83 | ripple bench, CI run |
| Supply-jitter budget, vdd-domain paths (ripple.dj_async_vdd_n16_ps) | <= 3 ps | 2.08 | 4.29 | 0.99 | ripple bench, CI run |
| The loop's codes are today's (model.codes_changed) | 0 | 0 | 0 | 0 | model bench, CI run |
| R6: ring df/dvdd at fixed vreg (ring.dfdvdd_pct_per_10mv) | within +-0.03 % per 10 mV | 0.0012 | 0.0012 | 0.0009 | ring bench, CI run |
| R11: regulator bandwidth (ldo.ldo_bw_mhz) | >= 40 MHz | 104 | 46.7 | 204 | regulator bench, CI run |
| R11: regulator phase margin (ldo.ldo_pm_deg) | >= 45 deg | 63.1 | 72.2 | 52.4 | regulator bench, CI run |
| Regulator PSRR at 100 MHz (ldo.psrr_db_100m) | >= 36 dB | 47.3 | 39.3 | 49.7 | regulator bench, CI run |

Other figures (loop bench, CI run): the worst half-period of x1 but the injected one lies
0.33/1.29 ps (tt, N = 16/10), 0.41/2.82 (ss) and 1.70/0.24 (ff) from its mean (review R2 asks for 1 ps);
the error in the first cycles after the phase error (tau_first_ps) is 6.8/14.9/5.3 ps (review R10 asks
for 0.5 ps: the lock voltage comes from the free-running ring at the model's settled error). The model's
20 ps step (CI run of db74ab7) settles in 44.0 cycles at tt, and 11.3 % slower and 9.1 % faster for the
loop gain 10 % lower and higher (review R9); fitted over 10 cycles of tail the settling spreads 29 % for
0.1 ps of scatter, over 40 cycles 5.4 % (review L4).

Bench figures not gated yet (hand runs, transistors): window bench `make window`, the worst half-period
but the injected one at the lock point 1.6/3.9/2.8 ps at tt/ss/ff (review R2 asks for 1 ps); skew bench
`make skew CORNER=tt`, e at trim codes 0/16/31 = -24.5/-2.3/+19.5 ps (bracket 13.3 steps); detector
`make pfd`: wide and sign correct for fb at +-20/50/140 ps, lock point +0.46 ps at lock-point code 16
(tt); noise decks `make noise`: the ring's thermal jitter 0.214/0.276/0.168 ps a cycle at tt/ss/ff
(1.39-1.49 times its kT/P floor).

Plots: ring tuning curves at tt (doc/plots/ring_tuning_tt.png, ring bench, CI run of b99b782); lock
transients at tt, N = 16 with the 20 ps step and N = 10 (doc/plots/lock_tt_n16.png, lock_tt_n10.png:
transistors, loop bench, hand run `make loop CORNER=tt` on the decks of fd470ab, whose figures the CI run
repeated); phase noise by source at
tt (doc/plots/phase_noise_tt.png: model, model bench, CI run of db74ab7); a cold start at tt, N = 16
(doc/plots/coldstart_tt_n16.png: model, `mdll_model --params tests/cases/params_tt.txt --trace --n 16
--residual 0.021`, the parameters the model bench generated).

The model runs 48 us of loop time a CPU second (model bench, tt, CI run of db74ab7: 5.29 ms of simulated
starts and jitter records in 110 CPU s); the transistor lock run of N = 16 (hand run at tt) took 29.9 CPU
minutes for 296 ns: about 0.165 ns a CPU second. The model is about 2.9 x 10^5 times faster on the same
simulated time.

CPU time of each signoff bench at each corner in the CI run of c5c8e14 (the sum over its ngspice decks
and the model, one thread each, from the bench's log; wall time from its run folder). Signoff starts the
benches of every corner at once (about 24 ngspice runs on 8 cores); the spec check took 92 minutes of wall
time (5537 s), the loop bench at ff the longest, and the fault check 36 minutes more (2159 s): 130 minutes in
all, about three times the architecture plan's 45 (pending: ci-budget).

| Bench | tt CPU / wall (min) | ss CPU / wall (min) | ff CPU / wall (min) |
|---|---|---|---|
| ring (about 110 decks) | 7.1 / 5.9 | 6.9 / 5.6 | 8.2 / 7.0 |
| loop (presets, the two lock runs, the mismatch bench) | 99.5 / 71.4 | 100.7 / 74.0 | 107.2 / 88.8 |
| of which the lock runs, N = 16 / N = 10 | 30.5 / 16.2 | 29.7 / 15.5 | 40.6 / 22.0 at a 3.5 ps step, after 5 ps runs that stopped |
| of which the mismatch bench (21 seeds) | 48.6 | 51.8 | stopped at seed 8 |
| ripple (presets and five runs) | 56.9 / 78.3 | 51.8 / 76.4 | 75.4 / 86.7 |
| model (192 decks, 3 at a time, and the model) | 49.3 / 54.6 | 51.0 / 54.8 | 49.4 / 27.9 |
| ldo | 1.0 / 1.0 | 0.9 / 0.9 | 1.0 / 1.0 |
| logic (no corner: lint, synthesis, 22 cases, reset test) | - / 1.3 | | |

The lock runs at tt and ss fit the specification's 30 minutes of CPU a run; at ff the N = 16 run does not
(its 5 ps run stopped at 46 ns on 'Timestep too small' and ran again at 3.5 ps). The commit after the CI
run makes the benches beside the lock runs (ripple, the mismatch seeds, model) run their decks at a lower
priority, which changes no figure.

![ring tuning](doc/plots/ring_tuning_tt.png) ![lock N=16](doc/plots/lock_tt_n16.png)
![phase noise](doc/plots/phase_noise_tt.png) ![cold start](doc/plots/coldstart_tt_n16.png)

## Commands

The project needs `signoff` (the sign-off tool installed on this machine; `signoff help`), ngspice 45
with OSDI, the ASAP7 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys with read_slang and g++. Only
a verdict of **SIGNOFF PASS** is signed off; OPEN means every miss is on the pending list.

- Main job, on its default (the whole transistor loop at tt, N = 16 with the step and N = 10, and the
  mismatch bench; about 35 minutes on four cores): `make loop CORNER=tt`
- Tests (what `.ci/run` calls): `make test`

Both first install the Python packages of `requirements.txt` (`make deps`, once a machine); the main job
also builds the loop model's executable (`make model-bin`), whose copy of the logic gives the pump's
start. The figures go to standard output and the decks, logs and waveforms to `build/run/loop-tt/`.

The loop bench (benches/loop.py) takes the codes the logic calibrates in the model on the corner's
parameter file (`mdll_model --codes`; the model bench's row loop_codes_current says whether the committed
file still gives today's codes), measures its presets at the corner (vpre from the bias block; the ring's
vreg where its free-running error equals the model's settled one, by a secant search; the regulator's vref
for that vreg and its inner nodes at DC), then runs the whole loop on transistors from those presets, N = 16
and N = 10 side by side (one ngspice thread each), with the mismatch bench beside them. A lock deck starts
without an operating point (at ss the whole loop's fails) from the logic's start: the divider reset while
the ring runs free, injection on at the falling edge of ref before the first reference edge, the pump two
reference cycles later (the logic's sequence, `mdll_model --sequence`), the reference's edges 30 ps late
after the first injection. N = 16 holds 72 reference cycles with the reference 20 ps late from edge 30 on
(review L4), N = 10 holds 40; the last 20 are judged by the lock rule. The decks use a current tolerance
(abstol) of 1e-10 A in place of ngspice's 1 pA, a 5 ps largest step, and run again at 0.7x the step on
'Timestep too small' (met at ff).

The model bench (benches/model.py, `make model CORNER=tt|ss|ff`) measures every block at the corner by
short decks (the ring's table over 32 bands and 5 vreg points, the skews and the trim step, the window's
half-period and timeout, the detector's reset, lock point, sign zero and wide threshold, the pump and the
filter, the regulator's loop, the bias presets, and the noise decks of benches/noise.py), writes
model.params in its run folder and runs the model (model/README.md). The logic bench (benches/logic.py,
`make logic`) lints and synthesises rtl/, runs the cases of tests/cases around the model with the
parameter files that `python3 benches/model.py --params-only` generated at each corner, and runs the
Icarus reset test. `make rtl-lint`, `make rtl-synth`, `make reset-test`, `make model-bin`, `make
logic-bin` and `make model-test` run the parts alone.

Every bench has a make target for each corner, `make BENCH CORNER=tt|ss|ff` (benches: ring, loop, ripple,
mismatch, model, noise, window, ldo, skew, pfd, xbuf, behaviour, cosim; logic has no corner); its decks stay runnable by hand in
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
