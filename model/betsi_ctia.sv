// BETSI CTIA model

`timescale 1ns / 1ps

module betsi_ctia (
    input  logic       clk,
    input  logic       rst,
    input  logic [4:0] trim,
    input  real        i_in,
    input  real        vcm,
    input  real        ota_gain,
    input  real        ota_time,
    input  real        c_in,
    input  real        c_fixed,
    input  real        c_bit0,
    input  real        c_bit1,
    input  real        c_bit2,
    input  real        c_bit3,
    input  real        c_bit4,
    output real        octa,
    output real        c_feedback,
    output real        c_effective
);

  real charge = 0.0;
  real current = 0.0;
  real last = 0.0;
  real v_inn = 0.0;
  real now, c_parked, c_input, v_ramp, settle;
  bit  was_reset = 1'b1;

  // feedback array: selected bits in the loop, parked bits at the input
  always @* begin
    c_feedback = c_fixed + ((trim[0] === 1'b1) ? c_bit0 : 0.0) + ((trim[1] === 1'b1) ? c_bit1 : 0.0)
        + ((trim[2] === 1'b1) ? c_bit2 : 0.0) + ((trim[3] === 1'b1) ? c_bit3 : 0.0)
        + ((trim[4] === 1'b1) ? c_bit4 : 0.0);
    c_parked = c_fixed + c_bit0 + c_bit1 + c_bit2 + c_bit3 + c_bit4 - c_feedback;

    // finite OTA gain: Cf_eff = Cf + (Cf + Cin) / A
    c_effective = c_feedback + (c_feedback + c_in + c_parked) / ota_gain;
  end

  // Evaluate on every clock edge as well as on every input change. The CDS
  // switches move just after a clock edge, and they must read the output of
  // that instant rather than that of the last input change.
  always @(posedge clk or rst or c_effective or i_in or vcm) begin
    now = $realtime * 1e-9;

    // Integrate the current since the last event, unless in reset. While the output
    // ramps, the OTA needs an input of I * ota_time / Cf, which settles with
    // (Cin + Cf) * ota_time / Cf, and the charge on the input capacitance misses Cf.
    c_input = c_in + c_parked;
    if (!was_reset) begin
      charge += current * (now - last);
      v_ramp = current * ota_time / c_feedback;
      settle = (c_input + c_feedback) * ota_time / c_feedback;
      v_inn  = (settle > 0.0) ? v_ramp + (v_inn - v_ramp) * $exp(-(now - last) / settle) : v_ramp;
    end
    last      = now;
    current   = i_in;
    was_reset = rst !== 1'b0;
    if (was_reset) begin
      charge = 0.0;
      v_inn  = 0.0;
    end

    octa = vcm - charge / c_effective + v_inn * (c_input + c_feedback) / c_feedback;
  end

endmodule
