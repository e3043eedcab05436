# Design failures

Each note: what failed, its cause, and the fix. Grouped by block; the loop's own notes first.

## Whole loop and loop bench
- Mixed deck (behavioural detector, pump, filter, divider and window with transistor ring and reference path) stopped with "Timestep too small" at a reference edge, trouble at a logic source's branch. Cause: steep behavioural edges against transistor gates driven by ideal sources. Fix: none needed so far: the whole-transistor secant decks (28 ns) ran without it.
- Whole transistor loop: the operating point failed ("Transient op failed, timestep too small", trouble at vdd). Cause: plain Newton iteration from zero on about 600 devices with many bistable latches. Fix: `.options noopiter` (straight to gmin stepping), in every loop deck.
- Whole transistor loop at a 1 ps largest step: a 6 ns ring run took 99 s of CPU, a 28 ns secant run about 9 minutes. Cause: every time point evaluates every device; the step, not the edges, set the point count. Fix: a 5 ps largest step (50 steps a period at 4 GHz, for frequency and timing): 4x faster; the ring period moved by 0.2 ps of 353 ps against 1 ps steps. A 10 ps step aborted.
- Lock voltage by the pump's charge balance on the whole loop: about 9 CPU minutes a secant step at tt (18-20 s of CPU a simulated ns). Cause: the loop has about 600 devices (detector and divider about 140 each), 2.4x the plan's estimate of 250. Fix for now: the secant runs on the free-running ring with its loads (about 20 s a step) to f = N f_ref, and the lock run settles the pump's offset; the charge secant stays as an option of the bench.
- First whole transistor lock runs at tt (40 cycles from the free-running ring's lock voltage): N = 16 locked, N = 10 did not: its injected-edge error rose to 179 ps by cycle 5 and fell to 17 ps by cycle 40 at G of about 0.065. Cause: the pump acted on the capture cycles. At N = 10 they held 5 and 9 periods (the divider is not in step with the reference until the second injection) and the first injected cycle erred 2.4 ns; with the pump on from the falling edge after the first injection, vctrl rose from 399.8 to 411 mV in cycles 1-4. Fix: the pump comes on at the falling edge of ref one cycle later, after the capture cycles (the sequence's rule; the decks' default). In the 60-cycle hand run at tt (make loop CORNER=tt) N = 10 then moved vctrl by 0.38 mV at most (396.22 to 396.60 mV) and locked: error -5.4 ps in cycle 2, +0.24 ps over the last 20 cycles (doc/plots/lock_tt_n10.png); N = 16 locked too.
- Whole-loop lock runs took 48 CPU minutes for 40 cycles at ngspice's default abstol (1 pA), over the specification's 30 minutes. Cause: the time goes into Newton iterations on about 600 BSIM-CMG devices, and ngspice's default current tolerance asks for more of them than edge timing to 0.1 ps needs. Fix: abstol = 1e-10 in the loop decks: on the first 21 ns of the N = 16 lock deck at tt it took 141 CPU s against 367 s, every x1 falling edge within 0.036 ps and every fb edge within 0.17 ps of the default run; the 60-cycle runs then took 28.1 (N = 16) and 24.9 (N = 10) CPU minutes (hand run, tt).
- Lock decks at ss: the operating point failed even with gmin stepping and rshunt. Cause: the detector's reset loop has an unstable mid-rail DC solution (found on the detector bench). Fix: the lock decks start without an operating point (uic) from the filter at vref, vreg at the lock voltage and the ring in a state that is no point of its cycle; at ss the bias block then settles within 1 ns (hand run).
- Loop bench's ring decks at ff: the operating point failed (Timestep too small at xring.selb); with uic alone, a time step still collapsed at xring.selb (at 11 ps and, in other decks, 0.1-5 ns). Cause: the 40-fin !seli inverter starting from 0 V, and steep edges at -40 C. Fix: uic with !seli at vreg (seli is held low in a free run) and, as the ring bench does, one more run with the largest step cut to 0.7x on 'Timestep too small'.
- Lock decks from uic at ss: the capture cycles held 9, 7, 9, 2 periods and the first injected cycle erred 3.8 ns at N = 16; the pump, on from cycle 2, moved vctrl 13 mV and the error took the whole 72 cycles to fall from 105 to 3.6 ps. Cause: the divider started from an illegal state (every node at 0 V) and no clock edge reset it. Fix: the divider held in reset for the first 1 ns while the ring runs free, injection on at 4 ns, the first reference edge at 6 ns: the released divider arms its window about 4.5 ns later, before that edge, and the capture takes one cycle (hand run at ss, N = 10: 9, 10, 10, ... periods).
- Lock decks from uic at ss, N = 10, after that fix: in cycle 5 the ring held 2 periods and waited a whole reference cycle. Cause: the regulator's lag network (Rg Cg, 66 ns) started from 0 V and held vreg about 5 mV under the lock voltage for about 100 ns, the ring ran slow, and seli rose only 48 ps before refd, too late for the window to close after the injection (it closed 106 ps after refd in the good cycles, with seli rising 58-111 ps ahead). Fix: the regulator's internal nodes start at their DC values for vref and the ring's load (a short operating-point deck of the regulator alone). The window's need for about 50 ps between seli and refd stays open (pending: window-miss).
- Lock decks at ff: "Timestep too small" at node vdd while dn was high (17 ns at N = 10, 17 and 25 ns at N = 16), the dn node ringing from one time point to the next. Tried: 20 pF on vdd (moved the stop from 17 to 25 ns), the default abstol, gear (stopped at 0.4 ns), trap damping xmu = 0.45 (stopped at 66 ps), vdd behind 0.1 ohm (stopped at 17 ns); behind 1 mohm the deck ran past the stop. Fix for now: the decks' supply behind 1 mohm; the cause was found later to be numerical (trap ringing the detector's nodes at the 5 ps step; the note on the ff step below).

