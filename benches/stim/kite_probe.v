// Single-decision sequencer of the model bench: bisects transitions of kite_analog with the DAC held at each trial code.
`timescale 1ns/1ps

// The ports are those of kite_bench_top, so the converter harness serves this bench unchanged.
module kite_probe (
  input  [1:0]  in,         // COMP, CLK
  output [31:0] control,    // CODE, DONE, WAKE, SAMPLE_T, SAMPLE, DN, DP
  output [31:0] sequencer,  // PD, level word
  output        decide
);

  // LEVEL WORD
  // x + 64 LSB in units of 2^-20 LSB, read back by the bench's level source
  localparam real LEVEL_SCALE = 1048576.0;
  localparam real LEVEL_BIAS  = 64.0;
  localparam integer MAX_TRANSITIONS = 64;

  wire comp = in[1];
  wire clk  = in[0];

  reg        pd = 1'b1;
  reg [30:0] word = 31'd0;
  reg        sample_t = 1'b0;    // hold through power-down, as the control does
  reg        sample_hold = 1'b0;
  reg        wake = 1'b0;
  reg        decide_reg = 1'b0;
  reg        done = 1'b0;
  reg  [9:0] dp = 10'd322;

  wire       sample = sample_t | sample_hold;
  wire [9:0] dn = 10'd1023 - dp;

  reg [31:0] control_late = 32'd0;
  reg        decide_late = 1'b0;

  // As in the co-simulated control, every output follows 2 ns late.
  always @(*) control_late <= #2 {8'd0, done, wake, sample_t, sample, dn, dp};
  always @(*) decide_late <= #2 decide_reg;

  assign control   = control_late;
  assign decide    = decide_late;
  assign sequencer = {pd, word};

  // SAMPLE falls on the falling edge after SAMPLE_T, as in the control
  always @(negedge clk) sample_hold <= sample_t;

  task set_level(input real x);
    word = $rtoi((x + LEVEL_BIAS) * LEVEL_SCALE + 0.5);
  endtask

  // PLAN
  // One line a transition: its code, the trial code held on the DAC and the model's transition
  integer count;
  integer codes  [0:MAX_TRANSITIONS-1];
  integer trials [0:MAX_TRANSITIONS-1];
  real    centres [0:MAX_TRANSITIONS-1];

  task read_plan;
    integer file, fields, code, trial;
    real centre;
    begin
      count = 0;
      file = $fopen("probe_plan.txt", "r");
      if (file == 0) begin
        $display("kite_probe: no probe_plan.txt");
        $finish;
      end
      fields = $fscanf(file, "%d %d %f\n", code, trial, centre);
      while (fields == 3 && count < MAX_TRANSITIONS) begin
        codes[count] = code;
        trials[count] = trial;
        centres[count] = centre;
        count = count + 1;
        fields = $fscanf(file, "%d %d %f\n", code, trial, centre);
      end
      $fclose(file);
    end
  endtask

  // ONE DECISION
  // The frame follows the control's timing from its sampling edge: SAMPLE_T falls on a rising
  // edge, SAMPLE on the falling edge after it, DECIDE rises on the next rising edge and the latch
  // decides on the falling edge after that. The decision is registered on the following rising
  // edge, where the next track phase starts. The track phase is one clock in place of six,
  // because the input and the top plates settle within a few nanoseconds and the bench is set
  // by its length.
  integer log;
  integer result;

  task decision(input integer index, input integer step, input real x);
    begin
      @(posedge clk);
      sample_t = 1'b0;
      @(posedge clk);
      decide_reg = 1'b1;
      @(posedge clk);
      result = comp;
      decide_reg = 1'b0;
      $fwrite(log, "decision %0d %0d %0d %0.9f %0d %0.3f\n", index, codes[index], step, x, result, $realtime);
    end
  endtask

  // next level and trial, tracking until the next rising edge
  task track(input integer index, input real x);
    begin
      set_level(x);
      dp = trials[index];
      sample_t = 1'b1;
    end
  endtask

  // BISECTION
  // Three steps inside +-1 LSB of the model's transition. When every step falls on one side, the
  // far end of the bracket is decided too, so the log shows a transition outside the bracket.
  integer index, step;
  real    low, high, middle, next_level;
  reg     seen_low, seen_high;

  initial begin
    log = $fopen("probe_decisions.txt", "w");
    read_plan();
    $fwrite(log, "plan %0d\n", count);
    set_level(centres[0]);
    dp = trials[0];

    // release and wake as after a power-down; the first sampling edge is the control's own,
    // the sixth rising edge after the two-flop synchroniser
    #(`KITE_RELEASE_NS);
    pd = 1'b0;
    wake = 1'b1;
    $fwrite(log, "release %0.3f\n", $realtime);
    @(posedge clk);
    sample_t = 1'b1;
    repeat (5) @(posedge clk);
    wake = 1'b0;
    @(posedge clk);

    for (index = 0; index < count; index = index + 1) begin
      low  = centres[index] - 1.0;
      high = centres[index] + 1.0;
      seen_low  = 1'b0;
      seen_high = 1'b0;
      for (step = 0; step < 3; step = step + 1) begin
        middle = 0.5 * (low + high);
        if (index > 0 || step > 0) track(index, middle);
        decision(index, step, middle);
        if (result == 1) begin
          high = middle;
          seen_high = 1'b1;
        end else begin
          low = middle;
          seen_low = 1'b1;
        end
      end
      if (!seen_high || !seen_low) begin
        next_level = seen_high ? centres[index] - 1.0 : centres[index] + 1.0;
        track(index, next_level);
        decision(index, 3, next_level);
      end
    end

    $fwrite(log, "end %0.3f\n", $realtime);
    $fclose(log);

    // DONE ends the transient, which is long enough for an edge decision on every transition
    pd = 1'b1;
    done = 1'b1;
  end

endmodule
