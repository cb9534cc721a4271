// Switching activity of the routed kite_sar netlist over back-to-back conversions, written as a VCD for the power report.
`timescale 1ns/1ps

module kite_sar_activity;
  localparam int CONVERSIONS = 64;
  localparam int TABLE_BITS = 16 * 29;
  localparam logic [15:0] DECISION_SEED = 16'hACE1;

  real period_ns;
  string vcd_file, image_file;
  logic tsel;

  logic       CLK = 1'b0;
  logic       PD = 1'b1;
  logic       COMP = 1'b0;
  logic       TSEL = 1'b0;
  logic       TLOAD = 1'b0;
  logic       TDI = 1'b0;
  logic       TDO;
  logic [7:0] CODE;
  logic       DONE, SAMPLE, SAMPLE_T, WAKE, DECIDE;
  logic [9:0] DP, DN;
  logic [15:0] lfsr = DECISION_SEED;
  logic [28:0] image [16];

  kite_sar dut (.*);

  // COMPARATOR
  // The latch decides after each falling edge while DECIDE is high and holds its output
  // otherwise. Pseudo-random decisions give a uniformly spread code.
  always @(negedge CLK) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    if (DECIDE) COMP <= #5 lfsr[0];
  end

  // RUN
  // The table is loaded in power-down before the dump starts, so the figure is that of
  // converting, with TSEL as given.
  initial begin
    if (!$value$plusargs("period_ns=%f", period_ns)) $fatal(1, "no +period_ns");
    if (!$value$plusargs("vcd=%s", vcd_file)) $fatal(1, "no +vcd");
    if (!$value$plusargs("image=%s", image_file)) $fatal(1, "no +image");
    if (!$value$plusargs("tsel=%d", tsel)) $fatal(1, "no +tsel");
    $readmemb(image_file, image);
    if ((^{image[0], image[15]}) === 1'bx) $fatal(1, "unreadable image");
    fork
      forever #(period_ns / 2) CLK = ~CLK;
    join_none

    @(negedge CLK);
    TLOAD = 1'b1;
    for (int n = 0; n < TABLE_BITS; n++) begin
      if (n > 0) @(negedge CLK);
      TDI = image[n / 29][28 - n % 29];
    end
    @(negedge CLK);
    TLOAD = 1'b0;
    TDI = 1'b0;
    TSEL = tsel;

    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    #(2.25 * period_ns) PD = 1'b0;
    repeat (CONVERSIONS) @(posedge DONE);
    @(negedge CLK);
    if ((^{CODE, DONE, SAMPLE, SAMPLE_T, WAKE, DECIDE, DP, DN, TDO}) === 1'bx) $fatal(1, "unknown output");
    $finish;
  end
endmodule
