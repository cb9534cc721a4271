// Co-simulation top of the converter benches: the conversion control and the bench sequencer in one Icarus run.
`timescale 1ns/1ps

// ngspice runs one Icarus simulation a deck, and d_cosim passes ports of at most 32 bits,
// so the sequencer shares the run and has an output port of its own.
module kite_bench_top (
  input  [1:0]  in,         // COMP, CLK
  output [31:0] control,    // CODE, DONE, WAKE, SAMPLE_T, SAMPLE, DN, DP
  output [31:0] sequencer,  // PD, level word
  output        decide
);

  wire       pd, tdo;
  wire [2:0] table_pins;  // TDI, TLOAD, TSEL

  kite_sar_cosim conversion (
    .in  ({table_pins, in[1], pd, in[0]}),
    .out (control),
    .decide_out (decide),
    .tdo_out (tdo)
  );

  kite_stim stimulus (
    .in  ({in[0], control[23], control[31:24]}),
    .out (sequencer),
    .table_pins (table_pins)
  );

  assign pd = sequencer[31];

endmodule
