// The activity bench with the routed kite_sar's SDF delays, a delay probe and the converted codes.
`timescale 1ns/1ps

module kite_sar_activity_timed;
  string sdf_file;
  realtime clock_edge = 0.0;
  realtime sample_delay = 0.0;

  // Without +sdf the same bench runs at zero delay, for the codes to compare.
  initial
    if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, kite_sar_activity.dut);

  // DELAY PROBE
  // SAMPLE_T is a flop output, so it trails the CLK pin only if the annotation took.
  always @(posedge kite_sar_activity.CLK) clock_edge = $realtime;
  always @(kite_sar_activity.SAMPLE_T) sample_delay = $realtime - clock_edge;
  final $display("CLK to SAMPLE_T %.3f ns", sample_delay);

  // CODES
  always @(posedge kite_sar_activity.DONE) #5 $display("code %0d", kite_sar_activity.CODE);
endmodule
