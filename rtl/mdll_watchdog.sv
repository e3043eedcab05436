// Reference watchdog, clocked by divo (design review R7: a stopped reference must not freeze the
// ref-clocked logic at lock = 1; a lost reference leaves the detector's dn high, which drives vctrl out
// of the control window in 10-20 ns, so the watchdog must act within a few cycles). A flop in the
// reference domain toggles every second reference cycle; a two-flop synchroniser brings it into the
// divo domain, and DeadCycles = 3 divo cycles without a change set ref_lost_o; the next change clears
// it. The toggle runs at f_ref / 4 rather than f_ref / 2 so that a divo edge locked at the toggle's
// transition cannot fire the watchdog: each such sample resolves either way, but the samples between
// transitions are clean, so at most 2 successive divo cycles see no change (1 when no sample is
// ambiguous). A toggle at f_ref / 2 sampled at its transition would give random samples, and 3 equal
// ones in a row would come every few cycles. The watchdog is armed (arm_i, from the reference domain
// through a second synchroniser) only while injection is on: divo then runs at f_ref. With injection off
// (band search) divo may run at any ratio to f_ref, where the sampled toggle could look still; a
// reference lost there leaves injection off and lock low anyway. When the reference stops, arm_i stays
// high (its domain is stopped), so the watchdog keeps watching. Latency: the toggle's last change (at the
// last reference edge or the one before) is seen at the second divo edge after it and 3 more set the
// flag: the 4th or 5th divo edge after the last reference edge (16-20 ns with divo near f_ref).
module mdll_watchdog #(
  parameter int unsigned DeadCycles = 3
) (
  input  logic clk_i,         // reference
  input  logic rst_ni,
  input  logic divo_i,
  input  logic rst_divo_ni,   // reset, released synchronously to divo
  input  logic arm_i,         // reference domain, from a flop
  output logic ref_lost_o     // divo domain, from a flop
);

  localparam logic [3:0] DeadLast = 4'(DeadCycles);

  logic [1:0] div_q;         // reference cycles, mod 4; bit 1 is the toggle
  logic       toggle_s, toggle_p_q, arm_s;
  logic [3:0] quiet_q, quiet_d;   // divo cycles since the last change of the toggle
  logic       lost_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      div_q <= 2'd0;
    end else begin
      div_q <= div_q + 2'd1;
    end
  end

  mdll_sync #(.ResetValue(1'b0)) u_sync_toggle (
    .clk_i  (divo_i),
    .rst_ni (rst_divo_ni),
    .d_i    (div_q[1]),
    .q_o    (toggle_s)
  );

  mdll_sync #(.ResetValue(1'b0)) u_sync_arm (
    .clk_i  (divo_i),
    .rst_ni (rst_divo_ni),
    .d_i    (arm_i),
    .q_o    (arm_s)
  );

  always_comb begin
    if (!arm_s || (toggle_s != toggle_p_q)) begin
      quiet_d = 4'd0;
    end else if (quiet_q != DeadLast) begin
      quiet_d = quiet_q + 4'd1;
    end else begin
      quiet_d = quiet_q;
    end
  end

  always_ff @(posedge divo_i or negedge rst_divo_ni) begin
    if (!rst_divo_ni) begin
      toggle_p_q <= 1'b0;
      quiet_q    <= '0;
      lost_q     <= 1'b0;
    end else begin
      toggle_p_q <= toggle_s;
      quiet_q    <= quiet_d;
      lost_q     <= (quiet_d == DeadLast);
    end
  end

  assign ref_lost_o = lost_q;

endmodule
