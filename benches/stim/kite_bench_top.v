// Co-simulation top of the converter benches: the conversion control and the bench sequencer in one Icarus run.
`timescale 1ns/1ps

// ngspice runs one Icarus simulation a deck, so the sequencer shares it with the control.
module kite_bench_top (
  input  [1:0]  in,   // COMP, CLK
  output [63:0] out   // PD, level word, control outputs
);

  wire        pd;
  wire [30:0] level;
  wire [31:0] control_out;

  kite_sar_cosim control (
    .in  ({in[1], pd, in[0]}),
    .out (control_out)
  );

  kite_stim sequencer (
    .in  ({control_out[23], control_out[31:24]}),
    .out ({pd, level})
  );

  assign out = {pd, level, control_out};

endmodule
