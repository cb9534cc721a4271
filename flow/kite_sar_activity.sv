// Switching activity of the routed kite_sar netlist over back-to-back conversions, written as a VCD for the power report.
`timescale 1ns/1ps

module kite_sar_activity;
  localparam int CONVERSIONS = 64;
  localparam logic [15:0] DECISION_SEED = 16'hACE1;

  real period_ns;
  string vcd_file;

  logic       CLK = 1'b0;
  logic       PD = 1'b1;
  logic       COMP = 1'b0;
  logic [7:0] CODE;
  logic       DONE, SAMPLE, SAMPLE_T, WAKE, DECIDE;
  logic [9:0] DP, DN;
  logic [15:0] lfsr = DECISION_SEED;

  kite_sar dut (.*);

  // COMPARATOR
  // The latch decides after each falling edge while DECIDE is high and holds its output
  // otherwise. Pseudo-random decisions give a uniformly spread code.
  always @(negedge CLK) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    if (DECIDE) COMP <= #5 lfsr[0];
  end

  // RUN
  initial begin
    if (!$value$plusargs("period_ns=%f", period_ns)) $fatal(1, "no +period_ns");
    if (!$value$plusargs("vcd=%s", vcd_file)) $fatal(1, "no +vcd");
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    fork
      forever #(period_ns / 2) CLK = ~CLK;
    join_none
    #(2.25 * period_ns) PD = 1'b0;
    repeat (CONVERSIONS) @(posedge DONE);
    @(negedge CLK);
    if ((^{CODE, DONE, SAMPLE, SAMPLE_T, WAKE, DECIDE, DP, DN}) === 1'bx) $fatal(1, "unknown output");
    $finish;
  end
endmodule
