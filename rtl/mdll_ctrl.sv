// mdll_ctrl: the MDLL's calibration and control logic (ports and register map in rtl/README.md).
// Clocked by the reference (clk_i). The state machines run on the rising edge; sign_i and wide_i are
// captured on the falling edge (the detector's flops are cleared at each falling edge of refp, review
// C1), and every analog control output is launched from a flop on the falling edge, half a reference
// cycle after the logic decides and away from the injected rising edge. divo_i clocks the band counter
// and the reference watchdog in their own domain.
module mdll_ctrl (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        divo_i,
  input  logic        sign_i,
  input  logic        wide_i,
  input  logic        reg_we_i,
  input  logic [2:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  output logic [15:0] reg_rdata_o,
  output logic [4:0]  band_o,
  output logic [4:0]  trim_o,
  output logic [4:0]  ltrim_o,
  output logic [3:0]  ndiv_o,
  output logic        inj_en_o,
  output logic        cp_en_o,
  output logic        cal_o,
  output logic        vc_preset_o,
  output logic        vc_top_o,
  output logic        vc_bot_o,
  output logic        div_rst_o,
  output logic        lock_o,
  output logic        ref_lost_o
);

  // Falling-edge captures of the detector's outputs.
  logic sign_q, wide_q;
  // Reset for the divo domain, released synchronously to divo.
  logic rst_divo_n;

  // Register block.
  logic       enable, auto_restart, manual_band, manual_trims, error, restart;
  logic [3:0] ndiv;
  logic [4:0] band_man, trim_man, ltrim_man;
  logic [6:0] lock_count;
  logic [2:0] lol_thr;

  // Sequencer.
  logic [3:0] state;
  logic       clear, band_start, trim_start, trim_sel, lock_en, arm;
  logic       seq_inj, seq_cp, seq_cal, seq_preset, seq_div_rst;

  // Band search, trims, lock.
  logic [4:0] band_search, lt_cal, tr_cal;
  logic [9:0] count;
  logic       vtop, vbot, band_done, fail_low, fail_high;
  logic       skip, pump_off, trim_done, trim_sat;
  logic       lock, lol, ref_lost, ref_lost_ref;
  logic       lost_n, lost_hold, hold_n;

  // Values the falling-edge flops launch.
  logic [4:0] band_d, trim_d, ltrim_d;
  logic       inj_en_d, cp_en_d, vc_top_d, vc_bot_d;
  logic [4:0] band_q, trim_q, ltrim_q;
  logic [3:0] ndiv_q;
  logic       inj_en_q, cp_en_q, cal_q, vc_preset_q, vc_top_q, vc_bot_q, div_rst_q;

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sign_q <= 1'b0;
      wide_q <= 1'b0;
    end else begin
      sign_q <= sign_i;
      wide_q <= wide_i;
    end
  end

  mdll_sync #(.ResetValue(1'b0)) u_sync_rst_divo (
    .clk_i  (divo_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (rst_divo_n)
  );

  mdll_regs u_regs (
    .clk_i           (clk_i),
    .rst_ni          (rst_ni),
    .we_i            (reg_we_i),
    .addr_i          (reg_addr_i),
    .wdata_i         (reg_wdata_i),
    .rdata_o         (reg_rdata_o),
    .lock_i          (lock_o),
    .lol_i           (lol),
    .ref_lost_i      (ref_lost),         // the divo-domain flop itself (status.ref_lost, read below)
    .cal_fail_low_i  (fail_low),
    .cal_fail_high_i (fail_high),
    .trim_sat_i      (trim_sat),
    .state_i         (state),
    .band_i          (band_q),
    .trim_i          (trim_q),
    .ltrim_i         (ltrim_q),
    .count_i         (count),
    .enable_o        (enable),
    .auto_restart_o  (auto_restart),
    .manual_band_o   (manual_band),
    .manual_trims_o  (manual_trims),
    .ndiv_o          (ndiv),
    .band_o          (band_man),
    .trim_o          (trim_man),
    .ltrim_o         (ltrim_man),
    .lock_count_o    (lock_count),
    .lol_thr_o       (lol_thr),
    .error_o         (error),
    .restart_o       (restart)
  );

  mdll_seq u_seq (
    .clk_i          (clk_i),
    .rst_ni         (rst_ni),
    .enable_i       (enable),
    .auto_restart_i (auto_restart),
    .manual_band_i  (manual_band),
    .manual_trims_i (manual_trims),
    .error_i        (error),
    .restart_i      (restart),
    .band_done_i    (band_done),
    .band_fail_i    (fail_low | fail_high),
    .trim_done_i    (trim_done),
    .trim_sat_i     (trim_sat),
    .lol_i          (lol),
    .ref_lost_i     (ref_lost_ref),
    .state_o        (state),
    .clear_o        (clear),
    .band_start_o   (band_start),
    .trim_start_o   (trim_start),
    .trim_sel_o     (trim_sel),
    .lock_en_o      (lock_en),
    .arm_o          (arm),
    .inj_o          (seq_inj),
    .cp_o           (seq_cp),
    .cal_o          (seq_cal),
    .preset_o       (seq_preset),
    .div_rst_o      (seq_div_rst)
  );

  mdll_band u_band (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .divo_i      (divo_i),
    .rst_divo_ni (rst_divo_n),
    .clear_i     (clear),
    .start_i     (band_start),
    .band_o      (band_search),
    .vtop_o      (vtop),
    .vbot_o      (vbot),
    .done_o      (band_done),
    .fail_low_o  (fail_low),
    .fail_high_o (fail_high),
    .count_o     (count)
  );

  mdll_trim u_trim (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .clear_i    (clear),
    .start_i    (trim_start),
    .sel_i      (trim_sel),
    .sign_i     (sign_q),
    .ltrim_o    (lt_cal),
    .trim_o     (tr_cal),
    .skip_o     (skip),
    .pump_off_o (pump_off),
    .done_o     (trim_done),
    .sat_o      (trim_sat)
  );

  mdll_lock u_lock (
    .clk_i          (clk_i),
    .rst_ni         (rst_ni),
    .divo_i         (divo_i),
    .rst_divo_ni    (rst_divo_n),
    .en_i           (lock_en),
    .arm_i          (arm),
    .wide_i         (wide_q),
    .lock_count_i   (lock_count),
    .lol_thr_i      (lol_thr),
    .lock_o         (lock),
    .lol_o          (lol),
    .ref_lost_o     (ref_lost),
    .ref_lost_ref_o (ref_lost_ref)
  );

  // The values in use: the registers' in manual mode, else the calibration's.
  assign band_d   = manual_band  ? band_man  : band_search;
  assign trim_d   = manual_trims ? trim_man  : tr_cal;
  assign ltrim_d  = manual_trims ? ltrim_man : lt_cal;
  assign inj_en_d = seq_inj & ~skip;
  assign cp_en_d  = seq_cp & ~pump_off;
  assign vc_top_d = seq_preset & vtop;
  assign vc_bot_d = seq_preset & vbot;

  // A lost reference holds inj_en and cp_en low and vc_preset high at once: the reference may be
  // stopped, so no ref edge would come to do it, and the detector's dn, left high, drives vctrl out of
  // the control window in 10-20 ns. lost_hold is set asynchronously by the divo-domain flag and released
  // by a two-flop chain on ref's rising edge, two edges after the flag falls (the reference is back):
  // the three falling-edge flops leave their hold half a cycle before their clock edge.
  assign lost_n = rst_ni & ~ref_lost;

  mdll_sync #(.ResetValue(1'b1)) u_sync_lost_hold (
    .clk_i  (clk_i),
    .rst_ni (lost_n),
    .d_i    (1'b0),
    .q_o    (lost_hold)
  );

  assign hold_n = rst_ni & ~lost_hold;

  // Falling-edge launch of every analog control output.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      band_q      <= 5'd16;
      trim_q      <= 5'd16;
      ltrim_q     <= 5'd16;
      ndiv_q      <= 4'd15;
      cal_q       <= 1'b0;
      vc_top_q    <= 1'b0;
      vc_bot_q    <= 1'b0;
      div_rst_q   <= 1'b1;
    end else begin
      band_q      <= band_d;
      trim_q      <= trim_d;
      ltrim_q     <= ltrim_d;
      ndiv_q      <= ndiv;
      cal_q       <= seq_cal;
      vc_top_q    <= vc_top_d;
      vc_bot_q    <= vc_bot_d;
      div_rst_q   <= seq_div_rst;
    end
  end

  // The three outputs a lost reference holds (reset or hold: the same levels).
  always_ff @(negedge clk_i or negedge hold_n) begin
    if (!hold_n) begin
      inj_en_q    <= 1'b0;
      cp_en_q     <= 1'b0;
      vc_preset_q <= 1'b1;
    end else begin
      inj_en_q    <= inj_en_d;
      cp_en_q     <= cp_en_d;
      vc_preset_q <= seq_preset;
    end
  end

  assign band_o      = band_q;
  assign trim_o      = trim_q;
  assign ltrim_o     = ltrim_q;
  assign ndiv_o      = ndiv_q;
  assign inj_en_o    = inj_en_q;
  assign cp_en_o     = cp_en_q;
  assign cal_o       = cal_q;
  assign vc_preset_o = vc_preset_q;
  assign vc_top_o    = vc_top_q;
  assign vc_bot_o    = vc_bot_q;
  assign div_rst_o   = div_rst_q;
  // lock_o falls at once while the watchdog flags a lost reference (no ref edge may come), and stays
  // low until the hold is released and the lock detector has seen the reference domain's copy.
  assign lock_o      = lock & ~lost_hold & ~ref_lost_ref;
  assign ref_lost_o  = ref_lost;

endmodule
