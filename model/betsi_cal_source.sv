// BETSI calibration source model

`timescale 1ns / 1ps

module betsi_cal_source (
    input  logic cal_on,
    input  real  i_cal,
    output real  i_out
);

  // steer the mirrored reference into inn, else to the dump
  always @* i_out = (cal_on === 1'b1) ? i_cal : 0.0;

endmodule
