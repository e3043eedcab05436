// Band search (the architecture plan, Sequence, with the design review's R3, R8 and L1): finds the
// slowest capacitor band (largest code; 0 is the fastest) whose ring still runs at or above N x f_ref at
// the preset, so that the loop starts on the fast side (review R3).
//
// Each decision: the trial band is applied, SettleCycles reference cycles settle, then a gate of
// GateCycles reference cycles counts divo rising edges in the divo domain (mdll_divo_cnt); the count is
// read ReadDelay reference cycles after the gate falls. The trial counts fast when count >= FastCount =
// 130: a count of 128 can come from a ring 1.6 % slow (+-1 of quantisation and +-1 from the gate's
// synchroniser), and 130 can't. Decisions 1-5 are successive approximation from code 0: trial = kept |
// 2^b for b = 4..0, kept = trial when it counts fast, so every kept code but 0 has been counted, and the
// kept code's slower neighbour K+1 is always counted slow (it is the trial at K's lowest zero bit).
// Decision 6 (review R8): band 0 when no trial counted fast (band 0 was never counted), else a recount
// of the kept code (its count, the residual, stays in the count register). Two recounts at an edge of
// the control window follow, mirrors of each other:
// - Top (review L1): band 0 counting slow in decision 6: the preset moves to the top of the control
//   window (vtop_o), TopSettleCycles settle, and a 7th count decides: fast keeps band 0 and the loop
//   starts from vtop, slow sets cal_fail low.
// - Bottom: band 31 counting >= BotCount = 135 in decision 6 (more than one band step, 4.7 %, fast at
//   the preset): the preset moves to the bottom of the window (vbot_o), TopSettleCycles settle, and a
//   7th count decides: below FastCount (band 31 can be slowed to the target inside the window) keeps
//   band 31, vbot_o falls and TopSettleCycles more let the filter return to the ordinary preset, so the
//   loop starts from the fast side (review R3); still >= FastCount sets cal_fail high.
// Cycle count: 6 x (8 + 128 + 4) = 840 reference cycles; the top recount adds 32 + 128 + 4 = 164, the
// bottom recount 164 + 32 = 196 when it keeps band 31 (164 when it fails).
module mdll_band #(
  parameter int unsigned SettleCycles    = 8,
  parameter int unsigned GateCycles      = 128,
  parameter int unsigned ReadDelay       = 4,
  parameter int unsigned TopSettleCycles = 32,
  parameter int unsigned FastCount       = 130,   // 128 + 1 (quantisation) + 1 (gate synchroniser)
  parameter int unsigned BotCount        = 135,   // 128 x (1 + 4.7 %) + 1, the largest band step
  parameter int unsigned CountWidth      = 10
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  divo_i,
  input  logic                  rst_divo_ni,
  input  logic                  clear_i,       // sequence idle: back to band 16, flags cleared
  input  logic                  start_i,       // one-cycle pulse: run the search
  output logic [4:0]            band_o,        // trial while searching, the kept band after
  output logic                  vtop_o,        // preset at the top of the control window
  output logic                  vbot_o,        // preset at the bottom of the control window
  output logic                  done_o,        // one-cycle pulse at the end of the search
  output logic                  fail_low_o,    // band 0 still slow at vtop
  output logic                  fail_high_o,   // band 31 still fast at the bottom of the window
  output logic [CountWidth-1:0] count_o        // the last band count
);

  typedef enum logic [2:0] {
    BsIdle   = 3'd0,
    BsSettle = 3'd1,
    BsGate   = 3'd2,
    BsRead   = 3'd3,
    BsReturn = 3'd4    // vbot off: the filter returns to the ordinary preset
  } bs_state_e;

  localparam logic [7:0] SettleLast    = 8'(SettleCycles - 1);
  localparam logic [7:0] GateLast      = 8'(GateCycles - 1);
  localparam logic [7:0] ReadLast      = 8'(ReadDelay - 1);
  localparam logic [7:0] TopSettleLast = 8'(TopSettleCycles - 1);
  localparam logic [CountWidth-1:0] FastMin = CountWidth'(FastCount);
  localparam logic [CountWidth-1:0] BotMin  = CountWidth'(BotCount);

  bs_state_e             state_q, state_d;
  logic [7:0]            timer_q, timer_d;
  logic [2:0]            step_q, step_d;      // 0-4: bits 4..0; 5: sixth count; 6: recount at vtop;
                                              // 7: recount at vbot
  logic [4:0]            code_q, code_d;      // band applied
  logic [4:0]            kept_q, kept_d;
  logic                  any_fast_q, any_fast_d;
  logic                  vtop_q, vtop_d;
  logic                  vbot_q, vbot_d;
  logic                  fail_low_q, fail_low_d;
  logic                  fail_high_q, fail_high_d;
  logic                  done_q, done_d;
  logic                  gate_q;
  logic [CountWidth-1:0] count_q, count_d;
  logic [CountWidth-1:0] cnt_divo;            // divo domain, read only when static
  logic                  gate_divo;           // the gate as the divo domain saw it
  logic                  gate_echo;           // gate_divo back in the reference domain
  logic                  seen_q, seen_d;      // the divo domain saw this gate open
  logic [CountWidth-1:0] cnt;                 // this gate's count (0 when divo never saw the gate)
  logic                  fast;
  logic [4:0]            kept_new;

  mdll_divo_cnt #(.Width(CountWidth)) u_divo_cnt (
    .divo_i      (divo_i),
    .rst_divo_ni (rst_divo_ni),
    .gate_i      (gate_q),
    .cnt_o       (cnt_divo),
    .gate_o      (gate_divo)
  );

  mdll_sync #(.ResetValue(1'b0)) u_sync_echo (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (gate_divo),
    .q_o    (gate_echo)
  );

  // A divo that does not run leaves the counter at its previous gate's value: such a count reads 0.
  assign seen_d   = (state_q == BsSettle) ? 1'b0 : (seen_q | gate_echo);
  assign cnt      = seen_d ? cnt_divo : '0;
  assign fast     = (cnt >= FastMin);
  assign kept_new = fast ? code_q : kept_q;

  always_comb begin
    state_d     = state_q;
    timer_d     = timer_q;
    step_d      = step_q;
    code_d      = code_q;
    kept_d      = kept_q;
    any_fast_d  = any_fast_q;
    vtop_d      = vtop_q;
    vbot_d      = vbot_q;
    fail_low_d  = fail_low_q;
    fail_high_d = fail_high_q;
    done_d      = 1'b0;
    count_d     = count_q;

    if (clear_i) begin
      state_d     = BsIdle;
      code_d      = 5'd16;
      kept_d      = 5'd0;
      any_fast_d  = 1'b0;
      vtop_d      = 1'b0;
      vbot_d      = 1'b0;
      fail_low_d  = 1'b0;
      fail_high_d = 1'b0;
    end else if (start_i) begin
      state_d     = BsSettle;
      timer_d     = SettleLast;
      step_d      = 3'd0;
      code_d      = 5'd16;
      kept_d      = 5'd0;
      any_fast_d  = 1'b0;
      vtop_d      = 1'b0;
      vbot_d      = 1'b0;
      fail_low_d  = 1'b0;
      fail_high_d = 1'b0;
    end else begin
      unique case (state_q)
        BsIdle: ;
        BsSettle: begin
          if (timer_q == 8'd0) begin
            state_d = BsGate;
            timer_d = GateLast;
          end else begin
            timer_d = timer_q - 8'd1;
          end
        end
        BsGate: begin
          if (timer_q == 8'd0) begin
            state_d = BsRead;
            timer_d = ReadLast;
          end else begin
            timer_d = timer_q - 8'd1;
          end
        end
        BsRead: begin
          if (timer_q != 8'd0) begin
            timer_d = timer_q - 8'd1;
          end else begin
            // The gate fell ReadDelay cycles ago: the divo-domain count is static.
            count_d = cnt;
            state_d = BsSettle;
            timer_d = SettleLast;
            if (step_q <= 3'd4) begin
              // Successive approximation: keep the trial when it counts fast.
              kept_d     = kept_new;
              any_fast_d = any_fast_q | fast;
              step_d     = step_q + 3'd1;
              if (step_q == 3'd4) begin
                code_d = (any_fast_q | fast) ? kept_new : 5'd0;
              end else begin
                code_d = kept_new | (5'd8 >> step_q);
              end
            end else if (step_q == 3'd5) begin
              if (!any_fast_q && !fast) begin
                // Band 0 judged slow at the preset: recount at the top of the window.
                step_d  = 3'd6;
                vtop_d  = 1'b1;
                timer_d = TopSettleLast;
              end else if ((code_q == 5'd31) && (cnt >= BotMin)) begin
                // Band 31 more than a band step fast at the preset: recount at the bottom.
                step_d  = 3'd7;
                vbot_d  = 1'b1;
                timer_d = TopSettleLast;
              end else begin
                state_d = BsIdle;
                done_d  = 1'b1;
              end
            end else if (step_q == 3'd6) begin
              fail_low_d = !fast;
              state_d    = BsIdle;
              done_d     = 1'b1;
            end else if (fast) begin
              // Band 31 still fast at the bottom of the window.
              fail_high_d = 1'b1;
              state_d     = BsIdle;
              done_d      = 1'b1;
            end else begin
              // Band 31 reaches the target inside the window: keep it, back to the ordinary preset.
              vbot_d  = 1'b0;
              state_d = BsReturn;
              timer_d = TopSettleLast;
            end
          end
        end
        BsReturn: begin
          if (timer_q == 8'd0) begin
            state_d = BsIdle;
            done_d  = 1'b1;
          end else begin
            timer_d = timer_q - 8'd1;
          end
        end
        default: state_d = BsIdle;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= BsIdle;
      timer_q     <= '0;
      step_q      <= '0;
      code_q      <= 5'd16;
      kept_q      <= '0;
      any_fast_q  <= 1'b0;
      vtop_q      <= 1'b0;
      vbot_q      <= 1'b0;
      fail_low_q  <= 1'b0;
      fail_high_q <= 1'b0;
      done_q      <= 1'b0;
      gate_q      <= 1'b0;
      seen_q      <= 1'b0;
      count_q     <= '0;
    end else begin
      state_q     <= state_d;
      timer_q     <= timer_d;
      step_q      <= step_d;
      code_q      <= code_d;
      kept_q      <= kept_d;
      any_fast_q  <= any_fast_d;
      vtop_q      <= vtop_d;
      vbot_q      <= vbot_d;
      fail_low_q  <= fail_low_d;
      fail_high_q <= fail_high_d;
      done_q      <= done_d;
      gate_q      <= (state_d == BsGate);   // a flop output crosses into the divo domain
      seen_q      <= seen_d;
      count_q     <= count_d;
    end
  end

  assign band_o      = code_q;
  assign vtop_o      = vtop_q;
  assign vbot_o      = vbot_q;
  assign done_o      = done_q;
  assign fail_low_o  = fail_low_q;
  assign fail_high_o = fail_high_q;
  assign count_o     = count_q;

endmodule
