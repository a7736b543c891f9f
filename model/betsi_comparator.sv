// BETSI comparator model

`timescale 1ns / 1ps

module betsi_comparator (
    input  logic cmp_en,
    input  logic strobe,
    input  real  out,
    input  real  vref,
    input  real  g_sf,
    input  real  v_sf,
    input  real  cmp_offset,
    output logic cmp
);

  real replica;

  // replica follower of VREF, matched to the column follower; offset at its input
  always @* replica = g_sf * (vref + cmp_offset) + v_sf;

  // decide at the strobe and latch; held low while disabled
  always @(posedge strobe or negedge cmp_en)
    if (cmp_en !== 1'b1) cmp <= 1'b0;
    else cmp <= out > replica;

endmodule
