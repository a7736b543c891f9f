// BETSI column follower model

`timescale 1ns / 1ps

module betsi_follower (
    input  real hold,
    input  real g_sf,
    input  real v_sf,
    output real out
);

  always @* out = g_sf * hold + v_sf;

endmodule