- The step's tail fitted against the settling extrapolated from the 20 cycles before the step (c + a rho^k): "the tail peaks too late" at tt and ss, so the loop bench stopped. Cause: the run was still drifting before the step (about 0.13 ps a cycle at tt, vctrl falling at a constant rate), and the step's charge ended the drift at once, so the extrapolation ran 5 ps past the run's end. Fix: the peak against the cycle before the step and the tail against the run's settled error (its last 20 cycles); a fit the rule refuses gives no step figure instead of stopping the bench.
- The step's own cycle was read one cycle late (the fitted peak -26.6 ps). Cause: the injected-edge errors start at reference cycle 1, not 0. Fix: the step's error is errors[STEP_CYCLE - 1] (a test with a known tail).
- At the codes the logic calibrates in the model, the transistor loop settles at -7.5 ps (tt) and -9.5 ps (ss) at N = 16 (bands 5 and 3) but -0.1 and -7.1 ps at N = 10 (bands 22 and 21); the model settles at -2.1 and -5.9 ps at both N. Cause: not found; the model's parameter file holds the reference-path skew and the half-period lengthening D measured at band 16 and vreg 0.40 V only, while N = 16 runs near band 5. Fix: open (pending: static_error rows).
- The transistor loop's answer to a 20 ps reference step is over in about 5 cycles with a first correction of -3.2 ps (tt), where the model's tail starts at -0.44 ps and settles in 44 cycles. Cause: not found (the pre-step drift at a constant vctrl slope suggests the transistor loop's gain near lock is not the model's small-signal G). Fix: open (pending: the step rows).

- The N = 16 twin's settled error from a free exponential fit: -227 ps at tt (ratio 0.9994) and -65 ps at ss, and the skip test then judged all 32 codes (its tolerance is twice the fit's leftover). Cause: with the model in the lock state the twin starts near its settled state and drifts at a nearly constant 0.14 ps a cycle (tt), so the free fit has no decay to fit. Fix: the twin's settled value from the exponential with the model's ratio (design review P3), the free fit printed beside it (static_err_free_n16_ps); the drift itself is open (pending: step_settle_agreement, m2_model_agreement).
- The skip test on transistors picks codes above the model's at tt and ss (28 against 24, 29 against 25; at ff 22, the model's): the skip comparison less the normal one is about 6 ps at tt where e alone is under 1 ps, that is the N periods after an injected edge run about 2 ps short against N periods after a free edge, and the skip test leaves that in e (+5.7 ps at the code it picks at ss). Cause: not found (the window bench's lock points show every half-period after the injected edge 0.05-0.18 ps short against the free run's). Open (pending: static_error).
- The row M2 (the twin's settled error less the model's at the model's codes) read +1.80/+1.72 ps at tt/ff in the CI run of d15b9b6, after the sign flop's mend moved the codes to 4/20/17 and 6/18/17 (+0.97/+0.97 ps in the CI run of 9e23702 at the codes of then). At tt, band 4 and ltrim 17, settled transistor runs put e at +2.48 ps at trim 20 and +4.35 ps at trim 21 where the model locked from those codes gives +0.92 and +2.33 ps: the gap grows 0.46 ps a trim code there. Cause: not found. Open (pending: m2_model_agreement).

- Ripple bench: the N = 16 ripple deck failed its operating point at tt ("trouble with node vdd") where the same deck with ripple on the regulator's pins only converged. Cause: the whole loop's operating point is fragile. Fix: the loop bench's start without an operating point.
- Ripple bench, first start without an operating point: cycles of 15 and then 2 periods, vcp 16 mV off, the window 60-130 ps from lock. Cause: the regulator's lag network (66 ns) from 0 V held vreg 4-6 mV low. Fix: the regulator's inner nodes at their DC values (as in the lock decks).
- Ripple bench: pytest.approx's default absolute tolerance (1e-12) passed any two edge times in seconds within 1 ps of each other. Fix: the tests compare in ps.
- Ripple bench on the behavioural deck at phase error 0: the behavioural ring stalls for whole cycles (1 or 0 periods a cycle), so the bench refuses a behavioural run. Fix: open (the behavioural blocks).
- The logic in the deck (d_cosim): 70 fast start-up edges left inj_en rising after the first reference edge. Cause: the edge that leaves Idle for DivWait was not counted. Fix: 6 writes + 1 + 64 = 71 edges (a test with stand-in sources checks it). A 70 ps divider reset from the logic's release left the divider in an illegal state; the logic's reset is held until just before the fast edges.
- The behavioural detector lost its reset at a 5 ps step when up and dn rose within 0.1 ps (up high for 1.96 ns, lock lost). Cause: pfd_b's 3 ps latches under a 5 ps step. Fix: behavioural decks at 1 ps.
- vlnggen named the logic's library ".so" (after a .v argument; there is none). Fix: build in a work folder and move the file.

- The twin run of the loop bench's CI form (N = 16, 45 cycles started in lock at the model's settled error, tt, hand run on 8d309db) drifted from -2.8 to -7.3 ps and its free exponential fit gave a settled error of -10.7 ps from the pump's second cycle but -8.3 ps from cycle 20. Cause: the presets put the loop about 5 ps from its transistor settled state (the model's settled error, review M2), and 45 cycles cover about one time constant of that drift, so the fit is ill-conditioned. Fix: open; the fit is printed beside the last cycles' mean, and the presets need the model in the lock state.
- The settling run (the phase-domain oscillator with every other block transistors) costs 0.13-0.17 CPU minutes a reference cycle against review P1's 0.05 (hand runs at tt and ff). Cause: every time point stays at the 5 ps largest step, 813 points a reference period, 2.4 Newton iterations each at 4.4 ms: the transistor blocks alone take about 0.09-0.11 CPU min a cycle; the step control sees no transistor node (the 0.15 fF wire loads hold charges under its tolerance), and a larger largest step (7-100 ps, with or without a tighter chgtol or a pacing node) stopped on 'Timestep too small' at fb or reference edges. Fix: open; the run is adopted at its cost (80 cycles about 12 CPU minutes an N) because the full transistor runs are over 30 minutes a corner. Tried again on 172dc2d (tt, N = 16): at 10 ps the block missed its known case by 0.14 ps; at 7 ps the check passed (0.044 ps) and the settling run stopped at 18 ns at node vdd; gear (10 and 20 ps) stopped at vdd at 35 ps. With about half of the 8 cores busy a 12-cycle run at 5 ps took 46 CPU s (0.064 CPU min a cycle with its start), against 0.13 in the CI run, where every core was busy.
- The settling run's block, first cut: its edges fell on the 5 ps time grid (gates narrower than a step, outputs through 5 ps RCs) and put e 0.3 ps off on a known case. Fix: the gates that start a timed integral are smooth steps over several time steps and e is read from the integrators' crossings (within 0.012 ps on the known case).
- The settling run's block made fb a 40 ps pulse (its pull window at 80-180 ps): the detector lost dn, up stayed high 2 ns and vctrl rose 15 mV in four cycles. Fix: the window at 110-175 ps, gated on refd above 0.15 vreg.
- The settling run's block has no DC solution (its integrators ran to 1.4e5 V at an operating point). Fix: the deck starts without an operating point (uic), as the lock decks do.
- A deck parameter named trim (or ltrim) is undefined in ngspice's expressions once the deck holds a subcircuit of that name with parameters ("Undefined parameter [trim]"). Fix: the plain decks call the codes trim_code / trimcode.
- The ring injected every reference cycle runs 0.213 ps a period faster than the same ring free-running at the same vreg (band 5, tt): 3.4 ps over 16 periods. The lock voltage comes from the free-running ring, so the lock runs start off balance by about that (part of their early drift). Fix: the settling run's block takes its frequency from injected cycles; the presets are open (with review M2).
- Lock and ripple decks at ff stop on "Timestep too small" at node vdd at the 5 ps step: trap rings dn and the detector's latches (time constants about 1-1.5 ps at ff, -40 C) from one time point to the next and Newton fails in the reset loop; behind 1 or 0.1 ohm the supply node follows the chip's current between iterations and is the node named. Numerical, not a block unstable through the supply: the regulator's input conductance damps a 1 ohm + 1 nH + 100 pF package network (10.49 ohm at 502 MHz alone, 10.22 with it; the worst impedance x negative conductance about 0.004), and at a 1 ps step nothing rings (benches/supply.sp, hand runs at ff). No supply impedance, gear, trtol, abstol or xmu setting ran the whole loop at 5 ps, and behind the package network it stopped even at 3.5 ps. Fix: the loop bench's decks start at 3.5 ps at ff (presets.TMAX_FIRST), the ripple bench retries at 4.1 ps; the supply stays behind 1 mohm.
- Bench scripts started their decks on -h or --help (ring, ldo, noise, pfd, skew, window, xbuf, behaviour, logic), model.py exited 1 and loopdeck.py crashed. Cause: no argument reading before main. Fix: spicerun.help_asked in every script, and a test that runs each with --help.
- The model bench stopped at its codes step after the presets moved to benches/presets.py: it still called loop.model_codes, and no test called codes_figures. Fix: presets.model_codes, and a test of codes_figures.
- Mismatch bench understated the replica skew (review M4): only the replicas were drawn. Fix: pulse, the window and the fb path's level shifter drawn too and the fb path in the skew deck (385 devices); at tt seed 10 (skew shift -25.6 ps) now saturates the injection trim beside seed 7 (-17.3 ps); the fb path's delay spreads sigma 2.1 ps, the skew shift sigma 10.3 ps over 20 seeds (make mismatch CORNER=tt on a6544e8).
- Mismatch bench, one deck walking a grid of offsets cycle by cycle: with a PULSE grid and a pulse count the charge jumped +-0.07 fC from cycle to cycle (cause not found); a PWL grid held it. The walk cost about 14 CPU s a 4 ns cycle and needs more readings than a search that halves its bracket, so the searches stayed; 1 or 2 ns cycles moved the lock point (1 ps) and the sign flop's decision point.
- Mismatch bench at ff: many seeds' sign and charge decks missed their operating point ("Transient op failed, timestep too small"), where the detector bench's own deck found it for seed 2; DC supplies, the default abstol and no .ic on the filter each changed nothing (cause not found). Fix: such a deck runs again from stated initial values (uic); the sign flop's first cycle after power-up read 0 at 0 ps, so the uic sign deck starts with a cycle at -20 ps and a clearing refp pulse at 1.5 ns.

