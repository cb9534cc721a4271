// Behavioural model of the kit's integrated clock gate for simulating the RTL; synthesis takes the kit's cell.
module sg13g2_lgcp_1 (
  input  logic GATE,
  input  logic CLK,
  output logic GCLK
);
  logic enable;

  always_latch begin
    if (!CLK) enable = GATE;
  end

  assign GCLK = CLK & enable;

endmodule
