// Lock detection and the reference watchdog (the architecture plan, Sequence; design review R7).
// While en_i (the sequence's run state, entered after the hold-off that follows cal): lock_o rises once
// wide has stayed low for lock_count_i consecutive reference cycles (default 64). While locked, wide is
// counted in blocks of 16 cycles; lol_thr_i wide cycles in one block (default 4; 0 counts as 1) is a
// loss of lock: lock_o falls, lol_o pulses, and counting for lock starts again. A lost reference (the
// divo-clocked watchdog, seen in the reference domain once the reference runs again) also drops lock
// and, when locked, pulses lol_o. ref_lost_o itself is the watchdog's divo-domain flop.
module mdll_lock (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       divo_i,
  input  logic       rst_divo_ni,
  input  logic       en_i,            // count for lock
  input  logic       arm_i,           // arm the watchdog (injection on), from a flop
  input  logic       wide_i,          // detector wide, captured on ref's falling edge
  input  logic [6:0] lock_count_i,
  input  logic [2:0] lol_thr_i,
  output logic       lock_o,          // not gated by ref_lost (the top does that)
  output logic       lol_o,           // one-cycle pulse on a loss of lock
  output logic       ref_lost_o,      // divo domain
  output logic       ref_lost_ref_o   // ref_lost in the reference domain (two-flop synchroniser)
);

  logic       lock_q, lock_d;
  logic       lol_q, lol_d;
  logic [7:0] quiet_q, quiet_d;   // consecutive cycles with wide low
  logic [3:0] blk_q, blk_d;       // cycle within a block of 16
  logic [3:0] nwide_q, nwide_d;   // wide cycles in this block
  logic [3:0] nwide_new;
  logic [3:0] thr;
  logic       ref_lost_ref;

  mdll_watchdog #(.DeadCycles(3)) u_watchdog (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .divo_i      (divo_i),
    .rst_divo_ni (rst_divo_ni),
    .arm_i       (arm_i),
    .ref_lost_o  (ref_lost_o)
  );

  mdll_sync #(.ResetValue(1'b0)) u_sync_lost (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (ref_lost_o),
    .q_o    (ref_lost_ref)
  );

  assign thr       = (lol_thr_i == 3'd0) ? 4'd1 : {1'b0, lol_thr_i};
  assign nwide_new = nwide_q + {3'b000, wide_i};

  always_comb begin
    lock_d  = lock_q;
    lol_d   = 1'b0;
    quiet_d = quiet_q;
    blk_d   = blk_q;
    nwide_d = nwide_q;
    if (!en_i || ref_lost_ref) begin
      lol_d   = en_i && lock_q;
      lock_d  = 1'b0;
      quiet_d = 8'd0;
      blk_d   = 4'd0;
      nwide_d = 4'd0;
    end else if (!lock_q) begin
      quiet_d = wide_i ? 8'd0 : ((quiet_q == 8'hff) ? quiet_q : quiet_q + 8'd1);
      lock_d  = (quiet_d >= {1'b0, lock_count_i});
      blk_d   = 4'd0;
      nwide_d = 4'd0;
    end else if (nwide_new >= thr) begin
      lol_d   = 1'b1;
      lock_d  = 1'b0;
      quiet_d = 8'd0;
      blk_d   = 4'd0;
      nwide_d = 4'd0;
    end else begin
      blk_d   = blk_q + 4'd1;
      nwide_d = (blk_q == 4'd15) ? 4'd0 : nwide_new;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lock_q  <= 1'b0;
      lol_q   <= 1'b0;
      quiet_q <= '0;
      blk_q   <= '0;
      nwide_q <= '0;
    end else begin
      lock_q  <= lock_d;
      lol_q   <= lol_d;
      quiet_q <= quiet_d;
      blk_q   <= blk_d;
      nwide_q <= nwide_d;
    end
  end

  assign lock_o         = lock_q;
  assign lol_o          = lol_q;
  assign ref_lost_ref_o = ref_lost_ref;

endmodule