- CI run of ba49b56: the spec check voided the loop bench's whole ff run (lock, spur, the step rows: "gave no value"), though every lock run there had run, because its mismatch bench had stopped on a deck and the loop bench printed ngspice's error line in its message: signoff voids a run that shows an ngspice error. Cause: seed 2's sign deck at ff, started without an operating point, stopped at node ibias at 5 and 3.5 ps (the detector's nodes ringing at ff). Fix: a mismatch deck that stops runs again at 3.5 and then 1 ps (the deck ran at 1 ps by hand); a mismatch deck that still fails fails the loop bench's run, as it should.

- The benches' one retry rule for a collapsed time step (spicerun.run_smaller_steps), first form: it read the deck's .tran step before the first run, so the ring bench's bias deck (an operating point, no .tran) failed on 'the deck has no .tran line' at the start of a CI run (stopped at once). Cause: the old retry read the step only after a failure, and no test ran the rule on a deck without .tran. Fix: the step is read only once a transient has stopped; tests of both cases.

## Ring and band bank
- First cut, a 4-fin ring drawing 26 uA: estimated thermal jitter about 1.3 ps a cycle (hand estimate, not simulated). Fix: scaled 16x to about 0.4 mA.
- refd next to x1 in its pull-down branch: while refd was high, its internal node joined x1 and the free-running ring ran 2.5 % slow. Fix: the select device next to x1, the data device next to vss.
- Textbook AOI22 pull-up with a weak hold pair: when the window opened in the middle of an edge, x1 stuck at 0.73 vreg (band 31, ss, 0.30 V). Fix: two series pull-up pairs, the hold pair as strong as the free-running one.
- All-NMOS capacitor loads are inverted only in the upper half of the swing: x2 was high 55-61 % of the period. Fix: the fixed load made of PMOS capacitors to vreg: 43-54 %.
- Ring bench: eight rings with their loads in one deck cost 4x the CPU of eight one-ring decks (the loads' edges set everyone's time step). Fix: one ring a deck.
- Ring bench: the operating point took up to three quarters of each deck's CPU and failed at ff. Fix: start with uic from the ring's initial conditions; the first period is then within 0.02 % of the rest.
- Ring bench, ff only: 3 of 102 decks stopped on "Timestep too small" inside div, which any other step size passed. Fix: one retry with 0.7x the largest step, written to the bench log.
- Ring bench: the stop time was written with 4 digits but checked against the unrounded value. Fix: write and check the same rounded value.
- Ring bench: meas ... from= to= prints trailing text that the driver's parser does not read. Fix: echo the value on its own line.


