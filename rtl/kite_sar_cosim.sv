// Wrapper of kite_sar for ngspice d_cosim under Icarus, with DECIDE beside the full 32-bit output vector.
`timescale 1ns/1ps

module kite_sar_cosim (
  input  logic [2:0]  in,   // COMP, PD, CLK
  output logic [31:0] out,  // CODE, DONE, WAKE, SAMPLE_T, SAMPLE, DN, DP
  output logic        decide_out
);
  logic [7:0] code;
  logic       done, sample, sample_t, wake, decide;
  logic [9:0] dp, dn;

  kite_sar control (
    .CLK(in[0]),
    .PD(in[1]),
    .COMP(in[2]),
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

endmodule
