// Wake-up divider that pulses WAKE for one CLK period every 2^N periods.
module kt_divider (
  input  CLK,
  input  RST_N,
  input  NSEL3, NSEL2, NSEL1, NSEL0,
  output WAKE
);

  localparam int STAGES     = 10;  // longest interval, 2^10
  localparam int MIN_STAGES = 4;   // shortest interval, 2^4

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // RIPPLE COUNT
  // A ripple count is used because only its first stage is clocked at 1 MHz,
  // and every later stage toggles at half the rate of the one before it.
  logic [3:0]        code;           // accepted interval code
  logic [STAGES-1:0] count;
  logic [STAGES-1:0] count_n;
  logic [STAGES-1:0] stage_clock;
  logic [STAGES-1:0] active;         // stages below N
  logic [STAGES-1:0] stage_reset_n;

  assign count_n     = ~count;
  assign stage_clock = {count_n[STAGES-2:0], CLK};

  // Stages at and above N are held in reset and the count wraps at 2^N.
  // Codes below 4 and above 10 clamp here without extra logic.
  for (genvar k = 0; k < STAGES; k++) begin : stage
    logic bit_value;

    if (k < MIN_STAGES) begin : fixed
      assign active[k] = 1'b1;
    end else begin : selected
      assign active[k] = code > k;
    end

    assign stage_reset_n[k] = reset_n & active[k];

    always_ff @(posedge stage_clock[k] or negedge stage_reset_n[k])
      if (!stage_reset_n[k]) bit_value <= 1'b0;
      else                   bit_value <= ~bit_value;

    assign count[k] = bit_value;
  end

  // WAKE RETIMING
  logic terminal;
  logic wake;
  logic wake_n;

  assign terminal = &(count | ~active);

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) wake <= 1'b0;
    else          wake <= terminal;

  assign wake_n = ~wake;
  assign WAKE   = wake;

  // NSEL SAMPLING
  // Stage 3 rises at count 8 of every 16, away from the wrap and from the
  // load of the code.
  logic [3:0] select_capture;   // first sample, may be metastable
  logic [3:0] select_sample;
  logic [3:0] select_previous;

  always_ff @(posedge count[MIN_STAGES-1] or negedge reset_n)
    if (!reset_n) begin
      select_capture  <= 4'd0;
      select_sample   <= 4'd0;
      select_previous <= 4'd0;
    end else begin
      select_capture  <= {NSEL3, NSEL2, NSEL1, NSEL0};
      select_sample   <= select_capture;
      select_previous <= select_sample;
    end

  // CODE REGISTER
  // The code is loaded as WAKE falls, one period after the wrap, because only
  // the first stage moves on that CLK edge. A stage released or forced into
  // reset there holds zero with its clock at rest, and the next interval is
  // exactly 2^N of the new code.
  // After reset the code is 0 (N = 4). The pins take effect from the fourth
  // interval, once two agreeing samples have been loaded.
  always_ff @(posedge wake_n or negedge reset_n)
    if (!reset_n)                             code <= 4'd0;
    else if (select_sample == select_previous) code <= select_sample;

endmodule
