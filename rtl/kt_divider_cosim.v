// Gate-level divider behind one input and one output vector, for d_cosim.
`timescale 1ns/10ps

module kt_divider_cosim (
  input  [6:0] pins,   // CLK above high, CLK above low, RST_N, NSEL3 to NSEL0
  output [0:0] wake
);

  // CLK HYSTERESIS
  // The analog bridges leave a slow edge undefined between their thresholds,
  // so CLK is compared at two levels and the clock changes only when both agree.
  reg clock = 1'b0;

  always @(pins[6] or pins[5])
    if (pins[6])       clock = 1'b1;
    else if (!pins[5]) clock = 1'b0;

  kt_divider divider (
    .CLK   (clock),
    .RST_N (pins[4]),
    .NSEL3 (pins[3]),
    .NSEL2 (pins[2]),
    .NSEL1 (pins[1]),
    .NSEL0 (pins[0]),
    .WAKE  (wake[0])
  );

endmodule
