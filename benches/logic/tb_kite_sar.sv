// Self-checking logic bench of kite_sar around a behavioural comparator, with expected codes from Python.
`timescale 1ns/1ps

module tb_kite_sar;
  real period = 62.5;  // ns, 16 MHz unless +period_ns is given

  logic       CLK = 1'b0;
  logic       PD;
  logic       COMP;
  logic       TSEL = 1'b0;
  logic       TLOAD = 1'b0;
  logic       TDI = 1'b0;
  logic       TDO;
  logic [7:0] CODE;
  logic       DONE, SAMPLE, SAMPLE_T, WAKE, DECIDE;
  logic [9:0] DP, DN;

  kite_sar dut (.*);

  // Power-on with PD high. Icarus gives no edge to a reset that is already high when the
  // registers start waiting, so PD rises one picosecond in.
  initial #0.001 PD = 1'b1;

  initial begin
    if (!$value$plusargs("period_ns=%f", period)) period = 62.5;
    forever #(period / 2) CLK = !CLK;
  end

  // SCORE
  int passed = 0;
  int failed = 0;
  int reset_unknowns = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // Icarus 13 can misreport $isunknown on a concatenation, so an XOR reduction is used.
  function automatic bit known(input logic [63:0] value);
    return (^value) !== 1'bx;
  endfunction

  function automatic int unknown_outputs();
    logic [35:0] outputs;
    int count = 0;
    outputs = {CODE, DONE, SAMPLE, SAMPLE_T, WAKE, DECIDE, DP, DN, TDO};
    for (int i = 0; i < 36; i++) count += !known(outputs[i]);
    return count;
  endfunction

  // CLOCK LIMIT
  // Counting clocks keeps the limit the same in both speed modes and on any host.
  int clock_count = 0;
  int clock_limit = 0;

  always @(posedge CLK) begin
    clock_count++;
    if (clock_limit > 0 && clock_count > clock_limit) begin
      $display("FAIL: timeout after %0d clocks", clock_limit);
      $fatal(1, "kite_sar logic bench timed out");
    end
  end

  // COMPARATOR
  // Answers on every falling edge from the DAC code present at that edge. The X tests
  // override it.
  real  level = 0.0;
  bit   comp_override = 1'b1;
  logic comp_forced = 1'bx;

  always @(negedge CLK) begin
    if (comp_override) COMP <= #1 comp_forced;
    else               COMP <= #1 (level >= real'(DP));
  end

  // PROTOCOL MONITOR
  // phase is the conversion cycle, counted from the edge where SAMPLE_T falls (edge 6).
  int         phase = -1;
  bit         monitor_on = 1'b0;
  bit         x_window = 1'b0;
  logic       sample_t_before = 1'b1;
  logic [7:0] code_before;
  logic [9:0] dp_before;
  int         track_clocks = 0;
  int         trial_count = 0;
  logic [9:0] trials [1:8];
  int         first_trial = 322;    // of the table in use
  bit         table_moved = 1'b0;   // TSEL changed before this conversion's trial 1 was loaded

  always @(posedge CLK) begin
    #1;
    if (PD) begin
      phase = -1;
      sample_t_before = SAMPLE_T;
      code_before = CODE;
      dp_before = DP;
    end else if (monitor_on) begin
      // DP and DN may hold X only while the X test drives COMP.
      check(known({CODE, DONE, SAMPLE, SAMPLE_T, WAKE, DECIDE}), "control outputs known");
      if (!x_window) begin
        check(known({DP, DN}), "DP and DN known");
        check(DN == 10'd1023 - DP, "DN is 1023 - DP");
      end

      if (sample_t_before && !SAMPLE_T) begin
        if (phase >= 0) check(track_clocks == 6, $sformatf("SAMPLE_T high %0d clocks", track_clocks));
        phase = 6;
      end else if (phase >= 0) begin
        phase = (phase + 1) % 16;
      end

      if (SAMPLE_T) track_clocks++;
      else          track_clocks = 0;

      if (phase >= 0) begin
        check(SAMPLE_T == (phase < 6), $sformatf("SAMPLE_T in cycle %0d", phase));
        check(DONE == (phase == 15), $sformatf("DONE in cycle %0d", phase));
        check(DECIDE == (phase >= 7 && phase <= 14), $sformatf("DECIDE in cycle %0d", phase));
        if (phase != 15) check(CODE === code_before, $sformatf("CODE steady in cycle %0d", phase));
        // A conversion that finds TSEL moved loads its trial 1 at rising edge 1.
        if (phase == 2) table_moved = 1'b0;
        if (phase <= 7 && !(phase == 1 && table_moved))
          check(DP === dp_before, $sformatf("DP steady in cycle %0d", phase));
        if (phase >= 8 && phase <= 14) begin
          trials[phase - 6] = DP;
          trial_count++;
        end
      end

      sample_t_before = SAMPLE_T;
      code_before = CODE;
      dp_before = DP;
    end
  end

  always @(negedge CLK) begin
    #1;
    if (!PD && monitor_on) begin
      check(known({CODE, DONE, SAMPLE, SAMPLE_T, WAKE, DECIDE}), "control outputs known at the falling edge");
      if (!x_window) check(known({DP, DN}), "DP and DN known at the falling edge");
      if (phase >= 0) begin
        check(SAMPLE == (phase < 6), $sformatf("SAMPLE after falling edge %0d", phase));
        if (phase == 6) begin
          check(DP == 10'(first_trial), $sformatf("trial 1 is %0d", DP));
          trials[1] = DP;
        end
      end
    end
  end

  // RISING EDGES
  task automatic clocks(input int count);
    repeat (count) @(posedge CLK);
  endtask

  // ONE CONVERSION
  // Called in cycle 15, just after DONE rises, so the next conversion sees the new level.
  task automatic convert(input real x, output logic [7:0] code);
    level = x;
    @(posedge DONE);
    #1 code = CODE;
  endtask

  // LEVELS AND EXPECTED CODES
  int levels_quarter [$];
  int levels_code [$];

  task automatic read_levels(input string path);
    int file, quarter, code;
    string header;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAIL: cannot open levels file %s", path);
      failed++;
      return;
    end
    if ($fgets(header, file) == 0 || header.substr(0, 1) != "//") begin
      $display("FAIL: no header line in %s", path);
      failed++;
    end
    while ($fscanf(file, "%d %d\n", quarter, code) == 2) begin
      levels_quarter.push_back(quarter);
      levels_code.push_back(code);
    end
    if (!$feof(file)) begin
      $display("FAIL: unreadable line after %0d levels in %s", levels_quarter.size(), path);
      failed++;
    end
    $fclose(file);
    if (levels_quarter.size() < 512) begin
      $display("FAIL: %0d levels in %s", levels_quarter.size(), path);
      failed++;
    end
  endtask

  function automatic int count_below(input real x);
    int count = 0;
    for (int i = 0; i < levels_quarter.size(); i++)
      if (levels_quarter[i] <= x * 4 && levels_code[i] > count) count = levels_code[i];
    return count;
  endfunction

  // X ON THE COMPARATOR
  // COMP is X at rising edge 8. Only the comparator flop may take it, and each way it resolves
  // must leave DP on one of the two registered candidates.
  function automatic logic [9:0] dac_code(input logic [15:0] candidate);
    return candidate[15:6];
  endfunction

  task automatic x_decision(input bit resolved, input logic [7:0] expected);
    logic [7:0] code;
    logic [9:0] high, low, known_mask;

    @(posedge DONE);
    level = real'(first_trial);
    wait (phase == 6);
    @(posedge CLK);                         // rising edge 7
    #2;
    comp_override = 1'b1;                   // decision 1 at falling edge 7
    comp_forced = 1'bx;
    x_window = 1'b1;
    @(posedge CLK);                         // rising edge 8
    #2;
    high = dac_code(dut.trial_high);
    low = dac_code(dut.trial_low);
    known_mask = ~(high ^ low);
    check(!known(dut.decision), "comparator flop holds X");
    check(known({dut.prefix, dut.trial_high, dut.trial_low, dut.cycle, CODE}), "no other state takes X");
    check(known(DP & known_mask) && ((DP & known_mask) == (high & known_mask)),
          "DP bits shared by both candidates are known");
    check(high != low, "candidates differ");

    force dut.decision = 1'b0;
    #0.1 check(DP === low, "resolved to 0 gives the low candidate");
    force dut.decision = 1'b1;
    #0.1 check(DP === high, "resolved to 1 gives the high candidate");
    if (resolved) force dut.decision = 1'b1;
    else          force dut.decision = 1'b0;
    #0.1 release dut.decision;
    comp_override = 1'b0;
    x_window = 1'b0;

    @(posedge DONE);
    #1 code = CODE;
    check(code === expected, $sformatf("X resolved to %0d gives code %0d, expected %0d", resolved, code, expected));
  endtask

  // TABLE LOAD
  // One word a segment, segment 0 first, offset above step, first character shifted first.
  // TDI moves on the falling edge, half a clock from the rising edge that takes it.
  localparam int WORD_BITS  = 29;
  localparam int TABLE_BITS = 16 * WORD_BITS;
  logic [WORD_BITS-1:0] image [16];

  function automatic logic image_bit(input int n);
    return image[n / WORD_BITS][WORD_BITS - 1 - n % WORD_BITS];
  endfunction

  task automatic read_image(input string path);
    int file;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAIL: cannot open image file %s", path);
      failed++;
      return;
    end
    $fclose(file);
    for (int s = 0; s < 16; s++) image[s] = 'x;
    $readmemb(path, image);
    for (int s = 0; s < 16; s++)
      check(known(64'(image[s])), $sformatf("image word %0d of %s readable", s, path));
  endtask

  // With read_back set, TDO must give every bit of the previous load back, one per rising edge.
  task automatic load_table(input bit read_back);
    @(negedge CLK);
    TLOAD = 1'b1;
    for (int n = 0; n < TABLE_BITS; n++) begin
      if (n > 0) @(negedge CLK);
      TDI = image_bit(n);
      #1;
      if (read_back) check(TDO === image_bit(n), $sformatf("TDO gives back image bit %0d", n));
    end
    @(negedge CLK);
    TLOAD = 1'b0;
    TDI = 1'b0;
    #1 check(TDO === 1'b0, "TDO low once the load ends");
  endtask

  // SEQUENCE
  string levels_path, image_path;
  bit full_scale_only;  // for a table whose last code rounds past 1023
  bit table_mode;       // TSEL of the table under test
  int table_trial;      // its trial 1
  int last_trial;       // its threshold of code 255
  int other_trial;      // trial 1 of the table with the other TSEL
  int switch_quarter;   // a level in 1/4 LSB converted across the TSEL changes
  int switch_code;      // its code in the other table
  realtime release_time, wake_fall_time, sample_t_fall_time;
  int edges_to_sample;
  int unknown_bits;

  initial begin
    logic [7:0] code;
    real switch_level;

    if (!$value$plusargs("levels=%s", levels_path)) levels_path = "levels.txt";
    if (!$value$plusargs("image=%s", image_path)) image_path = "table.img";
    if (!$value$plusargs("tsel=%d", table_mode)) table_mode = 1'b0;
    if (!$value$plusargs("first_trial=%d", table_trial)) table_trial = 322;
    if (!$value$plusargs("last_trial=%d", last_trial)) last_trial = 1023;
    if (!$value$plusargs("other_trial=%d", other_trial)) other_trial = -1;
    if (!$value$plusargs("switch_level=%d", switch_quarter)) switch_quarter = -1;
    if (!$value$plusargs("switch_code=%d", switch_code)) switch_code = -1;
    full_scale_only = $test$plusargs("full_scale_only");
    switch_level = switch_quarter / 4.0;
    first_trial = table_trial;
    read_levels(levels_path);
    read_image(image_path);
    if (other_trial < 0 || switch_quarter < 0 || switch_code < 0) begin
      $display("FAIL: no other table given for the TSEL changes");
      failed++;
    end
    if (!$value$plusargs("max_clocks=%d", clock_limit)) clock_limit = 16 * (levels_quarter.size() + 60) + 2 * TABLE_BITS + 256;

    // Reset with the comparator and the table storage unknown, TSEL low
    COMP = 1'bx;
    #(3.3 * period);
    unknown_bits = unknown_outputs();
    reset_unknowns += unknown_bits;
    check(unknown_bits == 0, $sformatf("%0d output bits unknown in reset", unknown_bits));
    check(!SAMPLE && !SAMPLE_T && !WAKE && !DECIDE && CODE == 0 && !DONE, "reset values, samplers in hold");
    check(DN == 10'd1023 - DP, "DN is 1023 - DP in reset");

    // Load in power-down, then load again and read the first load back through TDO
    load_table(1'b0);
    load_table(1'b1);

    // Reset with the run's TSEL, after the load
    TSEL = table_mode;
    clocks(2);
    #1;
    unknown_bits = unknown_outputs();
    reset_unknowns += unknown_bits;
    check(unknown_bits == 0, $sformatf("%0d output bits unknown in reset with TSEL = %0d after a load", unknown_bits, TSEL));

    // Release between edges
    comp_override = 1'b0;
    level = 500.0;
    @(posedge CLK);
    #(0.17 * period);
    PD = 1'b0;
    release_time = $realtime;
    monitor_on = 1'b1;
    #0.5 check(WAKE === 1'b1, "WAKE rises at release");

    edges_to_sample = 1;
    @(posedge CLK);
    #1 check(SAMPLE_T && SAMPLE, "tracking starts on the first rising edge after release");
    while (SAMPLE_T) begin
      @(posedge CLK);
      edges_to_sample++;
      #1;
      if (!WAKE && wake_fall_time == 0) wake_fall_time = $realtime;
    end
    sample_t_fall_time = $realtime;
    check(edges_to_sample <= 9, $sformatf("first conversion starts within three clocks (%0d edges to sampling)", edges_to_sample));
    check(wake_fall_time > 0 && (sample_t_fall_time - wake_fall_time) > 1.9 * period
          && (sample_t_fall_time - wake_fall_time) < 2.1 * period, "WAKE falls at cycle 4 of the first conversion");

    @(posedge DONE);
    #1 check(CODE == 8'(count_below(500.0)), $sformatf("first code %0d", CODE));

    // Every level of the list
    for (int i = 0; i < levels_quarter.size() && !full_scale_only; i++) begin
      convert(levels_quarter[i] / 4.0, code);
      check(code === 8'(levels_code[i]),
            $sformatf("level %0.2f gives %0d, expected %0d", levels_quarter[i] / 4.0, code, levels_code[i]));
      check(!WAKE, "WAKE low after the first conversion");
    end

    // Full scale drives the last segment to its end
    convert(1023.5, code);
    check(code === 8'd255, $sformatf("level 1023.5 gives %0d", code));
    for (int t = 2; t <= 8; t++)
      check(trials[t] >= trials[t - 1], $sformatf("trial %0d (%0d) below trial %0d (%0d)", t, trials[t], t - 1, trials[t - 1]));
    check(trials[8] == 10'(last_trial), $sformatf("last trial %0d, expected %0d", trials[8], last_trial));

    // Late decision
    if (!full_scale_only) begin
      x_decision(1'b1, 8'd128);
      x_decision(1'b0, 8'd127);
    end

    // A load while converting is ignored; the storage serves the TSEL changes below
    @(posedge DONE);
    #1 level = switch_level;
    @(negedge CLK);
    TLOAD = 1'b1;
    repeat (40) begin
      @(negedge CLK);
      TDI = !TDI;
      #1 check(known(TDO), "TDO known during a load while converting");
    end
    TLOAD = 1'b0;
    TDI = 1'b0;
    convert(switch_level, code);
    check(code === 8'(count_below(switch_level)), $sformatf("level %0.2f gives %0d after a load while converting", switch_level, code));

    // TSEL moved between conversions: the next conversion runs on the other table
    if (!full_scale_only) begin
      TSEL = !table_mode;
      first_trial = other_trial;
      table_moved = 1'b1;
      convert(switch_level, code);
      check(code === 8'(switch_code), $sformatf("level %0.2f gives %0d after TSEL moved to %0d, expected %0d",
                                                switch_level, code, TSEL, switch_code));

      // TSEL moved back in the middle of a conversion, which finishes on the table it started with
      wait (phase == 10);
      TSEL = table_mode;
      @(posedge DONE);
      #1 check(CODE === 8'(switch_code), $sformatf("conversion in progress at the TSEL change gives %0d", CODE));
      first_trial = table_trial;
      table_moved = 1'b1;
      convert(switch_level, code);
      check(code === 8'(count_below(switch_level)), $sformatf("level %0.2f gives %0d after TSEL moved back", switch_level, code));
    end

    // Power-down in the middle of a conversion with the comparator unknown, then a second wake
    wait (phase == 10);
    #7 PD = 1'b1;
    comp_override = 1'b1;
    comp_forced = 1'bx;
    #1 check(!SAMPLE && !SAMPLE_T && !WAKE && CODE == 0 && !DONE && !DECIDE && known({DP, DN}),
             "power-down resets every output at once");
    monitor_on = 1'b0;
    clocks(4);
    #1;
    unknown_bits = unknown_outputs();
    reset_unknowns += unknown_bits;
    check(unknown_bits == 0, $sformatf("%0d output bits unknown in power-down", unknown_bits));
    comp_override = 1'b0;
    level = 100.0;
    #13 PD = 1'b0;
    monitor_on = 1'b1;
    #0.5 check(WAKE === 1'b1, "WAKE rises at the second release");
    @(posedge DONE);
    #1 check(CODE == 8'(count_below(100.0)), $sformatf("code after second wake %0d", CODE));
    check(!WAKE, "WAKE low at the end of the first conversion");

    check(trial_count > 0, "trials recorded");

    // SCORE LINES
    // kite.logic_bench reads these three lines and nothing else.
    $display("score passed = %0d", passed);
    $display("score failed = %0d", failed);
    $display("score reset_unknowns = %0d", reset_unknowns);
    $finish;
  end
endmodule
