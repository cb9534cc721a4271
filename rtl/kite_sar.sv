// Conversion control of the kite converter, a search over the output code with table thresholds on the DAC.
module kite_sar (
  input  logic       CLK,
  input  logic       PD,    // asynchronous reset, high in power-down
  input  logic       COMP,
  output logic [7:0] CODE,
  output logic       DONE,
  output logic       SAMPLE,
  output logic       SAMPLE_T,
  output logic       WAKE,
  output logic       DECIDE,  // latch enable, rising edge 7 to rising edge 15
  output logic [9:0] DP,
  output logic [9:0] DN
);
  import kite_table_pkg::*;

  localparam logic [9:0] DAC_MAX = 10'd1023;

  // TABLE CHECK
  // The search takes the code's upper nibble as the segment, so the table must be 16 x 16.
  if (SEGMENT_COUNT != 16) begin : g_bad_count
    $error("kite_sar needs a table of 16 segments");
  end
  for (genvar s = 0; s < SEGMENT_COUNT; s++) begin : g_start
    if (segment_start(4'(s)) != 8'(16 * s)) begin : g_bad_start
      $error("kite_sar needs segments of 16 codes");
    end
  end

  // THRESHOLD OF A CODE
  function automatic logic [9:0] threshold(input logic [7:0] code);
    logic [3:0]  segment;
    logic [20:0] scaled;
    segment = code[7:4];
    scaled  = 21'(segment_offset(segment)) + 21'(code[3:0]) * 21'(segment_step(segment)) + 21'd32;
    // Saturate rather than wrap, because the last code can round past full scale.
    if (scaled[20:6] > 15'(DAC_MAX)) return DAC_MAX;
    return scaled[15:6];
  endfunction

  // RESET SYNCHRONISER
  logic [1:0] sync;
  logic       run;

  always_ff @(posedge CLK or posedge PD) begin
    if (PD) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};
  end

  assign run = sync[1];

  // COMPARATOR FLOP
  // This is the only register that takes COMP for the DAC path. It selects between two
  // registered trial codes, so a late decision gives one trial or the other, never a mixture.
  logic decision;

  always_ff @(posedge CLK or posedge PD) begin
    if (PD) decision <= 1'b0;
    else    decision <= COMP;
  end

  // SEQUENCE AND SEARCH
  logic [3:0] cycle;
  logic       woken;
  logic [7:0] prefix;       // code bits decided and registered
  logic [7:0] pending;      // code bit of the decision now held in the comparator flop
  logic [9:0] trial_high;   // next trial if the decision is 1
  logic [9:0] trial_low;    // next trial if the decision is 0

  logic [7:0] prefix_next;
  logic [7:0] pending_next;

  assign prefix_next  = prefix | (decision ? pending : 8'd0);
  assign pending_next = (cycle == 4'd7) ? 8'h80 : pending >> 1;

  always_ff @(posedge CLK or posedge PD) begin
    if (PD) begin
      cycle      <= 4'd0;
      SAMPLE_T   <= 1'b0;
      DECIDE     <= 1'b0;
      DONE       <= 1'b0;
      CODE       <= 8'd0;
      woken      <= 1'b0;
      prefix     <= 8'd0;
      pending    <= 8'd0;
      trial_high <= threshold(8'h80);
      trial_low  <= threshold(8'h80);
    end else if (!run) begin
      SAMPLE_T <= 1'b1;
    end else begin
      cycle    <= cycle + 4'd1;
      SAMPLE_T <= (cycle == 4'd15) || (cycle < 4'd5);
      DECIDE   <= (cycle >= 4'd6) && (cycle <= 4'd13);
      DONE     <= (cycle == 4'd14);
      if (cycle == 4'd3) woken <= 1'b1;

      // Rising edges 8 to 14 register a decision and load both candidates for the next trial.
      if (cycle >= 4'd7 && cycle <= 4'd13) begin
        prefix     <= prefix_next;
        pending    <= pending_next;
        trial_high <= threshold(prefix_next | pending_next | (pending_next >> 1));
        trial_low  <= threshold(prefix_next | (pending_next >> 1));
      end

      // Rising edge 15 takes the last decision straight into the code LSB and parks the DAC
      // at trial 1 through the next track phase.
      if (cycle == 4'd14) begin
        CODE       <= prefix_next | {7'd0, COMP};
        prefix     <= 8'd0;
        pending    <= 8'd0;
        trial_high <= threshold(8'h80);
        trial_low  <= threshold(8'h80);
      end
    end
  end

  // SAMPLE FALLS HALF A CLOCK AFTER SAMPLE_T
  // The samplers are held in hold through power-down, where their bootstrap capacitors stay
  // charged from VDD. Tracking starts on the first rising edge after release, so the first
  // track phase opens with a charged bootstrap, as every later one does.
  logic sample_hold;

  always_ff @(negedge CLK or posedge PD) begin
    if (PD) sample_hold <= 1'b0;
    else    sample_hold <= SAMPLE_T;
  end

  // The two inputs never change on the same edge, so the OR is free of glitches.
  assign SAMPLE = SAMPLE_T | sample_hold;

  // OUTPUTS
  assign WAKE = !PD && !woken;
  assign DP   = decision ? trial_high : trial_low;
  assign DN   = DAC_MAX - DP;

endmodule
