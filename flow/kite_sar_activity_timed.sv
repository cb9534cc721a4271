// Typical-corner delays of the routed kite_sar annotated onto the activity bench.
`timescale 1ns/1ps

module kite_sar_activity_timed;
  string sdf_file;
  realtime clock_edge = 0.0;
  realtime sample_delay = 0.0;

  initial begin
    if (!$value$plusargs("sdf=%s", sdf_file)) $fatal(1, "no +sdf");
    $sdf_annotate(sdf_file, kite_sar_activity.dut);
  end

  // DELAY PROBE
  // SAMPLE_T is a flop output, so it trails the CLK pin only if the annotation took.
  always @(posedge kite_sar_activity.CLK) clock_edge = $realtime;
  always @(kite_sar_activity.SAMPLE_T) sample_delay = $realtime - clock_edge;
  final $display("CLK to SAMPLE_T %.3f ns", sample_delay);
endmodule
