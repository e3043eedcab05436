// Reset test of mdll_ctrl (the logic bench's logic.unknown_outputs): after reset the bench drives the
// reference at 250 MHz, divo at 1 / 3.9 ns (256.4 MHz: the domains slide against each other, and every
// band counts 2.6 % fast, 131, so the search keeps band 31 without a recount at the bottom of the window
// and the calibration runs), sign and wide from a fixed-seed 16-bit LFSR (seed beef: with it the run
// visits all ten sequence states, printed as a mask), and a few register writes (manual codes, a refused
// and a valid ndiv, lockcfg, auto mode again). At every reference cycle after reset is released, 0.5 ns
// before the rising edge, it counts the output bits that are X or Z (reg_rdata_o with reg_addr_i
// stepping through all eight registers). It prints the count as `logic.unknown_outputs = N` and
// finishes (exit 0).
`timescale 1ns / 1ps

module reset_tb;

  localparam int unsigned Cycles = 4000;   // reference cycles sampled after reset
  localparam int unsigned OutBits = 44;

  logic        clk = 1'b0;
  logic        divo = 1'b0;
  logic        rst_n = 1'b1;
  logic        sign = 1'b0;
  logic        wide = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [4:0]  band_o, trim_o, ltrim_o;
  logic [3:0]  ndiv_o;
  logic        inj_en_o, cp_en_o, cal_o, vc_preset_o, vc_top_o, vc_bot_o, div_rst_o, lock_o, ref_lost_o;

  logic [OutBits-1:0] outs;
  logic [15:0]        lfsr = 16'hbeef;    // fixed seed
  int unsigned        unknown = 0;
  int unsigned        sampled = 0;
  logic [15:0]        visited = 16'd0;    // sequence states seen (status.state)

  mdll_ctrl dut (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .divo_i      (divo),
    .sign_i      (sign),
    .wide_i      (wide),
    .reg_we_i    (reg_we),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_rdata_o (reg_rdata),
    .band_o      (band_o),
    .trim_o      (trim_o),
    .ltrim_o     (ltrim_o),
    .ndiv_o      (ndiv_o),
    .inj_en_o    (inj_en_o),
    .cp_en_o     (cp_en_o),
    .cal_o       (cal_o),
    .vc_preset_o (vc_preset_o),
    .vc_top_o    (vc_top_o),
    .vc_bot_o    (vc_bot_o),
    .div_rst_o   (div_rst_o),
    .lock_o      (lock_o),
    .ref_lost_o  (ref_lost_o)
  );

  always #2.0  clk = ~clk;     // 250 MHz
  always #1.95 divo = ~divo;   // 256.4 MHz

  assign outs = {reg_rdata, band_o, trim_o, ltrim_o, ndiv_o, inj_en_o, cp_en_o, cal_o, vc_preset_o,
                 vc_top_o, vc_bot_o, div_rst_o, lock_o, ref_lost_o};

  // One register write at the next rising edge.
  task automatic write_reg(input logic [2:0] addr, input logic [15:0] data);
    @(posedge clk);
    #0.3;
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(posedge clk);
    #0.3;
    reg_we    = 1'b0;
  endtask

  // Stimulus: sign and wide change 0.3 ns after each rising edge, from the LFSR (x^16 + x^14 + x^13 +
  // x^11 + 1); the read address steps through the map.
  always @(posedge clk) begin
    #0.3;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    sign = lfsr[0];
    wide = lfsr[3] & lfsr[7];
    if (!reg_we) begin
      reg_addr = reg_addr + 3'd1;
    end
  end

  // Count X and Z output bits 0.5 ns before every rising edge after reset is released.
  always @(posedge clk) begin
    if (rst_n) begin
      #3.5;
      sampled = sampled + 1;
      visited[dut.u_seq.state_q] = 1'b1;
      for (int i = 0; i < OutBits; i++) begin
        if ((outs[i] !== 1'b0) && (outs[i] !== 1'b1)) begin
          unknown = unknown + 1;
        end
      end
    end
  end

  initial begin
    #1.0;
    rst_n = 1'b0;                   // a real falling edge: every flop resets asynchronously
    repeat (8) @(posedge clk);
    #1.0;
    rst_n = 1'b1;
    repeat (2300) @(posedge clk);   // cold start: divider release, band search, calibration
    write_reg(3'd2, 16'd9);         // band, trim, ltrim manual values
    write_reg(3'd3, 16'd20);
    write_reg(3'd4, 16'd12);
    write_reg(3'd0, 16'h000f);      // lock from preset codes
    repeat (400) @(posedge clk);
    write_reg(3'd1, 16'd9);         // refused: N stays 16, error
    repeat (50) @(posedge clk);
    write_reg(3'd1, 16'd12);        // valid: N = 12, restart
    write_reg(3'd6, 16'h0320);      // lockcfg: 32 cycles, 3 in 16
    repeat (400) @(posedge clk);
    write_reg(3'd0, 16'h0003);      // back to calibration
    wait (sampled >= Cycles);
    @(negedge clk);
    $display("reset_tb: %0d reference cycles sampled, %0d output bits each, states visited 0x%04h",
             sampled, OutBits, visited);
    $display("logic.unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
