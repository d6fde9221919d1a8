`timescale 1ns/1ps

module divider_reset;

  localparam int      SETTLE   = 3;      // CLK periods after the release before WAKE must be known
  localparam int      LENGTH   = 120;    // CLK periods after the release
  localparam realtime WATCHDOG = 5e6;    // ns, 5 ms
  localparam int      SHOWN    = 50;     // failures printed in full

  `include "divider_harness.svh"

  // CLK EDGES
  always @(posedge clock) begin
    if (edges > 0) period = $realtime - edge_time;
    edge_time = $realtime;
    edges++;
  end

  // WAKE CHECKS
  // While RST_N is low, WAKE must already be low. After the release has
  // settled, WAKE must be known at every move and every falling CLK edge.
  bit holding;
  int release_edge = -1;
  int last_rise = -1;
  int rises;

  function automatic bit settled();
    return release_edge >= 0 && edges >= release_edge + SETTLE;
  endfunction

  always @(wake)
    if (settled() && $isunknown(wake)) begin
      checks++;
      fail("WAKE moved to X or Z");
    end

  always @(negedge clock) begin
    if (holding) begin
      checks++;
      if (wake !== 1'b0) fail($sformatf("WAKE is %b with RST_N low", wake));
    end else if (settled()) begin
      checks++;
      if ($isunknown(wake)) fail("WAKE is X or Z");
      else if (wake) begin
        checks++;
        if (last_rise < 0 && edges - release_edge != 18)
          fail($sformatf("first WAKE %0d periods after the release, expected 18", edges - release_edge));
        if (last_rise >= 0 && edges - last_rise != 16)
          fail($sformatf("interval %0d periods, expected 16", edges - last_rise));
        last_rise = edges;
        rises++;
      end
    end
  end

  initial begin
    // Every flop and WAKE start unknown, and RST_N is asserted before the supply rises.
    #0.5;
    checks++;
    if (wake !== 1'bx) fail($sformatf("WAKE is %b before any reset, so the flops did not start unknown", wake));
    #0.5 rst_n = 1'b0;
    holding = 1'b1;
    #1;
    checks++;
    if (wake !== 1'b0) fail($sformatf("WAKE is %b 1 ns after RST_N fell", wake));
    for (int step = 1; step <= 120; step++) begin
      #100;
      vdd = 1.2 * step / 120;
    end
    wait (edges == 6);
    #(0.4 * period);
    holding = 1'b0;
    rst_n = 1'b1;
    release_edge = edges;
    wait (edges == release_edge + LENGTH);
    @(negedge clock);
    checks++;
    if (rises < 6) fail($sformatf("%0d WAKE pulses in %0d periods after the release", rises, LENGTH));
    $display("%0d CLK periods, %0d WAKE pulses", edges, rises);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(WATCHDOG);
    $fatal(1, "reset test still running at %0.1f ms, edge %0d", $realtime / 1e6, edges);
  end

endmodule
