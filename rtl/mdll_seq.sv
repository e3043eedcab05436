// Start-up sequencer (the architecture plan, Sequence). States and their lengths in reference cycles:
//   Idle     reset levels: divider in reset, preset on, injection and pump off; left when enabled
//   DivWait  divider released, preset on: 64
//   Band     band search (mdll_band): 6 x 140 (+ 164 for a recount at vtop, + 196 for a recount at vbot
//            that keeps band 31); skipped with manual_band
//   Capture  inj_en on, preset released at the same falling edge, pump off: 2 (the capture cycle and the
//            first cycle whose fb came from the divider armed after capture: the pump acts on neither)
//   Settle   pump on: 128 at the normal gain
//   LTrim    cal on (never at the same edge as cp_en, review F2), lock-point trim: 369
//   Trim     cal on, injection trim by skip tests: 444
//   Holdoff  cal off, lock counting held off: 224 = ln(112 ps / 0.2 ps) / 0.03
//   Run      lock detection (mdll_lock); with manual_trims the sequence goes Settle -> Run
//   Fail     cal_fail, trim_sat or the ndiv error: injection and pump off, preset released, divider
//            running (the ring free-runs) until a register write restarts
// A register write (restart_i) returns to Idle; the ndiv error holds Fail. A loss of lock or a lost
// reference while injection is on restarts when auto_restart is set.
module mdll_seq #(
  parameter int unsigned DivWaitCycles = 64,
  parameter int unsigned CaptureCycles = 2,
  parameter int unsigned SettleCycles  = 128,
  parameter int unsigned HoldoffCycles = 224
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic       auto_restart_i,
  input  logic       manual_band_i,
  input  logic       manual_trims_i,
  input  logic       error_i,        // ndiv error
  input  logic       restart_i,      // a register write, one-cycle pulse
  input  logic       band_done_i,
  input  logic       band_fail_i,
  input  logic       trim_done_i,
  input  logic       trim_sat_i,
  input  logic       lol_i,
  input  logic       ref_lost_i,     // reference domain
  output logic [3:0] state_o,
  output logic       clear_o,        // submodules back to their reset codes
  output logic       band_start_o,
  output logic       trim_start_o,
  output logic       trim_sel_o,     // 0: ltrim, 1: trim
  output logic       lock_en_o,
  output logic       arm_o,          // injection on, from a flop (arms the divo-domain watchdog)
  output logic       inj_o,          // injection phase (before skips)
  output logic       cp_o,           // pump phase (before skips)
  output logic       cal_o,
  output logic       preset_o,
  output logic       div_rst_o
);

  typedef enum logic [3:0] {
    SeqIdle    = 4'd0,
    SeqDivWait = 4'd1,
    SeqBand    = 4'd2,
    SeqCapture = 4'd3,
    SeqSettle  = 4'd4,
    SeqLTrim   = 4'd5,
    SeqTrim    = 4'd6,
    SeqHoldoff = 4'd7,
    SeqRun     = 4'd8,
    SeqFail    = 4'd9
  } seq_state_e;

  localparam logic [7:0] DivWaitLast = 8'(DivWaitCycles - 1);
  localparam logic [7:0] CaptureLast = 8'(CaptureCycles - 1);
  localparam logic [7:0] SettleLast  = 8'(SettleCycles - 1);
  localparam logic [7:0] HoldoffLast = 8'(HoldoffCycles - 1);

  seq_state_e state_q, state_d;
  logic [7:0] timer_q, timer_d;
  logic       band_start_q, band_start_d;
  logic       trim_start_q, trim_start_d;
  logic       trim_sel_q, trim_sel_d;
  logic       timer_end;
  logic       injecting;
  logic       arm_q;

  assign timer_end = (timer_q == 8'd0);
  assign injecting = (state_q == SeqCapture) || (state_q == SeqSettle) || (state_q == SeqLTrim) ||
                     (state_q == SeqTrim) || (state_q == SeqHoldoff) || (state_q == SeqRun);

  always_comb begin
    state_d      = state_q;
    timer_d      = timer_end ? timer_q : timer_q - 8'd1;
    band_start_d = 1'b0;
    trim_start_d = 1'b0;
    trim_sel_d   = trim_sel_q;

    if (error_i) begin
      state_d = SeqFail;
    end else if (restart_i) begin
      state_d = SeqIdle;
    end else begin
      unique case (state_q)
        SeqIdle: begin
          if (enable_i) begin
            state_d = SeqDivWait;
            timer_d = DivWaitLast;
          end
        end
        SeqDivWait: begin
          if (timer_end) begin
            if (manual_band_i) begin
              state_d = SeqCapture;
              timer_d = CaptureLast;
            end else begin
              state_d      = SeqBand;
              band_start_d = 1'b1;
            end
          end
        end
        SeqBand: begin
          if (band_done_i) begin
            if (band_fail_i) begin
              state_d = SeqFail;
            end else begin
              state_d = SeqCapture;
              timer_d = CaptureLast;
            end
          end
        end
        SeqCapture: begin
          if (timer_end) begin
            state_d = SeqSettle;
            timer_d = SettleLast;
          end
        end
        SeqSettle: begin
          if (timer_end) begin
            if (manual_trims_i) begin
              state_d = SeqRun;
            end else begin
              state_d      = SeqLTrim;
              trim_start_d = 1'b1;
              trim_sel_d   = 1'b0;
            end
          end
        end
        SeqLTrim: begin
          if (trim_done_i) begin
            if (trim_sat_i) begin
              state_d = SeqFail;
            end else begin
              state_d      = SeqTrim;
              trim_start_d = 1'b1;
              trim_sel_d   = 1'b1;
            end
          end
        end
        SeqTrim: begin
          if (trim_done_i) begin
            if (trim_sat_i) begin
              state_d = SeqFail;
            end else begin
              state_d = SeqHoldoff;
              timer_d = HoldoffLast;
            end
          end
        end
        SeqHoldoff: begin
          if (timer_end) begin
            state_d = SeqRun;
          end
        end
        SeqRun: ;
        SeqFail: ;
        default: state_d = SeqIdle;
      endcase
      // A loss of lock or a lost reference while injection is on restarts when auto_restart is set.
      if (injecting && auto_restart_i && (lol_i || ref_lost_i)) begin
        state_d = SeqIdle;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= SeqIdle;
      timer_q      <= '0;
      band_start_q <= 1'b0;
      trim_start_q <= 1'b0;
      trim_sel_q   <= 1'b0;
      arm_q        <= 1'b0;
    end else begin
      state_q      <= state_d;
      timer_q      <= timer_d;
      band_start_q <= band_start_d;
      trim_start_q <= trim_start_d;
      trim_sel_q   <= trim_sel_d;
      arm_q        <= (state_d == SeqCapture) || (state_d == SeqSettle) || (state_d == SeqLTrim) ||
                      (state_d == SeqTrim) || (state_d == SeqHoldoff) || (state_d == SeqRun);
    end
  end

  assign state_o      = state_q;
  assign clear_o      = (state_q == SeqIdle);
  assign band_start_o = band_start_q;
  assign trim_start_o = trim_start_q;
  assign trim_sel_o   = trim_sel_q;
  assign lock_en_o    = (state_q == SeqRun);
  assign arm_o        = arm_q;
  assign inj_o        = injecting;
  assign cp_o         = injecting && (state_q != SeqCapture);
  assign cal_o        = (state_q == SeqLTrim) || (state_q == SeqTrim);
  assign preset_o     = (state_q == SeqIdle) || (state_q == SeqDivWait) || (state_q == SeqBand);
  assign div_rst_o    = (state_q == SeqIdle);

endmodule
