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
signoff/mdll.toml` in the CI run of commit 25eaa95 on 2026-12-21 (a fresh clone with an empty HOME,
`bash .ci/run`: SIGNOFF OPEN, every miss on the pending list; its table at
build/signoff/mdll/spec/table.md); "hand run" names the make target that made it on 2026-12-20. The
commits after 25eaa95 change only text: this README, doc/ and the pending list's reasons. (The CI run
of e67d79e, the commit that first met the lock at tt, gave the same figures.)

| Row (specification) | Limit | tt | ss | ff | Run | State |
|---|---|---|---|---|---|---|
| Output range, low end (ring.fmin_ghz) | <= 2.5 GHz | 1.33 | 1.31 | 1.34 | ring bench, CI run | met |
| Output range, high end (ring.fmax_ghz) | >= 4.0 GHz | 6.40 | 5.33 | 7.52 | ring bench, CI run | met |
| Band overlap (ring.overlap_pct) | >= 5 % | 98.6 | 78.0 | 116 | ring bench, CI run | met |
| Lock at tt (loop.locked) | 1 | 1 (N = 16: 1, N = 10: 1) | - | - | loop bench, CI run | met |
| Lock at every corner (loop.locked) | 1 | 1 | no value | no value | loop bench, CI run | pending |
| Static phase error (loop.static_err_ps) | <= 5 ps | not measured (nominal, no mismatch, trim code 16: -6.9 ps at N = 16, +0.24 ps at N = 10) | - | - | loop bench, CI run | pending |
| Reference spur at 4 GHz (loop.spur_dbc, N = 16) | <= -32 dBc | -38.1 (N = 10: -36.1) | no value | no value | loop bench, CI run | pending (met at tt) |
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
4 GHz into 20 fF (tt). In the tt lock runs (CI run) the worst half-period of x1 but the injected one lies 3.2 ps (N = 16) and
4.5 ps (N = 10) from its mean (design review R2 asks for 1 ps).

Plots: ring tuning curves at tt (doc/plots/ring_tuning_tt.png, ring bench, CI run of b99b782, whose ring
and its loads this tree keeps); lock transients at tt, N = 16 and N = 10 (doc/plots/lock_tt_n16.png,
doc/plots/lock_tt_n10.png, from the hand run `make loop CORNER=tt` of the same decks as the CI run of
25eaa95, whose figures it repeated to the printed digit).

CPU time of each signoff bench at each corner in the CI run of 25eaa95 (the sum over its ngspice decks,
one thread each, from the bench's log; wall time from its run folder):

| Bench | tt CPU / wall (min) | ss CPU / wall (min) | ff CPU / wall (min) |
|---|---|---|---|
| ring (102-105 decks) | 7.1 / 4.3 | 6.8 / 4.1 | 7.6 / 4.5 |
| loop | 54.6 / 30.4 | 10.6 / 7.7 (stops at the lock decks' operating point) | 0.5 / 0.5 (stops at the ring decks' operating point) |
| ldo | 0.7 / 1.6 | 0.7 / 1.5 | 1.1 / 2.1 |

CPU time of the loop bench's jobs at tt in the same run (minutes, one ngspice thread each):

| Job | CPU minutes |
|---|---|
| bias operating point | 0.003 |
| ring runs of the band search, N = 16 (5) and N = 10 (5), and their df/dvreg runs (4) | 0.29-0.52 each, 5.5 in all |
| ring secant for the lock voltage, 3 steps for each N | 0.23-0.31 each, 1.7 in all |
| lock run, N = 16, 60 reference cycles | 24.8 |
| lock run, N = 10, 60 reference cycles | 22.7 |

The presets of the two N run side by side (5.7 minutes of wall time on a machine shared with the other
benches' decks), then the two lock runs (24.8 minutes): the loop bench took 30.4 minutes of wall time at
tt, its lock runs under the specification's 30 minutes a corner. At ss the lock runs stop at their
operating point and at ff the ring runs do (see the pending list), so no CPU time for a whole lock run
there is recorded yet. The CI run took 30.6 minutes of wall time (signoff's benches 30.4 minutes, the three
corners side by side, on 8 cores).

![ring tuning](doc/plots/ring_tuning_tt.png) ![lock N=16](doc/plots/lock_tt_n16.png)

## Commands

The project needs `signoff` (the sign-off tool installed on this machine; `signoff help`), ngspice 45
with OSDI, and the ASAP7 kit under `$PDK_ROOT`. Only a verdict of **SIGNOFF PASS** is signed off; OPEN
means every miss is on the pending list.

- Main job, on its default (the whole transistor loop at tt, N = 16 and 10; about 30 minutes on two
  cores): `make loop CORNER=tt`
- Tests (what `.ci/run` calls): `make test`

Both first install the Python packages of `requirements.txt` (`make deps`, once a machine); the figures
go to standard output and the decks, logs and waveforms to `build/run/loop-tt/`.

The loop bench (benches/loop.py) measures its presets at the corner (vpre from the bias block; the band by
a binary search on the free-running ring with its loads; the ring's vreg for exactly N x f_ref by a secant
search; the regulator's vref for that vreg), then runs the whole loop on transistors from those presets,
trim and lock-point trim at their reset code 16, with the reference's edges 30 ps late after the first
injection, N = 16 and N = 10 side by side (one ngspice thread each). Injection is on from the start; the
pump comes on at the falling edge of ref one cycle after the first injection, once the capture cycles
are over, as the start-up sequence has it. A run holds 60 reference cycles (40 to settle, the last 20
judged by the lock rule). The decks use a current tolerance (abstol) of 1e-10 A in place of ngspice's
1 pA: on the first 21 ns of the N = 16 deck it took 0.38 of the default's CPU time with every x1 edge
within 0.036 ps of it; a 60-cycle run then takes 22-28 CPU minutes (CI and hand runs), so at tt the whole transistor
loop serves for the lock rows without the specification's two-run form (which is not built; at ss and ff
no lock run completes yet: see the pending list).

Every bench has a make target for each corner, `make BENCH CORNER=tt|ss|ff` (benches: ring, loop,
window, ldo, skew, pfd, xbuf, behaviour); its decks stay runnable by hand in `build/run/BENCH-CORNER/`.
`.ci/run` installs what it uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

## Layout

`spice/` blocks, `benches/` bench scripts (`spicerun.py` runs decks, `measure.py` measures edge times,
`loopdeck.py` writes the whole-loop deck, `behav/` the behavioural blocks), `signoff/` configuration,
locked limits and the pending list, `tests/` the measurement code's tests, `doc/` design review, failure
notes and plots.
