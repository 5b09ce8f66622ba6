// =============================================================================
//  logic_monitor.sv
//  Checker of the calibration logic outputs in co-simulation
// =============================================================================
`timescale 1ns/1ps

module logic_monitor #(
  parameter int  TRACK_EDGE = 37,
  parameter int  READY_EDGE = 40,
  parameter int  SEARCH_BITS = 6,
  parameter real SPACING    = 40.0
) (
  input logic       clk,
  input logic       en,
  input logic       bias_en,
  input logic       trk,
  input logic       cal,
  input logic       fb,
  input logic       zero,
  input logic [5:0] b,
  input logic       half,
  input logic       strobe,
  input logic       ready,
  input logic [5:0] trim
);

  logic [19:0] outputs;
  logic [11:0] switches;

  assign outputs  = {bias_en, trk, cal, fb, zero, b, half, strobe, ready, trim};
  assign switches = {bias_en, trk, cal, fb, zero, b, half};

  // ---------------------------------------------------------------------------
  //  Run settings and bookkeeping
  // ---------------------------------------------------------------------------
  string name;
  int    want_trim;
  int    stop_ns;
  int    checks   = 0;
  int    failures = 0;
  int    wakes    = 0;

  task automatic check(input bit ok, input string message);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %.3f ns: %s", $realtime, message);
    end
  endtask

  // Plusargs carry no '=', which ngspice would read as a parameter in the
  // .model line. The summary is printed at a set time, because ngspice ends
  // the run without reaching the final blocks.
  initial begin
    if (!$value$plusargs("case_%s", name))       name = "";
    if (!$value$plusargs("trim_%d", want_trim))   want_trim = -1;
    if (!$value$plusargs("stop_ns_%d", stop_ns)) stop_ns = 0;
    check(name != "" && want_trim >= 0 && stop_ns > 0, "missing case, trim or stop_ns plusarg");
    if (stop_ns > 0) #(stop_ns);
    $display("SUMMARY %s checks %0d failures %0d wakes %0d", name, checks, failures, wakes);
  end

  // ---------------------------------------------------------------------------
  //  Wake-up schedule
  // ---------------------------------------------------------------------------
  int  edges      = 0;
  int  track_edge = -1;
  int  strobes    = 0;

  always @(posedge en) begin
    edges      = 0;
    track_edge = -1;
    strobes    = 0;
    check(outputs === '0, $sformatf("outputs %b before EN rose", outputs));
  end

  // Outputs move on the edge's NBA region, after this count
  always @(posedge clk)
    if (en === 1'b1) begin
      edges++;
      #1 check(!$isunknown(outputs), $sformatf("unknown output %b at edge %0d", outputs, edges));
    end

  always @(posedge trk) begin
    track_edge = edges;
    check(edges == TRACK_EDGE, $sformatf("TRK rose at edge %0d, expected %0d", edges, TRACK_EDGE));
  end

  always @(posedge ready) begin
    wakes++;
    check(edges == READY_EDGE, $sformatf("READY rose at edge %0d, expected %0d", edges, READY_EDGE));
    check(track_edge >= 0 && edges - track_edge == 3,
          $sformatf("READY rose %0d edges after TRK, expected 3", edges - track_edge));
    check(trim === 6'(want_trim) && b === 6'(want_trim),
          $sformatf("TRIM %0d and B %0d at READY, expected %0d", trim, b, want_trim));
    check(strobes == SEARCH_BITS, $sformatf("%0d strobes before READY, expected %0d", strobes, SEARCH_BITS));
  end

  always @(negedge trk or negedge ready)
    if (en === 1'b1) check(1'b0, "TRK or READY fell while EN was 1");

  // ---------------------------------------------------------------------------
  //  STROBE spacing from switch edges
  // ---------------------------------------------------------------------------
  // Edges with EN low belong to power-down, which is checked below.
  real switch_edge = -1.0e9;
  real strobe_edge = -1.0e9;

  always @(switches)
    if (en === 1'b1) begin
      check($realtime - strobe_edge >= SPACING,
            $sformatf("switch edge %.3f ns after a STROBE edge", $realtime - strobe_edge));
      switch_edge = $realtime;
    end

  always @(strobe)
    if (en === 1'b1) begin
      check($realtime - switch_edge >= SPACING,
            $sformatf("STROBE edge %.3f ns after a switch edge", $realtime - switch_edge));
      strobe_edge = $realtime;
      if (strobe === 1'b1) strobes++;
    end

  // ---------------------------------------------------------------------------
  //  Power-down
  // ---------------------------------------------------------------------------
  // EN starts at 0 from an unknown, which is not a fall
  always @(negedge en)
    if ($realtime > 0.0)
      #0.001 check(outputs === '0, $sformatf("outputs %b 1 ps after EN fell", outputs));

  always @(outputs)
    if (en === 1'b0 && $realtime > 0.0)
      check(outputs === '0, $sformatf("outputs %b while EN is 0", outputs));

endmodule
