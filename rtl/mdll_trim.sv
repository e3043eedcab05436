// Static-error trim (the architecture plan, The loop: lock point and static error; design review R4, R5).
// Two successive-approximation searches of five steps from code 0 (the first trial is 16, the reset
// code), one at a time, chosen by sel_i at start_i. Each step takes five readings and the majority (3 or
// more of 5, so never a tie) decides:
//   sel_i = 0, lock-point trim (ltrim): on the sign of ordinary locked cycles, one read a cycle. The
//     lock point grows with ltrim and sign = 1 means fb early, so a trial bit is kept when 3 or more of
//     5 consecutive reads are sign = 1.
//   sel_i = 1, injection trim (trim): by skip tests, one every 4 reference cycles. Skipping injection k
//     leaves comparison k unchanged (fb(k) came from the injected edge k - 1); the skip shows in
//     comparison k + 1, whose fb comes from the free edge of cycle k: tau(k+1) = tau0 - e - D. In phase
//     0 of a test skip_o drops inj_en at the falling edge before ref edge k (it rises again at the
//     falling edge after it); pump_off_o keeps cp_en low from that same falling edge until the falling
//     edge after ref edge k + 1 (phases 0 and 1), so the pump never acts on comparison k + 1. The
//     reading is the sign captured at the falling edge after ref edge k + 1, seen here in phase 2.
//     sign = 1 there means the injected edge is late, and the trim delay grows with the code, so a trial
//     bit is cleared when 3 or more of the 5 readings are sign = 1.
// Each step first settles n_b cycles after its trial code is applied (review R5): n_b =
// ceil(ln(2 dD_b / 0.2 ps) / G_min), dD_b = 1.5 ps x 2^b (the step's delay change), G_min = 0.06 (the
// loop gain with cal on), which gives 92, 80, 69, 57, 46 cycles for bits 4..0.
// A search whose five decisions are all the same ends at 0 or 31 and sets sat_o (trim_sat).
// Lock-point centring: the ltrim search ends at the largest code c that still reads fb early, so the
// lock point sits up to one step before the sign flop's zero. The code in use is c + 1: the lock point
// then lies within one step past the zero (c + 1 reads fb late), and the skip test, which compares the
// free edge against that lock point, sees the injection trim's quantisation centred: the injected-edge
// error ends within one trim step either side of -D instead of up to two steps on one side. A search
// that saturates (c = 0 or 31) keeps c and sets sat_o.
// Cycle counts: ltrim 344 + 5 x 5 = 369, trim 344 + 5 x 5 x 4 = 444 reference cycles.
module mdll_trim #(
  parameter int unsigned SettleBit4 = 92,   // ceil(ln(2 x 24 ps / 0.2 ps) / 0.06)
  parameter int unsigned SettleBit3 = 80,   // ceil(ln(2 x 12 ps / 0.2 ps) / 0.06)
  parameter int unsigned SettleBit2 = 69,   // ceil(ln(2 x 6 ps / 0.2 ps) / 0.06)
  parameter int unsigned SettleBit1 = 57,   // ceil(ln(2 x 3 ps / 0.2 ps) / 0.06)
  parameter int unsigned SettleBit0 = 46    // ceil(ln(2 x 1.5 ps / 0.2 ps) / 0.06); each at most 128
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       clear_i,   // sequence idle: both codes back to 16, sat cleared
  input  logic       start_i,   // one-cycle pulse: run one search
  input  logic       sel_i,     // 0: ltrim, 1: trim
  input  logic       sign_i,    // detector sign, captured on ref's falling edge
  output logic [4:0] ltrim_o,
  output logic [4:0] trim_o,
  output logic       skip_o,      // drop inj_en for the next reference cycle
  output logic       pump_off_o,  // drop cp_en for the next reference cycle
  output logic       done_o,    // one-cycle pulse at the end of a search
  output logic       sat_o      // trim_sat
);

  typedef enum logic [1:0] {
    TmIdle   = 2'd0,
    TmSettle = 2'd1,
    TmRead   = 2'd2
  } tm_state_e;

  tm_state_e  state_q, state_d;
  logic       sel_q, sel_d;
  logic [2:0] bit_q, bit_d;       // bit on trial, 4..0
  logic [6:0] timer_q, timer_d;
  logic [2:0] test_q, test_d;     // read (ltrim) or skip test (trim) index, 0..4
  logic [1:0] phase_q, phase_d;   // cycle within a skip test, 0..3 (skip in 0, pump off in 0 and 1)
  logic [2:0] ones_q, ones_d;     // reads with sign = 1
  logic [4:0] lt_q, lt_d;
  logic [4:0] tr_q, tr_d;
  logic       sat_q, sat_d;
  logic       done_q, done_d;

  logic [4:0] code;               // the code being searched
  logic [4:0] code_new;
  logic [4:0] bit_mask;
  logic [2:0] ones_new;
  logic       take;               // a reading is taken this cycle
  logic       last;               // the step's last reading
  logic       keep;               // keep the trial bit

  function automatic logic [6:0] settle_last(logic [2:0] b);
    logic [6:0] n;
    unique case (b)
      3'd4:    n = 7'(SettleBit4 - 1);
      3'd3:    n = 7'(SettleBit3 - 1);
      3'd2:    n = 7'(SettleBit2 - 1);
      3'd1:    n = 7'(SettleBit1 - 1);
      default: n = 7'(SettleBit0 - 1);
    endcase
    return n;
  endfunction

  assign code     = sel_q ? tr_q : lt_q;
  assign bit_mask = 5'd1 << bit_q;
  // ltrim reads every cycle. trim reads in phase 2: sign_i was captured at the falling edge after
  // ref edge k + 1 (phase 0's falling edge launched the skip of ref edge k).
  assign take       = (state_q == TmRead) && (!sel_q || (phase_q == 2'd2));
  assign last       = (state_q == TmRead) && (test_q == 3'd4) && (!sel_q || (phase_q == 2'd3));
  assign ones_new   = ones_q + {2'b00, take & sign_i};
  assign keep       = sel_q ? (ones_new < 3'd3) : (ones_new >= 3'd3);
  assign code_new   = keep ? code : (code & ~bit_mask);
  assign skip_o     = (state_q == TmRead) && sel_q && (phase_q == 2'd0);
  assign pump_off_o = (state_q == TmRead) && sel_q && !phase_q[1];

  always_comb begin
    state_d = state_q;
    sel_d   = sel_q;
    bit_d   = bit_q;
    timer_d = timer_q;
    test_d  = test_q;
    phase_d = phase_q;
    ones_d  = ones_q;
    lt_d    = lt_q;
    tr_d    = tr_q;
    sat_d   = sat_q;
    done_d  = 1'b0;

    if (clear_i) begin
      state_d = TmIdle;
      lt_d    = 5'd16;
      tr_d    = 5'd16;
      sat_d   = 1'b0;
    end else if (start_i) begin
      state_d = TmSettle;
      sel_d   = sel_i;
      bit_d   = 3'd4;
      timer_d = settle_last(3'd4);
      if (sel_i) begin
        tr_d = 5'd16;
      end else begin
        lt_d = 5'd16;
      end
    end else begin
      unique case (state_q)
        TmIdle: ;
        TmSettle: begin
          if (timer_q == 7'd0) begin
            state_d = TmRead;
            test_d  = 3'd0;
            phase_d = 2'd0;
            ones_d  = 3'd0;
          end else begin
            timer_d = timer_q - 7'd1;
          end
        end
        TmRead: begin
          ones_d  = ones_new;
          phase_d = phase_q + 2'd1;
          if (!sel_q || (phase_q == 2'd3)) begin
            test_d = test_q + 3'd1;
          end
          if (last) begin
            if (sel_q) begin
              tr_d = code_new;
            end else begin
              lt_d = code_new;
            end
            if (bit_q == 3'd0) begin
              // Five equal decisions end at 0 or 31: the search never changed sign.
              sat_d   = sat_q | (code_new == 5'd0) | (code_new == 5'd31);
              state_d = TmIdle;
              done_d  = 1'b1;
              // ltrim in use: c + 1, one step past the sign flop's zero (centring, see above).
              if (!sel_q && (code_new != 5'd0) && (code_new != 5'd31)) begin
                lt_d = code_new + 5'd1;
              end
            end else begin
              bit_d   = bit_q - 3'd1;
              timer_d = settle_last(bit_q - 3'd1);
              state_d = TmSettle;
              if (sel_q) begin
                tr_d = code_new | (bit_mask >> 1);
              end else begin
                lt_d = code_new | (bit_mask >> 1);
              end
            end
          end
        end
        default: state_d = TmIdle;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= TmIdle;
      sel_q   <= 1'b0;
      bit_q   <= 3'd4;
      timer_q <= '0;
      test_q  <= '0;
      phase_q <= '0;
      ones_q  <= '0;
      lt_q    <= 5'd16;
      tr_q    <= 5'd16;
      sat_q   <= 1'b0;
      done_q  <= 1'b0;
    end else begin
      state_q <= state_d;
      sel_q   <= sel_d;
      bit_q   <= bit_d;
      timer_q <= timer_d;
      test_q  <= test_d;
      phase_q <= phase_d;
      ones_q  <= ones_d;
      lt_q    <= lt_d;
      tr_q    <= tr_d;
      sat_q   <= sat_d;
      done_q  <= done_d;
    end
  end

  assign ltrim_o = lt_q;
  assign trim_o  = tr_q;
  assign done_o  = done_q;
  assign sat_o   = sat_q;

endmodule
