# rtl: the calibration and control logic (SystemVerilog)

Clocked by the reference (clk_i = ref, 250 MHz); one module a file, named as the file, in the lowRISC
style. The top is `mdll_ctrl`. The five functions of the architecture plan's Sequence are its submodules:
start-up sequencer, band search, static-error trim (lock point first, then injection), lock detection
with the divo-clocked reference watchdog, and the register block.

## Ports of mdll_ctrl

| Port | Dir | Width | Domain | Meaning |
|---|---|---|---|---|
| clk_i | in | 1 | ref | the reference clock; the state machines run on its rising edge |
| rst_ni | in | 1 | async | active-low reset |
| divo_i | in | 1 | ring | the divider's output (f_ring / N), through lvl; counted in its own domain |
| sign_i | in | 1 | ref | detector sign: 1 when fb came before refp (+ the sign flop's zero); captured on ref's falling edge |
| wide_i | in | 1 | ref | detector wide: up or dn still high 60 ps after its rise; captured on ref's falling edge |
| reg_we_i | in | 1 | ref | register write strobe |
| reg_addr_i | in | 3 | ref | register address (map below) |
| reg_wdata_i | in | 16 | ref | write data |
| reg_rdata_o | out | 16 | ref (status[2]: divo) | read data (combinational from reg_addr_i); status.ref_lost is the watchdog's divo-domain flop |
| band_o | out | 5 | ref, falling edge | capacitor band, 0 fastest, 31 slowest |
| trim_o | out | 5 | ref, falling edge | injection trim: delay grows with the code |
| ltrim_o | out | 5 | ref, falling edge | lock-point trim: the lock point tau0 grows with the code |
| ndiv_o | out | 4 | ref, falling edge | N - 1 |
| inj_en_o | out | 1 | ref, falling edge | injection enable (low for one cycle in a skip test); held low at once while ref_lost |
| cp_en_o | out | 1 | ref, falling edge | pump enable (low for two cycles in a skip test); held low at once while ref_lost |
| cal_o | out | 1 | ref, falling edge | filter's calibration switch (part of C1 out) |
| vc_preset_o | out | 1 | ref, falling edge | filter preset to the bias block's preset voltage; held high at once while ref_lost |
| vc_top_o | out | 1 | ref, falling edge | preset at the top of the control window (recount of band 0 judged slow) |
| vc_bot_o | out | 1 | ref, falling edge | preset at the bottom of the control window (recount of band 31 judged too fast) |
| div_rst_o | out | 1 | ref, falling edge | divider reset |
| lock_o | out | 1 | ref | lock flag (low while ref_lost) |
| ref_lost_o | out | 1 | divo | the divo-clocked watchdog: the reference's toggle unchanged for 3 divo cycles |

Every analog control output (band, trim, ltrim, ndiv, inj_en, cp_en, cal, vc_preset, vc_top, vc_bot,
div_rst) is launched from a flop on ref's falling edge, half a cycle after the rising-edge logic decides;
sign_i and wide_i are captured on the falling edge. Reset values: band = trim = ltrim = 16, ndiv = 15
(N = 16), vc_preset = 1, div_rst = 1, inj_en = cp_en = cal = vc_top = vc_bot = 0.

## Register map

16-bit registers, address reg_addr_i. A write (reg_we_i at a rising edge of clk_i) to 0-4 or 6 restarts
the sequence; 5 and 7 are read only (a write there does nothing). Reads are combinational.

| Addr | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | ctrl | [0] enable | 1 | 0 holds the sequence in Idle (divider in reset, preset on, injection and pump off) |
| | | [1] auto_restart | 1 | a loss of lock, or a lost reference seen while injection is on, restarts the sequence |
| | | [2] manual_band | 0 | skip the band search, run on register band |
| | | [3] manual_trims | 0 | skip both trims (and cal and the hold-off), run on registers trim and ltrim |
| 1 | ndiv | [4:0] N | 16 | N = 10-16 (ndiv_o = N - 1). A write of any other 16-bit value is refused: N keeps its old value, status.error is set and the sequence stops in Fail until a valid write to ndiv (which clears error and restarts) |
| 2 | band | [4:0] | 16 | write: the manual value; read: the value in use (band_o) |
| 3 | trim | [4:0] | 16 | write: the manual value; read: the value in use (trim_o) |
| 4 | ltrim | [4:0] | 16 | write: the manual value; read: the value in use (ltrim_o) |
| 5 | status | [0] lock | | lock_o |
| | (read only) | [1] lol | | a loss of lock happened; sticky until a restarting write (an automatic restart keeps it) |
| | | [2] ref_lost | | the watchdog's flag as it stands (ref_lost_o, divo domain): set while the reference is stopped |
| | | [3] cal_fail_low | | band 0 still slow at the top of the control window |
| | | [4] cal_fail_high | | band 31 still fast (count >= 130) at the bottom of the control window |
| | | [5] trim_sat | | a trim search never changed its decision (ended at 0 or 31) |
| | | [6] error | | refused ndiv write |
| | | [11:8] state | | the sequencer's state (table below) |
| 6 | lockcfg | [6:0] lock count | 64 | cycles of wide low for lock |
| | | [10:8] loss-of-lock threshold | 4 | wide cycles in a block of 16 for loss of lock (0 counts as 1) |
| 7 | count | [9:0] (read only) | 0 | the last band count (divo edges in 128 reference cycles; 128 = N x f_ref) |

cal_fail, trim_sat and the ndiv error each put the sequence in Fail: injection and pump off, preset
released, divider running (the ring free-runs) until a register write restarts. cal_fail and trim_sat
clear at the restart; error clears only by a valid ndiv write.

## Sequence (mdll_seq) and its cycle counts

Reference cycles (4 ns each); the state is status[11:8].

| State | # | Length | Outputs |
|---|---|---|---|
| Idle | 0 | until enabled (1 cycle after reset or a restart) | div_rst 1, vc_preset 1, inj_en = cp_en = cal = 0; band, trims back to 16 |
| DivWait | 1 | 64 | divider released, preset on |
| Band | 2 | 6 x 140 = 840 (+ 164 for a recount at vtop, + 196 for a recount at vbot that keeps band 31) | band search (below); skipped with manual_band |
| Capture | 3 | 2 | inj_en rises and the preset is released at the same falling edge; pump off through the capture cycle and the first cycle whose fb came from the divider armed after capture |
| Settle | 4 | 128 | cp_en rises two reference cycles after inj_en; normal gain |
| LTrim | 5 | 369 | cal rises (128 cycles after cp_en, never at the same edge); lock-point trim |
| Trim | 6 | 444 | cal on; injection trim by skip tests |
| Holdoff | 7 | 224 = ln(112 ps / 0.2 ps) / 0.03 | cal off; lock counting held off |
| Run | 8 | - | lock when wide stays low for lockcfg's count (64); loss of lock at 4 wide cycles in a block of 16 |
| Fail | 9 | until a write | cal_fail, trim_sat or the ndiv error |

With manual_trims the sequence goes Settle -> Run (no cal, no hold-off); with manual_band, DivWait ->
Capture. A loss of lock (or a lost reference while injection is on) restarts from Idle when auto_restart
is set; otherwise lock detection counts again.

Band search (mdll_band): each decision applies the trial band, settles 8 cycles, opens a gate of 128
cycles in which divo's rising edges are counted in the divo domain, and reads the count 4 cycles after
the gate falls: 140 cycles. The trial is fast when count >= 130 (128 = N x f_ref; a count of 128 can
come from a ring 1.6 % slow, with +-1 of quantisation and +-1 from the gate's synchroniser). Five
successive-approximation decisions from code 0 (trial = kept | 2^b, b = 4..0; kept = trial when fast)
find the largest (slowest) code that still counts fast; every kept code but 0 has been counted, and its
slower neighbour has always been counted slow (it is the trial at the kept code's lowest zero bit). The
sixth count: band 0 when no trial counted fast (band 0 was never counted); otherwise a recount of the
kept code (its residual stays in the count register). Then, at an end band, a recount at an edge of the
control window:
- Top: band 0 counting slow (< 130) in the sixth count: vc_top rises (preset at the top of the control
  window), 32 cycles settle, a seventh count (32 + 128 + 4 = 164 cycles more): fast keeps band 0 and the
  loop starts from vtop (vc_top falls with vc_preset when inj_en rises), slow sets cal_fail_low.
- Bottom: band 31 counting >= 135 in the sixth count (more than one band step, 4.7 %, fast at the
  preset): vc_bot rises (preset at the bottom of the window), 32 cycles settle, a seventh count: below
  130 (band 31 can be slowed to the target inside the window) keeps band 31, vc_bot falls and 32 more
  cycles let the filter return to the ordinary preset, so the loop starts from the fast side (review R3;
  32 + 128 + 4 + 32 = 196 cycles more); still >= 130 sets cal_fail_high (164 cycles more). Band 31
  counting 130-134 is kept at the preset with no recount.

Trims (mdll_trim), two successive-approximation searches of five steps from code 0 (first trial 16),
cal on. Each step settles n_b cycles after its trial code, n_b = ceil(ln(2 dD_b / 0.2 ps) / G_min) with
dD_b = 1.5 ps x 2^b and G_min = 0.06: 92, 80, 69, 57, 46 for bits 4..0 (344 cycles in all). Each step
then takes five readings; the majority (3 or more of 5) decides, so there is no tie.
- ltrim first, on the sign of ordinary cycles: 5 reads a step, one a cycle; the trial bit is kept when
  3 or more read sign = 1 (the lock point grows with ltrim; sign = 1 means fb early). The search ends at
  the largest code c still reading fb early; the code in use is c + 1, so the lock point sits within
  one step past the sign flop's zero and the injection trim's quantisation is centred (the injected
  edge's error ends within one trim step either side of -D, instead of up to two steps on one side). A
  search that ends at 0 or 31 keeps that code and sets trim_sat. 344 + 25 = 369 cycles.
- trim by skip tests: one every 4 cycles, 5 a step. Skipping injection k leaves comparison k unchanged
  (its fb came from the injected edge k - 1); the skip shows in comparison k + 1, whose fb comes from
  the free edge of cycle k: tau(k+1) = tau0 - e - D. inj_en is low for one reference cycle (launched low
  at the falling edge before ref edge k, high again at the falling edge after it); cp_en is low from the
  same falling edge until the falling edge after ref edge k + 1 (two cycles: the pump does not act on
  comparison k + 1); the reading is the sign captured at the falling edge after ref edge k + 1. The
  trial bit is cleared when 3 or more readings are sign = 1 (the injected edge late; the trim delay
  grows with the code). 344 + 5 x 5 x 4 = 444 cycles.
- A search whose five decisions are all equal ends at 0 or 31 and sets trim_sat.

Totals. Cold start: 64 + 840 + 2 + 128 + 369 + 444 + 224 + 64 = 2135 cycles (8.54 us) plus seven
cycles of hand-over between the blocks: 2142 cycles (8.57 us) from the release of reset to lock_o in the
sequence bench of tests/test_rtl.py (Icarus; an ideal ring whose divo follows the band, sign from fixed
trim zeros with the skip shown in the comparison after the skipped edge, wide low; no loop dynamics).
A recount at vtop adds 164 cycles: 2306 (9.22 us); a recount at vbot that keeps band 31 adds 196: 2338
(9.35 us), the longest cold start that locks. From preset codes (manual_band and manual_trims): 64 + 2 +
128 + 64 = 258 cycles (1.03 us) from DivWait to lock_o, 260 from the restarting write, in the same
bench, plus the loop's own settling in a real loop.

## Clock domains and crossings

- ref (clk_i): everything but the two divo-domain pieces below. rst_ni is asynchronous; its release is
  taken to be synchronous to ref (the sequence starts at the first rising edge after it).
- divo (divo_i): the band counter (mdll_divo_cnt) and the watchdog's counter (mdll_watchdog), with their
  own reset released through a two-flop synchroniser on divo.
- Band gate, ref -> divo: one flop, two-flop synchroniser. Count, divo -> ref: a qualified crossing, the
  10-bit bus read 4 reference cycles after the gate falls, when it is static (the synchronised gate falls
  within two divo cycles, under 2 reference cycles for a band near the decision, where divo runs near
  f_ref; far from it only bits below the decision bit can still move).
- Watchdog: a ref-domain toggle (every second reference cycle, f_ref / 4) through a two-flop
  synchroniser into divo; 3 divo cycles without a change set ref_lost_o, the next change clears it. A
  lost reference leaves the detector's dn high, which drives vctrl out of the control window in 10-20
  ns: the flag rises at the 4th or 5th divo edge after the last reference edge (16-20 ns; 16.4-17.4 ns
  in the sequence bench, whose ideal divo runs on at f_ref). In the loop each divo cycle after the stop
  also waits the window's timeout for a refd that never comes, so the flag comes later: 53 / 65 / 45 ns
  after the last reference edge at tt / ss / ff (N = 10 and 16 within 0.4 ns) in the loop model around
  this logic, with the corners' committed parameter files. The toggle runs at f_ref / 4 so that a divo edge locked onto its transition,
  whose samples resolve either way, still sees a change at least every third edge (a toggle at f_ref / 2
  sampled there would read at random, and 3 equal samples would come every few cycles). It is armed (a
  second synchroniser) only while injection is on, when divo runs at f_ref; during the band search divo
  may run at another ratio, where the sampled toggle could look still. While ref_lost_o is set, inj_en_o
  and cp_en_o are held low and vc_preset_o high at once (asynchronous clear and set of their
  falling-edge flops), and lock_o is gated, since a stopped reference brings no edge to do it. The hold
  is set asynchronously by ref_lost_o and released through a two-flop chain on ref's rising edge, two
  edges after ref_lost_o falls, once the reference is back: the held flops leave it half a cycle before
  their falling clock edge. The reference domain's synchronised copy of ref_lost (lock detection, the
  automatic restart) sees the flag of a stopped reference, which lasts until after the first rising edge
  of its return (the toggle changes at that edge or the next, and divo needs two more edges to see it).
- status.ref_lost, divo -> the read port (design review M7): the watchdog's flop itself through the read
  mux, with no reference-domain copy, so a host polling status sees the outage while the reference is
  stopped (a copy clocked by the reference froze at 0 until the reference came back). It is safe as a
  single bit from one flop, joined to no other signal, so it cannot glitch while reg_addr_i holds, and
  the only divo-domain bit of any register, so no word mixes two samples of a bus. A reader clocked by the
  reference takes it as an asynchronous level through its own two-flop synchroniser (within a setup time
  of a change either value may be read). It clears at the second divo edge after the returned reference's
  toggle changes, so a few missing cycles can show for one divo cycle only; lol, sticky, records an outage
  that dropped lock.

## Files

mdll_ctrl.sv (top: falling-edge captures and launches), mdll_seq.sv (sequencer), mdll_band.sv (band
search) with mdll_divo_cnt.sv, mdll_trim.sv (ltrim and trim), mdll_lock.sv (lock detection) with
mdll_watchdog.sv, mdll_regs.sv (register block), mdll_sync.sv (two-flop synchroniser).

## Checks

- `make rtl-lint`: Verilator --lint-only -Wall, top mdll_ctrl; no waivers.
- `make rtl-synth`: Yosys read_slang + synth -top mdll_ctrl; fails on any latch cell or check problem;
  prints the cell count.
- `make reset-test`: Icarus (iverilog -g2012) with tb/reset_tb.sv: 4000 reference cycles after reset with
  a sliding divo, pseudo-random sign and wide and register writes; prints `logic.unknown_outputs = N`.
  Icarus prints "sorry: Case unique/unique0 qualities are ignored" for each unique case; the RTL's cases
  are full, so nothing is lost.
- tests/test_rtl.py runs the three and shows that the reset count, the latch check and the lint see a
  planted fault (copies under /tmp). It also runs the sequence under Icarus around an ideal ring (its
  bench is written to /tmp): the codes found, inj_en with the preset's release, cp_en two cycles later,
  cal 128 cycles after cp_en, 25 one-cycle skips with cp_en low for two cycles from the same falling
  edge, the skip reading taken in the comparison after the skipped edge (copies of the RTL with the
  reading one cycle early or late must saturate the trim, and one with the pump off for one cycle only
  must be seen), ltrim one past its search's end, the fast threshold (a band 1 % fast, count 129, is
  slow), the cold-start, recount and preset cycle counts above, band 0 kept at vtop, band 31 kept after a
  recount at vbot, band 31 still fast at vbot (cal_fail_high), band 31 at 134 kept with no recount,
  cal_fail_low, a dead ring, trim_sat both ways, and a stopped reference (ref_lost within 20.5 ns, with
  inj_en and cp_en low, the preset on and lock low at that moment; status read 100 ns into the outage
  shows ref_lost, and a copy of the RTL whose status takes the reference-domain copy must read 0 there;
  then lol and a restart, or without
  auto_restart the hold released at a falling edge and the loop running again). The loop itself (capture, settling,
  the codes against a real detector) is the logic bench's, around the model.
