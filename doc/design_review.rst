Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read only the
specification, the locked limits and the plan. Each finding below was worked as a failing case in
numbers. Later reviews of changes to the architecture are added as rows with their own prefix. The last
column names the test or run that covers the finding; where that run comes with a later part, it names
the part, and the part stands in the pending list of signoff.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With refp and refi matched the loop lines fb up with refp, so the natural edge is early by the fb path (~30-35 ps): e = +25 ps at trim code 0, +49 ps at 16; every skip test reads one sign, trim saturates at 0, 20-25 ps of static error (-22 dBc).
     - blocking
     - refp carries a replica of trim at code 16 and of the fb path (vreg gate + level shifter); refd is buffered on vreg like x3's branch, so e ~ 1.5 ps x (code - 16).
     - Skew bench (benches/skew.py, make skew CORNER=tt|ss|ff): e at trim codes 0, 16, 31 brackets zero by at least 5 LSB at vreg 0.30/0.40/0.50 V (hand runs: e = -24.1/-2.1/+19.7 ps at tt, bracket 13.4 LSB; 13.1 at ss, 13.9 at ff); every corner and the model cold start without trim_sat come with the model (pending: model).
   * - R2
     - The mux may switch only while x3 and refd agree, one period; a ring-clocked select also spans one period: zero slack. A 15 ps offset of the tap-to-select path gives a 15 ps long half-period (-24 dBc) or fb 140 ps early.
     - blocking
     - Self-timed window in the ring's domain, armed by the divider, opening on x1 rising and closing on x1 low with x3 high; fb gated by the same window.
     - Window bench (benches/window.py, make window CORNER=tt|ss|ff): ring + div + win + pulse with refd swept +-50 ps at bands 0, 16, 31, N = 16 and 10 (hand runs: counts, fb, capture and timeout right at tt, ss, ff; the worst half-period but the injected one 10.7/15.8/8.7 ps from free-running at tt/ss/ff against 1 ps, always the low half right after the injected edge: pending r2-window); in the loop bench (benches/loop.py) halfper_dev_ps, every half-period of x1 but the injected one against 1 ps: 3.2 ps at N = 16 and 4.5 ps at N = 10 at tt in the CI run of 25eaa95 (60 cycles, both locked), not yet met (pending: r2-loop-gate).
   * - R3
     - After band search the ring may be 4.4 % off, outside the window; with injection off, pump and ring phase form an undamped double integrator that the R-C2 pole makes grow; capture in one start in ten.
     - blocking
     - While the window is open and refd is low the mux holds x1 high, so the ring waits for the reference; band search keeps the ring fast; inj_en before cp_en.
     - The loop run starts the ring from x1 low waiting in its first window with a 30 ps phase error, injection on and the pump on one reference cycle after the first injection (benches/loop.py): at tt both N are captured (the first cycle at N = 10 waits 2.4 ns) and lock (CI run of 25eaa95); the model and logic bench cold start over 16 start phases x residual 0 to +4.4 % x N = 10 and 16 x every corner come with the model (pending: model).
   * - R4
     - The loop settles where the pump's charge balances, tau0 = -t_rst dI/I; with 15 mV on four pump devices, 3 sigma ~ 13.5 ps at t_rst = 15 ps, -25 dBc; the skip test nulls e only against the sign flop.
     - blocking
     - A lock-point trim (same cell as trim) ahead of one detector flip-flop; the sign flop on the undelayed pair, calibrated first by the sign of ordinary locked cycles.
     - Detector bench (benches/pfd.py): tau0 at lock-point codes 0, 16, 31 (hand runs: -23.6/+0.46/+22.7 ps at tt, bracketing zero by about 12 steps at tt, ss, ff); the mismatch bench over 20 seeds and the model case with the pump 30 % off come later (pending: mismatch-bench, model).
   * - R5
     - After a trim step the residual reads twice in the skip cycle; at G = 0.025, 12 ps steps and 64 cycles of settling the search overshoots by up to 4.7 ps.
     - blocking
     - Settle n >= ln(2 dD / 0.2 ps) / G_min cycles a step, with the loop gain raised in calibration.
     - A model case at G_min with e placed 1-4 ps past each step's threshold (tests/cases/), final |e| <= 0.75 ps: comes with the model and the logic (pending: model, logic).
   * - R6
     - A band switch gated at vdd between a vreg node and its cap moves the period ~0.16 % per 10 mV of vdd: 10-15 ps pp at 100 MHz ripple.
     - serious
     - The capbank's switch sits between the cap's channel and vss; its gates come from vreg buffers in the ring.
     - Ring bench (benches/ring.py, signoff row r6_ring_supply_sensitivity): dfdvdd_pct_per_10mv at fixed vreg, bands 0, 16, 31, every corner (0.0011-0.0013 % per 10 mV in the hand runs at tt, ss, ff); the ripple run at N = 10 and 16 comes with the ripple bench (pending: ripple-bench).
   * - R7
     - dn resets t_rst after refp, so at refp + 60 ps it is always low: a ring 11 % fast is declared locked and never lost; a stopped reference freezes the logic at lock = 1.
     - serious
     - wide = up or dn still high 60 ps after its own rise (symmetric); a divo-clocked watchdog flags ref_lost; the window's timeout keeps the ring running.
     - Detector bench (benches/pfd.py, make pfd CORNER=tt|ss|ff): fb at +-20, +-50, +-140 ps gives wide 0, 1, 1 for both signs; run at tt, ss and ff: wide_fails 0 and sign_fails 0 at each; the window bench's timeout figure; the logic bench with stale bands and the reference stopped comes with the logic (pending: logic).
   * - R8
     - The fifth band count falls on an odd code, so an even final code is never counted: false cal_fail or endless restarts.
     - serious
     - A sixth count on the final code's unmeasured neighbour.
     - Logic bench with the target inside band 0, inside band 31, and beyond each end: comes with the logic (pending: logic).
   * - R9
     - Settle to 2 % of the step is ill-conditioned near G = 0.025 (-37/+27 % for 10 % of G).
     - serious
     - Settling is the time for the fitted tail (cycles 1-60) to fall to 5 % of its first-cycle value, the same fit in model and transistors.
     - Model sweep of G +-10 % and the transistor step run: come with the model (pending: model, step-run).
   * - R10
     - About 250 BSIM-CMG devices at ~1.9 ms a time point: about 60 minutes a corner for one settling run.
     - serious
     - Find the transistor lock voltage first by a secant search with vctrl driven, then short transistor jobs in parallel sized by cycle count, with their CPU time recorded.
     - Loop bench (benches/loop.py): secant search on vreg to 0.02 mV (on the free-running ring; the charge secant is an option), lock runs of 60 reference cycles at N = 16 and 10 side by side, CPU minutes of every job printed (cpu_min_*) and tabled in the README: 24.8 and 22.7 CPU minutes for the two lock runs at tt in the CI run of 25eaa95, with abstol 1e-10 (checked against the default on the first 21 ns of the N = 16 deck: 0.38 of its CPU time, x1 edges within 0.036 ps); tau_first_ps checks the first cycles after the phase error: 6.6 ps at tt in that run, with the lock voltage taken from the free-running ring instead of the charge secant (pending: charge-secant, r10-first-cycles-gate).
   * - R11
     - ndiv holds N = 10-16 only as N - 1; the regulator's closed-loop bandwidth must be >= 40 MHz for f_bw up to 4-6 MHz; the 3.6 % step is the binary limit for a 2.1x span.
     - minor
     - ndiv = N - 1; regulator bandwidth >= 40 MHz; overlap carried by a fine range >= 20 %.
     - Regulator bench (benches/ldo.py, signoff rows r11_ldo_bandwidth and r11_ldo_phase_margin at every corner): closed-loop bandwidth and phase margin at vref 0.30/0.40/0.50 V and 0.2/2 mA (hand runs: least bandwidth 104/46.7/204 MHz, least phase margin 63/72/52 deg at tt/ss/ff); ring bench: overlap_pct, fine_pct, step_pct.

