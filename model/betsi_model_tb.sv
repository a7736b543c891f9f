// BETSI model at one set of parameters

`timescale 1ns / 1ps

module betsi_model_tb;

  logic clk = 1'b0;
  logic en, integrate;
  logic bias_en, cmp_en, rst, clamp, sample, cal_on, strobe, cal_done, cmp;
  logic [4:0] trim;
  real i_photo, octa, x, hold, out, c_effective;
  real c_fixed_skewed;

  logic loaded;
  real vcm, vclamp, vref, ota_gain, ota_time, c_in, c_fixed, c_bit0, c_bit1, c_bit2, c_bit3, c_bit4;
  real i_cal, t_clock, g_cds, pedestal, pedestal_slope, pedestal_curve, clamp_pedestal, g_sf, v_sf, cmp_offset, i_dark;

  betsi_params params (.*);

  betsi_channel_model channel (
      .c_fixed(c_fixed_skewed),
      .*
  );

  betsi_sequence driver (.*);

  // run options, with the channel bench's values as defaults
  real i_signal = 1e-9;
  real i_light = 0.0;
  real cf_skew = 0.0;
  int  cycles = 100;

  // Skew the fixed capacitor as the transistor benches do: by cf_skew percent of 71.2 fF, its
  // extracted value at tt (cfix in the bench fixture), at every corner
  localparam real C_SKEW_BASE = 71.2e-15;
  always @* c_fixed_skewed = c_fixed + 0.01 * cf_skew * C_SKEW_BASE;

  // clock rising at whole cycles
  initial begin
    wait (loaded === 1'b1);
    forever begin
      #(t_clock * 0.5e9) clk = 1'b1;
      #(t_clock * 0.5e9) clk = 1'b0;
    end
  end

  initial begin
    int  code;
    real gain, t_int, cal_time;
    bit  ok;

    if ($value$plusargs("isig=%f", i_signal) && !(i_signal > 0.0))
      $fatal(1, "+isig must be positive");
    void'($value$plusargs("light=%f", i_light));
    void'($value$plusargs("cf_skew=%f", cf_skew));
    if ($value$plusargs("cycles=%d", cycles) && cycles < 1) $fatal(1, "+cycles must be at least 1");

    wait (loaded === 1'b1);
    $display("model: cf_skew %0g %%, %0g A for %0d cycles, %0g A of light during calibration",
             cf_skew, i_signal, cycles, i_light);
    driver.run(i_signal, i_light, cycles, code, gain, t_int, cal_time, ok);
    if (!ok) $fatal(1, "the sequence did not complete");

    $display("code = %0d", code);
    $display("cal_time_us = %.4f", cal_time * 1e6);
    $display("t_int_us = %.4f", t_int * 1e6);
    $display("c_feedback_ff = %.4f", channel.ctia.c_feedback * 1e15);
    $display("gain_mv_pa = %.6f", gain);
    $display("gain_error_signed_pct = %.4f", (gain / 10.0 - 1.0) * 100.0);
    $display("gain_error_pct = %.4f", (gain / 10.0 - 1.0) * 100.0 * ((gain < 10.0) ? -1.0 : 1.0));
    $finish(0);
  end

endmodule
