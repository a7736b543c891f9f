// BETSI control for ngspice d_cosim

`timescale 1ns / 1ps

module betsi_ctrl_cosim (
    input  wire [ 3:0] ins,
    output wire [12:0] outs
);

  // Treat an unknown clock as low. An adc_bridge passes a slow edge through the
  // unknown state, and 0 to x to 1 would count as two rising edges.
  wire clk = ins[3] === 1'b1;

  betsi_ctrl ctrl (
      .clk      (clk),
      .en       (ins[2]),
      .integrate(ins[1]),
      .cmp      (ins[0]),
      .bias_en  (outs[12]),
      .cmp_en   (outs[11]),
      .rst      (outs[10]),
      .clamp    (outs[9]),
      .sample   (outs[8]),
      .cal_on   (outs[7]),
      .strobe   (outs[6]),
      .trim     (outs[5:1]),
      .cal_done (outs[0])
  );

  // Report each phase to the simulator's log, which the make targets show as progress
  always @(posedge outs[12]) $display("betsi: %0.1f us: bias on, calibration started", $realtime / 1e3);
  always @(negedge outs[6]) if (outs[12] && !outs[0])
      $display("betsi: %0.1f us: trial at code %0d compared", $realtime / 1e3, outs[5:1]);
  always @(posedge outs[0]) $display("betsi: %0.1f us: calibration done, code %0d", $realtime / 1e3, outs[5:1]);
  always @(negedge outs[9]) if (outs[0]) $display("betsi: %0.1f us: integration started", $realtime / 1e3);
  always @(negedge outs[8]) if (outs[0]) $display("betsi: %0.1f us: integration ended", $realtime / 1e3);

endmodule
