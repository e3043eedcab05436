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
     - Window bench (benches/window.py, make window CORNER=tt|ss|ff): ring + div + win + pulse at bands 0, 16, 31, N = 16 and 10, the reference swept +-50 ps, and for each band a lock-point run (the injected edge within 5 ps of the natural one); its lock points run in signoff at every corner (`--lock-point`, the row r2_halfperiod_lock_point, 1 ps). With the make-before-break select and refd's band bank (design review M1, A1): -0.50/-0.61/-0.41 ps at tt/ss/ff (hand runs of the lock points on a0080ea's netlists), the sweep's worst 3.96/4.43/-4.44 ps (it was 6.3/10.4/8.3), 2 runts left at ff, band 0, with the reference 48 ps early (pending: r2-window). In the loop bench halfper_dev_ps over the N = 16 twin: 0.37 ps at tt (hand run on a0080ea's netlists with the model's lock-state codes); N = 10 has no settled transistor run (pending: r2-loop-gate).
   * - R3
     - After band search the ring may be 4.4 % off, outside the window; with injection off, pump and ring phase form an undamped double integrator that the R-C2 pole makes grow; capture in one start in ten.
     - blocking
     - While the window is open and refd is low the mux holds x1 high, so the ring waits for the reference; band search keeps the ring fast; inj_en before cp_en.
     - The loop run starts the ring from x1 low waiting in its first window with a 30 ps phase error, injection on and the pump on when the logic's sequence raises it (two cycles after inj_en, `mdll_model --sequence`; benches/loop.py): at tt both N are captured (the first cycle at N = 10 waits 2.4 ns) and lock (CI run of 25eaa95). Logic bench case r3_phases_residuals (16 start phases x residual 0 to the largest band step x N = 10 and 16, tt: 128 runs, all lock) and the model bench (N = 10, 13, 16 x 16 phases x 4 residuals at every corner: model.coldstart_us 8.58 us, unlocked_cold 0; CI run of db74ab7).
   * - R4
     - The loop settles where the pump's charge balances, tau0 = -t_rst dI/I; with 15 mV on four pump devices, 3 sigma ~ 13.5 ps at t_rst = 15 ps, -25 dBc; the skip test nulls e only against the sign flop.
     - blocking
     - A lock-point trim (same cell as trim) ahead of one detector flip-flop; the sign flop on the undelayed pair, calibrated first by the sign of ordinary locked cycles.
     - Detector bench (benches/pfd.py): tau0 at lock-point codes 0, 16, 31 (hand runs: -23.6/+0.46/+22.7 ps at tt, bracketing zero by about 12 steps at tt, ss, ff); the mismatch bench over 20 seeds and the model case with the pump 30 % off come later (pending: mismatch-bench, model).
   * - R5
     - After a trim step the residual reads twice in the skip cycle; at G = 0.025, 12 ps steps and 64 cycles of settling the search overshoots by up to 4.7 ps.
     - blocking
     - Settle n >= ln(2 dD / 0.2 ps) / G_min cycles a step, with the loop gain raised in calibration.
     - Logic bench cases r5_trim_settle_gmin (the review's bound, final |e| <= 0.75 ps: a listed miss, 28 of 61 sweep points fail in the CI run of db74ab7, since a search on the sign alone ends anywhere within one 1.5 ps step below its threshold) and r5_trim_decisions_gmin (every search ends on the code an ideal search picks, to the 0.2 ps the settle rule leaves: 60 of 61, one 0.0004 ps past; a listed miss), the skew swept over the trim's reach in 0.5 ps steps at G = 0.06 in calibration.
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
     - Logic bench cases r8_target_in_band0, r8_target_in_band31, r8_beyond_band0, r8_beyond_band31 and r8_band31_bottom_recount (the review of the band search, V2): all pass (CI run of db74ab7).
   * - R9
     - Settle to 2 % of the step is ill-conditioned near G = 0.025 (-37/+27 % for 10 % of G).
     - serious
     - Settling is the time for the fitted tail (cycles 1-60) to fall to 5 % of its first-cycle value, the same fit in model and transistors.
     - Model bench (CI run of db74ab7): the model's 20 ps step fitted by the rule above (benches/measure.py step_tail, the fit from the tail's largest value with the pre-step error as its end: the filter's R-C2 pole and the regulator delay the correction by about 3 cycles): settling 44.0/54.4/26.7 cycles at tt/ss/ff, and +11.3/-9.1 % at tt for G -/+10 % (+11.4/-9.3 % ss, +11.3/-9.3 % ff). The transistor step run comes with the corners (pending: step-run).
   * - R10
     - About 250 BSIM-CMG devices at ~1.9 ms a time point: about 60 minutes a corner for one settling run.
     - serious
     - Find the transistor lock voltage first by a secant search with vctrl driven, then short transistor jobs in parallel sized by cycle count, with their CPU time recorded.
     - Loop bench (benches/loop.py): secant search on vreg to 0.02 mV (on the free-running ring; the charge secant is an option), lock runs of 60 reference cycles at N = 16 and 10 side by side, CPU minutes of every job printed (cpu_min_*) and tabled in the README: 24.8 and 22.7 CPU minutes for the two lock runs at tt in the CI run of 25eaa95, with abstol 1e-10 (checked against the default on the first 21 ns of the N = 16 deck: 0.38 of its CPU time, x1 edges within 0.036 ps); tau_first_ps checks the first cycles after the phase error: 6.6 ps at tt in that run (1.95 ps in the CI run of db74ab7, after the window change), with the lock voltage taken from the free-running ring instead of the charge secant (pending: charge-secant, r10-first-cycles-gate).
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
     - Read again against the netlist: refbuf's copy of refd (node rd) already comes from a ring-sized vreg inverter (96/64 fins, l = 40n) with x3's loads, at vreg levels, and drives the replica gate; no change was needed. Skew bench at tt after the window change: e(0)/e(16)/e(31) = -24.5/-2.3/+19.5 ps, bracket 13.3 LSB (ss and ff not rerun since). The skew bench's e(16) and the loop's nominal error differ (-2.3 against -6.9 ps at N = 16, band 4; +0.24 at N = 10, band 21) through three paths the bench leaves out, read from the loop's waveforms: refd -> x1 is 3.1/2.6 ps shorter in lock than after the bench's 1 ns wait; the lock point (fb - refp = +0.49/+1.02 ps); the reference and fb paths (-1.9/-1.3 ps net); and the seli rise during x1's rise in injecting windows (+1.4/+8.3 ps on x3's rise, the window bench's fb_shift_ps of 15.6 ps). The band itself is not the cause: e(16) = -2.51/-1.68/-2.27 ps at bands 4/16/21 (skew bench with SKEW_BAND, tt, 0.40 V).
   * - F2
     - cp_cal rising with cp_en holds the switched-out half of C1 at vpre; reconnecting it after the trims moves vctrl by ~14 mV: 112 ps first-cycle error, lock declared at 8.4 ps.
     - serious
     - Raise cal only after the first settle; hold off lock counting for ln(jump/0.2 ps)/G_min cycles after cal falls; the model carries the switched capacitor.
     - Logic bench case f2_ss_largest_residual (ss parameters, N = 16, the largest band step as residual, 4 start phases: |e| <= 5 ps in the cycle the lock flag rises); the RTL raises cal 128 cycles after cp_en and holds lock counting off 224 cycles after cal falls. A listed miss in the CI run of db74ab7: -5.9 ps at the lock flag, which is the settled error itself (the half-period lengthening D = 6.5 ps at ss, review L2), not a leftover of the cal switch.
   * - F3
     - A 2-fin transmission gate in series with the switched C1 part is 5.4-7.4 kohm: a 12 ns time constant inside the filter that the model's single capacitor does not have.
     - minor
     - At least 8 fins a side; the switch's resistance in the model.
     - The filter's switch sizes in spice/lf.sp; the step comparison comes with the model (pending: step-run).
   * - F4
     - The clear at refp's falling edge makes a false equilibrium for a ring slower than 1.5 T_ref with Idn > Iup: tau* = 4 - 2 Iup/Idn ns, output at N f_ref / 2.
     - minor
     - Release a detector held in reset once, on ref's falling edge while cp_en is low, or restart on an up-dominant loss of lock.
     - Logic bench cases f4_dn_over_up_1p1 and f4_dn_over_up_0p9 (the filter released 0.15 V under vpre, 4 start phases, lock from preset codes): both pass (CI run of db74ab7).

Review of the plan for the logic, the model and the corners (after the first loop)
-----------------------------------------------------------------------------------

One reviewer who had no part in the plan read the specification, the plan, the first loop's measured
logs and the plans for the logic, the model and the corners, and worked each case in numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At ss the preset was 0.571 vdd = 0.380 V, where band 0 runs 3.80 GHz, 5 % under 4.0 GHz: the band search would end in cal_fail at N = 16 although band 0 locks at 0.395 V.
     - blocking
     - No ratio of vdd serves every corner (ss needs >= 0.614 vdd, ff <= 0.563 vdd; at 0.62 vdd band 31 runs 2.68 GHz at ff). The preset tracks the ring: the bias divider's lower leg is two triode RVT NMOS (0.408/0.439/0.387 V at tt/ss/ff); a top input moves it to the top of the control window (0.465/0.485/0.449 V), where an end band judged slow is recounted before cal_fail.
     - Ring bench, signoff row l1_preset_agreement (ring.preset_spare_pct >= 0: band 0 at vpre the largest band step above 4.0 GHz and band 31 that step below 2.5 GHz; CI run of db74ab7: 10.4/10.7/8.4 % at tt/ss/ff, fast margins 21.9/14.5/29.7 %, slow 14.6/16.5/13.0 %, steps 4.2/3.8/4.7 %); logic bench case l1_ss_band0_recount (the ss ring table with the old 0.380 V preset: band 0 judged slow, recounted at the top, kept, lock): passes (CI run of db74ab7).
   * - L2
     - The skip test reads a natural edge and cannot see D, the half-period after each injected edge lengthened: trim leaves e = -D N/(N-1) (-3.75 ps for D = 3.5 ps at N = 16).
     - serious
     - R2 is part of the static error: the half-period within 1 ps at every corner, and the budget carries D N/(N-1).
     - Logic bench case l2_halfperiod_d35 (D = 3.5 ps calibrated by the skip test: e within -3.75 +- 0.75 ps; a listed miss in the CI run of db74ab7 at -2.9 ps, inside the full trim step either side of -D that the centred searches leave); the window bench's lock points at tt, ss, ff (row r2_halfperiod_lock_point: -0.50/-0.61/-0.41 ps, CI run of 98dcd3b); the loop run at the logic's codes at each corner (loop bench: the skip test's codes, static error 8.08/6.43/3.82 ps; pending: static_error).
   * - L3
     - Static error as |nominal error + a seed's residual| counts the trim's quantization twice: -3.75 + 1.2 - 1.3 reads 3.85 ps where the part errs 5.05 ps.
     - serious
     - Add (r_s - r_0), r_0 the same bench's residual with no mismatch at the nominal codes.
     - Unit tests of the combining code with these numbers in both sign orders and both orders of the seeds (tests/test_mismatch_bench.py, mismatch.combine; tests/test_loop_bench.py, the loop bench's worst over N and seeds). The mismatch bench (benches/mismatch.py, run by the loop bench beside its lock runs; hand run at tt): r_0 = -2.22 ps, r_s - r_0 from -0.34 to -2.33 ps over 19 seeds, all negative (the nominal codes sit at a favourable quantisation, as L3 says); seed 7 gets no codes (its replica skew -20.4 ps saturates the injection trim), so the static-error row has no figure (pending: static_error).
   * - L4
     - The step's peak is 20 ps whatever the loop does, so its comparison cannot fail; a 10-cycle tail fit spreads 22 % for 0.1 ps of scatter.
     - serious
     - Step at about cycle 30 of the N = 16 lock run, 40 cycles of tail fitted; the first correction e(1) = G x 20 ps compared as a project row.
     - The fit (benches/measure.py step_tail, with tests) and the model's step run (mdll_model --step; model bench, CI run of db74ab7): with 0.1 ps of seeded scatter the settling fitted over 10 cycles of tail spreads 29/60/7.9 % at tt/ss/ff (2 of 20 fits failed at ss), over 40 cycles 5.4/7.3/3.7 %; the first correction e(1) is -0.44/-0.23/-0.99 ps (the tail's largest value -1.27/-1.04/-2.06 ps, about 3 cycles later). The transistor step run (loop bench, N = 16: the reference 20 ps late from edge 30 of 72, the codes the logic calibrates in the model; hand runs at tt and ss on the decks of fd470ab): the peak 22.0/22.3 ps against the model's 20.0 (10.0/11.5 %, inside 20 %); the tail is over in about 5 cycles, e(1) = -3.2/-5.2 ps, where the model's settles in 44/54 cycles from e(1) = -0.44/-0.23 ps: settling 88/90 % and e(1) 617/2140 % apart. The transistor loop's response to a phase step is not the model's small-signal loop (open; project row l4_first_correction and the specification's two step rows, pending).
   * - L5
     - About 280 transistor cycles a corner and block measurements repeated in each bench: about 570 CPU minutes, over 70 minutes of wall time.
     - serious
     - The N = 16 lock run carries the step, N = 10 locks in 40 cycles, the ripple bench runs 20 cycles a N; blocks and presets in parallel jobs.
     - The CPU table of the CI run of c5c8e14 (README): the N = 16 lock run carries the step (30.5/29.7/40.6 CPU min at tt/ss/ff), N = 10 runs 40 cycles (16.2/15.5/22.0), the ripple bench 52-75 CPU min a corner; the mismatch bench adds about 50 CPU min a corner, and the spec check took 92 minutes of wall time on 8 cores, twice the plan's 45. Since then (review M6, P1) the CI run of 01f009f: the two-run form, the N = 16 twin and step run of 45 cycles, the cut mismatch and model benches; the spec check 33 minutes on 8 cores, the loop bench 46/46/68 CPU minutes at tt/ss/ff, the whole of .ci/run 38 minutes.

Review of the band search and the calibration sequence
------------------------------------------------------

One reviewer who had no part in the design read only the specification, the plan and the proposed
change (a preset at 0.62 vdd with a top-of-window recount, the band search's counts, the trims' skip
tests and reads, the hold-off and the watchdog), and worked the cases by hand. The logic (rtl/) was
built with the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The skip test read the sign, and turned the pump off, in the cycle whose injection is skipped; the skip shows only in the next comparison (tau(k+1) = tau0 - e - D), so the trim followed noise (up to +-23 ps). The model's first cold start ended at trim code 0 with trim_sat for this reason.
     - blocking
     - inj_en low for one cycle, cp_en low for it and the next; the reading is the sign captured after the next reference edge.
     - tests/test_rtl.py (the reading moved one cycle either way must fail); logic bench cases coldstart_tt/ss/ff, r3_phases_residuals, l2_halfperiod_d35; the logic fault logic_skip_read_early (signoff/mdll.toml) must be caught.
   * - V2
     - No recount at the slow end: band 31 more than 4.7 % fast at the preset set cal_fail high although the control window still reaches 2.5 GHz (ss process at -40 C, or a regulator offset).
     - serious
     - A bottom-of-window recount: band 31 counting 135 or more is recounted with the preset at the bottom of the window; slow there keeps band 31 (the loop starts from the preset, the fast side), fast sets cal_fail high.
     - Logic bench cases r8_band31_bottom_recount and r8_beyond_band31; the logic's vc_bot output has no bias input yet (pending: bias-bottom-preset); at tt, ss, ff band 31 runs 13-16 % slow at the preset (ring bench), so the recount is not reached there.
   * - V3
     - A lost reference leaves dn high: vctrl leaves the window in 10-20 ns, while the watchdog fired after 8 divo cycles (39-51 ns, or never in calibration) and left the pump on.
     - serious
     - The watchdog fires after 3 divo cycles and holds cp_en low and the preset on as well as inj_en low, at once.
     - tests/test_rtl.py (watchdog clears cp_en and holds the preset); logic bench case r7_ref_stopped.
   * - V4
     - "Fast if the count is >= 128" with +-1 of quantization and +-1 from the gate's synchroniser keeps a band up to 1.6 % slow.
     - minor
     - Fast at a count of 130 or more.
     - tests/test_rtl.py (a band counting 129 is slow); logic bench cases r8_target_in_band0 and r8_target_in_band31.
   * - V5
     - Majorities of four tie 2-2 near zero (37.5 % of the time), biasing each trim by up to a step.
     - minor
     - Five reads and five skip tests a step.
     - tests/test_rtl.py; logic bench case r5_trim_decisions_gmin.
   * - V6
     - The cold-start sum left out the recounts and miscounted the skip spacing: 9.18 us, not 8.4 us.
     - minor
     - The counts restated (rtl/README.md): 2142 cycles (8.57 us) to lock, 9.22 us with the top recount, 9.35 us with the bottom one, before the loop's own settling.
     - Model bench (CI run of db74ab7): model.coldstart_us 8.58 us at tt, ss and ff, worst of 192 starts a corner.

Review of the corners landing (M1-M8)
-------------------------------------

Three readers who had no part in the design each took one question (the static error's chain, the step
response, cases the logic and the model were never run on), and the tt lock runs' waveforms were read;
every figure came from the landed netlists, the CI run's logs or short decks run for the review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The skip test nulls e' + D, so trim leaves e = -D N/(N-1); at ss D in lock is 3.9 ps (4.3 ps in the loop at N = 10): e about -4.8 ps before the trim's half step, over 5 ps once D > 3.3 ps. seli's fall empties the ring's m3 node into x1.
     - blocking
     - Nothing of the mux's inner nodes reaches x1 when seli falls (the free-running pull-up pair swapped), refd's loads follow the band, R2 gated at the lock point at bands 0, 16, 31 at every corner.
     - Window bench lock points, in signoff at every corner (row r2_halfperiod_lock_point, bands 0, 16, 31): -0.50/-0.60/-0.41 ps at tt/ss/ff in hand runs after the make-before-break select and refd's band bank (the swapped pull-up pair was tried: +3.5 ps at band 16; doc/failures.md). The loop bench's twin: halfper_dev_n16_ps 0.46 ps (hand run at tt, a0080ea's netlists). N = 10 in the loop has no settled transistor run (pending: r2-loop-gate).
   * - M2
     - The model's D and reference-path skew come from decks outside the lock state and are held constant; at the model's codes the N = 16 transistor loop errs -7.5/-9.5/-8.1 ps where the model says -2.1/-5.9/-2.1.
     - serious
     - Skew, mux delay and D measured in the lock state at the loop's band and vreg, as tables over band and the wait; a project row for |e(transistors) - e(model)|.
     - The model bench's lock-state decks and tables over band and wait (A3 below); the row m2_model_agreement reads +1.80/-0.99/+1.72 ps at tt/ss/ff (CI run of d15b9b6; pending at tt and ff).
   * - M3
     - The transistor skip test would pick codes 23-26 at N = 16, leaving 5-6 codes of reach against a replica-skew sigma of about 9 ps: about one part in six saturates (seed 7 needs code 39).
     - blocking
     - The replica skew's sigma <= 3 ps and the replica centred on the lock state (nominal code within 16 +- 4).
     - refp tapped from refd (review T1-T7): the replica skew's sigma 9.3 -> 4.3 ps at tt (tap's skew deck, 20 seeds); the mismatch bench (run by the loop bench at every corner) prints the seeds the logic cannot calibrate. With the model in the lock state the model's logic picks codes 24/25/22 at N = 16 at tt/ss/ff, the skip test on transistors 28/29/22 (CI run of 98dcd3b): 3 and 2 codes of reach left upward at tt and ss; every mismatch seed calibrates at every corner (pending: static_error).
   * - M4
     - refbuf's copy of the window's x3 inverter (8 SLVT fins, about 86 fins of load) moves the skew 0.25-0.28 ps/mV; its twin in the window, the pulse and the mux's refd devices were not drawn, so sigma is understated; at ff seed 8's sign deck found no operating point.
     - serious
     - A small fb-only x3 inverter in the window, copied in refbuf; the mismatch bench draws the real path's devices too; sign decks start without an operating point.
     - The window's x3 inverter split (x3f drives only the fb NOR; refbuf's tap copies it): the window and fb's up-shifter moved the skew by under 2 ps on the worst seeds; the rest came from the pulse and its copy, now common (T1). The mismatch bench draws refbuf, the trims, pulse, the window, the up-shifters and the holds (its docstring); sign decks start without an operating point.
   * - M5
     - The step comparison was not like with like: the N = 16 run was not settled at the step (its error drifted -1.3 to -6.1 ps), its baseline sat inside the tail, and step_tail's fit sat at its floor (rho 0.5, 5.32 cycles at every corner).
     - serious
     - The step response as the step run less a step-free twin from the same state; the settling fitted from cycle 3 on both sides; the model given the wait's mux delay and D.
     - Loop bench (CI form): step_n16 less twin_n16 cycle by cycle, and the model's step less its own twin (mdll_model --step), both fitted from cycle 3 over the same cycles by measure.step_tail (tests/test_measure.py: a known tail behind a (-3.2, +1.8) ps lead). At tt on 10c6a44's netlists the fit from cycle 3 read 78.1 transistor cycles against the model's 44.7 (74.6 %; 33.6 % with the old fit from cycle 1, which the -3.58 ps first point pulled fast); the twin drifted -0.9 to -7.3 ps. With the model's wait tables (CI run of 98dcd3b): peak 0.3/0.8/1.0 %, e(1) 17.2/1.2/26.1 %, e(2) within 0.17/0.06/0.09 ps, settling 507/65/89 % (the transistor tail is no single exponential before the skip; pending: step_settle_agreement, l4_first_correction at ff).
   * - M6
     - A whole CI run took 130 minutes against the landing's 120 and the specification's aim of 30.
     - serious
     - The CI budget of the plan's Run cost: the two-run form, one step run started in lock, block-level mismatch, faults on short benches.
     - .ci/run prints its wall time; the README's CPU table of the CI run. The CI run of 01f009f (a fresh clone, empty HOME): 38 minutes of wall time, about 270 CPU minutes (the spec check 33 minutes, the faults 6 on the short regulator and model benches), against the 120 of the landing and the plan's 50.
   * - M7
     - With the reference stopped, status reads ref_lost = 0 until the reference returns (the register block runs on ref); the model cannot express a reference that returns nor a supply step.
     - minor
     - status shows the watchdog's flag whatever ref does; the model takes a reference stop and return and a supply step.
     - rtl/: status takes the watchdog's divo-domain flag (tests/test_rtl.py: 0x804 read 100 ns into an outage; a copy with the old wiring reads ref_lost 0). Model: a reference that stops and returns and a vdd step through ldo_psrr_db_lf; logic bench cases m7_ref_stop_return (9 of 9 status reads show ref_lost, lock again 1.04 us after the return) and m7_supply_step (lock held, vctrl moves the step's share). The transistor side of a stopped reference is review A7 (pending: ref-stop-transistors).
   * - M8
     - In a fresh clone `make test` failed 2 of 414: the loop bench's tests need the model's executable, which a later test builds.
     - minor
     - `make test` builds what its tests need.
     - Makefile (test depends on the model's and the logic bench's executables); `make test` in a fresh clone.

Review of the revised plan for CI and accuracy (P1-P5)
------------------------------------------------------

One fresh reviewer read the specification, the plan with M1-M8 and the plans drawn from it, and worked each
case in numbers from the landed logs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The plans implied about 309 CPU minutes for the spec check and 48 for faults; ff's 68-cycle N = 16 job alone 41 minutes on one thread; a settling run built from the ring-rate behavioural blocks costs about 1 CPU minute a cycle, more than the transistor loop.
     - blocking
     - The settling run's oscillator, divider and window as one phase-domain block stepped by the reference, checked at <= 0.05 CPU minutes a cycle before adoption; N = 16 split into side-by-side runs of <= 45 cycles; ff at the 5 ps step; about 360 CPU minutes and 50 minutes of wall on 8 cores.
     - The settling run (benches/settle.py, benches/behav/pdosc_b.sp), run by the loop bench at every corner: at 0.063-0.088 CPU minutes a reference cycle in the CI run of 01f009f (60 cycles; 0.13-0.18 in the busier CI run of ba49b56) it misses the 0.05 gate; the transistor blocks alone take about 0.09-0.11 at the 5 ps step that every time point keeps (pending: p1-settle-cost). It is adopted because the full transistor runs are over 30 minutes a corner; it locked at tt and ff at both N by measure.locked's rule, its settled error at tt, N = 16, -7.09 ps against the transistor loop's -7.5. The N = 16 transistor work runs as a twin and a step run of 45 cycles each; ff's decks start at 3.5 ps (at 5 ps trap rings the detector's nodes there: benches/supply.sp).
   * - P2
     - The lock rule allows 0.1 mV of vctrl drift in 10 cycles, so a run judged locked can sit 2.8 ps from its settled value; a leftover of 0.02-0.1 ps at the step moves the fitted settling 9-51 %.
     - serious
     - The step response as the difference of the step run and a step-free twin; settled figures from a fitted exponential, printed beside the window mean.
     - Loop bench (CI form): step_n16 less twin_n16; static_err_nom_n16_ps (measure.settled_fit over the twin) beside static_err_mean_n16_ps (tests/test_measure.py, tests/test_loop_bench.py). At tt (hand run on 8d309db) the twin drifted from -2.8 to -7.3 ps over 45 cycles: the free fit gives -10.7 ps from the pump's second cycle and -8.3 ps from cycle 20, the last 20 cycles' mean -6.7 ps: 45 cycles from presets 5 ps off cover about one time constant, so the fit is ill-conditioned until the presets start the loop nearer its settled state (M2).
   * - P3
     - Ten cycles from the model's presets read back the model; from good presets a loop of the right sign moves 0.48 ps in ten cycles, one of the wrong sign 0.84 ps the other way, a dead pump not at all.
     - serious
     - A 30 ps phase error at cycle 3 and the correction's sign from vcp's step across it against the drift before; the settled error of a short run from a fit with the model's ratio.
     - Loop bench (CI form): ten_n16 and ten_n10 (measure.step_against_drift, tests with both signs, a step too small for its drift and a wrong count); at tt (hand run on 8d309db) vcp stepped -0.203 mV against a drift of +0.029 mV a cycle at N = 16 and -0.223 against +0.062 at N = 10, every cycle after capture held N periods.
   * - P4
     - After the step the tt run reads -3.18, +1.84, -0.16 ps against -7.5: cycle 2 is a one-cycle effect too; half a ps of disagreement there uses 11 % of the 20 % row.
     - serious
     - Fit from cycle 3 on both sides; e(1) and e(2) compared as points of their own; a unit test of the fit on a (-3.2, +1.8) ps lead.
     - measure.step_tail fits from cycle 3; e(1) and e(2) are points of their own (rows l4_first_correction and p4_second_point); tests/test_measure.py: the (-3.2, +1.8) ps lead ahead of a G = 0.072 tail gives 43.09 cycles in both orders, 49.35 when fitted from cycle 1. At tt on 10c6a44's netlists e(2) read +0.05 ps on transistors against -0.98 ps in the model (1.04 ps; pending: p4_second_point).
   * - P5
     - One skip reading at the model's code cannot tell c from c + 1 when it reads early; a code is 1.35-1.64 ps, a large share of the 5 ps row.
     - serious
     - The skip comparison measured in ps from the edge times less the flop's zero; both codes judged where the margin is within the flop's repeatability plus twice the leftover.
     - Loop bench: the twin drops injection at reference edge 42 with the pump off for it and the next; the skip comparison in ps (fbv against refp at comparison 43) less the sign flop's zero gives the code the logic's search would end on, and every code within the flop's 0.5 ps (the budget's figure for its repeatability; its history is the row sign_history) plus twice the fitted leftover is judged (tests/test_measure.py, tests/test_loop_bench.py). CI run of d15b9b6: margins +1.78/+4.12/+0.37 ps at tt/ss/ff, trim codes 21/23/18 against the model's 20/20/18, the sign bit 0 everywhere (agrees), 2 codes judged at each corner, static error at them up to +4.14/+4.77/+1.97 ps before mismatch (pending at ss: static_error).

