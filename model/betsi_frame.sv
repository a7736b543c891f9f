// BETSI frame of 36 by 80 channels on the model

`timescale 1ns / 1ps

module betsi_frame;

  localparam int ROWS = 36;
  localparam int COLUMNS = 80;
  localparam int FIXED_UNITS = 30;

  logic clk = 1'b0;
  logic en, integrate;
  logic bias_en, cmp_en, rst, clamp, sample, cal_on, strobe, cal_done, cmp;
  logic [4:0] trim;
  real i_photo, octa, x, hold, out, c_effective;

  // nominal parameters and mismatch sigmas
  logic loaded, sigmas_loaded;
  real vcm, vclamp, vref, ota_gain, ota_time, c_in, c_fixed, c_bit0, c_bit1, c_bit2, c_bit3, c_bit4;
  real i_cal, t_clock, g_cds, pedestal, pedestal_slope, pedestal_curve, clamp_pedestal, g_sf, v_sf, cmp_offset, i_dark;
  real sigma_c_unit, sigma_i_cal, sigma_cmp_offset;

  betsi_params params (.*);

  betsi_value_file #(
      .PLUSARG("sigmas"),
      .NAMES  ("sigma_c_unit sigma_i_cal sigma_cmp_offset")
  ) sigmas (
      .loaded(sigmas_loaded)
  );

  assign sigma_c_unit     = sigmas.values[0];
  assign sigma_i_cal      = sigmas.values[1];
  assign sigma_cmp_offset = sigmas.values[2];

  // this channel's drawn values
  real channel_c_fixed, channel_c_bit0, channel_c_bit1, channel_c_bit2, channel_c_bit3;
  real channel_c_bit4, channel_i_cal, channel_cmp_offset;

  betsi_channel_model channel (
      .c_fixed   (channel_c_fixed),
      .c_bit0    (channel_c_bit0),
      .c_bit1    (channel_c_bit1),
      .c_bit2    (channel_c_bit2),
      .c_bit3    (channel_c_bit3),
      .c_bit4    (channel_c_bit4),
      .i_cal     (channel_i_cal),
      .cmp_offset(channel_cmp_offset),
      .*
  );

  betsi_sequence driver (.*);

  // clock rising at whole cycles
  initial begin
    wait (loaded === 1'b1);
    forever begin
      #(t_clock * 0.5e9) clk = 1'b1;
      #(t_clock * 0.5e9) clk = 1'b0;
    end
  end

  // Gaussian draws by Box-Muller from the standard $random generator
  integer seed = 1;

  function automatic real uniform();
    return ((($random(seed)) & 32'h7fffffff) + 0.5) / 2147483648.0;
  endfunction

  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  // sum of separately drawn units
  function automatic real units(input real total, input int count);
    real sum = 0.0;
    for (int unit = 0; unit < count; unit++)
      sum += total / count * (1.0 + sigma_c_unit * gaussian());
    return sum;
  endfunction

  real gains[ROWS*COLUMNS];
  int  codes[ROWS*COLUMNS];
  int  histogram[32];

  initial begin
    string folder, path;
    int code, file, worst, index, seed_given;
    real gain, t_int, cal_time, mean, spread, deviation;
    bit ok;

    if (!$value$plusargs("out=%s", folder)) $fatal(1, "no +out=FOLDER given");
    void'($value$plusargs("seed=%d", seed));
    seed_given = seed;
    wait (loaded === 1'b1 && sigmas_loaded === 1'b1);
    #0;
    if (!(sigma_c_unit >= 0 && sigma_i_cal >= 0 && sigma_cmp_offset >= 0))
      $fatal(1, "sigmas must not be negative");
    $display("frame: %0d by %0d channels, seed %0d", ROWS, COLUMNS, seed_given);

    // calibrate and measure each channel with its own draw
    for (int row = 0; row < ROWS; row++) begin
      for (int column = 0; column < COLUMNS; column++) begin
        channel_c_fixed = units(c_fixed, FIXED_UNITS);
        channel_c_bit0 = units(c_bit0, 1);
        channel_c_bit1 = units(c_bit1, 2);
        channel_c_bit2 = units(c_bit2, 4);
        channel_c_bit3 = units(c_bit3, 8);
        channel_c_bit4 = units(c_bit4, 16);
        channel_i_cal = i_cal * (1.0 + sigma_i_cal * gaussian());
        channel_cmp_offset = cmp_offset + sigma_cmp_offset * gaussian();

        driver.run(1e-9, 0.0, 100, code, gain, t_int, cal_time, ok);
        if (!ok) $fatal(1, "row %0d, column %0d: the sequence did not complete", row, column);
        index = row * COLUMNS + column;
        gains[index] = gain;
        codes[index] = code;
        histogram[code]++;
      end
      if (row % 6 == 5) $display("frame: %0d of %0d rows", row + 1, ROWS);
    end

    // spread about the frame mean, and the channel farthest from it
    mean = 0.0;
    foreach (gains[i]) mean += gains[i];
    mean /= ROWS * COLUMNS;
    spread = 0.0;
    worst = 0;
    foreach (gains[i]) begin
      deviation = gains[i] / mean - 1.0;
      spread += deviation * deviation;
      if ($abs(deviation) > $abs(gains[worst] / mean - 1.0)) worst = i;
    end
    spread = $sqrt(spread / (ROWS * COLUMNS)) * 100.0;

    // write the gain map and the code histogram
    path = {folder, "/gain_map.txt"};
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(file, "# gain in mV/pA per 1 ms from the model, seed %0d", seed_given);
    $fdisplay(file, "# row 0 first, %0d channels a line", COLUMNS);
    for (int row = 0; row < ROWS; row++) begin
      for (int column = 0; column < COLUMNS; column++) begin
        if (column > 0) $fwrite(file, " ");
        $fwrite(file, "%.5f", gains[row*COLUMNS+column]);
      end
      $fwrite(file, "\n");
    end
    $fclose(file);

    path = {folder, "/code_histogram.txt"};
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(file, "code channels");
    $display("code histogram:");
    foreach (histogram[code_index]) begin
      $fdisplay(file, "%0d %0d", code_index, histogram[code_index]);
      if (histogram[code_index] != 0)
        $display("  code %0d: %0d", code_index, histogram[code_index]);
    end
    $fclose(file);

    $display({"worst channel: row %0d, column %0d, code %0d, ",
              "gain %.4f mV/pA (%+.3f %% from the mean)"},
             worst / COLUMNS, worst % COLUMNS, codes[worst], gains[worst],
             (gains[worst] / mean - 1.0) * 100.0);
    $display("gain_mean_mv_pa = %.5f", mean);
    $display("gain_spread_pct = %.4f", spread);
    $finish(0);
  end

endmodule
