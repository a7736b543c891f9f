// BETSI channel model

`timescale 1ns / 1ps

module betsi_channel_model (
    input  logic       clk,
    input  logic       en,
    input  logic       integrate,
    input  real        i_photo,
    input  real        vcm,
    input  real        vclamp,
    input  real        vref,
    input  real        ota_gain,
    input  real        ota_time,
    input  real        c_in,
    input  real        c_fixed,
    input  real        c_bit0,
    input  real        c_bit1,
    input  real        c_bit2,
    input  real        c_bit3,
    input  real        c_bit4,
    input  real        i_cal,
    input  real        g_cds,
    input  real        pedestal,
    input  real        pedestal_slope,
    input  real        pedestal_curve,
    input  real        clamp_pedestal,
    input  real        g_sf,
    input  real        v_sf,
    input  real        cmp_offset,
    input  real        i_dark,
    output logic       bias_en,
    output logic       cmp_en,
    output logic       rst,
    output logic       clamp,
    output logic       sample,
    output logic       cal_on,
    output logic       strobe,
    output logic [4:0] trim,
    output logic       cal_done,
    output logic       cmp,
    output real        octa,
    output real        x,
    output real        hold,
    output real        out,
    output real        c_effective
);

  real i_source, i_inn, c_feedback;

  // control logic, as on silicon
  betsi_ctrl ctrl (
      .clk      (clk),
      .en       (en),
      .integrate(integrate),
      .cmp      (cmp),
      .bias_en  (bias_en),
      .cmp_en   (cmp_en),
      .rst      (rst),
      .clamp    (clamp),
      .sample   (sample),
      .cal_on   (cal_on),
      .strobe   (strobe),
      .trim     (trim),
      .cal_done (cal_done)
  );

  // photodiode, dark current and calibration source into inn
  betsi_cal_source source (
      .cal_on(cal_on),
      .i_cal (i_cal),
      .i_out (i_source)
  );

  always @* i_inn = i_photo + i_dark + i_source;

  betsi_ctia ctia (
      .clk        (clk),
      .rst        (rst),
      .trim       (trim),
      .i_in       (i_inn),
      .vcm        (vcm),
      .ota_gain   (ota_gain),
      .ota_time   (ota_time),
      .c_in       (c_in),
      .c_fixed    (c_fixed),
      .c_bit0     (c_bit0),
      .c_bit1     (c_bit1),
      .c_bit2     (c_bit2),
      .c_bit3     (c_bit3),
      .c_bit4     (c_bit4),
      .octa       (octa),
      .c_feedback (c_feedback),
      .c_effective(c_effective)
  );

  betsi_cds cds (
      .clamp         (clamp),
      .sample        (sample),
      .octa          (octa),
      .vclamp        (vclamp),
      .g_cds         (g_cds),
      .pedestal      (pedestal),
      .pedestal_slope(pedestal_slope),
      .pedestal_curve(pedestal_curve),
      .clamp_pedestal(clamp_pedestal),
      .x             (x),
      .hold          (hold)
  );

  betsi_follower follower (
      .hold(hold),
      .g_sf(g_sf),
      .v_sf(v_sf),
      .out (out)
  );

  betsi_comparator comparator (
      .cmp_en    (cmp_en),
      .strobe    (strobe),
      .out       (out),
      .vref      (vref),
      .g_sf      (g_sf),
      .v_sf      (v_sf),
      .cmp_offset(cmp_offset),
      .cmp       (cmp)
  );

endmodule