Review of the plan for injected-edge accuracy (A1-A8)
-----------------------------------------------------

One fresh reviewer read the specification, the architecture plan and the plan for the mux, the window's
inverter, the replicas, the model in the lock state, the skip test, the step and the logic's status (no
other file, nothing run), and worked each case in numbers from the figures the plan gave.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - Swapping the pull-up pair removes one of three ways seli's fall reaches x1; the gate kicks of the select devices and a seli fall late against x3's fall stay, and the close path races x1 -> x2 -> x3 with a delay that moves with N and band.
     - blocking
     - A non-overlapping select (!seli before seli at the mux), a stated margin between seli's fall and x3's fall, the gate at the (N, band) lock points.
     - Built as a make-before-break select (seld, one inverter after selb, drives the seli-gated devices) with the original pull-up order and refd's band bank in the ring; the swap itself was tried and rejected (doc/failures.md, ring mux). Window bench lock points (the project row r2_halfperiod_lock_point, bands 0, 16, 31, N = 10, at every corner): -0.50/-0.61/-0.41 ps at tt/ss/ff in the CI run of 98dcd3b; the least agree margin 33.2/47.0/23.9 ps.
   * - A2
     - The 1 ps agreement row judged against a value fitted with the model's own ratio tests the fit, not the model.
     - serious
     - The transistor error without extrapolation, or the ratio fitted freely and printed beside the model's.
     - The row m2_model_agreement: the twin and the ten cycles fitted with the model's ratio, the free fit printed beside it (static_err_free_n16_ps: -40/-30/-15 ps at tt/ss/ff in the CI run of d15b9b6, where the free fit has too little decay to fit); the row reads +1.80/-0.99/+1.72 ps (pending at tt and ff: m2_model_agreement).
   * - A3
     - Wait tables over -6 to +40 ps miss the waits the loop visits (the settled errors lie below -6 ps; the trim search spans about +-23 ps), and negative waits are the least linear region.
     - serious
     - Tables over -25 to +40 ps, 2 ps apart over -10 to +10; the zero of the wait from a no-injection twin.
     - The model bench's lock-state decks (benches/model_lock.sp): four injecting cycles a band aimed at waits of about +44/+14/0/-14 ps, read back from the waveforms (about -12 to +50 ps), four bands a corner; the wait's zero is the natural edge of the skip cycle in the same deck. Not as fine as asked (four points, not 2 ps apart over -10 to +10 ps), to hold the bench's cost (tt 6.0 -> 10.1 CPU minutes in the CI run of 98dcd3b).
   * - A4
     - One re-centring cannot hold 16 +- 4 codes over N and corners (refd's fixed edge against x3's band-dependent one), and the mismatch bench leaves the pulse and the mux out.
     - serious
     - The nominal code at the lock (band, vreg) of N = 10, 13, 16 at each corner; the pulse and the mux drawn; spare reach against sigma.
     - refd's bank and refp's tap now follow the band (review T4 below); the pulse is drawn and, with refp tapped from refd, common to both edges; the mux is not drawn (the mismatch bench's docstring). The nominal code at each corner comes from the skip test on transistors at N = 16 (skip_code_n16) and the model's codes; the table over N and band is not built (pending: static_error).
   * - A5
     - A band-switched bank on refd breaks the band-16 replica's tracking (about 17 codes from N = 16 to 10), and a vdd-side copy tracks only a third of it.
     - serious
     - Take the detector's reference from refd itself through the fb path's crossing cell, the trim on the other lane.
     - Built (review T1-T7 below): refp is refbuf's tap of refd, the injection trim on the fb path.
   * - A6
     - The step comparison is not like with like: the model's difference must be cut to the transistor run's cycles and fitted by the same code; the model's regulator has no load term; both twins must start from the same state.
     - serious
     - The same window on both sides; a load term; twins from one state.
     - The model's step is its own step run less its twin (mdll_model --step); the transistor and model tails are fitted over the same cycles (3 to the cycle before the twin's skip) by measure.step_tail (tests/test_loop_bench.py). The load term is not built (pending: step_settle_agreement).
   * - A7
     - With the reference stopped the detector's fb flop is never cleared and the pump runs vctrl to its rail; the ring nearly stops, with it the watchdog's clock; the model holds vctrl and passes falsely.
     - serious
     - The timeout or watchdog clears the detector and gates the pump asynchronously; a transistor run with ref stuck high and low for 200 ns.
     - Not built (pending: ref-stop-transistors). The status bit (M7) is built; the model's case m7_ref_stop_return passes in the model only.
   * - A8
     - The skip test inferred from one average step hides the trim's DNL near the code the search ends on; a sign search ends one side of the crossing; a second run for the other code serialises CI.
     - serious
     - A per-code trim table for the search; the sign zero taken with fb's crossing cell driving it; no second run.
     - The skip test on transistors (loop bench, review P5) uses the trim's measured mean step and judges every code within the flop's repeatability plus twice the leftover from the one twin run, with no second run; the per-code table is not built (pending: static_error).

