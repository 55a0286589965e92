`timescale 1ns / 1ps

module sequencer_tb;

  localparam int HALF_PERIOD = 500;
  localparam int START_EDGES = 10;
  localparam int CONVERT_CYCLES = 256;
  localparam int RESET_CYCLES = 2;
  localparam int DECISION_DELAY = 15;

  logic        clk = 1'b0;
  // rst_n and en start unknown, as at power-up, so that the first reset is an edge
  logic        rst_n;
  logic        en;
  logic        d = 1'b0;
  logic        pd;
  logic        clk_en;
  logic        int_reset;
  logic [11:0] code;
  logic        ready;

  sequencer dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .en        (en),
    .d         (d),
    .pd        (pd),
    .clk_en    (clk_en),
    .int_reset (int_reset),
    .code      (code),
    .ready     (ready)
  );

  int  failures = 0;
  int  unknown_outputs = 0;
  int  ready_pulses = 0;
  int  conversions_checked = 0;
  bit  reset_seen = 1'b0;
  bit  clock_running = 1'b0;

  // clock that holds its level while stopped
  always #HALF_PERIOD if (clock_running) clk = ~clk;

  // comparator model
  // d changes shortly after clk falls and holds through phi2 and the next phi1.
  // Reset cycles drive ones so that a decision taken outside the conversion shows up in the code.
  logic [CONVERT_CYCLES-1:0] stream = '0;
  int cycle = -1;

  always @(posedge clk) begin
    #1;
    if (int_reset)
      cycle = -1;
    else
      cycle = cycle + 1;
  end

  always @(negedge clk) begin
    #DECISION_DELAY;
    d = (cycle >= 0 && cycle < CONVERT_CYCLES) ? stream[cycle] : 1'b1;
  end

  // unknown outputs
  // Icarus keeps reporting an unknown once seen when $isunknown is given a concatenation, so
  // the outputs are gathered on a net first.
  wire [15:0] outputs = {pd, clk_en, int_reset, ready, code};

  always @(outputs or posedge clk or negedge clk) begin
    if (reset_seen && $isunknown(outputs)) begin
      unknown_outputs++;
      $display("%0t: unknown output pd=%b clk_en=%b int_reset=%b ready=%b code=%b",
               $time, pd, clk_en, int_reset, ready, code);
    end
  end

  always @(posedge ready) ready_pulses++;

  // ready only with en high, and only over the code it marks
  logic [11:0] expected_code = '0;

  always @(posedge ready) begin
    if (en !== 1'b1)
      fail("ready rose with en low");
    #1;
    if (code !== expected_code)
      fail($sformatf("ready marks code %0d, expected %0d", code, expected_code));
  end

  // parked at once on every en fall
  always @(negedge en) begin
    #1;
    if (reset_seen && (pd !== 1'b1 || clk_en !== 1'b0 || int_reset !== 1'b1 || ready !== 1'b0))
      fail($sformatf("1 ns after en fell pd=%b clk_en=%b int_reset=%b ready=%b",
                     pd, clk_en, int_reset, ready));
  end

  task automatic fail(input string message);
    failures++;
    $display("%0t: FAIL %s", $time, message);
  endtask

  task automatic expect_bit(input logic actual, input logic expected, input string what);
    if (actual !== expected)
      fail($sformatf("%s is %b, expected %b", what, actual, expected));
  endtask

  task automatic expect_reset_values(input string where);
    expect_bit(pd, 1'b1, {where, ": pd"});
    expect_bit(clk_en, 1'b0, {where, ": clk_en"});
    expect_bit(int_reset, 1'b1, {where, ": int_reset"});
    expect_bit(ready, 1'b0, {where, ": ready"});
    if (code !== 12'd0)
      fail($sformatf("%s: code is %h, expected 000", where, code));
  endtask

  task automatic expect_powered_down(input logic [11:0] kept_code, input string where);
    expect_bit(pd, 1'b1, {where, ": pd"});
    expect_bit(clk_en, 1'b0, {where, ": clk_en"});
    expect_bit(int_reset, 1'b1, {where, ": int_reset"});
    expect_bit(ready, 1'b0, {where, ": ready"});
    if (code !== kept_code)
      fail($sformatf("%s: code is %0d, expected the kept %0d", where, code, kept_code));
  endtask

  task automatic edge_after();
    @(posedge clk);
    #1;
  endtask

  // streams
  function automatic int double_sum(input logic [CONVERT_CYCLES-1:0] decisions);
    int total = 0;
    for (int k = 0; k < CONVERT_CYCLES; k++)
      if (decisions[k])
        total += CONVERT_CYCLES - 1 - k;
    return total;
  endfunction

  // Decision k weighs 255 - k, and greedy choice from the top reaches every D from 0 to 32640.
  function automatic logic [CONVERT_CYCLES-1:0] stream_for(input int target, input bit last);
    logic [CONVERT_CYCLES-1:0] decisions = '0;
    int rest = target;
    for (int k = 0; k < CONVERT_CYCLES - 1; k++)
      if (CONVERT_CYCLES - 1 - k <= rest) begin
        decisions[k] = 1'b1;
        rest -= CONVERT_CYCLES - 1 - k;
      end
    decisions[CONVERT_CYCLES-1] = last;
    return decisions;
  endfunction

  function automatic logic [CONVERT_CYCLES-1:0] pattern(input logic [3:0] nibble);
    logic [CONVERT_CYCLES-1:0] decisions;
    for (int k = 0; k < CONVERT_CYCLES; k++)
      decisions[k] = nibble[3 - (k % 4)];
    return decisions;
  endfunction

  function automatic int reference_code(input int d_sum);
    int code_value = 2048 + int'($floor(128.0 * (d_sum - 16320) / 765.0));
    if (code_value < 0) code_value = 0;
    if (code_value > 4095) code_value = 4095;
    return code_value;
  endfunction

  function automatic logic [CONVERT_CYCLES-1:0] stream_for_code(input int target);
    for (int total = 0; total <= CONVERT_CYCLES * (CONVERT_CYCLES - 1) / 2; total++)
      if (reference_code(total) == target)
        return stream_for(total, 1'b1);
    $fatal(1, "no double sum gives code %0d", target);
  endfunction

  // edges from EN high or from the clock's return up to the int_reset release
  task automatic count_wake(input string where);
    logic [11:0] kept = code;
    int          edges = 0;
    bit          code_moved = 1'b0;

    while (int_reset !== 1'b0 && edges < START_EDGES + 5) begin
      edge_after();
      edges++;
      expect_bit(pd, edges < 2, $sformatf("%s: pd after edge %0d", where, edges));
      expect_bit(clk_en, edges >= 2, $sformatf("%s: clk_en after edge %0d", where, edges));
      expect_bit(ready, 1'b0, $sformatf("%s: ready after edge %0d", where, edges));
      if (!code_moved && code !== kept) begin
        fail($sformatf("%s: code %0d after edge %0d, expected the kept %0d", where, code, edges,
                       kept));
        code_moved = 1'b1;
      end
    end

    if (edges != START_EDGES)
      fail($sformatf("%s: int_reset released %0d edges after EN, expected %0d",
                     where, edges, START_EDGES));
  endtask

  // wake from the EN pin, offset ns after a rising clk edge
  task automatic wake(input int offset, input string where);
    @(posedge clk);
    #offset;
    en = 1'b1;
    count_wake(where);
  endtask

  // one conversion from the release edge to the load edge
  task automatic run_to_load(input logic [CONVERT_CYCLES-1:0] decisions, input int expected,
                             input string name);
    logic [11:0] previous = code;
    bit          wrong = 1'b0;
    stream = decisions;
    expected_code = 12'(expected);

    // one report at most for the cycles before the last
    for (int edges = 1; edges < CONVERT_CYCLES; edges++) begin
      edge_after();
      if (!wrong && (int_reset !== 1'b0 || ready !== 1'b0 || code !== previous)) begin
        fail($sformatf("%s: cycle %0d int_reset=%b ready=%b code=%0d", name, edges,
                       int_reset, ready, code));
        wrong = 1'b1;
      end
    end

    edge_after();
    expect_bit(ready, 1'b1, {name, ": ready after cycle 255"});
    expect_bit(int_reset, 1'b1, {name, ": int_reset after cycle 255"});
    if (code !== 12'(expected))
      fail($sformatf("%s: code %0d, expected %0d (D = %0d)", name, code, expected,
                     double_sum(decisions)));
    $display("code %0d %0d %s", double_sum(decisions), code, name);
    conversions_checked++;
  endtask

  // one conversion from the release edge, ending after the next release
  task automatic convert(input logic [CONVERT_CYCLES-1:0] decisions, input int expected,
                         input string name);
    run_to_load(decisions, expected, name);

    for (int edges = 1; edges <= RESET_CYCLES; edges++) begin
      edge_after();
      expect_bit(ready, 1'b0, $sformatf("%s: ready %0d edges after the pulse", name, edges));
      expect_bit(int_reset, edges < RESET_CYCLES,
                 $sformatf("%s: int_reset %0d edges after the pulse", name, edges));
    end
  endtask

  // conversion cut by EN falling offset ns from its load edge
  // before the edge the previous code stays and READY never rises, after it the finished code
  // stays and READY drops with EN
  task automatic cut(input logic [CONVERT_CYCLES-1:0] decisions, input int expected,
                     input int offset, input string name);
    logic [11:0] previous = code;
    int          pulses = ready_pulses;
    longint      load_edge = $time - 1 + CONVERT_CYCLES * 2 * HALF_PERIOD;
    stream = decisions;
    expected_code = 12'(expected);

    #(load_edge + offset - longint'($time));
    en = 1'b0;
    repeat (3) edge_after();

    if (offset < 0) begin
      if (code !== previous)
        fail($sformatf("%s: code %0d, expected the previous %0d", name, code, previous));
      if (ready_pulses != pulses)
        fail($sformatf("%s: ready pulsed", name));
    end else begin
      if (code !== 12'(expected))
        fail($sformatf("%s: code %0d, expected the finished %0d", name, code, expected));
      if (ready_pulses != pulses + 1)
        fail($sformatf("%s: %0d ready pulses, expected 1", name, ready_pulses - pulses));
      $display("code %0d %0d %s", double_sum(decisions), code, name);
      conversions_checked++;
    end
  endtask

  task automatic stop_clock(input logic level);
    wait (clk === level);
    #1;
    clock_running = 1'b0;
  endtask

  task automatic start_clock();
    // the next toggle comes on the 500 ns grid
    clock_running = 1'b1;
  endtask

  // main sequence
  // codes that differ in every bit, so a mix shows
  localparam logic [11:0] CODE_A = 12'haaa;
  localparam logic [11:0] CODE_B = 12'h555;

  logic [CONVERT_CYCLES-1:0] stream_a;
  logic [CONVERT_CYCLES-1:0] stream_b;
  logic [11:0]               kept;
  int                        pulses;
  int                        seed = 20;
  int                        cut_offsets[12] = '{-2001, -1001, -999, -501, -499, -1,
                                                 1, 499, 501, 999, 1001, 2001};

  initial begin
    stream_a = stream_for_code(CODE_A);
    stream_b = stream_for_code(CODE_B);
    #5;

    // reset test
    rst_n = 1'b0;
    en = 1'b0;
    #1;
    expect_reset_values("reset without clock");
    reset_seen = 1'b1;

    clock_running = 1'b1;
    en = 1'b1;
    repeat (4) edge_after();
    expect_reset_values("reset held with en high");
    en = 1'b0;
    repeat (2) edge_after();
    expect_reset_values("reset held with en low");
    #200;
    rst_n = 1'b1;
    repeat (3) edge_after();
    expect_reset_values("after reset");

    // wake with EN in the high and the low clock phase
    wake(200, "wake in phi1");

    // known streams
    // "1110" repeated: D = 32640 - 8064 = 24576, code 2048 + floor(128 * 8256 / 765) = 3429
    convert(pattern(4'b1110), 3429, "pattern 1110");
    // reversed: D = 32640 - 8256 = 24384, code 2048 + floor(128 * 8064 / 765) = 3397
    convert(pattern(4'b0111), 3397, "pattern 0111");
    // alternating: D = 16384 gives 2058 and D = 16256 gives 2037, not the 2038 of truncation
    convert(pattern(4'b1010), 2058, "pattern 1010");
    convert(pattern(4'b0101), 2037, "pattern 0101");
    convert(pattern(4'b1111), 4095, "all ones");
    convert(pattern(4'b0000), 0, "all zeros");
    convert({192'd0, 64'hffff_ffff_ffff_ffff}, 1710, "first 64 ones");

    // clamps and the mid-scale step, with and without the ignored last decision
    convert(stream_for(4079, 1'b1), 0, "D 4079");
    convert(stream_for(4080, 1'b0), 0, "D 4080");
    convert(stream_for(4086, 1'b1), 1, "D 4086");
    convert(stream_for(16319, 1'b0), 2047, "D 16319");
    convert(stream_for(16320, 1'b1), 2048, "D 16320");
    convert(stream_for(28554, 1'b0), 4094, "D 28554");
    convert(stream_for(28555, 1'b1), 4095, "D 28555");
    convert(stream_for(28560, 1'b0), 4095, "D 28560");

    // random streams against a real-valued reference
    for (int i = 0; i < 6; i++) begin
      logic [CONVERT_CYCLES-1:0] decisions;
      for (int k = 0; k < CONVERT_CYCLES; k += 32)
        decisions[k +: 32] = $random(seed);
      convert(decisions, reference_code(double_sum(decisions)), $sformatf("random %0d", i));
    end

    // abort in the middle of a conversion
    kept = code;
    stream = pattern(4'b1100);
    repeat (100) edge_after();
    #300;
    en = 1'b0;
    #1;
    expect_powered_down(kept, "abort mid conversion");
    pulses = ready_pulses;
    repeat (300) begin
      edge_after();
      expect_powered_down(kept, "after abort");
    end
    if (ready_pulses != pulses)
      fail("ready pulsed after an abort");

    // fresh conversion after the abort, EN in the low phase
    wake(700, "wake in phi2");
    convert(pattern(4'b1000), reference_code(double_sum(pattern(4'b1000))), "after abort");

    // abort during the last cycle, so no code is loaded
    kept = code;
    stream = pattern(4'b1110);
    repeat (CONVERT_CYCLES - 1) edge_after();
    #600;
    en = 1'b0;
    pulses = ready_pulses;
    repeat (4) edge_after();
    expect_powered_down(kept, "abort in cycle 255");
    if (ready_pulses != pulses)
      fail("ready pulsed after an abort in cycle 255");

    // EN dropped while clk is stopped high and low
    for (int level = 1; level >= 0; level--) begin
      logic stopped_at;
      wake(300, $sformatf("wake before stop %0d", level));
      kept = code;
      stream = pattern(4'b1001);
      repeat (50) edge_after();
      stop_clock(logic'(level));
      stopped_at = clk;
      #2000;
      en = 1'b0;
      #5;
      expect_powered_down(kept, $sformatf("en low with clk stopped at %0d", level));
      if (clk !== stopped_at)
        fail("clk moved while stopped");

      // EN back before the clock restarts must start over
      #3000;
      en = 1'b1;
      #3000;
      expect_powered_down(kept, $sformatf("en high again with clk stopped at %0d", level));
      pulses = ready_pulses;
      start_clock();
      count_wake($sformatf("restart with clk stopped at %0d", level));
      convert(pattern(4'b0110), reference_code(double_sum(pattern(4'b0110))),
              $sformatf("restart after clk stopped at %0d", level));
      if (ready_pulses != pulses + 1)
        fail("ready count is off after a restart");
      en = 1'b0;
      repeat (2) edge_after();
    end

    // EN dropped with clk stopped in the first edges of a wake, raised again before clk returns
    for (int n = 0; n <= 3; n++) begin
      string where;
      where = $sformatf("en dropped %0d edges into a wake", n);
      kept = code;
      @(posedge clk);
      #200;
      en = 1'b1;
      for (int k = 1; k <= n; k++) begin
        edge_after();
        expect_bit(pd, k < 2, $sformatf("%s: pd after edge %0d", where, k));
      end
      stop_clock(1'b1);
      #1000;
      en = 1'b0;
      #1;
      expect_powered_down(kept, where);
      #2000;
      en = 1'b1;
      #2000;
      expect_powered_down(kept, {where, ", en high again"});
      start_clock();
      count_wake({where, ", restart"});
      en = 1'b0;
      repeat (2) edge_after();
    end

    // READY seen, then EN dropped with clk stopped high and low
    for (int level = 1; level >= 0; level--) begin
      string where;
      where = $sformatf("ready with clk stopped at %0d", level);
      wake(300, {where, ", wake"});
      run_to_load(stream_a, CODE_A, {where, ", first"});
      stop_clock(logic'(level));
      expect_bit(ready, 1'b1, {where, ": ready before en fell"});
      #2000;
      en = 1'b0;
      #1;
      expect_powered_down(CODE_A, {where, ", en low"});
      #3000;
      expect_powered_down(CODE_A, {where, ", en low for 3 us"});
      en = 1'b1;
      #3000;
      expect_powered_down(CODE_A, {where, ", en high again"});
      pulses = ready_pulses;
      start_clock();
      count_wake({where, ", restart"});
      convert(stream_b, CODE_B, {where, ", next"});
      if (ready_pulses != pulses + 1)
        fail($sformatf("%s: %0d ready pulses after the restart, expected 1", where,
                       ready_pulses - pulses));
      en = 1'b0;
      repeat (2) edge_after();
    end

    // EN dropped in the last cycle with clk stopped, raised again before clk returns
    wake(300, "wake before a stop in the last cycle");
    convert(stream_a, CODE_A, "before a stop in the last cycle");
    stream = stream_b;
    expected_code = CODE_B;
    repeat (CONVERT_CYCLES - 1) edge_after();
    stop_clock(1'b0);
    #1000;
    en = 1'b0;
    #1;
    expect_powered_down(CODE_A, "en low in the last cycle");
    #2000;
    en = 1'b1;
    #2000;
    expect_powered_down(CODE_A, "en high again after the last cycle");
    pulses = ready_pulses;
    start_clock();
    count_wake("restart after the last cycle");
    convert(pattern(4'b0110), reference_code(double_sum(pattern(4'b0110))),
            "restart after the last cycle");
    if (ready_pulses != pulses + 1)
      fail("ready count is off after a restart from the last cycle");
    en = 1'b0;
    repeat (2) edge_after();

    // EN falling at each offset around the load edge
    // the offsets stay 1 ns clear of clock edges, where zero-delay simulation has a race
    foreach (cut_offsets[i]) begin
      wake(300, $sformatf("wake before cut %0d", cut_offsets[i]));
      convert(stream_a, CODE_A, $sformatf("before cut %0d", cut_offsets[i]));
      cut(stream_b, CODE_B, cut_offsets[i],
          $sformatf("cut %0d ns from the load edge", cut_offsets[i]));
    end

    // asynchronous reset in a conversion with clk stopped
    wake(400, "wake before reset");
    repeat (20) edge_after();
    stop_clock(1'b1);
    #700;
    rst_n = 1'b0;
    #1;
    expect_reset_values("reset with clk stopped");
    #1000;
    rst_n = 1'b1;
    start_clock();
    repeat (3) edge_after();
    expect_bit(pd, 1'b0, "pd after reset with en high");
    expect_bit(int_reset, 1'b1, "int_reset after reset with en high");
    en = 1'b0;
    repeat (2) edge_after();

    if (ready_pulses != conversions_checked)
      fail($sformatf("%0d ready pulses for %0d conversions", ready_pulses, conversions_checked));

    $display("conversions = %0d", conversions_checked);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0)
      $fatal(1, "sequencer bench failed");
    $finish;
  end

  // watchdog
  initial begin
    #40ms;
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $fatal(1, "sequencer bench timed out");
  end

endmodule
