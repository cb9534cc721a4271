// Wrapper of kite_sar for ngspice d_cosim under Icarus, with DECIDE beside the full 32-bit output vector.
`timescale 1ns/1ps

module kite_sar_cosim (
  input  logic [5:0]  in,   // TDI, TLOAD, TSEL, COMP, PD, CLK
  output logic [31:0] out,  // CODE, DONE, WAKE, SAMPLE_T, SAMPLE, DN, DP
  output logic        decide_out,
  output logic        tdo_out
);
  logic [7:0] code;
  logic       done, sample, sample_t, wake, decide, tdo;
  logic [9:0] dp, dn;

  // Icarus gives no edge to a reset that is already high when the registers start waiting, so
  // PD reaches the control one picosecond late.
  logic powered = 1'b0;
  initial #0.001 powered = 1'b1;

  kite_sar control (
    .CLK(in[0]),
    .PD(in[1] && powered),
    .COMP(in[2]),
    .TSEL(in[3]),
    .TLOAD(in[4]),
    .TDI(in[5]),
    .TDO(tdo),
    .CODE(code),
    .DONE(done),
    .SAMPLE(sample),
    .SAMPLE_T(sample_t),
    .WAKE(wake),
    .DECIDE(decide),
    .DP(dp),
    .DN(dn)
  );

  // Every output follows 2 ns late as a transport delay, standing for the clock-to-output
  // time of the placed logic at the slow corner.
  always @(*) out <= #2 {code, done, wake, sample_t, sample, dn, dp};
  always @(*) decide_out <= #2 decide;
  always @(*) tdo_out <= #2 tdo;

endmodule
