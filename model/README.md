# model: the event-driven loop model around the Verilated logic

An event-driven simulator of the whole loop, built by the Makefile (`make model-bin`, `make logic-bin`) with
g++ -O2 around `verilator --cc` of rtl/: events are edges, time is double-precision seconds, and the
analog state moves exactly between events. One class a block, its equations in comments beside the code:

| File | Class | Block |
|---|---|---|
| ring.h | Ring | f(band, vreg) from the ring bench's table at the corner (ln f linear in vreg) |
| refpath.h | InjTable, RefPath | the lock-state tables over band and wait (refd -> x1, D, e + tau, fb's shift), refd's offset from refp, the injected edge as a fixed point of the wait, the trim's place (fb or refd path), refd's width |
| detector.h | Detector | the PFD: reset pulse, lock point and its trim, sign flop, wide |
| pump.h | Pump | up and dn currents, charge noise |
| loopfilter.h | LoopFilter | C1a, C1b behind its calibration switch, R, C2 (matrix exponential), R's noise |
| regulator.h | Regulator | second-order closed loop from bandwidth and phase margin, PSRR (100 MHz for ripple, 1 MHz for a supply step), offset |
| noise.h | Noise, Flicker, Rng | every noise source, seeded (white draws and sums of Lorentzians for 1/f) |
| logic.h | Logic | the Verilated rtl/ (mdll_ctrl): clock, divo, sign, wide, register writes |
| loop.h, loop.cpp | Loop | ring, divider and window as events; the detector's pairing; one start of the IP |
| jitter.h | Spectrum | output edges against their fitted grid, Welch spectrum, integrated jitter |
| scenario.h | - | the starts the benches run (band the search keeps, band residual as a ring scale) |

Command line (build/model/mdll_model): `--params FILE --bench` (the model bench's figures: lock from preset
codes and cold start at N = 10, 13, 16 over 16 start phases and 4 band residuals, random jitter at 4 GHz
by source, with phase_noise.csv), `--params FILE --trace [--n N --phase P --residual R --preset --noise
...]` (one run, a line a reference cycle: injected-edge error (e_ps, the model's; e_bench_ps as the transistor loop bench reads it: the x1 period ending on the injected edge less the mean of the others since the previous one), tau, vctrl, vreg, codes, the logic's
flags), `--params FILE --step [--pump-scale X]` (the 20 ps reference step from a settled start, and the same
start without it, same seed: k,d_ps,step_ps,twin_ps with d the step run less its twin), `--sequence` (the logic's
cycles from inj_en to cp_en, for the transistor lock decks). The logic bench (tb/logic_bench.cpp,
build/model/mdll_logic_bench) runs the cases of tests/cases around the same classes. A run (LoopConfig) may
stop the reference (ref_stop_s) and bring it back (ref_return_s: its first edge at or after that time, on
its own grid; the watchdog then clears and the logic restarts as the RTL does), step vdd (supply_step_mv at
supply_step_at_s, reaching vreg through ldo_psrr_db_lf) and read status at set times (status_at_s: a
host's reads, which need no reference edge). `make model-test`
runs the blocks' and the jitter measurement's own tests (model/test_model.cpp).

## Parameter file (written by the model bench, benches/model.py, in its run folder)

Plain text, one `key = value` a line, `#` starts a comment; a list is numbers separated by spaces. SI
units, named in the key. Every key below is required: the model refuses a file that lacks one, holds a
key it does not know, or a value that is not a finite number. Each value comes from a block bench at the
corner of the file (never typed in); the comment after the value names the deck that measured it.

| Key | Unit | Meaning (sign convention) | Measured by |
|---|---|---|---|
| corner | - | tt, ss or ff (a name, not a number) | |
| vdd_v, temp_c | V, C | the corner's supply and temperature | |
| f_ref_hz | Hz | reference frequency (250e6) | |
| ring_vreg_v | V | list: the vreg grid of the ring table, rising (0.30 ... 0.50, at least 5 points) | ring decks |
| ring_f_hz_bBB | Hz | list, one per vreg point: free-running frequency of band BB (00 ... 31), with its loads | ring decks |
| trim_lsb_s | s | injection trim: mean delay step per code ((d(31) - d(0)) / 31, the edge it moves) | lock deck of the reference band |
| trim_path_fb | 1 | where the trim sits: 1 it delays fb into the detector, 0 it delays refd (the edge codes 0 and 31 moved) | lock deck of the reference band |
| skew_e16_s | s | e + tau at trim code 16 in lock: the lock-state tables' inj_skew_s at band 16, wait 0 (+: injected edge late, the period ending on it long); a case that sets it moves every band and wait | lock decks |
| refd_width_s | s | refd's pulse width (injection is possible while refd is high) | lock deck of the reference band |
| halfper_d_s | s | D in lock: the tables' inj_d_s at band 16, wait 0; a case that sets it moves every band and wait | lock decks |
| fb_shift16_s | s | fb's shift in lock: the tables' inj_shift_s at band 16, wait 0; a case that sets it moves every band and wait | lock decks |
| win_timeout_s | s | the window's timeout with the reference stopped | lock deck of the reference band |
| inj_band | - | list: the lock-state tables' bands, rising (those the band search keeps at N = 16 and 10, and the fastest and slowest with a lock state: 0 and 31 where they have one); the model interpolates linearly between them and holds the ends | lock decks |
| inj_wait_s_bBB | s | list, rising, holding 0: the waits (injected edge less the ring's natural edge: the model's e) at which band BB's deck read its tables | lock deck lock_bBB |
| inj_mux_s_bBB | s | list, one a wait: refd -> x1 | lock deck lock_bBB |
| inj_d_s_bBB | s | list, one a wait: D, the half-period after the injected edge less the free one (+: longer) | lock deck lock_bBB |
| inj_skew_s_bBB | s | list, one a wait: e + tau at trim 16, the injected edge against fb and refp as the detector sees them | lock deck lock_bBB |
| inj_shift_s_bBB | s | list, one a wait: fb's delay in an injecting cycle less in a skip cycle (+: later) | lock deck lock_bBB |
| pfd_trst_s | s | the detector's reset pulse width (up and dn both high) | detector decks |
| pfd_tau0_s | s | lock point at ltrim 16: t_fb - t_refp where the pump's net charge a cycle is zero | detector decks |
| pfd_lt_lsb_s | s | lock point change per ltrim code | detector decks |
| pfd_sign_zero_s | s | t_fb - t_refp at which sign changes after a cycle that read 1 (sign = 1 for fb earlier) | detector decks |
| pfd_sign_zero_after0_s | s | the same after a cycle that read 0 (the model's flop decides at the point that follows its last reading) | detector decks |
| pfd_wide_s | s | wide threshold: the least |t_fb - t_refp| + trst for which wide is 1 | detector decks |
| icp_up_a, icp_dn_a | A | pump currents at vcp 0.40 V | pump decks |
| lf_c1_f | F | C1 with the calibration switch closed (normal running) | filter decks / netlist |
| lf_c1b_f | F | the part of C1 that cal switches out | filter decks / netlist |
| lf_r_ohm, lf_c2_f | ohm, F | the filter's series R and C2 on vctrl | netlist x rscale, cscale |
| lf_rsw_ohm | ohm | on-resistance of C1b's switch | netlist / op |
| vpre_v, vtop_v, vbot_v | V | preset voltage, and the presets at the top and at the bottom of the control window (the band search's recounts) from the bias block | bias op |
| ldo_bw_hz | Hz | regulator closed-loop bandwidth at vref 0.40 V | ldo ac |
| ldo_pm_deg | deg | regulator loop phase margin at vref 0.40 V | ldo ac |
| ldo_psrr_db_100m | dB | vdd -> vreg rejection at 100 MHz (positive) | ldo ac |
| ldo_psrr_db_lf | dB | vdd -> vreg rejection at 1 MHz (positive): the share of a supply step that reaches vreg once the regulator's loop has settled | ldo ac |
| ldo_offset_v | V | vreg - vref at 0.40 V | ldo op |
| noise_ring_sigma_c_s | s | thermal (white) jitter of one ring period at vreg 0.40 V, band 16, rms | ISF kicks + .noise |
| noise_ring_hm1 | 1 | flicker of the ring's fractional frequency: S_y(f) = noise_ring_hm1 / f, one-sided | ISF kicks + .noise |
| noise_ldo_white_v2_hz | V^2/Hz | regulator output noise, white part, one-sided PSD | ldo .noise |
| noise_ldo_hm1_v2 | V^2 | regulator output noise, flicker part: S_v(f) = white + noise_ldo_hm1_v2 / f | ldo .noise |
| noise_cp_white_a2_hz | A^2/Hz | pump output current noise while it conducts, one-sided PSD | pump .noise |
| noise_ref_sigma_s | s | reference path jitter per edge (refbuf + trim + pulse), rms | ref path .noise |
