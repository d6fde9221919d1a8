// Clock model, divider, CLK period count and failure count of the divider's bench and reset test
// An including module declares SHOWN, the failures printed in full, and counts the edges itself.

  // CLOCK AND DIVIDER
  real        vdd = 0.0;
  logic       clock;
  logic       rst_n;
  logic [3:0] nsel = 4'd4;
  wire        wake;

  kuttle_tick_model clock_model (.TRIM(6'd32), .VDD(vdd), .TEMP(27.0), .CLK(clock));

  kt_divider dut (
    .CLK   (clock),
    .RST_N (rst_n),
    .NSEL3 (nsel[3]),
    .NSEL2 (nsel[2]),
    .NSEL1 (nsel[1]),
    .NSEL0 (nsel[0]),
    .WAKE  (wake)
  );

  // CLK PERIODS
  int      edges;         // rising CLK edges so far
  realtime edge_time;     // last rising edge
  realtime period;        // last whole period

  // RESULTS
  int failures;
  int checks;

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN) $display("FAIL edge %0d, %0.3f us: %s", edges, $realtime / 1e3, what);
  endtask