Second review of the plan
-------------------------

Cases found by reading the plan and the specification; nothing was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The detector can start with up set (only refp runs while the divider is held in reset). With the ring 0.5 % fast and injection on, fb comes ~20 ps before refp and clears up, refp sets it again for ~3.98 ns: the pump speeds the ring up, injection prevents the cycle slip that would free the detector, and vctrl runs to the rail. Only large band residuals escape.
     - blocking
     - The detector clears both flip-flops at each falling edge of refp, midway between injections.
     - Detector bench (benches/pfd.py): wrong_state_recovered, both flops started the wrong way with fb 20 ps early: 1 at tt, ss and ff (hand runs). The model's start phases at small band residuals come with the model (pending: model).
   * - C2
     - Both trims were set with the pump current doubled (cp_cal); normal running sees another mismatch: 15/sqrt(2) = 10.6 ps (separate branch) or up to 4.4 ps (same devices) moves the lock point when cp_cal goes off, against the 5 ps limit.
     - blocking
     - The pump keeps its current in calibration; the filter switches part of C1 out while cal is high (lf has the cal port, cp has none).
     - The mismatch bench trims in calibration mode and reads e in normal mode: comes with the mismatch bench (pending: mismatch-bench).

Review of the change for C1 and C2
----------------------------------

A reviewer who had no part in the design read the specification, the plan and the proposed change
(detector clear at refp's falling edge; filter capacitance switched in calibration in place of a doubled
pump; refbuf on vreg), and ran a few single-inverter ngspice decks on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The fb-path replica's vreg gate in refbuf is driven at vdd levels while the real fb gate is driven from x3 at vreg levels: 7-9 ps of difference at vreg 0.40 V, 53 ps at ss, -40 C, 0.30 V (more than the trim's span).
     - serious
     - Drive the replica gate from a vreg inverter sized like the ring stage that drives x3, with the same fan-in and load.
     - Skew bench at vreg 0.30/0.40/0.50 V, and at the crossings (pending: crossings-run); the refbuf change is open (pending: review-F1).
   * - F2
     - cp_cal rising with cp_en holds the switched-out half of C1 at vpre; reconnecting it after the trims moves vctrl by ~14 mV: 112 ps first-cycle error, lock declared at 8.4 ps.
     - serious
     - Raise cal only after the first settle; hold off lock counting for ln(jump/0.2 ps)/G_min cycles after cal falls; the model carries the switched capacitor.
     - Model cold start at ss, N = 16, +4.4 % band residual: e <= 5 ps at the lock flag (pending: model, logic).
   * - F3
     - A 2-fin transmission gate in series with the switched C1 part is 5.4-7.4 kohm: a 12 ns time constant inside the filter that the model's single capacitor does not have.
     - minor
     - At least 8 fins a side; the switch's resistance in the model.
     - The filter's switch sizes in spice/lf.sp; the step comparison comes with the model (pending: step-run).
   * - F4
     - The clear at refp's falling edge makes a false equilibrium for a ring slower than 1.5 T_ref with Idn > Iup: tau* = 4 - 2 Iup/Idn ns, output at N f_ref / 2.
     - minor
     - Release a detector held in reset once, on ref's falling edge while cp_en is low, or restart on an up-dominant loss of lock.
     - Model run from vpre - 0.15 V with Idn/Iup = 1.1 and 0.9 (pending: model).
