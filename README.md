# dilate-mclk

A clock-multiplier IP for ASAP7: a multiplying delay-locked loop (MDLL) that multiplies a 250 MHz
reference by N = 10 to 16 (2.5 to 4.0 GHz) for a 0.665-0.735 V core supply from -40 to 110 C. Each
reference edge replaces one edge of a three-stage ring (edge injection), which resets the ring's
accumulated phase every reference cycle; a frequency-tracking loop holds the free-running ring near
N x f_ref, so the injected edge corrects only a small, linear error. The ring's band, the injection trim
and the detector's lock-point trim are to be calibrated by SystemVerilog logic, and an event-driven C++
model around the Verilated logic is to cover cold start, calibration and jitter (neither is built yet:
see the pending list below).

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
```

Every analog block is a hand-written SPICE subcircuit in `spice/` (one block a file, the reason for each
size beside the device). In the loop, the logic's outputs (band, trims, N, enables) are static levels.

## Results

Every figure below is from transistors (no model is built yet). "CI run" is `signoff run
signoff/mdll.toml` in the CI run of commit b99b782 on 2026-12-20, whose circuits and signoff benches this tree keeps (its table at
build/signoff/mdll/spec/table.md); "hand run" names the make target that made it on 2026-12-20.

| Row (specification) | Limit | tt | ss | ff | Run | State |
|---|---|---|---|---|---|---|
| Output range, low end (ring.fmin_ghz) | <= 2.5 GHz | 1.33 | 1.31 | 1.34 | ring bench, CI run | met |
| Output range, high end (ring.fmax_ghz) | >= 4.0 GHz | 6.40 | 5.33 | 7.52 | ring bench, CI run | met |
| Band overlap (ring.overlap_pct) | >= 5 % | 98.6 | 78.0 | 116 | ring bench, CI run | met |
| Lock at tt (loop.locked) | 1 | 0 (N = 16: 1, N = 10: 0) | - | - | loop bench, CI run | pending |
| Lock at every corner (loop.locked) | 1 | 0 | no value | no value | loop bench, CI run | pending |
| Static phase error (loop.static_err_ps) | <= 5 ps | not measured (nominal, no mismatch: -6.4 ps at N = 16) | - | - | loop bench | pending |
| Reference spur (loop.spur_dbc) | <= -32 dBc | -18.2 (N = 16: -39.6) | no value | no value | loop bench, CI run | pending |
| Supply deterministic jitter (ripple.dj_pp_ps) | <= 12 ps | not measured | | | ripple bench not built | pending |
| Random jitter (model.rj_ps) | <= 4 ps | not measured | | | model not built | pending |
| Lock from preset codes (model.lock_us) | <= 2 us | not measured | | | model not built | pending |
| Cold start (model.coldstart_us) | <= 10 us | not measured | | | model not built | pending |
| Power at 4 GHz (loop.power_mw) | <= 7 mW | 0.632 | - | - | loop bench, CI run (N = 16) | met |
| Model agreement, step peak and settling | within 20 % | not measured | | | model not built | pending |
| Logic bench, reset test, flow | 0 failures, 0 unknown, 0 violations, slack >= 0 | not measured | | | logic not built | pending |

The project's own rows (design review cases), also in the CI run:

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| R6: ring df/dvdd at fixed vreg (ring.dfdvdd_pct_per_10mv) | within +-0.03 % per 10 mV | 0.0011 | 0.0012 | 0.0013 | ring bench |
| R11: regulator bandwidth (ldo.ldo_bw_mhz) | >= 40 MHz | 104 | 46.7 | 204 | regulator bench |
| R11: regulator phase margin (ldo.ldo_pm_deg) | >= 45 deg | 63.1 | 72.2 | 52.4 | regulator bench |
| Regulator PSRR at 100 MHz (ldo.psrr_db_100m) | >= 36 dB | 47.3 | 39.3 | 49.7 | regulator bench |

Bench figures not gated yet (hand runs, transistors): detector `make pfd`: wide and sign correct for fb at
+-20/50/140 ps, recovery from a wrong start state, lock point +0.46 ps at lock-point code 16 and
-23.6/+22.7 ps at codes 0/31 (tt); level shifter and output buffer `make xbuf`: output buffer 50 uW at
4 GHz into 20 fF (tt). In the tt lock runs the worst half-period of x1 but the injected one lies 3.3 ps
(N = 16) and 6.9 ps (N = 10) from its mean (design review R2 asks for 1 ps).

Plots: ring tuning curves at tt (doc/plots/ring_tuning_tt.png, ring bench, CI run); lock transients at tt,
N = 16 and N = 10 (doc/plots/lock_tt_n16.png, doc/plots/lock_tt_n10.png, the loop bench's lock decks run
by hand at tt from the presets the bench measured, the same decks as the CI run's).

CPU time of the loop bench's jobs at tt in the CI run (minutes, one ngspice thread each):

| Job | CPU minutes |
|---|---|
| bias operating point | 0.005 |
| ring runs of the band search, N = 16 (5) and N = 10 (5), and their df/dvreg runs (4) | 0.34-0.57 each, 5.9 in all |
| ring secant for the lock voltage, 3 steps for each N | 0.34-0.53 each, 2.6 in all |
| lock run, N = 16, 40 reference cycles | 48.5 |
| lock run, N = 10, 40 reference cycles | 47.6 |

At ss the lock runs stop at their operating point and at ff the ring runs do (see the pending list), so
no CPU time for a whole lock run there is recorded yet. The CI run's signoff took 65 minutes of wall time
with the three corners side by side.

![ring tuning](doc/plots/ring_tuning_tt.png) ![lock N=16](doc/plots/lock_tt_n16.png)

## Commands

The project needs `signoff` (the sign-off tool installed on this machine; `signoff help`), ngspice 45
with OSDI, and the ASAP7 kit under `$PDK_ROOT`. Only a verdict of **SIGNOFF PASS** is signed off; OPEN
means every miss is on the pending list.

- Main job, on its default (the whole transistor loop at tt, N = 16 and 10): `make loop CORNER=tt`
- Tests (what `.ci/run` calls): `make test`

The loop bench (benches/loop.py) measures its presets at the corner (vpre from the bias block; the band by
a binary search on the free-running ring with its loads; the ring's vreg for exactly N x f_ref by a secant
search; the regulator's vref for that vreg), then runs the whole loop on transistors from those presets,
trim and lock-point trim at their reset code 16, with the reference's edges 30 ps late after the first
injection, N = 16 and N = 10 side by side (one ngspice thread each). A run holds 40 reference cycles: one
cycle of the whole transistor loop costs about 70 CPU seconds (about 18 s a simulated ns at a 5 ps largest
step), so 40 cycles take about 50 CPU minutes, more than the specification's 30 minutes a corner. The
specification's two-run form for that case (a settling run with a behavioural ring and divider fitted at
the corner, and ten transistor cycles started in lock) is not built yet, nor are the 60-cycle runs in CI
(`python3 benches/loop.py --cycles 60` by hand); both stand in the pending list.

Every bench has a make target for each corner, `make BENCH CORNER=tt|ss|ff` (benches: ring, loop,
window, ldo, skew, pfd, xbuf, behaviour); its decks stay runnable by hand in `build/run/BENCH-CORNER/`.
`.ci/run` installs what it uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

## Layout

`spice/` blocks, `benches/` bench scripts (`spicerun.py` runs decks, `measure.py` measures edge times,
`loopdeck.py` writes the whole-loop deck, `behav/` the behavioural blocks), `signoff/` configuration,
locked limits and the pending list, `tests/` the measurement code's tests, `doc/` design review, failure
notes and plots.
