// Conversion control of the kite converter, a search over the output code with table thresholds on the DAC.
module kite_sar (
  input  logic       CLK,
  input  logic       PD,      // asynchronous reset, high in power-down
  input  logic       COMP,
  input  logic       TSEL,    // 0: product table, 1: loaded table
  input  logic       TLOAD,   // shifts the loaded table from TDI while PD is high
  input  logic       TDI,
  output logic       TDO,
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
  localparam int OFFSET_BITS = 16;
  localparam int STEP_BITS   = 13;
  localparam int WORD_BITS   = OFFSET_BITS + STEP_BITS;
  localparam int TABLE_BITS  = 16 * WORD_BITS;
  localparam int TRIAL_BITS  = 16;  // threshold in 1/64 LSB with the rounding half added

  // TABLE CHECK
  // The search takes the code's upper nibble as the segment, so the table must be 16 x 16.
  if (SEGMENT_COUNT != 16) begin : g_bad_count
    $error("kite_sar needs a table of 16 segments");
  end
  for (genvar s = 0; s < SEGMENT_COUNT; s++) begin : g_start
    if (segment_start(4'(s)) != 8'(16 * s)) begin : g_bad_start
      $error("kite_sar needs segments of 16 codes");
    end
    if (segment_step(4'(s)) >= 16'(1 << STEP_BITS)) begin : g_bad_step
      $error("kite_sar needs steps below 128 LSB");
    end
  end

  function automatic logic [WORD_BITS-1:0] product_word(input logic [3:0] segment);
    return {segment_offset(segment), STEP_BITS'(segment_step(segment))};
  endfunction

  localparam logic [TRIAL_BITS-1:0] TRIAL_RESET = TRIAL_BITS'(segment_offset(4'd8)) + TRIAL_BITS'(32);

  // STATE
  logic [3:0]  cycle;
  logic [1:0]  sync;
  logic        run, woken, sample_hold, loaded;
  logic        decision;
  logic [7:1]  prefix;  // code bits decided before the one in the comparator flop
  logic [TRIAL_BITS-1:0] trial_high, trial_low;  // next trial if the decision is 1, and if it is 0

  assign run = sync[1];

  // CLOCK GATES
  // Every register but the cycle counter and the comparator flop takes its clock through a gate
  // that opens only on the edges that change it. The gates in the launch paths of DP, DN, SAMPLE,
  // SAMPLE_T, DECIDE and WAKE drive at most eight flops, to keep their delay inside the 2 ns budget.
  logic       phase_enable, trial_enable, fraction_enable, prefix_enable, code_enable, table_enable;
  logic       phase_clock, fraction_clock, prefix_clock, code_clock, table_clock;
  logic [2:0] trial_clock;

  logic reselect;  // TSEL has moved since the last trial 1 was loaded

  assign reselect        = cycle == 4'd0 && TSEL != loaded;
  assign phase_enable    = !PD && (!run || reselect || (cycle == 4'd3 && !woken) || cycle == 4'd5
                                   || cycle == 4'd6 || cycle == 4'd14 || cycle == 4'd15);
  assign trial_enable    = !PD && (!run || reselect || (cycle >= 4'd7 && cycle <= 4'd14));
  assign fraction_enable = !PD && cycle >= 4'd10 && cycle <= 4'd13;
  assign prefix_enable   = !PD && cycle >= 4'd8 && cycle <= 4'd14;
  assign code_enable     = !PD && cycle == 4'd14;
  assign table_enable    = PD && TLOAD;

  sg13g2_lgcp_1 phase_gate    (.GATE(phase_enable),    .CLK(CLK), .GCLK(phase_clock));
  sg13g2_lgcp_1 trial_gate_0  (.GATE(trial_enable),    .CLK(CLK), .GCLK(trial_clock[0]));
  sg13g2_lgcp_1 trial_gate_1  (.GATE(trial_enable),    .CLK(CLK), .GCLK(trial_clock[1]));
  sg13g2_lgcp_1 trial_gate_2  (.GATE(trial_enable),    .CLK(CLK), .GCLK(trial_clock[2]));
  sg13g2_lgcp_1 fraction_gate (.GATE(fraction_enable), .CLK(CLK), .GCLK(fraction_clock));
  sg13g2_lgcp_1 prefix_gate   (.GATE(prefix_enable),   .CLK(CLK), .GCLK(prefix_clock));
  sg13g2_lgcp_1 code_gate     (.GATE(code_enable),     .CLK(CLK), .GCLK(code_clock));
  sg13g2_lgcp_1 table_gate    (.GATE(table_enable),    .CLK(CLK), .GCLK(table_clock));

  // CYCLE COUNTER
  always_ff @(posedge CLK or posedge PD) begin
    if (PD)       cycle <= 4'd0;
    else if (run) cycle <= cycle + 4'd1;
  end

  // COMPARATOR FLOP
  // This is the only register that takes COMP for the DAC path. It selects between two
  // registered trial codes, so a late decision gives one trial or the other, never a mixture.
  // It stays on the free clock because a gate would add its delay to DP's launch path.
  always_ff @(posedge CLK or posedge PD) begin
    if (PD) decision <= 1'b0;
    else    decision <= COMP;
  end

  // PHASE REGISTERS
  // The table select is taken where trial 1 is loaded from TSEL, so a whole conversion uses one
  // table.
  always_ff @(posedge phase_clock or posedge PD) begin
    if (PD) begin
      sync     <= 2'b00;
      SAMPLE_T <= 1'b0;
      DECIDE   <= 1'b0;
      DONE     <= 1'b0;
      woken    <= 1'b0;
      loaded   <= 1'b0;
    end else begin
      sync <= {sync[0], 1'b1};
      if (!run) begin
        SAMPLE_T <= 1'b1;
        loaded   <= TSEL;
      end else begin
        SAMPLE_T <= (cycle == 4'd15) || (cycle < 4'd5);
        DECIDE   <= (cycle >= 4'd6) && (cycle <= 4'd13);
        DONE     <= (cycle == 4'd14);
        if (cycle == 4'd3) woken  <= 1'b1;
        if (cycle == 4'd0) loaded <= TSEL;
      end
    end
  end

  // SAMPLE FALLS HALF A CLOCK AFTER SAMPLE_T
  // The samplers are held in hold through power-down, where their bootstrap capacitors stay
  // charged from VDD. Tracking starts on the first rising edge after release, so the first
  // track phase opens with a charged bootstrap, as every later one does. The phase gate opens
  // on every edge where SAMPLE_T moves, so its falling edge can clock this flop.
  always_ff @(negedge phase_clock or posedge PD) begin
    if (PD) sample_hold <= 1'b0;
    else    sample_hold <= SAMPLE_T;
  end

  // The two inputs never change on the same edge, so the OR is free of glitches.
  assign SAMPLE = SAMPLE_T | sample_hold;

  // LOADED TABLE
  // A shift register with no reset, because it is loaded while PD is high. Segment 0's offset
  // enters first and ends in the last stage, which leaves through a falling-edge stage so that
  // the next column's TDI has half a clock of hold margin.
  logic [TABLE_BITS-1:0] table_bits;
  logic                  tdo_stage;
  logic [WORD_BITS-1:0]  stored [16];

  always_ff @(posedge table_clock) table_bits <= {table_bits[TABLE_BITS-2:0], TDI};
  always_ff @(negedge table_clock) tdo_stage  <= table_bits[TABLE_BITS-1];

  assign TDO = TLOAD & tdo_stage;

  for (genvar s = 0; s < 16; s++) begin : g_stored
    assign stored[s] = table_bits[TABLE_BITS - 1 - WORD_BITS * s -: WORD_BITS];
  end

  // SEARCH
  // Rising edge 15 parks the DAC at trial 1 of the table in use. The edges before the first
  // conversion, and rising edge 1 of a conversion that finds TSEL moved, load trial 1 of the
  // table that TSEL selects, so the first conversion after a release or a change starts there.
  // During cycle c (7 to 13) trial c - 6 is on the DAC, and the candidates for the next trial
  // are formed. Trials 2 to 4 are segment offsets read at the segment on the DAC plus and minus
  // half the remaining span. Trial 5 is offset plus eight steps of the segment on the DAC and of
  // the one below it. Trials 6 to 8 add and subtract a shifted step from the trial on the DAC.
  logic                  park, table_select, entry, stepping;
  logic [7:0]            tested, decided, applied;
  logic [3:0]            segment, half, index_high, index_low, shift;
  logic [WORD_BITS-1:0]  word_high, word_low;
  logic [TRIAL_BITS-1:0] trial, base_high, base_low;
  logic [TRIAL_BITS:0]   sum_high, sum_low;
  logic [TRIAL_BITS-1:0] next_high, next_low;

  assign park         = !run || cycle == 4'd14 || cycle == 4'd0;
  assign table_select = (!run || cycle == 4'd0) ? TSEL : loaded;
  assign trial        = decision ? trial_high : trial_low;
  assign entry        = cycle == 4'd10;                   // forms trial 5
  assign stepping     = cycle >= 4'd11 && cycle <= 4'd13;  // forms trials 6 to 8

  assign tested     = (cycle >= 4'd7) ? 8'h80 >> (cycle - 4'd7) : 8'h00;
  assign decided    = {prefix, 1'b0} | ((cycle >= 4'd8 && decision) ? tested << 1 : 8'h00);
  assign applied    = decided | tested;
  assign segment    = applied[7:4];
  assign half       = 4'd1 << (4'd9 - cycle);
  assign shift      = entry ? 4'd3 : 4'd13 - cycle;
  assign index_high = (cycle >= 4'd7 && cycle <= 4'd9)  ? segment + half
                    : (cycle >= 4'd10 && cycle <= 4'd13) ? segment : 4'd8;
  assign index_low  = (cycle >= 4'd7 && cycle <= 4'd9)  ? segment - half
                    : (cycle >= 4'd10 && cycle <= 4'd13) ? segment - 4'd1 : 4'd8;

  // OPERAND ISOLATION
  // The kept nets hold still whatever they do not serve: the read index of the table not in
  // use, the trial outside trials 6 to 8 and the step outside trials 5 to 8. Without the keep,
  // synthesis removes the gating as redundant logic and the idle paths toggle on every edge.
  (* keep *) logic [3:0]            stored_high, stored_low, product_high, product_low;
  (* keep *) logic [TRIAL_BITS-1:0] trial_used, add_high, add_low;

  assign stored_high  = index_high & {4{table_select}};
  assign stored_low   = index_low & {4{table_select}};
  assign product_high = index_high & {4{!table_select}};
  assign product_low  = index_low & {4{!table_select}};
  assign word_high    = table_select ? stored[stored_high] : product_word(product_high);
  assign word_low     = table_select ? stored[stored_low]  : product_word(product_low);

  assign trial_used = stepping ? trial : '0;
  assign add_high   = (entry || stepping) ? TRIAL_BITS'(word_high[STEP_BITS-1:0]) << shift : '0;
  assign add_low    = entry ? TRIAL_BITS'(word_low[STEP_BITS-1:0]) << 3
                    : stepping ? TRIAL_BITS'(word_high[STEP_BITS-1:0]) << shift : '0;

  // CANDIDATE ADDERS
  // A carry out of the top bit saturates the candidate, because the last code can round past
  // full scale.
  assign base_high = stepping ? trial_used : word_high[WORD_BITS-1:STEP_BITS] + TRIAL_BITS'(32);
  assign base_low  = stepping ? trial_used : word_low[WORD_BITS-1:STEP_BITS] + TRIAL_BITS'(32);
  assign sum_high  = {1'b0, base_high} + {1'b0, add_high};
  assign sum_low   = stepping ? {1'b0, base_low} - {1'b0, add_low} : {1'b0, base_low} + {1'b0, add_low};
  assign next_high = sum_high[TRIAL_BITS] ? '1 : sum_high[TRIAL_BITS-1:0];
  assign next_low  = (sum_low[TRIAL_BITS] && !stepping) ? '1 : sum_low[TRIAL_BITS-1:0];

  // CANDIDATES
  // The upper bits launch DP and DN, so they sit on three gates of at most eight flops. The
  // fraction bits are needed only from trial 5 on.
  always_ff @(posedge trial_clock[0] or posedge PD) begin
    if (PD) trial_high[15:9] <= TRIAL_RESET[15:9];
    else    trial_high[15:9] <= next_high[15:9];
  end

  always_ff @(posedge trial_clock[1] or posedge PD) begin
    if (PD) {trial_high[8:6], trial_low[15:12]} <= {TRIAL_RESET[8:6], TRIAL_RESET[15:12]};
    else    {trial_high[8:6], trial_low[15:12]} <= {next_high[8:6], next_low[15:12]};
  end

  always_ff @(posedge trial_clock[2] or posedge PD) begin
    if (PD) trial_low[11:6] <= TRIAL_RESET[11:6];
    else    trial_low[11:6] <= next_low[11:6];
  end

  always_ff @(posedge fraction_clock or posedge PD) begin
    if (PD) {trial_high[5:0], trial_low[5:0]} <= {TRIAL_RESET[5:0], TRIAL_RESET[5:0]};
    else    {trial_high[5:0], trial_low[5:0]} <= {next_high[5:0], next_low[5:0]};
  end

  // DECIDED BITS AND CODE
  // Rising edge 15 takes the last decision straight into the code LSB.
  always_ff @(posedge prefix_clock or posedge PD) begin
    if (PD)                  prefix <= 7'd0;
    else if (cycle == 4'd14) prefix <= 7'd0;
    else                     prefix <= decided[7:1];
  end

  always_ff @(posedge code_clock or posedge PD) begin
    if (PD) CODE <= 8'd0;
    else    CODE <= decided | {7'd0, COMP};
  end

  // OUTPUTS
  assign WAKE = !PD && !woken;
  assign DP   = trial[15:6];
  assign DN   = DAC_MAX - DP;

endmodule
