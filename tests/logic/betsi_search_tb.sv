// BETSI search bench around the model

`timescale 1ns / 1ps

module betsi_search_tb;

  localparam int CAL_CYCLES = 122;
  localparam int CAL_LIMIT = 300;
  localparam int CYCLE_LIMIT = 200000;
  localparam int PRINTED_FAILURES = 30;
  localparam logic [4:0] TRIM_NOMINAL = 5'd12;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic integrate = 1'b0;
  logic bias_en, cmp_en, rst, clamp, sample, cal_on, strobe, cal_done, cmp;
  logic [4:0] trim;
  real i_photo = 0.0;
  real octa, x, hold, out, c_effective;

  logic loaded;
  real vcm, vclamp, vref, ota_gain, ota_time, c_in, c_fixed, c_bit0, c_bit1, c_bit2, c_bit3, c_bit4;
  real i_cal, t_clock, g_cds, pedestal, pedestal_slope, pedestal_curve, clamp_pedestal, g_sf, v_sf, cmp_offset, i_dark;

  betsi_params params (.*);

  // the bench sets the fixed capacitor and the comparator offset of each case
  real case_c_fixed, case_offset;

  betsi_channel_model channel (
      .c_fixed   (case_c_fixed),
      .cmp_offset(case_offset),
      .*
  );

  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= PRINTED_FAILURES) $display("  FAIL at %0.1f us: %s", $realtime / 1e3, what);
      if (failures == PRINTED_FAILURES) $display("  (further failures are counted, not printed)");
    end
  endtask

  // clock rising at whole cycles, with a limit on the cycles run
  real period;
  int  cycle_count = 0;

  initial begin
    wait (loaded === 1'b1);
    period = t_clock * 1e9;
    forever begin
      #(period * 0.5) clk = 1'b1;
      #(period * 0.5) clk = 1'b0;
      cycle_count++;
      if (cycle_count > CYCLE_LIMIT) $fatal(1, "stopped after %0d cycles", CYCLE_LIMIT);
    end
  end

  // Reference: the held level after a trial at a code, from the channel's
  // equations. The window runs from the clamp opening to the sample opening,
  // ten cycles, with the calibration charge of three cycles inside it.
  function automatic real bit_step(input int b);
    case (b)
      0: return c_bit0;
      1: return c_bit1;
      2: return c_bit2;
      3: return c_bit3;
      default: return c_bit4;
    endcase
  endfunction

  function automatic real trial_hold(input int code, input real light);
    real feedback = case_c_fixed;
    real parked = 0.0;
    real c_eff, charge, level;
    for (int b = 0; b < 5; b++)
      if (code[b]) feedback += bit_step(b);
      else parked += bit_step(b);
    c_eff  = feedback + (feedback + c_in + parked) / ota_gain;
    charge = i_cal * 3.0 * t_clock + (light + i_dark) * 10.0 * t_clock;
    level  = vclamp + clamp_pedestal - g_cds * charge / c_eff;
    return level + pedestal + pedestal_slope * (level - vclamp) + pedestal_curve * (level - vclamp) ** 2;
  endfunction

  // a bit is kept when the comparator reads the held level at or below VREF
  function automatic bit keeps(input int code, input real light);
    return !(trial_hold(code, light) > vref + case_offset);
  endfunction

  // the largest code whose trial is kept, else 0
  function automatic int ideal_code(input real light);
    for (int code = 31; code >= 0; code--) if (keeps(code, light)) return code;
    return 0;
  endfunction

  // distance of the deciding trials from the comparator threshold
  function automatic real ideal_margin(input real light);
    int  code = ideal_code(light);
    real margin = $abs(trial_hold(code, light) - vref - case_offset);
    if (code < 31) margin = $min(margin, $abs(trial_hold(code + 1, light) - vref - case_offset));
    return margin;
  endfunction

  // every trial decision against the reference
  bit  armed = 1'b0;
  real light_now = 0.0;

  always @(posedge strobe)
    if (armed) begin
      #1;
      check(cmp === !keeps(trim, light_now),
            $sformatf("trial at code %0d: cmp %b, reference %b", trim, cmp,
                      !keeps(trim, light_now)));
    end

  // trim must move only while rst is high
  always @(trim)
    if (armed) begin
      #1;
      check(rst === 1'b1, $sformatf("trim moved to %0d with rst at %b", trim, rst));
    end

  // keep the channel's event times
  realtime en_rise, bias_rise, done_rise, clamp_fall, sample_fall;
  always @(posedge bias_en) bias_rise = $realtime;
  always @(posedge cal_done) done_rise = $realtime;
  always @(negedge clamp) clamp_fall = $realtime;
  always @(negedge sample) sample_fall = $realtime;

  task automatic set_case(input real skew_pct, input real offset, input real light);
    case_c_fixed = c_fixed * (1.0 + 0.01 * skew_pct);
    case_offset  = offset;
    light_now    = light;
    i_photo      = light;
  endtask

  // Drop EN, raise it mid-cycle two cycles later and calibrate. Toggle
  // INTEGRATE during the search when disturb is set; the logic must ignore it.
  task automatic calibrate(input string name, input bit disturb, output int code);
    int waited = 0;
    en = 1'b0;
    integrate = 1'b0;
    repeat (2) @(negedge clk);
    en = 1'b1;
    en_rise = $realtime;
    while (cal_done !== 1'b1 && waited < CAL_LIMIT) begin
      @(negedge clk);
      waited++;
      integrate = disturb && waited % 7 < 3 && waited < CAL_CYCLES - 5;
    end
    integrate = 1'b0;
    code = trim;
    check(cal_done === 1'b1, $sformatf("%s: cal_done within %0d cycles", name, CAL_LIMIT));
    check(done_rise - bias_rise == CAL_CYCLES * period,
          $sformatf("%s: cal_done %0.1f cycles after bias_en", name,
                    (done_rise - bias_rise) / period));
    check(rst === 1'b1 && clamp === 1'b1 && sample === 1'b1 && !cal_on && !strobe && !cmp_en,
          $sformatf("%s: idle after the search", name));
  endtask

  // bits that the ideal codes of the sweep hold set and clear
  logic [4:0] set_seen = '0;
  logic [4:0] clear_seen = '0;

  task automatic expect_search(input string name, input bit disturb);
    int code, want;
    want = ideal_code(light_now);
    check(ideal_margin(light_now) > 1e-9,
          $sformatf("%s: reference decides by more than 1 nV", name));
    calibrate(name, disturb, code);
    check(code == want, $sformatf("%s: code %0d, ideal %0d", name, code, want));
    for (int b = 0; b < 5; b++)
      if (want[b]) set_seen[b] = 1'b1;
      else clear_seen[b] = 1'b1;
  endtask

  // Hold INTEGRATE high for whole cycles with a photocurrent, then check
  // T_int and the held level against the charge over T_int.
  task automatic integrate_for(input int cycles, input real current);
    realtime begun;
    real t_int, want_x, want_hold;
    i_photo = current;
    @(negedge clk);
    begun = $realtime;
    integrate = 1'b1;
    repeat (cycles) @(negedge clk);
    integrate = 1'b0;
    repeat (3) @(negedge clk);
    t_int = (sample_fall - clamp_fall) * 1e-9;
    check(clamp_fall > begun && sample_fall > clamp_fall,
          $sformatf("integrate %0d: clamp and sample opened", cycles));
    check($abs(t_int - cycles * t_clock) < 1e-12,
          $sformatf("integrate %0d: T_int %0.3f cycles", cycles, t_int / t_clock));
    want_x = vclamp + clamp_pedestal - g_cds * (current + i_dark) * cycles * t_clock / c_effective;
    want_hold = want_x + pedestal + pedestal_slope * (want_x - vclamp)
        + pedestal_curve * (want_x - vclamp) ** 2;
    check($abs(hold - want_hold) < 1e-9,
          $sformatf("integrate %0d: hold %0.6f V, charge over T_int gives %0.6f V", cycles, hold,
                    want_hold));
    repeat (4) @(negedge clk);
    i_photo = 0.0;
  endtask

  task automatic expect_idle(input string name);
    check({bias_en, cmp_en, rst, clamp, sample, cal_on, strobe, cal_done} === 8'b00111000,
          $sformatf("%s: switches idle (%b)", name,
                    {bias_en, cmp_en, rst, clamp, sample, cal_on, strobe, cal_done}));
    check(trim === TRIM_NOMINAL, $sformatf("%s: trim %0d, nominal %0d", name, trim, TRIM_NOMINAL));
    check(cmp === 1'b0 && octa == vcm && x == vclamp,
          $sformatf("%s: cmp %b, CTIA output %0.4f V, x %0.4f V", name, cmp, octa, x));
  endtask

  // Raise EN, drop it after a number of half cycles, check the idle levels at
  // once and three cycles on, then run a clean search.
  task automatic drop_en(input int halves);
    string name;
    name = $sformatf("EN dropped %0.1f cycles in", halves / 2.0);
    en = 1'b0;
    repeat (2) @(negedge clk);
    en = 1'b1;
    repeat (halves) @(clk);
    #(period / 4) en = 1'b0;
    #1 expect_idle({name, ", at once"});
    repeat (3) @(negedge clk);
    expect_idle({name, ", three cycles on"});
    expect_search({name, ", then a clean search"}, 1'b0);
  endtask

  // comparator offsets of the sweep, and integration lengths in cycles
  real offsets[7];
  int  lengths[7];

  initial begin
    offsets[0] = -30e-3;
    offsets[1] = -10e-3;
    offsets[2] = -2e-3;
    offsets[3] = 0.0;
    offsets[4] = 3e-3;
    offsets[5] = 12e-3;
    offsets[6] = 30e-3;
    lengths[0] = 1;
    lengths[1] = 2;
    lengths[2] = 3;
    lengths[3] = 7;
    lengths[4] = 100;
    lengths[5] = 255;
    lengths[6] = 2;
  end

  initial begin : run
    int  ends_reached;
    real skew;

    ends_reached = 0;

    wait (loaded === 1'b1);
    #0;
    set_case(0.0, cmp_offset, 0.0);
    @(negedge clk);
    armed = 1'b1;

    // the reference needs a monotonic array
    for (int c = 0; c < 31; c++) begin
      check(trial_hold(c + 1, 0.0) > trial_hold(c, 0.0),
            $sformatf("nominal array: the trial at code %0d holds above that at %0d", c + 1, c));
    end

    // search against the ideal code over skews and offsets
    $display("search: fixed capacitor skewed -70 to +40 %%, seven comparator offsets");
    for (int step = 0; step <= 44; step++) begin
      skew = -70.0 + 2.5 * step;
      foreach (offsets[k]) begin
        set_case(skew, offsets[k], (k % 2) ? 50e-12 : 0.0);
        expect_search($sformatf("skew %0.1f %%, offset %0.0f mV", skew, offsets[k] * 1e3), k == 3);
        if (trim === 5'd0 || trim === 5'd31) ends_reached |= (trim === 5'd0) ? 1 : 2;
      end
      if (step % 9 == 8)
        $display("search: %0d of 45 skews, %0d checks, %0d failed", step + 1, checks, failures);
    end
    check(ends_reached == 3, "the sweep reached codes 0 and 31");
    check(set_seen === 5'b11111 && clear_seen === 5'b11111,
          $sformatf("every bit set (%b) and clear (%b) in some ideal code", set_seen, clear_seen));

    // T_int against the cycles that INTEGRATE was high
    $display("integration: T_int over %0d lengths", $size(lengths));
    set_case(0.0, cmp_offset, 0.0);
    expect_search("before the integrations", 1'b0);
    foreach (lengths[k]) integrate_for(lengths[k], (k == 6) ? 0.0 : 1e-9 * 100.0 / lengths[k]);

    // EN dropped in every phase of the search, and once in an integration
    $display("EN dropped: 36 points over the search");
    for (int halves = 1; halves < 2 * CAL_CYCLES + 6; halves += 7) drop_en(halves);
    expect_search("before an integration", 1'b0);
    i_photo = 1e-9;
    @(negedge clk) integrate = 1'b1;
    repeat (20) @(negedge clk);
    #(period / 4) en = 1'b0;
    #1 expect_idle("EN dropped in an integration, at once");
    integrate = 1'b0;
    i_photo = 0.0;
    repeat (3) @(negedge clk);
    expect_idle("EN dropped in an integration, three cycles on");
    expect_search("after the integration", 1'b0);

    armed = 1'b0;
    $display("logic: %0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
