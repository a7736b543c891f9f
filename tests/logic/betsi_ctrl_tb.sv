// BETSI control testbench

`timescale 1ns / 1ps

module betsi_ctrl_tb;

  localparam int STARTUP_CYCLES = 32;
  localparam int STEP_CYCLES = 18;
  localparam int CAL_CYCLES = STARTUP_CYCLES + 5 * STEP_CYCLES;
  localparam logic [4:0] IDLE_LEVELS = 5'b11100;
  localparam logic [4:0] TRIM_NOMINAL = 5'd12;

  // search step phases: cycles and levels of {rst, clamp, sample, cal_on, strobe}
  localparam int COMPARE_PHASE = 6;
  int step_cycles[8] = '{4, 1, 1, 3, 6, 1, 1, 1};
  logic [4:0] step_levels[8] = '{
      5'b11100, 5'b01100, 5'b00100, 5'b00110, 5'b00100, 5'b00000, 5'b00001, 5'b00000
  };

  logic clk = 1'b0;
  logic en = 1'b1;
  logic integrate = 1'b0;
  logic cmp;
  logic bias_en, cmp_en, rst, clamp, sample, cal_on, strobe, cal_done;
  logic [4:0] trim;
  wire [12:0] outs = {bias_en, cmp_en, rst, clamp, sample, cal_on, strobe, trim, cal_done};
  wire [4:0] levels = {rst, clamp, sample, cal_on, strobe};

  int target = 0;
  int passed = 0;
  int failed = 0;
  logic [4:0] kept_seen = '0;
  logic [4:0] cleared_seen = '0;

  betsi_ctrl dut (.*);

  always #500 clk = ~clk;

  // Drive cmp to X outside the strobe cycle so that a decision taken at the
  // wrong edge shows up as X on trim.
  assign cmp = strobe ? trim > target : 1'bx;

  task automatic check(input logic ok, input string what);
    if (ok === 1'b1) passed++;
    else begin
      failed++;
      $display("  FAIL at %0d ns: %s", $time, what);
    end
  endtask

  function automatic logic [4:0] search_result(input int goal);
    logic [4:0] code = '0;
    for (int b = 4; b >= 0; b--) if ((code | 5'(1 << b)) <= goal) code |= 5'(1 << b);
    return code;
  endfunction

  // outputs known, and moving only at clock edges or when en falls
  bit armed = 1'b0;
  realtime clk_edge = -1.0;
  realtime en_fall = -1.0;
  realtime bias_rise = -1.0;
  realtime done_rise = -1.0;

  always @(posedge clk) clk_edge = $realtime;
  always @(posedge bias_en) bias_rise = $realtime;
  always @(posedge cal_done) done_rise = $realtime;

  always @(negedge en) begin
    en_fall = $realtime;
    armed   = 1'b1;
  end

  always @(outs)
    if (armed) begin
      #0;
      check(!$isunknown(outs), $sformatf("outputs known (%b)", outs));
      check($realtime == clk_edge || $realtime == en_fall, "outputs move only at a clock edge");
    end

  always @(negedge clk) if (armed) check(!$isunknown(outs), $sformatf("outputs known (%b)", outs));

  // trim moves only at an edge that leaves rst at 1
  logic [4:0] trim_before;
  always @(negedge clk) begin
    if (armed && bias_en && trim !== trim_before)
      check(rst === 1'b1, $sformatf("trim %0d -> %0d with rst at 1", trim_before, trim));
    trim_before = trim;
  end

  task automatic expect_idle(input string what);
    check(outs === {2'b00, IDLE_LEVELS, TRIM_NOMINAL, 1'b0}, $sformatf("%s: idle (%b)", what, outs));
  endtask

  task automatic disable_mid_cycle(input string what);
    #200 en = 1'b0;
    #1 expect_idle({what, ", at once"});
    repeat (3) @(negedge clk);
    expect_idle({what, ", three cycles on"});
  endtask

  // Raise en mid-cycle, then calibrate against a target and check every cycle
  // against the step table. Stop by dropping en at abort_cycle if it is set,
  // and toggle integrate during the calibration if disturb is set.
  task automatic calibrate(input int goal, input int abort_cycle = -1, input bit disturb = 1'b0);
    logic [4:0] kept = '0;
    logic [4:0] trial, want;
    int step, offset, phase;

    target = goal;
    @(posedge clk) #300 en = 1'b1;
    @(negedge clk) check(!bias_en, "bias_en low before the first edge");
    @(negedge clk) check(!bias_en, "bias_en low after one edge");
    @(negedge clk) check(bias_en === 1'b1, "bias_en high two edges after en");

    for (int cycle = 0; cycle <= CAL_CYCLES; cycle++) begin
      if (cycle == abort_cycle) begin
        disable_mid_cycle($sformatf("en dropped at cycle %0d", cycle));
        return;
      end
      integrate = disturb && cycle < CAL_CYCLES - 5 && cycle % 7 < 3;

      if (cycle < STARTUP_CYCLES) begin
        check(levels === IDLE_LEVELS && trim === TRIM_NOMINAL && cmp_en === 1'b0,
              $sformatf("start-up cycle %0d", cycle));
      end else if (cycle < CAL_CYCLES) begin
        step   = (cycle - STARTUP_CYCLES) / STEP_CYCLES;
        offset = (cycle - STARTUP_CYCLES) % STEP_CYCLES;
        for (phase = 0; offset >= step_cycles[phase]; phase++) offset -= step_cycles[phase];
        trial = 5'b10000 >> step;
        check(levels === step_levels[phase] && cmp_en === 1'b1 && trim === (kept | trial),
              $sformatf("step %0d phase %0d: levels %b trim %0d", step, phase, levels, trim));
        if (phase == COMPARE_PHASE)
          if (cmp === 1'b0) begin
            kept |= trial;
            kept_seen |= trial;
          end else cleared_seen |= trial;
      end else begin
        want = search_result(goal);
        check(levels === IDLE_LEVELS && cmp_en === 1'b0 && cal_done === 1'b1,
              "idle with cal_done after the search");
        check(trim === want, $sformatf("target %0d: code %0d, expected %0d", goal, trim, want));
        check(done_rise - bias_rise == CAL_CYCLES * 1000.0,
              $sformatf("cal_done %0.0f ns after bias_en", done_rise - bias_rise));
      end
      check(bias_en === 1'b1 && cal_done === (cycle == CAL_CYCLES), "bias_en and cal_done");
      @(negedge clk);
    end

    $display("calibrated to target %0d: trim %0d, cal_done %0.0f cycles after bias_en", goal,
             trim, (done_rise - bias_rise) / 1000.0);
  endtask

  // Hold integrate high for a number of whole cycles and check the switch
  // timing, cycle 0 being the one after the first edge that sees it high.
  task automatic integrate_for(input int cycles);
    logic [4:0] code = trim;
    logic open = !sample;
    int clamp_fall = -1;
    int sample_fall = -1;
    bit rst_want, clamp_want, sample_want;

    check(rst && clamp && sample === !open, "rst and clamp high before integration");
    integrate = 1'b1;
    for (int cycle = 0; cycle < cycles + 6; cycle++) begin
      @(negedge clk);
      if (cycle == cycles - 1) integrate = 1'b0;
      rst_want    = cycle > cycles + 1;
      clamp_want  = cycle == 0 || cycle > cycles + 1;
      sample_want = cycle <= cycles;
      check(rst === rst_want && clamp === clamp_want && sample === sample_want,
            $sformatf("integrate %0d, cycle %0d: rst %b clamp %b sample %b", cycles, cycle, rst,
                      clamp, sample));
      check(bias_en && !cmp_en && !cal_on && !strobe && cal_done && trim === code,
            "calibration outputs held during integration");
      if (!clamp && clamp_fall < 0) clamp_fall = cycle;
      if (!sample && sample_fall < 0) sample_fall = cycle;
    end
    check(sample_fall - clamp_fall == cycles, "T_int equals the cycles integrate was high");
    $display("integrate high for %0d cycles: T_int %0d cycles", cycles, sample_fall - clamp_fall);
  endtask

  initial begin
    $display("drop en from an unknown state");
    #2300 en = 1'b0;
    #1 expect_idle("en low at once");
    repeat (4) @(negedge clk);
    expect_idle("en low four cycles on");

    $display("calibrate and integrate");
    calibrate(12, -1, 1'b1);
    repeat (5) begin
      @(negedge clk);
      check(levels === IDLE_LEVELS, "idle until the first integration");
    end
    integrate_for(1);
    integrate_for(2);
    integrate_for(100);
    integrate_for(3);
    disable_mid_cycle("en dropped after integrations");

    $display("search targets");
    calibrate(0);
    integrate_for(2);
    disable_mid_cycle("en dropped");
    calibrate(1, -1, 1'b1);
    disable_mid_cycle("en dropped");
    calibrate(22);
    disable_mid_cycle("en dropped");
    calibrate(30);
    disable_mid_cycle("en dropped");
    calibrate(31);
    integrate_for(5);
    disable_mid_cycle("en dropped");
    check(kept_seen === 5'b11111 && cleared_seen === 5'b11111,
          $sformatf("every bit kept (%b) and cleared (%b)", kept_seen, cleared_seen));

    $display("drop en mid-calibration, then recalibrate");
    calibrate(22, STARTUP_CYCLES + 2 * STEP_CYCLES + 7);
    calibrate(5, 10);
    calibrate(9);
    integrate_for(2);

    $display("logic: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

endmodule
