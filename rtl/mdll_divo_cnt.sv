// Band-search edge counter in the divider's domain (clocked by divo, f_ring / N).
// The gate comes from the reference domain through a two-flop synchroniser; the counter counts the divo
// rising edges that see the synchronised gate high, restarting at 1 on the first of them, and holds its
// value between gates. The reference domain reads cnt_o only once the gate has been low for 4 reference
// cycles (a qualified crossing, see mdll_band): by then the synchronised gate has fallen (two divo
// edges, under 2 reference cycles for any band near the decision, where divo runs near f_ref) and the
// bus is static. It saturates at all ones. gate_o is the synchronised gate, sent back to the reference
// domain, which uses it to tell a count of this gate from a stale one when divo does not run.
module mdll_divo_cnt #(
  parameter int unsigned Width = 10
) (
  input  logic             divo_i,
  input  logic             rst_divo_ni,  // reset, released synchronously to divo
  input  logic             gate_i,       // reference domain, from a flop
  output logic [Width-1:0] cnt_o,
  output logic             gate_o        // divo domain, from a flop
);

  logic             gate_s;     // gate in the divo domain
  logic             gate_p_q;   // gate_s one divo edge earlier
  logic [Width-1:0] cnt_q, cnt_d;

  mdll_sync #(.ResetValue(1'b0)) u_sync_gate (
    .clk_i  (divo_i),
    .rst_ni (rst_divo_ni),
    .d_i    (gate_i),
    .q_o    (gate_s)
  );

  always_comb begin
    cnt_d = cnt_q;
    if (gate_s) begin
      if (!gate_p_q) begin
        cnt_d = {{(Width-1){1'b0}}, 1'b1};
      end else if (cnt_q != {Width{1'b1}}) begin
        cnt_d = cnt_q + {{(Width-1){1'b0}}, 1'b1};
      end
    end
  end

  always_ff @(posedge divo_i or negedge rst_divo_ni) begin
    if (!rst_divo_ni) begin
      gate_p_q <= 1'b0;
      cnt_q    <= '0;
    end else begin
      gate_p_q <= gate_s;
      cnt_q    <= cnt_d;
    end
  end

  assign cnt_o  = cnt_q;
  assign gate_o = gate_s;

endmodule
