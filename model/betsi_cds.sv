// BETSI clamp-and-sample CDS model

`timescale 1ns / 1ps

module betsi_cds (
    input  logic clamp,
    input  logic sample,
    input  real  octa,
    input  real  vclamp,
    input  real  g_cds,
    input  real  pedestal,
    input  real  pedestal_slope,
    input  real  pedestal_curve,
    input  real  clamp_pedestal,
    output real  x,
    output real  hold
);

  real octa_open = 0.0;
  bit  clamped = 1'b1;
  bit  tracking = 1'b1;

  always @(clamp or sample or octa or vclamp) begin
    // clamp x to VCLAMP, then follow the CTIA output from where it was at the opening,
    // from VCLAMP plus the opening clamp switch's pedestal
    if (clamp !== 1'b0) x = vclamp;
    else begin
      if (clamped) octa_open = octa;
      x = vclamp + clamp_pedestal + g_cds * (octa - octa_open);
    end
    clamped = clamp !== 1'b0;

    // track x, then hold it with the pedestal of the opening sample switch
    if (sample !== 1'b0) hold = x;
    else if (tracking)
      hold = x + pedestal + pedestal_slope * (x - vclamp) + pedestal_curve * (x - vclamp) ** 2;
    tracking = sample !== 1'b0;
  end

endmodule
