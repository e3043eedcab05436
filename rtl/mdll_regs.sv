// Register block (map in rtl/README.md). Writes take effect at the rising edge of clk_i with reg_we_i;
// reads are combinational from reg_addr_i. A write to 0-4 or 6 restarts the sequence (restart_o, a
// one-cycle pulse from a flop). ndiv takes N = 10-16 only: any other 16-bit value is refused, N keeps its
// old value and error_o is set until a valid write to ndiv. lol is sticky until a restarting write.
// status.ref_lost is the watchdog's flag as it stands (design review M7): ref_lost_i comes straight from
// the watchdog's divo-domain flop, not a reference-domain copy, so a host polling status sees a stopped
// reference while it is stopped (a copy clocked by the reference would freeze at 0 until its return).
// The crossing: the bit is one flop's output through the read mux alone (no logic joins it to another
// signal), so it changes once a divo edge and cannot glitch while reg_addr_i holds; it is the only bit
// of any register from the divo domain, so no word mixes two samples of one bus. A reader clocked by the
// reference takes it as an asynchronous level (it may read the old or the new value within a setup time
// of its change) and passes it through its own two-flop synchroniser. The flag lasts as long as the
// outage and clears at the second divo edge after the returned reference's toggle changes: an outage of
// a few cycles can show for a single divo cycle, and lol (sticky) records one that dropped lock.
module mdll_regs (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        we_i,
  input  logic [2:0]  addr_i,
  input  logic [15:0] wdata_i,
  output logic [15:0] rdata_o,
  // status and values in use
  input  logic        lock_i,
  input  logic        lol_i,          // one-cycle pulse
  input  logic        ref_lost_i,     // divo domain: the watchdog's flop, read as it stands
  input  logic        cal_fail_low_i,
  input  logic        cal_fail_high_i,
  input  logic        trim_sat_i,
  input  logic [3:0]  state_i,
  input  logic [4:0]  band_i,
  input  logic [4:0]  trim_i,
  input  logic [4:0]  ltrim_i,
  input  logic [9:0]  count_i,
  // control
  output logic        enable_o,
  output logic        auto_restart_o,
  output logic        manual_band_o,
  output logic        manual_trims_o,
  output logic [3:0]  ndiv_o,         // N - 1
  output logic [4:0]  band_o,         // manual values
  output logic [4:0]  trim_o,
  output logic [4:0]  ltrim_o,
  output logic [6:0]  lock_count_o,
  output logic [2:0]  lol_thr_o,
  output logic        error_o,
  output logic        restart_o
);

  localparam logic [2:0] AddrCtrl    = 3'd0;
  localparam logic [2:0] AddrNdiv    = 3'd1;
  localparam logic [2:0] AddrBand    = 3'd2;
  localparam logic [2:0] AddrTrim    = 3'd3;
  localparam logic [2:0] AddrLtrim   = 3'd4;
  localparam logic [2:0] AddrStatus  = 3'd5;
  localparam logic [2:0] AddrLockcfg = 3'd6;
  localparam logic [2:0] AddrCount   = 3'd7;

  logic [3:0] ctrl_q;        // [0] enable [1] auto_restart [2] manual_band [3] manual_trims
  logic [4:0] n_q;           // N
  logic [4:0] band_q, trim_q, ltrim_q;
  logic [6:0] lock_count_q;
  logic [2:0] lol_thr_q;
  logic       error_q;
  logic       lol_q;
  logic       restart_q;
  logic       n_valid;
  logic       restarts;

  assign n_valid  = (wdata_i >= 16'd10) && (wdata_i <= 16'd16);
  assign restarts = we_i && (addr_i != AddrStatus) && (addr_i != AddrCount);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q       <= 4'b0011;
      n_q          <= 5'd16;
      band_q       <= 5'd16;
      trim_q       <= 5'd16;
      ltrim_q      <= 5'd16;
      lock_count_q <= 7'd64;
      lol_thr_q    <= 3'd4;
      error_q      <= 1'b0;
      lol_q        <= 1'b0;
      restart_q    <= 1'b0;
    end else begin
      restart_q <= restarts;
      if (restarts) begin
        lol_q <= 1'b0;
      end else if (lol_i) begin
        lol_q <= 1'b1;
      end
      if (we_i) begin
        unique case (addr_i)
          AddrCtrl:    ctrl_q  <= wdata_i[3:0];
          AddrNdiv: begin
            if (n_valid) begin
              n_q     <= wdata_i[4:0];
              error_q <= 1'b0;
            end else begin
              error_q <= 1'b1;
            end
          end
          AddrBand:    band_q  <= wdata_i[4:0];
          AddrTrim:    trim_q  <= wdata_i[4:0];
          AddrLtrim:   ltrim_q <= wdata_i[4:0];
          AddrLockcfg: begin
            lock_count_q <= wdata_i[6:0];
            lol_thr_q    <= wdata_i[10:8];
          end
          default: ;   // status and count are read only
        endcase
      end
    end
  end

  always_comb begin
    unique case (addr_i)
      AddrCtrl:    rdata_o = {12'd0, ctrl_q};
      AddrNdiv:    rdata_o = {11'd0, n_q};
      AddrBand:    rdata_o = {11'd0, band_i};
      AddrTrim:    rdata_o = {11'd0, trim_i};
      AddrLtrim:   rdata_o = {11'd0, ltrim_i};
      AddrStatus:  rdata_o = {4'd0, state_i, 1'b0, error_q, trim_sat_i, cal_fail_high_i,
                              cal_fail_low_i, ref_lost_i, lol_q, lock_i};
      AddrLockcfg: rdata_o = {5'd0, lol_thr_q, 1'b0, lock_count_q};
      AddrCount:   rdata_o = {6'd0, count_i};
      default:     rdata_o = 16'd0;
    endcase
  end

  assign enable_o       = ctrl_q[0];
  assign auto_restart_o = ctrl_q[1];
  assign manual_band_o  = ctrl_q[2];
  assign manual_trims_o = ctrl_q[3];
  assign ndiv_o         = 4'(n_q - 5'd1);
  assign band_o         = band_q;
  assign trim_o         = trim_q;
  assign ltrim_o        = ltrim_q;
  assign lock_count_o   = lock_count_q;
  assign lol_thr_o      = lol_thr_q;
  assign error_o        = error_q;
  assign restart_o      = restart_q;

endmodule
