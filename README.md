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

RESULTS_TABLE

## Commands

The project needs `signoff` (the sign-off tool installed on this machine; `signoff help`), ngspice 45
with OSDI, and the ASAP7 kit under `$PDK_ROOT`. Only a verdict of **SIGNOFF PASS** is signed off; OPEN
means every miss is on the pending list.

- Main job, on its default (the transistor loop at tt, N = 16 and 10): `make loop CORNER=tt`
- Tests (what `.ci/run` calls): `make test`

Every bench has a make target for each corner, `make BENCH CORNER=tt|ss|ff` (benches: ring, loop,
window, ldo, skew, pfd, xbuf, behaviour); its decks stay runnable by hand in `build/run/BENCH-CORNER/`.
`.ci/run` installs what it uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

## Layout

`spice/` blocks, `benches/` bench scripts (`spicerun.py` runs decks, `measure.py` measures edge times,
`loopdeck.py` writes the whole-loop deck, `behav/` the behavioural blocks), `signoff/` configuration,
locked limits and the pending list, `tests/` the measurement code's tests, `doc/` design review, failure
notes and plots.
