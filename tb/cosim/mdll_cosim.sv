// mdll_cosim: a simulation wrapper around mdll_ctrl for ngspice's d_cosim (Verilator, built by vlnggen).
// Test-bench code, not product logic: it stands for the register writes that software makes after reset.
//
// One input vector and one output vector, because vlnggen lists a Verilated top's ports in its own order:
// with one of each, the d_cosim instance's pin order is the vector's bit order. d_cosim maps its first
// input pin to the input vector's most significant bit and its first output pin to the output vector's
// most significant bit, so the deck lists the pins in the field order below (MSB first).
//
// Inputs (31 bits, MSB first):
//   rst_n      active-low reset of the logic and of this wrapper's write sequence
//   clk        the logic's clock: the reference, with fast pre-roll cycles before the deck's first
//              reference edge (the deck ORs a pre-roll source into the reference; see benches/cosim.py)
//   divo       the divider's output through lvl (net divov)
//   sign, wide the detector's outputs (the logic captures them on clk's falling edge)
//   nm1[3:0]   N - 1, static
//   band[4:0], trim[4:0], ltrim[4:0]   the calibrated codes, static
//   lock_count[6:0]                     lockcfg's lock count (1-127), static
// Outputs (28 bits, MSB first): lock, ref_lost, inj_en, cp_en, cal, vc_preset, vc_top, vc_bot, div_rst,
//   band[4:0], trim[4:0], ltrim[4:0], ndiv[3:0] (mdll_ctrl's outputs of the same names).
// The widths stay under 32 bits: the d_cosim shim sets and reads bits as (1 << index) in an int.
//
// After reset, at the first six rising edges of clk, the wrapper writes (register map of the logic's
// README): ctrl = enable | auto_restart | manual_band | manual_trims (the lock run starts from calibrated
// codes: "lock from preset"), ndiv = N, band, trim, ltrim, and lockcfg = lock_count with the product's
// loss-of-lock threshold (4). Each write restarts the sequence: Idle one cycle, then DivWait (64 cycles,
// the preset on), Capture (2), Settle (128, the pump on) and Run, where lock counts lock_count cycles of
// wide low. The codes are read at those six edges only; later changes of the static inputs do nothing.
module mdll_cosim (
  input  logic [30:0] in_i,
  output logic [27:0] out_o
);

  localparam logic [2:0]  AddrCtrl    = 3'd0;
  localparam logic [2:0]  AddrNdiv    = 3'd1;
  localparam logic [2:0]  AddrBand    = 3'd2;
  localparam logic [2:0]  AddrTrim    = 3'd3;
  localparam logic [2:0]  AddrLtrim   = 3'd4;
  localparam logic [2:0]  AddrLockcfg = 3'd6;
  localparam logic [2:0]  Writes      = 3'd6;
  localparam logic [2:0]  LolThr      = 3'd4;   // the product's reset value
  localparam logic [15:0] CtrlPreset  = 16'h000f;

  logic       rst_n, clk, divo, sign, wide;
  logic [3:0] nm1;
  logic [4:0] band, trim, ltrim;
  logic [6:0] lock_count;

  assign {rst_n, clk, divo, sign, wide, nm1, band, trim, ltrim, lock_count} = in_i;

  // The write sequence: step_q counts the writes made; the write of step k is presented while
  // step_q == k and taken by mdll_ctrl at the next rising edge of clk.
  logic [2:0]  step_q;
  logic        we;
  logic [2:0]  addr;
  logic [15:0] wdata;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_q <= 3'd0;
    end else if (step_q != Writes) begin
      step_q <= step_q + 3'd1;
    end
  end

  always_comb begin
    we    = (step_q != Writes);
    addr  = AddrCtrl;
    wdata = 16'd0;
    unique case (step_q)
      3'd0: begin addr = AddrCtrl;    wdata = CtrlPreset; end
      3'd1: begin addr = AddrNdiv;    wdata = {11'd0, 5'({1'b0, nm1} + 5'd1)}; end
      3'd2: begin addr = AddrBand;    wdata = {11'd0, band}; end
      3'd3: begin addr = AddrTrim;    wdata = {11'd0, trim}; end
      3'd4: begin addr = AddrLtrim;   wdata = {11'd0, ltrim}; end
      3'd5: begin addr = AddrLockcfg; wdata = {5'd0, LolThr, 1'b0, lock_count}; end
      default: ;
    endcase
  end

  logic        lock, ref_lost, inj_en, cp_en, cal, vc_preset, vc_top, vc_bot, div_rst;
  logic [4:0]  band_o, trim_o, ltrim_o;
  logic [3:0]  ndiv_o;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] rdata;   // reads are not used: the deck sees the outputs themselves
  /* verilator lint_on UNUSEDSIGNAL */

  mdll_ctrl u_ctrl (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .divo_i      (divo),
    .sign_i      (sign),
    .wide_i      (wide),
    .reg_we_i    (we),
    .reg_addr_i  (addr),
    .reg_wdata_i (wdata),
    .reg_rdata_o (rdata),
    .band_o      (band_o),
    .trim_o      (trim_o),
    .ltrim_o     (ltrim_o),
    .ndiv_o      (ndiv_o),
    .inj_en_o    (inj_en),
    .cp_en_o     (cp_en),
    .cal_o       (cal),
    .vc_preset_o (vc_preset),
    .vc_top_o    (vc_top),
    .vc_bot_o    (vc_bot),
    .div_rst_o   (div_rst),
    .lock_o      (lock),
    .ref_lost_o  (ref_lost)
  );

  assign out_o = {lock, ref_lost, inj_en, cp_en, cal, vc_preset, vc_top, vc_bot, div_rst,
                  band_o, trim_o, ltrim_o, ndiv_o};

endmodule
