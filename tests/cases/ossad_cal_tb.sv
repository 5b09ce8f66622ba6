// =============================================================================
//  ossad_cal_tb.sv
//  Self-checking testbench for ossad_cal
// =============================================================================
`timescale 1ns/1ps

module ossad_cal_tb;

  // ---------------------------------------------------------------------------
  //  Expected schedule, in rising CLK edges counted from EN rising
  // ---------------------------------------------------------------------------
  localparam real HALF_PERIOD = 50.0;
  localparam int  WAKE_EDGE   = 2;
  localparam int  WAKE_CYCLES = 11;
  localparam int  BIT_CYCLES  = 4;     // RESET 1, INTEGRATE 3
  localparam int  LATE_RESET  = 1;     // RESET of the last three bits
  localparam int  LATE_CYCLES = LATE_RESET + 3;
  localparam int  EARLY_BITS  = 3;
  localparam int  SEARCH_EDGE = WAKE_EDGE + WAKE_CYCLES;
  localparam int  TRACK_EDGE  = SEARCH_EDGE + EARLY_BITS * BIT_CYCLES
                                + (6 - EARLY_BITS) * LATE_CYCLES;
  localparam int  READY_EDGE  = TRACK_EDGE + 3;
  localparam int  MAX_REPORTS = 20;

  // ---------------------------------------------------------------------------
  //  Device under test
  // ---------------------------------------------------------------------------
  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       cmp = 1'bx;
  logic       bias_en, trk, cal, fb, zero, half, strobe, ready;
  logic [5:0] b, trim;

  ossad_cal dut (.*);

  // ---------------------------------------------------------------------------
  //  Bookkeeping
  // ---------------------------------------------------------------------------
  string scenario;
  int    errors = 0;
  int    checks = 0;
  int    wakes  = 0;

  task automatic fail(input string message);
    errors++;
    if (errors <= MAX_REPORTS)
      $display("FAIL %.3f ns: %s", $realtime, message);
  endtask

  task automatic expect_bit(input string name, input logic value, input logic want);
    checks++;
    if (value !== want)
      fail($sformatf("%s is %b, expected %b", name, value, want));
  endtask

  // ---------------------------------------------------------------------------
  //  Clock that can stop at either level
  // ---------------------------------------------------------------------------
  logic clock_on = 1'b0;
  real  last_rise = -1.0;
  real  last_fall = -1.0;
  real  last_en_fall = -1.0;

  initial
    repeat (2_000_000) begin
      #(HALF_PERIOD);
      if (clock_on) clk = ~clk;
    end

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  task automatic set_en(input logic value);
    if (!value && en) last_en_fall = $realtime;
    en = value;
  endtask

  // ---------------------------------------------------------------------------
  //  Comparator stand-in
  // ---------------------------------------------------------------------------
  // VOUT - VCAL has the sign of x - (code - half/2), so the latch reads 1 while
  // the trial code is below x + 1/2. Its output is X until the first strobe
  // and whenever the latch is disabled, so the logic must read it only after
  // a strobe.
  real offset_code = 0.0;

  always @(posedge strobe)
    if ($isunknown(b) || $isunknown(half)) cmp <= #5 1'bx;
    else cmp <= #5 (offset_code > real'(b) - 0.5 * real'(half));

  always @(negedge cal) cmp <= 1'bx;

  // ---------------------------------------------------------------------------
  //  Reference sequence
  // ---------------------------------------------------------------------------
  int         edges = 0;
  logic [5:0] expected_code = 6'b100000;
  logic [5:0] expected_trim = 6'd0;
  int         track_seen = -1;
  int         ready_seen = -1;
  int         strobes = 0;
  int         decided;

  // Search order k = 0 (MSB) to 5; bit k starts at bit_start(k), TRACK at 6
  function automatic int bit_start(input int k);
    if (k <= EARLY_BITS) return SEARCH_EDGE + k * BIT_CYCLES;
    return SEARCH_EDGE + EARLY_BITS * BIT_CYCLES + (k - EARLY_BITS) * LATE_CYCLES;
  endfunction

  function automatic int order_of(input int edge_count);
    for (int k = 6; k > 0; k--)
      if (edge_count >= bit_start(k)) return k;
    return 0;
  endfunction

  function automatic int bit_of(input int edge_count);
    return 5 - order_of(edge_count);
  endfunction

  function automatic int step_of(input int edge_count);
    return edge_count - bit_start(order_of(edge_count));
  endfunction

  function automatic int reset_of(input int edge_count);
    return order_of(edge_count) < EARLY_BITS ? 1 : LATE_RESET;
  endfunction

  function automatic int length_of(input int edge_count);
    return order_of(edge_count) < EARLY_BITS ? BIT_CYCLES : LATE_CYCLES;
  endfunction

  function automatic logic [5:0] rounded(input real x);
    if (x <= 0.5)  return 6'd0;
    if (x >= 62.5) return 6'd63;
    return 6'($rtoi(x + 0.5));
  endfunction

  always @(posedge clk) begin
    if (en) begin
      edges++;

      // Decision on the edge that ends INTEGRATE
      if (edges > SEARCH_EDGE && edges <= TRACK_EDGE && step_of(edges) == 0) begin
        decided = bit_of(edges - 1);
        if (!(offset_code > real'(expected_code) - 0.5))
          expected_code[decided] = 1'b0;
        if (decided > 0)
          expected_code[decided - 1] = 1'b1;
      end
      if (edges == TRACK_EDGE) expected_trim = expected_code;
    end

    #1 check_rise();
  end

  always @(negedge clk) #1 check_fall();

  always @(negedge en) begin
    edges         = 0;
    expected_code = 6'b100000;
    expected_trim = 6'd0;
    #0.001 check_off();
  end

  task automatic check_off();
    expect_bit("bias_en", bias_en, 1'b0);
    expect_bit("trk",     trk,     1'b0);
    expect_bit("cal",     cal,     1'b0);
    expect_bit("fb",      fb,      1'b0);
    expect_bit("zero",    zero,    1'b0);
    expect_bit("half",    half,    1'b0);
    expect_bit("strobe",  strobe,  1'b0);
    expect_bit("ready",   ready,   1'b0);
    checks++;
    if (b !== 6'd0) fail($sformatf("b is %b in power-down", b));
    check_trim();
  endtask

  task automatic check_trim();
    checks++;
    if (trim !== expected_trim)
      fail($sformatf("trim is %b, expected %b", trim, expected_trim));
  endtask

  task automatic check_phase(input logic t, input logic c, input logic f,
                             input logic z, input logic h, input logic r);
    expect_bit("bias_en", bias_en, 1'b1);
    expect_bit("trk",     trk,     t);
    expect_bit("cal",     cal,     c);
    expect_bit("fb",      fb,      f);
    expect_bit("zero",    zero,    z);
    expect_bit("half",    half,    h);
    expect_bit("ready",   ready,   r);
    checks++;
    if (b !== expected_code)
      fail($sformatf("b is %b at edge %0d, expected %b", b, edges, expected_code));
    check_trim();
  endtask

  task automatic check_rise();
    if (!en || edges < WAKE_EDGE) begin
      check_off();
      return;
    end

    // The latch result is registered on this edge, so STROBE must still be high
    if (edges > SEARCH_EDGE && edges <= TRACK_EDGE && step_of(edges) == 0)
      expect_bit("strobe at CMP edge", strobe, 1'b1);
    else
      expect_bit("strobe", strobe, 1'b0);

    if (edges < SEARCH_EDGE)
      check_phase(1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0);
    else if (edges < TRACK_EDGE && step_of(edges) < reset_of(edges))
      check_phase(1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0);
    else if (edges < TRACK_EDGE)
      check_phase(1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0);
    else
      check_phase(1'b1, 1'b0, 1'b1, 1'b0, 1'b0, edges >= READY_EDGE);
  endtask

  task automatic check_fall();
    logic want;
    want = en && edges >= SEARCH_EDGE && edges < TRACK_EDGE
              && step_of(edges) == length_of(edges) - 1;
    expect_bit("strobe after falling edge", strobe, want);
  endtask

  // ---------------------------------------------------------------------------
  //  Edge monitors
  // ---------------------------------------------------------------------------
  // Switch and phase outputs move only on a rising edge or when EN falls.
  // STROBE moves only on a falling edge or when EN falls.
  always @(bias_en or trk or cal or fb or zero or half or ready or b)
    if ($realtime > 0.0 && $realtime != last_rise && $realtime != last_en_fall)
      fail("a switch or code output changed away from a rising CLK edge");

  always @(strobe) begin
    if ($realtime == last_rise)
      fail("strobe changed on a rising CLK edge");
    else if ($realtime > 0.0 && $realtime != last_fall && $realtime != last_en_fall)
      fail("strobe changed away from a falling CLK edge");
    if (strobe === 1'b1) strobes++;
  end

  always @(trim)
    if ($realtime > 0.0 && $realtime != last_en_fall
        && !(en && edges == TRACK_EDGE && $realtime == last_rise))
      fail("trim changed away from the end of a search");

  always @(posedge trk)  track_seen = edges;
  always @(posedge ready) ready_seen = edges;

  // ---------------------------------------------------------------------------
  //  Stimulus tasks
  // ---------------------------------------------------------------------------
  // Waits for a number of rising edges, then moves offset ns past the last one
  task automatic cycles(input int count, input real offset = 30.0);
    repeat (count) @(posedge clk);
    #(offset);
  endtask

  // One full wake-up from power-down, checked at the end
  task automatic wake(input real x, input real phase = 30.0);
    int want;
    offset_code = x;
    clock_on    = 1'b1;
    strobes     = 0;
    track_seen  = -1;
    ready_seen  = -1;

    cycles(1, phase);
    set_en(1'b1);
    cycles(READY_EDGE + 4);

    want = rounded(x);
    checks++;
    if (b !== 6'(want) || trim !== 6'(want))
      fail($sformatf("x = %.2f gave b = %0d, trim = %0d, expected %0d",
                     x, b, trim, want));
    checks++;
    if (strobes != 6) fail($sformatf("%0d strobes in one wake-up", strobes));
    checks++;
    if (track_seen != TRACK_EDGE || ready_seen != READY_EDGE)
      fail($sformatf("TRACK at edge %0d and READY at edge %0d",
                     track_seen, ready_seen));
    $display("wake x=%.2f code=%0d trim=%0d track_edge=%0d ready_edge=%0d",
             x, b, trim, track_seen, ready_seen);
    wakes++;
  endtask

  task automatic sleep(input int count = 3);
    set_en(1'b0);
    cycles(count);
  endtask

  // ---------------------------------------------------------------------------
  //  Scenarios
  // ---------------------------------------------------------------------------
  real offsets[$] = '{-3.0, 0.0, 0.45, 0.55, 5.45, 5.55, 17.2, 26.45, 26.55,
                      31.45, 31.55, 32.45, 32.55, 41.45, 41.55, 50.8,
                      62.45, 62.55, 63.0, 66.0};

  task automatic run_powerup();
    // EN is low and CLK has not run since time zero
    #1      check_off();
    #99     check_off();
    #10_000 check_off();

    clock_on = 1'b1;
    cycles(5);
    check_off();
    wake(20.3);
    sleep();
    wake(44.6);
  endtask

  task automatic run_offsets();
    foreach (offsets[i]) begin
      wake(offsets[i], 10.0 + 7.0 * (i % 10));
      sleep(2 + i % 3);
    end
  endtask

  task automatic run_clock_stop();
    // EN and CLK stop together, CLK low then CLK high
    real stops[$] = '{30.0, 70.0};
    foreach (stops[i]) begin
      wake(12.55 + 20.0 * i);
      @(posedge clk);
      #(stops[i]);
      clock_on = 1'b0;
      set_en(1'b0);
      #0.001 check_off();
      #2_000 check_off();
      checks++;
      if (last_rise > last_en_fall) fail("CLK did not stop");
    end
    wake(37.45);
  endtask

  task automatic run_en_fall();
    // EN falls in each cycle of a wake-up, CLK stopping on every third
    for (int edge_count = 0; edge_count <= READY_EDGE + 2; edge_count++) begin
      offset_code = 63.0 - 1.3 * edge_count;
      clock_on    = 1'b1;
      cycles(1, 20.0);
      set_en(1'b1);
      if (edge_count > 0) cycles(edge_count, 15.0 + (edge_count % 5) * 15.0);
      else #40;
      if (edge_count % 3 == 0) clock_on = 1'b0;
      set_en(1'b0);
      #0.001 check_off();
      #500;
      check_off();
      clock_on = 1'b1;
      cycles(edge_count % 3);
    end
    wake(9.45);
    sleep();
    wake(53.55);
  endtask

  task automatic run_runt();
    // Short EN pulses that cover no edge, one edge, or two edges, at several
    // positions in the clock period
    real starts[$] = '{5.0, 45.0, 55.0, 95.0};
    real widths[$] = '{3.0, 40.0, 110.0, 190.0, 260.0};
    clock_on = 1'b1;
    foreach (starts[i])
      foreach (widths[j]) begin
        offset_code = 2.0 * i + 9.0 * j;
        @(posedge clk);
        #(starts[i]);
        set_en(1'b1);
        #(widths[j]);
        set_en(1'b0);
        #0.001 check_off();
        cycles(j % 3);
      end

    // Runts left at each phase of a wake-up, then a short drop of EN
    for (int edge_count = 4; edge_count <= READY_EDGE; edge_count += 5) begin
      offset_code = 60.0 - edge_count;
      cycles(1, 25.0);
      set_en(1'b1);
      cycles(edge_count, 25.0);
      set_en(1'b0);
      #2;
      set_en(1'b1);
      cycles(3, 10.0);
      set_en(1'b0);
      #0.001 check_off();
      cycles(1, 10.0);
    end

    wake(29.55);
    sleep();
    wake(0.45);
  endtask

  // ---------------------------------------------------------------------------
  //  Main
  // ---------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "";

    if      (scenario == "powerup")    run_powerup();
    else if (scenario == "offsets")    run_offsets();
    else if (scenario == "clock_stop") run_clock_stop();
    else if (scenario == "en_fall")    run_en_fall();
    else if (scenario == "runt")       run_runt();
    else fail($sformatf("unknown scenario '%s'", scenario));

    if (errors == 0 && wakes > 0)
      $display("PASS %s checks=%0d wakes=%0d", scenario, checks, wakes);
    else
      $display("FAIL %s errors=%0d checks=%0d wakes=%0d",
               scenario, errors, checks, wakes);
    $finish;
  end

endmodule