## Regulator (ldo) and bias
- Five-transistor amplifier driving the pass gate directly: its output could not fall below vref - 0.1 V, so at ss with vref 0.50 V the loop had no gain (-21 dB at DC). Fix: a current buffer (NMOS plus a PMOS diode mirroring 1:40 into the pass device), so the amplifier's output sits near one Vgs.
- The amplifier's 300 kohm output drove the pass gate's tens of fF: a second pole near 30 MHz, phase margin 9-25 deg at 2 mA. Fix: the current buffer and an Rg-Cg lag network on the amplifier's output.
- Current-mirror amplifier with a vdd-referenced output: vdd ripple on the mirror's drain reached the output, 26 dB PSRR at DC at ss. Fix: output referenced to vss with cascoded PMOS; the pass gate follows vdd through the diode.
- Single-sided output with a fixed sink: the tail's drain-voltage dependence moved the offset, vreg - vref from -57 to +12 mV. Fix: a balanced two-path current-mirror output.
- NMOS mirror at l=160n put 46 deg of lag at 500 MHz: phase margin 38 deg at ff. Fix: l=80n with a quarter of the gate area.
- Bandwidth spread about 10x between ss at 0.2 mA and ff at 2 mA: tuning for one corner broke the other. Fix: a 100 uA bleed on vreg (pass current at least 0.3 mA) and Rg retuned.
- PSRR 29-30 dB at ss, vref 0.50 V, 2 mA: the PMOS output and its cascode went into triode, so the pass gate stopped following vdd. Fix: a 12-fin SLVT buffer device with no source resistor (lower gate voltage).
- Bias: the ibcp output lost its ratio at ss with 0.18 V across it. Fix: l=80n PMOS at 0.6 uA a fin.
- Bias start-up node stayed at 0.32 V at ff and stole current. Fix: 1 Mohm pull-up and a 4-fin sense device.
- vpre took 55 ns to settle at ss from a 2.0 kohm source. Fix: a 1.6 kohm divider (47 ns).
- Preset 0.571 vdd: at ss band 0 ran 3.80 GHz there (under 4.0), so the band search would end in cal_fail at N = 16 (design review L1). Cause: the preset follows vdd while the ring runs 14 % slower at ss than at tt at the same vreg. Fix: a divider whose lower leg is two triode RVT NMOS, tracking the ring (0.408/0.439/0.387 V at tt/ss/ff).
- Preset 0.62 vdd (the review's first proposal): at ff band 31 ran 2.68 GHz at it (over 2.5), cal_fail high at N = 10. Cause: no ratio of vdd serves both ends (ss needs >= 0.614 vdd, ff <= 0.563 vdd). Fix: as above.
- Preset from the bias core's PTAT current: it met the corners, but 15 mV of threshold on one core device moved it 45 mV. Fix: the triode leg (4-7 mV for the same offset).
- Regulator bench: the settling function accepted an oscillation that crossed its final value at the window's end. Fix: the last 10 % of the window must lie inside the band.

## Level shifter (lvl) and output buffer (outbuf)
- Level shifter, first cut: 29/51 ps and -4.4 ps per 10 mV at vreg 0.30 V: the 2-fin input-gated PMOS fought the pull-down with 0.4 V of drive, and the complement inverter and the pull-ups were slow. Fix: a 1-fin RVT input-gated PMOS, a 5-fin pull-down, a 3-fin PMOS in the vreg inverter, RVT pull-ups: 24/37 ps and -2.7 ps per 10 mV.
- Output buffer, first cut: a 2-fin first-stage pull-down left the first stage's low level at 0.13 V with vreg at 0.30 V (duty 43 %): the RVT pull-up still conducts with 0.4 V of drive. Fix: a 4-fin SLVT pull-down (under 25 mV) and a 20/18-fin last stage.
- Bench: input capacitance read zero at 4 GHz: charge windows were placed from guessed edge times and one window held both edges. Fix: windows centred on the source's edges; the script fails if the crossings fall outside them.
- Bench: the static deck's operating point failed at ff (-40 C) with seven copies in one deck (plain Newton from zero). Fix: .option noopiter (straight to gmin stepping).
- Bench: the duty measurement failed on a last rising edge with no falling edge after it. Fix: that trailing edge is left out.
## Detector, pump and filter
- The detector, pump and filter deck found no operating point ("timestep too small"): the reset loop has an unstable mid-rail DC solution. Fix: the bench holds the flip-flops' inner nodes (qbu, qbd) and the wide latch's set node (wsr) clear with .ic for the operating point.
- The first reset pulse was 53 ps (NAND, three-inverter delay and NOR in the loop), so +-20 ps offsets gave ~73 ps pulses, over the wide threshold. Fix: NOR of the inner nodes, a three-stage loop: 25 ps.
- wide did not set even for 86 ps pulses: the AND of qu and its delayed copy needed ~20 ps of overlap to set the latch. Fix: a stronger AOI and latch set device, and a retuned chain.
- wide missed +-50 ps at ss: ideal 0.6 fF chain loads grew with cscale (threshold x1.55 from tt to ss) while the reset pulse grew x1.3. Fix: gate-capacitor loads and 3-fin AOI NMOS.
- The pump's first amplifier slewed +50 % in 1 ns pulses and rang near 100 MHz; after a long pulse the lock point swung ~+-10 ps for over 10 cycles: two integrators in the loop. Fix: a diode-loaded amplifier mirrored x4 into the source, one pole; settles within a cycle.
- Pump mismatch -7.8 % at vcp 0.50 V, ss: the 4-fin switches dropped 61 mV and left the source in triode. Fix: 8-fin PMOS and 6-fin NMOS switches and a 16-fin source: -3.4 %.
- Detector bench: a uniform 2 ps step put the charge per cycle 0.025 fC off (~1.2 ps of lock point). Fix: a 1 ps grid where the detector switches, 5 ps elsewhere; matches a 0.25 ps run.
- The sign flop's decision point followed its own last reading. The model bench's detector decks (offsets rising after a reading of 1, falling after a 0) put it at +4.875/+5.375/+4.375 ps after a 1 and -1.125/-1.625/-0.875 ps after a 0 at tt/ss/ff: 6.0/7.0/5.25 ps of history against the static-error budget's 0.5 ps of sign repeatability (the detector bench's deck swept 1 ps a cycle up and down read the same to its step). Both searches of the logic read the flop near its zero, so their codes followed the side each trial came from: in the model carrying that history the logic calibrated 4/19/17, 3/24/17, 6/16/17 at N = 16 (band/trim/ltrim; 4/24/20, 3/25/20, 6/22/20 with the after-1 point alone), and settled transistor runs there (`benches/ripple.py --settled --n 16`, 100 + 40 cycles, hand runs on aa4b7f3) gave a spur of -52.8/-35.1 dBc, an injected-edge error of +0.37/+4.28 ps and a supply DJ of 2.55/6.17 ps at tt/ss. Cause: the master's feedback, a clocked inverter with its clock devices next to m1, left its inner node floating at the last reading (vdd after a 1, 0 after a 0) and shared it onto m1 as the master closed; and the slave's held state kicked back into m2, which drives that feedback. Fix: the feedback as a static inverter and a pass gate, and the slave on an inverter of its own on m1: 0/-0.25/-0.25 ps (row sign_history; 0.25 ps is the search's step). Tried at tt first, on the swept deck: the slave's inverter alone left 1-3 ps, two inverters 1.5-2.5 ps, the feedback alone 3-3.5 ps, the stacked feedback with its clock devices at the rails 2.5-3 ps. After the mend the logic calibrates 4/20/17, 3/20/16, 6/18/17 at N = 16, and settled runs there (hand runs on d15b9b6, doc/settled_runs.md) give a spur of -40.8/-54.2/-39.8 dBc and a supply DJ of 3.87/2.75/3.40 ps; at the transistor skip test's trim code (21 at tt, 23 at ss) -35.1/-33.9 dBc and 5.98/6.88 ps.

## Behavioural loop and measurement code
- Slow B-sources: nested .func expressions cost 365 us a Newton iteration (82 s for 28 ns). Fix: one tanh level node per signal, polynomial targets and RC nodes: 110-160 us an iteration.
- XSPICE analog models snapped time: with limit/climit/mult models the ring period became a whole number of steps (237.000 ps at 1 ps steps). Fix: B-sources.
- fb lost for a slow ring: the window closed as x3 rose, so fb was a 22-33 ps runt that the detector's fb-side trim swallowed; up stayed high until refp fell (6 mV of vctrl a cycle). Fix: the close delayed 30 ps, fb latched until x1 rises outside the window.
- A +-0.5 ps dead zone: thresholds sharper than the 1 ps step put edges and pump charge on the step grid; the loop froze at e = +5.6 ps. Fix: thresholds spanning a few steps; the ring period at 1 ps steps matches 0.1 ps steps within 0.01 ps.
- Behavioural DC operating point failed: the divider's master and slave were both partly open at DC, and vreg and the bias diodes had no DC path when clipped. Fix: clock phases exactly 0 across vreg/2, and 1 Mohm / 10 Mohm / 1 Gohm DC paths.
- Static error +8.5 ps at trim 16 in the behavioural loop: the behavioural mux passed refd's sharp edge 5.6 ps slower than x3's, and the window's fb latch added 2.9 ps over its replica. Fix: a fitted 8.5 ps in refbuf_b.
- Ring stalled a whole reference period when started 1.8 % slow: refd came 66 ps before x3 and a cycle was swallowed. Fix: start from the band the search keeps (ring fast), a few mV off lock: the architecture's slow-side capture.
- Runs with transistor blocks stopped at 9.0175 ns ("timestep too small" at vt0#branch): reference ramp corners a whole number of 1 ps steps apart put a time point 1e-24 s before a corner, and BSIM-CMG blocks tied to ideal sources failed there. Fix: logic bits through 1 kohm and 25.3 ps reference ramps.
- A measurement test blind to 1 ps: pytest.approx's default abs = 1e-12 passed a mutant that averaged 10 cycles instead of 20. Fix: abs = 0 on every time comparison; 15 mutants of measure.py (sign, swapped edges, 2x spur, worst pick, drift sign, lag), run once against the tests outside the project, all failed them.
- ngspice's meas rounds to 7 digits (0.1 ps at 400 ns). Fix: the decks write binary raw waveforms and measure.py finds the edges.

## Divider and window
- div: arm came too late at 4 GHz near 0.30 V: from x1 falling it went through three clock inverters, the flop and two output inverters (~125 ps, half a period). Fix: one clock inverter (the ring's x1 node is large) and arm straight from the flop's state node.
- div bench: the first counting check passed a broken divider (0.27 V "passed" while 0.30 V failed): it only counted clocks between arm edges. Fix: each arm edge at least 20 ps before the next x1 rise, and arm spanning exactly one x1 rise.
- div: 173 devices, too heavy for the loop runs (AOI22 load multiplexers and a separate terminal-count decode). Fix: load n through the down count's own 1111 at zero, pass-gate XORs and a shared borrow: 139 devices.
- win: seli too slow into the ring's ~21 fF select input: the ring's inverted select fell only 16 ps before x3 rose (band 0, tt). Fix: 32-fin stacks driving one wide stage: ~30 ps each way.
- win: a window with inj_en low moved the next half-periods by -1.7/+1.5 ps: seli's hold depended on the window state and a NOR's inner node bumped it by 33 mV. Fix: a separate select latch gated by inj_en whose output inverter holds seli low in every free cycle: 0.2 ps.
- win: no fb when refd injects before x3 rises (-50 ps at band 0): the window closed on x3's own rise, racing fb. Fix: the window latch closes only after fb has risen.
- Window bench: the divider reset never took effect: with inj_en high from t = 0 the ring sat in a window opened from the start-up state, so the reset saw no clock. Fix: the ring runs free while reset is high; inj_en rises as reset releases.
- Window bench at ff: the starting operating point failed (a divider flop's precharge node floats when x1 starts low). Fix: .option noopiter in the ring decks, uic in the capacitance and vmin decks.
- The window bench's half-period deviation was 10.7/15.8/8.7 ps at tt/ss/ff against 1 ps, always the x1 low half right after the injected edge. Cause, found on the waveforms (tt, bands 0, 16, 31): at band 16 refd's edge already matches x3's (55.7 against 51.3 ps, 20-80 %); seli fell 33 ps after x1, while x2 rose, and the select's switching kicked x1 while the ring's pull-up node m3 (held at vreg+ while seli is high) emptied into it: x1 stalled near 60 mV for 10 ps, +4 to +6.5 ps on the low half. refd's band-16 load adds +3 ps at band 0 only. Fix so far: the reset stack's x1 device 48 LVT fins (seli falls 42-46 ps after x1): 1.6/3.9/2.8 ps at tt/ss/ff at the lock point; open, since the best delay moves with band and corner (a ring-level change and a refd edge that follows the band are the remaining ways).
- win: seli's fall at +68-71 ps (8 SLVT fins): -2.2 ps at band 0, -2.1 to -3.3 ps at band 31, 1 ps of agree margin at band 0 (the dent lands just before x3 falls). Rejected. 16 or 20 SLVT fins: band 0 at -3.0/-1.3 ps, band 31 at +0.4/+2.0 ps: no fixed delay fits every band.
- win: a 4 or 8 fF capacitor from seli to x1 brought band 16 to +2.8/+1.2 ps but ran the ring 1.4/2.7 % slow and did nothing at band 0; a low-threshold x1 detector or 64 RVT fins put seli at +57-59 ps at band 0 (-3.3 to -3.9 ps). Rejected.
- win, with the 48 LVT fins: at ff the window bench's sweep shows 2 runts at band 0 with the reference 48 ps early, and the least agree margin is 2.6 ps (tt 15.9, ss 34.4). Open (pending: r2-window).
- Window bench: refd rose on the natural x1 edge, so the injected edge came 27-133 ps late and the ring had always waited, which moved x3's fall (+3 to +6 ps at band 31) whatever the window did; the loop never runs that way. Fix: a lock-point run for each band (one reference edge placed so the injected edge lands within 5 ps of the natural one) judges halfper_dev_ps; the old sweep's worst stays as halfper_dev_sweep_ps (6.3/10.4/8.3 ps at tt/ss/ff).
- ring mux, design review M1 (lock-point runs of the window bench, scratch copies of the tree, tt unless named): with the free-running pull-up pair swapped (x3's device next to x1, seli's next to vreg) the half-period after the injected edge was -0.5/+3.5/+3.6 ps at bands 0/16/31 (6.3 ps at ss, band 16). Cause: x3 rises while refd pulls x1 down in lock, and x3's device next to x1 couples that rise into x1 (slopes of x1's fall 54 against 50 ps, x2's rise 56 against 50). A balancing seli-gated PMOS on x1 (96 and 192 fins) brought band 16 to 2.7 and 1.7 ps; a make-before-break select (seld) alone to 1.8 ps at band 16 and 3.3 ps at band 0; refd's bank following the band alone gave -2.1/+3.5/+4.6 ps; both with the swap 1.9/1.8/1.8 ps. Rejected. Fix: the original pull-up order, the seli-gated devices driven one inverter after selb (make-before-break: x1 held low by both pull-down branches while m3 empties into it) and refd's band bank in the ring: -0.54/-0.43/-0.44 ps at tt, -0.63/-0.42/-0.60 at ss, -0.19/-0.27 ps at ff (bands 0, 16).
- Window bench at ff after that change: the operating point of a sweep deck failed ('Transient op failed', the new seld node). Fix: .ic of the mux's select pair at its free-running state (selb at vreg, seld at 0) beside the window latches'.
- Benches started in the same second stopped with "Unknown model type bsimcmg_va": spicerun rewrote build/spiceinit/.spiceinit in place at every start. Fix: the file is written under another name and renamed.

## Reference path (trim, pulse, refbuf) and skew bench
- trim: with a bit off the capacitor's channel floated and n1's fall pushed it to -0.30 V, turning the switch back on (code 0 cost 31 ps). Fix: each channel driven by an inverter, l=80n capacitors: 16 ps at code 0, 1.44-1.54 ps steps.
- pulse: a 6/4-fin output inverter could not drive refd's x3-like load; refd never reached vreg/2 at 0.30 V. Fix: the output inverter copies the ring's (64/96 fins).
- pulse/refbuf copied an older ring's sizes: e(16) about +17.6 ps at 0.30 V. Fix: copy the current ring and window sizes.
- Skew bench took fb's delay from a window with injection off; fb is 8.2 ps later in an injected window. Fix: fb delay from the injected window.
- Skew bench found no operating point (ring mid-rail). Fix: supplies ramp from zero with uic.

- Mismatch bench (15 mV on every device of refbuf with its replicas, the trims, the detector and the pump; hand run at tt): the reference path's skew t(rt) - t(refp) spreads from -20.4 to +12.3 ps over 20 seeds (sigma about 9 ps), and at seed 7 the injection trim saturates at code 31 and the model's cold start never locks. Cause: refbuf's branches and the trims' inverters are small devices, and the nominal code 20 leaves 11 codes (about 16 ps) of reach upward. Fix: open (larger branch devices, a wider trim, or a nominal code nearer 16).
- Mismatch bench: a seed's skew deck failed its operating point; detector decks stopped on 'Timestep too small' at ibias at 10 and 20 ps largest steps (and once in about 230 at 5 ps). Fix: the supplies ramp from zero with uic; one more run at 0.7x the step.

- Mismatch bench after the window's x3 inverter was split (review M4; hand run at tt, 20 seeds): the replica skew still spread with sigma 9.3 ps and seed 7 got no codes. Cause (each block's and stage's draws set to zero in turn on seeds 20, 14, 18): the slow vreg stages of the pulse (output inverter +4.1/-5.3/-6.7 ps, its driver +3.4/-8.2/-0.4) and of refbuf's copy of them (output inverter +6.6/-7.0/+1.5), drawn independently; the window's fb path moved fb by under 2 ps. Fix: refp tapped from refd itself (refbuf's tap: copies of the window's fb inverter and NOR, the up-shifter, a hold, a trim at code 16), the injection trim on the fb path: sigma 4.34 ps on the tap's skew deck (20 seeds, tt). Tried next: the fb inverter and NOR two to three times wider in the window and the tap: 4.49 ps (no gain); the NOR's window device next to vreg and the hold's reset delayed: 3.64 and 4.31 ps on two draws of the device list. What is left (seeds 13, 14, 17, 9): the trims' first stage (N1n of each trim, up to 3.6 ps) and the two inverters that take x3's and refd's slow edges (the tap's Ngxn up to 3.9 ps): a threshold moved by 15 mV on an edge of about 8 mV/ps. Open against the 3 ps budget (pending: static_error).
- refbuf's tap, first form: the hold reset at ref's fall left refp high about 1.7 ns a cycle, less than half a period (design review of the reference tap, T2: a stable false lock for a ring about 2.2 ns late). A reset from ref delayed 1 ns alone would have let refp follow the tap (low again 0.57 ns after ref) before the reset ended. Fix: the reset is ref | (ref delayed 1.45 ns by an RC): refp high 2.54 ns (hand run, tt).
- Mismatch bench in the CI run of c5c8e14 at ff: seed 8's sign deck stopped on 'Transient op failed, timestep too small', so the loop bench printed no static error there. Cause: the detector deck's operating point with that seed's offsets at -40 C. Fix: open (the sign decks could start without an operating point, as the skew decks do).

## Logic (rtl/) and the loop model (model/)
- Reset bench of the logic never reached the calibration: with divo at 243.9 MHz (slower than ref) every band counted slow and the run went to cal_fail; 3 of 10 states never sampled. Cause: the bench's divo rate and seed. Fix: divo at 256.4 MHz, seed 0xbeef, the states visited printed as a mask and tested.
- A dead ring could have been judged fast: a divo that stops leaves the divo-domain counter at its previous gate's value. Cause: nothing told the reference domain whether divo saw the gate. Fix: the synchronised gate comes back to the reference domain, and an unseen gate counts 0 (found by reasoning; the dead-ring test covers it).
- The Verilated logic never reset in the model: it started with rst_ni = 0 and raised it, and the flops kept their zero start values (ctrl = 0, so enable = 0; the sequence stayed in Idle). Cause: an asynchronous reset acts on its edge. Fix: rst_ni driven 1 -> 0 -> 1.
- Model: every refd edge before its reference edge was lost (a negative reference-path offset put it in the past, so e read -0.46 ps where -1.91 ps was due). Cause: refp and refd timed from the reference edge itself. Fix: both leave through refbuf's common delay (200 ps, which cancels).
- Injection trim ended at code 0 with trim_sat in the model's first cold start. Cause: the skip test read the sign of the skipped cycle's own comparison, which the skip cannot change (a fault the design review of the sequence found at the same time). Fix: the reading is the next comparison's, with the pump off for both cycles.
- Regulator output noise over its jitter budget: 14 nV/rtHz white at tt (noise decks), about 2.2 ps a reference cycle at N = 16 against the budget's 0.8 ps. Cause: the error amplifier's SLVT pair at 10 uA a side and its mirrors run in weak inversion, and the regulator passes their noise to vreg up to about 100 MHz. Fix: open (more amplifier current and larger mirrors, or a new split of the budget); the random-jitter row is the model's figure.
- Reference path jitter over its budget at ss: 0.43 ps an edge (0.297 at tt) against 0.3 ps (noise decks). Cause: pulse's small vreg stages a and b (1-9 fins) and trim's slow internal node. Fix: open (wider a and b, and refbuf's replica with them).
- Noise decks: pulse's node pn returns high when the pulse ends, so its swing read to the end of the run was 0 V. Fix: the far end of the first transition.
- Model bench: a detector wide sweep without the detector deck's 1 ps grid of time points stopped with "Timestep too small" at ibias (23 ns, tt). Fix: the wide decks keep the grid.
- Model bench: decks written with the bias block's old port order failed ("Too few parameters") when bias gained a port. Fix: its bias instances are built by port name.
- Model bench: lock points at ltrim 0 and 31 by one step along ltrim 16's charge slope landed 0.08 ps off (the charge is steeper near its zero). Fix: a second run, and the line through both, when the step exceeds 1 ps.
- Model bench: D from a least-squares line over -50..+50 ps of reference offset read 6.26 ps against 6.51 ps by interpolation (D bends with the offset). Fix: interpolation between the offsets around 0.
- Model bench: a hand run mixed two netlists of a block edited during the run (each deck includes the live spice/ files when it starts). Fix: reran; a hand run's results stand only for a tree that did not change while it ran.
- Model, first noise runs: with noise on, the band search counted 274 at band 16 (100 without). Cause: the regulator's white noise was drawn as a voltage averaged over each event interval (variance S / 2 dt), and a sub-femtosecond interval set the ring's frequency for the next interval from a 0.2 V spike. Fix: the noise enters as its integral over the interval (variance S dt / 2) added to the ring's phase; the frequency that predicts the next edge is the noiseless one.
- Step fit (review R9) over cycles 1-40 as one exponential with a free end value: rho 0.990 and a settling of 310 cycles for a tail that falls 0.93 a cycle. Cause: the tail rises for about 3 cycles first (the filter's R-C2 pole and the regulator delay the correction), and a free end value absorbed it. Fix: the end value is the error before the step (a phase step leaves the static error where it was) and the fit starts at the tail's largest value: 44 cycles at tt, +11/-9 % for G -/+10 %.
- The model's build: Verilator's generated makefile compiled the model's sources with -Os after the Makefile's -O2. Fix: OPT_FAST, OPT_SLOW and OPT_GLOBAL set to -O2 through verilator's -MAKEFLAGS.
- Lock-point trim and injection trim both end one step on the same side of their zero when each search keeps the last code that reads one way: the injected-edge error could sit up to two steps (3 ps) below -D. Fix: the lock-point trim ends one code past its search, which centres the injection trim's threshold: the error then lies within one step either side of -D (found by reasoning on the model's first cold starts; the logic bench's r5 cases cover it).
- Model bench CPU, tried and not kept (make model CORNER=tt, measured against the run before each change): abstol = 1e-10 A on every transient deck saved nothing (13.3 against 13.5 CPU minutes; these decks take about 2.3 Newton iterations a time point at the default, so their time goes with their time points). The detector decks at a largest step of 10 or 20 ps, trap or gear, stopped on 'Timestep too small' at ibias about 280 ps after refp rose, where fb falls without time points; gear at 5 ps moved the pump's charge by 0.002 fC (0.09 ps of lock point). Fix: 5 ps kept, and the 1 ps points cut where they were not needed (refp's fall, the warm-up cycles at 2 ps; benches/model.py tau_grid, READ_GRID).
- Model bench: a charge deck with no time points in its warm-up cycles stopped on 'Timestep too small' at ibias just after the first refp edge (one of about 25 such decks at tt), and a wide deck whose points ended 70 ps past the edges stopped 140 ps after one. Fix: points every 2 ps around the warm-up cycles' rising edges, to 100 ps past them, and a detector deck that stops so runs once more with the detector bench's points.
- Model bench: time points to 100 ps (not the detector bench's 200) past the judged edges of a charge deck moved its charge by 0.00005 fC at tt but by up to 0.04 fC (1.5 ps of lock point) at ss, and an ss wide deck with them stopped on 'Timestep too small' at ibias 119 ps past an edge; to 70 ps and from 20 ps (not 30) before the edges, lt 16's lock point moved by -0.14 ps at tt; points every 2 ps in the judged cycle moved the charge by 0.001 fC (0.04 ps), two cycles a charge deck in place of three by 0.0009 fC. Fix: the judged cycles of the charge and wide decks keep 200 ps (100 ps in the sign decks and the charge decks' warm-ups, 2 ps apart there).
- Model bench: sign decks without time points at refp's fall moved the sign flop's zero at ff by one step of its search, 4.375 to 4.125 ps (4.25 ps read 0 after the warm-up cycle, 1 with the detector bench's points, whether the points at the rising edges ended 100 or 200 ps past them; at tt the zero stayed in 4.80-4.85 ps). Cause: refp's fall makes the clear pulse, which leaves the flop's state for the next cycle's decision. Fix: the sign decks keep points at refp's fall (2 ps apart, to 100 ps past).
- Model bench: the sign and wide searches in one deck a level (the sign cycles first, to keep their history) moved wide's early threshold from 34 to 32 ps: the wide reading at 32 ps then followed a sign cycle at +4.75 ps in place of the warm-up at 0. Fix: separate decks kept (the shared decks saved 0.15 CPU minutes).
- Model bench: the skew decks at a 4 ps largest step moved e(16) by -0.24 ps at tt; at 3 ps by -0.03 ps at tt but +0.10 ps at ff (a shorter period there). Fix: 2 ps (-0.013 ps at tt, -0.003 ps at ff).
- Model bench: the window deck with reference offsets of -5 and +5 ps measured them back at -10.8 and +0.6 ps (N = 10, tt): the ring's natural edge comes about D later than the free run predicts, so the pair would not bracket offset 0 where D is larger (6.5 ps at ss). Fix: -30, 0, +30 ps kept.
- Model bench: ring decks averaging two cycles in place of three moved every band at 0.30 V by -0.03 to -0.04 % (the start-up from uic still in the second cycle). Fix: three kept. vreg 0.35 and 0.45 V from a quadratic in ln f through 0.30, 0.40 and 0.50 V: -1.3 % at tt, -2.3 % at ff. Fix: not kept; the bits' share of band 16's added period, linear in vreg, is (benches/model.py share_fill).

- The model in the lock state, first form: a non-injecting window's edge was taken at fb's time instead of the ring's natural time, so the skip reading moved by fb's delay and the trim search ran to code 31. Fix: the natural edge's own time in every window that does not inject (tests/test_model.py: e as the loop bench reads it, e - D/(N-1), at N = 16 and 10).
- Model bench, lock-state decks (benches/model_lock.sp) at ff: at a 6 ps largest step they stopped on 'Timestep too small' at refbuf's receiver and hold around ref's and refp's falls, and at 4.2 ps bands 0 and 6 still stopped at the refp edge. Fix: ff's decks at 3 ps (the bench's cost at ff 6.6 -> 12.2 CPU minutes; tt 6.0 -> 8.4, ss 6.1 -> 8.5).
- Model bench, lock-state decks: a divider at N = 10 would shorten each deck, but refbuf's hold (reset about 1 ns after ref's fall) then kept refp high across the shorter cycles. Kept at the loop's N.

- Logic bench case r5_trim_decisions_gmin on the parameter files of the mended sign flop (CI run of d15b9b6): 1 of 61 runs failed, at a skew of -14 ps the search ended with e 1.73 ps against its threshold of 1.49 ps and the 0.2 ps the settle rule leaves (e the same with the run 20 or 40 us long, hand runs). Cause: not found. Fix: open (a listed miss; pending: logic_bench).

- Fault check in the CI run of 98dcd3b: the refbuf fault (the tap's trim tied at code 31) failed the model's cold start at tt and ss, but at ff the model bench stopped: the noise bench's reference-path transient found no operating point ('Transient op failed', -40 C), so the row had no value there and the fault counted as not caught. Fix: that deck's operating point goes straight to gmin stepping (.options noopiter, as the window bench's decks do at ff); the fault's deck at ff then ran (by hand).

## Mismatch bench: its cost (tt, ss, ff runs of `make mismatch`)
- A larger largest step in the detector decks (10 to 50 ps against 5) stopped every deck on 'Timestep too small' at ibias, 30 to 300 ps after an edge: the step passed over the detector's response (up and dn never rose in the first cycle) and no step then converged. Gear, xmu 0.49, 1 fF on ibias, rshunt, trtol, itl4, gmin and reltol each changed nothing. Fix: a breakpoint every 10 ps (5 ps at the sign deck's first refp fall) for 100 to 420 ps from every edge outside the judged grids, 50 ps between.
- Those breakpoint windows first ended 150 ps after the sign deck's first edges and at the end of its judged grid: at tt 21 of 79 sign decks stopped between the grid and fb's fall (7.11-7.14 ns), at ss 47 of 79 after the first edges' window (3.13-3.17 ns: the detector's response outlasts 150 ps there); each ran again at 5 ps. Fix: one window of 420 ps over the first cycle's edges and fb's fall, and one of 250 ps after the judged grid.
- Seed 0's sign zero turns on 0.003 ps: with 1 ps steps everywhere its decision point is 4.877 ps, 0.002 ps above the search's point 4.875 ps (the 5 ps decks put it at 4.832). A deck form with its judged grid from 30 ps before for 130 ps read 1 at 4.875 ps (and 0 at 4.8745), so seed 0's zero became 5.0 ps, every seed's sign key moved -0.25 ps and six of eighteen seeds changed codes (r_s - r_0 up to 2.0 ps, tt). Cause: the point lies within the decks' numerical spread of the grid point. Fix: the kept form (grid from 12 ps before for 82 ps, 0.003 ps from the 1 ps run) reads 0 there, as before; open: the static error's seeds move with one reading of seed 0 at one point.
- Coarser judged grids to save their time points (4.5 a ps at a 1 ps breakpoint spacing): a breakpoint every 2 or 2.5 ps, or 1 ps for 50-90 ps and 2 or 2.5 ps to 140 ps, moved seed 0's charges by up to 0.0014 fC (0.03 ps), against 0.00002 fC for the kept decks. Kept: 1 ps (the charge deck's grid 170 ps, not 260: one of 160 ps gave the same charges to 1e-6 fC).
- Skew deck: a 10 ps largest step stopped at x1; a 0.8 ns cycle moved s 0.09 ps; a first edge without the warm-up read the fb path 0.6 ps off the later edges; Gear moved s 0.8 ps. Kept: 5 ps and the warm-up edge, 0.5 ns after the supplies' ramp (s as at 1.5 ns to 0.001 ps), and as many edges as codes are missing. Open: s at the 5 ps step is -0.7 ps off a 1 ps run (seed 0, tt: -10.96 against -10.22 ps at code 20); the shifts from seed 0 cancel most of it.
- The bench's CPU total left out a deck that failed (it counted a run's CPU only when the run returned). Fix: a failed run's CPU, which Bench.run notes before it raises, is counted.
- With every wire load doubled (`make wire2` at 5bf0d4c, a clean clone, transistors), the loop bench stopped at every corner: at tt its mismatch bench's first sign deck read the sign flop at 0 V where 1 was due ('no reading after a 1'), so the loop's rows have no figure at wire = 2; the model, ring, window, regulator and ripple benches ran. Cause: not found (not yet run alone at wire = 2; the sign deck's judged grid and breakpoints were set at wire = 1). Fix: open (pending: wire-doubling); the same stop met tt and ss at wire = 1 once the sign flop was mended (the next note), and its mend, the first cycle 20 ps early, has not been run at wire = 2.
- Mismatch bench after the sign flop's mend (the loop bench in a CI run of 89e3979): a sign deck's first cycle, at 0 ps, read 0 for the seeds whose decision point now lies below 0 ps (seeds 2, 3, 5, 9, 10 and 16 at tt), so the bench stopped and the loop bench gave no static error at tt and ss (the run was ended before ff's mismatch bench finished). Cause: the first cycle at 0 ps read 1 only because the flop's decision point after a 1 sat near +4.9 ps. Fix: the first cycle 20 ps early, as the model bench's decks after a 1 (seeds 1-5 at tt, `benches/mismatch.py --seeds 5`: every seed read, shifts within 0.54 ps).
