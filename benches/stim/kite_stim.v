// Bench sequencer for the kite converter: sets the input level, finds the first transition and logs every code.
`timescale 1ns/1ps

module kite_stim (
  input  [9:0]  in,         // CLK, DONE, CODE[7:0]
  output [31:0] out,        // PD, level word
  output [2:0]  table_pins  // TDI, TLOAD, TSEL
);

`ifdef KITE_LINEAR
`include "kite_linear.vh"
`else
`include "kite_thresholds.vh"
`endif

  // LEVEL WORD
  // x + 64 LSB in units of 2^-20 LSB, read back by the bench's level source
  localparam real LEVEL_SCALE = 1048576.0;
  localparam real LEVEL_BIAS  = 64.0;

  reg         pd = 1'b1;
  reg  [30:0] word = 31'd0;
  assign out = {pd, word};

  wire       clk  = in[9];
  wire       done = in[8];
  wire [7:0] code = in[7:0];

  reg tsel = 1'b0;
  reg tload = 1'b0;
  reg tdi = 1'b0;
  assign table_pins = {tdi, tload, tsel};

  integer log;
  integer result;
  integer step;
  real    low, high, middle, offset;

  task set_level(input real x);
    word = $rtoi((x + LEVEL_BIAS) * LEVEL_SCALE + 0.5);
  endtask

  // one conversion: the level is applied now and its code comes with the next DONE
  task convert(input [8*8-1:0] kind, input real x, input real width);
    begin
      set_level(x);
      @(posedge done);
      #1;
      result = code;
      $fwrite(log, "%0s %0.3f %0.9f %0d %0.9f\n", kind, $realtime, x, result, width);
    end
  endtask

  // first transition, bisected around the threshold of code 1
  task bisect(input integer steps, input real half_width);
    reg seen_low, seen_high;
    begin
      low  = kite_threshold(1) - half_width;
      high = kite_threshold(1) + half_width;
      seen_low  = 1'b0;
      seen_high = 1'b0;
      for (step = 0; step < steps; step = step + 1) begin
        middle = 0.5 * (low + high);
        convert("bisect", middle, 0.0);
        if (result >= 1) begin
          high = middle;
          seen_high = 1'b1;
        end else begin
          low = middle;
          seen_low = 1'b1;
        end
      end

      // When every step fell on one side, the far end of the start bracket is converted as
      // well. A transition outside the bracket then leaves the log one-sided, which the
      // post-processor fails as never bracketed.
      if (!seen_high)
        convert("bisect", high, 0.0);
      else if (!seen_low)
        convert("bisect", low, 0.0);

      offset = 0.5 * (low + high) - kite_threshold(1);
    end
  endtask

  task release_power_down;
    begin
      #(`KITE_RELEASE_NS);
      pd = 1'b0;
      $fwrite(log, "release %0.3f\n", $realtime);
    end
  endtask

`ifdef KITE_LINEAR
  // The image goes straight into the control's storage in power-down, with TSEL high. Shifting
  // it in through TDI takes 464 clocks, which in this deck cost more than its conversions; the
  // logic bench checks the serial load, and this deck the conversions on the loaded table.
  task load_table;
    integer segment;
    reg [463:0] image_bits;
    begin
      for (segment = 0; segment < 16; segment = segment + 1)
        image_bits[463 - 29 * segment -: 29] = kite_image_word(segment);
      force kite_bench_top.conversion.control.table_bits = image_bits;
      #1 release kite_bench_top.conversion.control.table_bits;
      tsel = 1'b1;
      $fwrite(log, "load %0.3f\n", $realtime);
    end
  endtask
`endif

  function real mid_code(input integer c);
    mid_code = 0.5 * (kite_threshold(c) + kite_threshold(c + 1));
  endfunction

  initial begin
    log = $fopen("kite_conversions.txt", "w");
    set_level(mid_code(20));

`ifdef KITE_POWERDOWN
    // POWERDOWN: one conversion, then PD in the middle of the next
    release_power_down();
    convert("warmup", mid_code(128), 0.0);
    #(`KITE_PD_AFTER_DONE_NS);
    pd = 1'b1;
    $fwrite(log, "powerdown %0.3f\n", $realtime);
`elsif KITE_SUPPLY
    // SUPPLY: back-to-back conversions of one level
    release_power_down();
    repeat (4) convert("warmup", mid_code(128), 0.0);
`elsif KITE_WAKE
    // WAKE: long power-down, release, one conversion, then the offset. A second conversion of
    // the level would end after 2 us, past the row, so it is not made.
    release_power_down();
    convert("wake", mid_code(20), 0.0);
    bisect(`KITE_BISECT_STEPS, `KITE_BRACKET_LSB);
`else
    // The first conversion after release is the first bisection step, because the wake bench
    // shows that its code is already valid.
`ifdef KITE_LINEAR
    load_table();
`endif
    release_power_down();
    bisect(`KITE_BISECT_STEPS, `KITE_BRACKET_LSB);
`ifdef KITE_SLOW
    // dark codes, where a top-plate leak over the long trials would show first
    convert("level", mid_code(2) + offset, 0.0);
    convert("level", mid_code(9) + offset, 0.0);
    convert("level", mid_code(40) + offset, 0.0);
`else
    // eight mid-code levels, one in code 254
    convert("level", mid_code(3) + offset, 0.0);
    convert("level", mid_code(17) + offset, 0.0);
    convert("level", mid_code(47) + offset, 0.0);
    convert("level", mid_code(64) + offset, 0.0);
    convert("level", mid_code(97) + offset, 0.0);
    convert("level", mid_code(128) + offset, 0.0);
    convert("level", mid_code(191) + offset, 0.0);
    convert("level", mid_code(254) + offset, 0.0);
`endif
`endif
    $fwrite(log, "end %0.3f\n", $realtime);
    $fclose(log);

    // A deck may run on past the log, for a bisection step that was not needed, so the
    // converter is parked in power-down, where the time step can grow.
    pd = 1'b1;
  end

endmodule