Review of the reference tap (T1-T7)
-----------------------------------

One fresh reviewer read the specification, the architecture plan and the plan to take the detector's
reference from refd (no other file, nothing run). The plan: refp tapped from refd through a copy of the fb
path (the window's fb inverter and NOR, the up-shifter), a hold to the reference's fall and a trim at code
16; the injection trim on the fb path after its up-shifter and an equal hold; the pulse fed from refi.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Sigma <= 3 ps is out of reach with what stays uncorrelated: the fb path's copy about 2.8 ps, the trims 3.3, the window and up-shifter 1-1.5, the latch about 1, and the mux's two branches (not drawn) about 4.7: expect 5-6 ps.
     - blocking
     - A fixed gate in place of the trim replica; lanes swapped every cycle; a target set from the reach (>= 4 sigma).
     - The mismatch bench at every corner (loop bench); by hand at tt on the tap's skew deck (20 seeds, the mux not drawn): sigma 9.3 ps before the tap, 4.34 ps with it, 4.49 with a faster NOR and inverter, 3.64 and 4.31 ps (two draws of the final netlist's device list) with the NOR's window device at the rail and the delayed reset; the trims' first stage and the two inverters that take x3's and refd's slow edges carry most of what is left (per-device attribution, doc/failures.md). The limit is not eased (pending: static_error).
   * - T2
     - refp now high for less than half a reference period (it rises about 0.3 ns after ref and fell at ref's fall): a ring slow by 2.2-2.35 ns finds a stable false lock.
     - serious
     - Reset the hold from ref's fall delayed about 1 ns.
     - Built: the hold's reset is ref | (ref delayed 1.45 ns by an RC): refp high 2.54 ns a cycle (hand run at tt, 4 ns reference, vreg 0.40 V: rises 0.21 ns after ref, falls 0.85 ns after ref's fall). The pfd + cp bench with fb on every other refp is not built (pending: false-lock-sweep).
   * - T3
     - The up-shifters drive unequal loads (the trim against a latch); fb is a 0.1 ns pulse that a trim at code 31 could make a runt; the latch has no twin on fb.
     - serious
     - Mirror the lanes: fb -> up-shifter -> a copy of the latch -> trim(code); tap -> up-shifter -> latch -> trim(16).
     - Built as mirrored lanes: both up-shifters drive a hold (spice/hold.sp), both holds a trim; fb's hold stretches fb to the reference's fall, so no runt reaches the trim. The LSB and width checks at codes 0/16/31 and vreg 0.30/0.50 are in the skew bench (e at codes 0, 16, 31 at each vreg, make skew).
   * - T4
     - The nominal code moves with band: x3's edge follows the band load, refd's was fixed; the fb NOR's window input switches 80-130 ps before x3, the tap's is tied, and the series node's history differs.
     - serious
     - The window's device at the rail end of the stack, the tap's tied device there too; bands 0/16/31 at vreg 0.30/0.50.
     - Built: refd carries the band's bank (in the ring) as x3 does; the NOR's window device sits next to vreg in the window and in the tap. The sweep over bands is not built (pending: static_error).
   * - T5
     - The model's equations change: the trim moves from the injected edge to fb, and refp must share the reference path's noise draw with the injected edge.
     - minor
     - t_refp with the injected edge's draw and the tap's own; a model case with only the reference path's noise.
     - The model's timing equations keep their form (a relative offset of the two edges); the shared noise draw is not built (pending: model-ref-noise).
   * - T6
     - The hold's set and reset overlap for a reference high time under about 1 ns; with vreg at 0 at power-up the tap is undefined; the clear comes nearer ref's fall.
     - minor
     - A stated duty range; ref toggled with vreg at 0 in the reset test; sign and wide checked at ss and ff with the later clear.
     - The delayed reset moves the clear about 0.85 ns after ref's fall (T2); the duty range and the power-up case are not built (pending: datasheet).
   * - T7
     - Calibration signs and settling: checked, no fault (a larger code delays fb, the error grows with the code, the skip cycle still reads tau0 - e - D + 2r).
     - minor
     - None.
     - The logic's searches are unchanged; the logic bench's cases run on the model.

Findings of later runs
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The sign flop decided 6-7 ps later after a 1 than after a 0; both trim searches read it near its zero.
     - blocking
     - Static master feedback; the slave on its own inverter.
     - Row sign_history; make settled.
