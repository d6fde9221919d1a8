`timescale 1ns/1ps

module divider_bench;

  localparam realtime SKEW     = 3.0;    // ns between pin moves around the sampling edge
  localparam realtime WATCHDOG = 300e6;  // ns, 300 ms
  localparam int      SHOWN    = 50;     // failures printed in full

  `include "divider_harness.svh"

  // CLK EDGES
  int      skew_edge = -1;
  int      pins_moved;
  int      split_seen;

  always @(posedge clock) begin
    if (edges > 0) period = $realtime - edge_time;
    edge_time = $realtime;
    edges++;
    if (edges == skew_edge) split_seen = pins_moved;
  end

  // EXPECTED INTERVALS
  // The ripple stages below 4 are cleared only by reset, so stage 3 rises on the
  // edges phase_reference + 16 k from the release on. An NSEL change is captured
  // on the first such edge after the pins settle, agrees with the next sample 32
  // periods later, and is loaded as WAKE falls after that. Intervals that start
  // at or after new_from therefore have the new code and all others the old one.
  int last_rise = -1;        // edge of the last WAKE rise
  int release_edge = -1;     // edges at the release, until the first WAKE
  int phase_reference;
  int old_interval = 16;
  int new_interval = 16;
  int new_from;
  int rises;

  function automatic int interval_of(input logic [3:0] code);
    if (code < 4)  return 16;
    if (code > 10) return 1024;
    return 1 << code;
  endfunction

  function automatic int next_sampling_edge(input int after);
    return phase_reference + ((after + 16 - phase_reference) / 16) * 16;
  endfunction

  task automatic note_change(input logic [3:0] code);
    old_interval = new_interval;
    new_interval = interval_of(code);
    new_from     = next_sampling_edge(edges) + 32;
  endtask

  task automatic wake_rose(input int edge_index);
    int length;
    int expected;
    checks++;
    if (release_edge >= 0) begin
      if (edge_index - release_edge != 18)
        fail($sformatf("first WAKE %0d periods after the release, expected 18", edge_index - release_edge));
      release_edge = -1;
    end else if (last_rise >= 0) begin
      length   = edge_index - last_rise;
      expected = last_rise >= new_from ? new_interval : old_interval;
      if (length != expected)
        fail($sformatf("interval %0d periods, expected %0d (old %0d, new %0d, new from edge %0d)",
                       length, expected, old_interval, new_interval, new_from));
    end
    last_rise = edge_index;
    rises++;
  endtask

  // WAKE CHECKS
  bit      watching;
  bit      wake_high;
  int      wake_moves;
  realtime wake_moved_at;
  bit      wake_moved_in_reset;

  always @(wake) begin
    wake_moves++;
    wake_moved_at = $realtime;
    if (rst_n !== 1'b1) wake_moved_in_reset = 1'b1;
  end

  always @(negedge clock) begin
    if (watching) begin
      checks++;
      if ($isunknown(wake)) begin
        fail("WAKE is X or Z");
      end else begin
        if (wake_moves > 1 && !wake_moved_in_reset)
          fail("WAKE moved twice in one CLK period");
        else if (wake_moves == 1 && !wake_moved_in_reset && wake_moved_at != edge_time)
          fail("WAKE moved between CLK edges");
        if (rst_n !== 1'b1) begin
          if (wake) fail("WAKE high with RST_N low");
        end else if (wake && wake_high) begin
          fail("WAKE high for more than one CLK period");
        end else if (wake) begin
          wake_rose(edges);
        end
      end
      wake_high = wake === 1'b1 && rst_n === 1'b1;
    end
    wake_moves = 0;
    wake_moved_in_reset = 1'b0;
  end

  // STIMULUS
  // Returns as the first interval of the new code starts, which the checks
  // above still judge when it ends, and gives the edge where it started. A
  // late WAKE counts as a failure and the sequence goes on from the deadline.
  task automatic wait_loaded(output int base);
    int deadline;
    deadline = new_from + old_interval + 16;
    wait (last_rise >= new_from || edges >= deadline);
    if (last_rise >= new_from) begin
      base = last_rise;
    end else begin
      fail($sformatf("no WAKE from edge %0d to edge %0d", new_from, deadline));
      base = edges;
    end
  endtask

  task automatic wait_rise();
    int seen;
    int deadline;
    seen = rises;
    deadline = edges + new_interval + 16;
    wait (rises > seen || edges >= deadline);
    if (rises == seen) fail($sformatf("no WAKE by edge %0d", deadline));
  endtask

  task automatic set_pins(input logic [3:0] code);
    nsel = code;
    note_change(code);
  endtask

  task automatic pulse_reset(input int hold, input real assert_at, input real release_at);
    int asserted;
    #(assert_at * period);
    rst_n = 1'b0;
    asserted = edges;
    #0.1;
    checks++;
    if (wake !== 1'b0) fail("WAKE not low 0.1 ns after RST_N fell");
    if (hold == 0) begin
      #((release_at - assert_at) * period);
    end else begin
      wait (edges >= asserted + hold);
      #(release_at * period);
    end
    rst_n = 1'b1;
    release_edge    = edges;
    phase_reference = edges + 10;
    last_rise       = -1;
    new_interval    = 16;
    note_change(nsel);
  endtask

  // Pins move one at a time, SKEW apart, with split of them before the
  // predicted rising edge. The edge is predicted from the last period, and
  // split_seen records where it really fell.
  task automatic skew_change(input logic [3:0] code, input int edge_index, input int split,
                             input bit msb_first);
    realtime predicted;
    int pin;
    wait (edges >= edge_index - 1);
    predicted  = edge_time + period;
    pins_moved = 0;
    skew_edge  = edge_index;
    #(predicted - (split - 0.5) * SKEW - $realtime);
    for (int i = 0; i < 4; i++) begin
      pin = msb_first ? 3 - i : i;
      nsel[pin] = code[pin];
      pins_moved++;
      if (i < 3) #(SKEW);
    end
    note_change(code);
  endtask

  // SEQUENCE
  localparam int SWEEP_LENGTH = 25;
  logic [3:0] sweep [SWEEP_LENGTH] = '{5, 6, 7, 8, 9, 10, 4, 11, 4, 12, 4, 13, 4, 14, 4, 15, 4,
                                       0, 5, 1, 5, 2, 5, 3, 5};
  real assert_fraction [4]  = '{0.01, 0.27, 0.52, 0.81};
  real release_fraction [4] = '{0.05, 0.43, 0.66, 0.94};
  int  split_hits [2][5];

  initial begin
    int base;
    int hold;
    int phase;
    int split;
    real assert_at;
    real release_at;

    // POWER-UP
    #1 rst_n = 1'b0;
    for (int step = 1; step <= 120; step++) begin
      #100;
      vdd = 1.2 * step / 120;
    end
    wait (edges == 4);
    watching = 1'b1;
    wait (edges == 6);
    #(0.4 * period);
    rst_n           = 1'b1;
    release_edge    = edges;
    phase_reference = edges + 10;
    note_change(nsel);
    wait_loaded(base);

    // EVERY CODE AND THE CLAMPS
    foreach (sweep[i]) begin
      wait (edges >= base + 3);
      #(0.3 * period);
      set_pins(sweep[i]);
      wait_loaded(base);
    end

    // RESET AT EVERY PHASE OF A 32-PERIOD COUNT
    for (int trial = 0; trial < 64; trial++) begin
      phase = 1 + trial % 32;
      hold  = trial % 3;
      assert_at  = assert_fraction[trial % 4];
      release_at = release_fraction[(trial / 4) % 4];
      if (hold == 0 && release_at <= assert_at) release_at = assert_at + 0.1;
      wait (edges >= base + phase);
      pulse_reset(hold, assert_at, release_at);
      wait_loaded(base);
    end

    // NSEL AT EVERY PHASE, 4 AND 5 IN TURN
    for (int trial = 0; trial < 64; trial++) begin
      phase = 1 + trial % 32;
      wait (edges >= base + phase);
      #((trial < 32 ? 0.2 : 0.7) * period);
      set_pins(nsel == 4'd4 ? 4'd5 : 4'd4);
      wait_loaded(base);
    end

    // ONE PIN AT A TIME AROUND THE SAMPLING EDGE, 7 TO 8 AND 8 TO 7
    // Each sampling edge of the old interval is used in turn, so that a
    // half-moved sample, if the divider kept it, would reach the load in some trial.
    set_pins(4'd7);
    wait_loaded(base);
    for (int trial = 0; trial < 24; trial++) begin
      split = 1 + (trial / 8) % 3;
      skew_change(4'd8, base + 8 + 16 * (trial % 8), split, (trial % 8 + trial / 8) % 2);
      split_hits[0][split_seen]++;
      wait_loaded(base);
      split = 1 + trial % 3;
      skew_change(4'd7, base + 8 + 16 * (trial % 16), split, (trial / 2) % 2);
      split_hits[1][split_seen]++;
      wait_loaded(base);
    end
    wait_rise();
    for (int direction = 0; direction < 2; direction++) begin
      $display("%s: pins moved before the sampling edge %0d %0d %0d %0d %0d",
               direction ? "8 to 7" : "7 to 8", split_hits[direction][0], split_hits[direction][1],
               split_hits[direction][2], split_hits[direction][3], split_hits[direction][4]);
      for (int moved = 1; moved < 4; moved++) begin
        checks++;
        if (split_hits[direction][moved] == 0)
          fail($sformatf("no %s change had %0d pins moved at the sampling edge",
                         direction ? "8 to 7" : "7 to 8", moved));
      end
    end

    $display("%0d CLK periods, %0d WAKE pulses", edges, rises);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(WATCHDOG);
    $fatal(1, "divider bench still running at %0.1f ms, edge %0d", $realtime / 1e6, edges);
  end

endmodule
