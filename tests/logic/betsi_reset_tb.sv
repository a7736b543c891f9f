// BETSI control reset test

`timescale 1ns / 1ps

module betsi_reset_tb;

  logic clk = 1'b0;
  logic en, integrate, cmp;
  logic bias_en, cmp_en, rst, clamp, sample, cal_on, strobe, cal_done;
  logic [4:0] trim;
  wire [12:0] outs = {bias_en, cmp_en, rst, clamp, sample, cal_on, strobe, trim, cal_done};

  betsi_ctrl dut (.*);

  bit clock_on = 1'b0;
  always #500 if (clock_on) clk = ~clk;

  int unknown_outputs = 0;
  int samples = 0;

  // count every output bit that is X or Z
  task automatic sample_outputs(input string when);
    int count = 0;
    foreach (outs[b]) if ($isunknown(outs[b])) count++;
    if (count != 0) $display("  %0d outputs unknown %s at %0d ns: %b", count, when, $time, outs);
    unknown_outputs += count;
    samples++;
  endtask

  task automatic sample_for(input int quarters, input string when);
    repeat (quarters) #250 sample_outputs(when);
  endtask

  initial begin
    // unknown state and inputs, clock stopped
    en = 1'bx;
    integrate = 1'bx;
    cmp = 1'bx;
    #100;

    $display("reset: EN low with the clock stopped");
    en = 1'b0;
    #1 sample_outputs("at once");
    sample_for(8, "with the clock stopped");

    $display("reset: clock running, EN low, other inputs unknown");
    clock_on = 1'b1;
    sample_for(16, "in reset");

    $display("reset: EN released mid-cycle, eight cycles on");
    integrate = 1'b0;
    cmp = 1'b0;
    @(negedge clk) en = 1'b1;
    #1 sample_outputs("at the release");
    sample_for(32, "after the release");

    $display("reset: %0d samples of %0d outputs", samples, $bits(outs));
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
