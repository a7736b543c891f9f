// BETSI calibration and integration sequence

`timescale 1ns / 1ps

module betsi_sequence (
    input  logic       clk,
    input  logic       clamp,
    input  logic       sample,
    input  logic [4:0] trim,
    input  logic       cal_done,
    input  real        out,
    input  real        t_clock,
    output logic       en,
    output logic       integrate,
    output real        i_photo
);

  // most cycles that calibration may take after EN
  localparam int CAL_LIMIT = 300;

  // timetable of the channel bench, in cycles after EN
  localparam real SIGNAL_START = 155.0;
  localparam real LIGHT_LEAD = 7.5;
  localparam real READ_DELAY = 6.5;
  localparam real LIGHT_TAIL = 8.5;
  localparam real DARK_GAP = 34.0;

  realtime en_rise, done_rise, clamp_fall, sample_fall;

  initial begin
    en = 1'b0;
    integrate = 1'b0;
    i_photo = 0.0;
  end

  always @(posedge cal_done) done_rise = $realtime;
  always @(negedge clamp) clamp_fall = $realtime;
  always @(negedge sample) sample_fall = $realtime;

  // wait until a time in cycles after EN
  task automatic at(input real cycles);
    realtime target = en_rise + cycles * t_clock * 1e9;
    if (target > $realtime) #(target - $realtime);
  endtask

  // Hold INTEGRATE high over whole cycles and return T_int in seconds, or a
  // negative value when the switches did not move.
  task automatic integrate_for(input real start, input int cycles, output real t_int);
    realtime begun;
    at(start);
    begun = $realtime;
    integrate = 1'b1;
    at(start + cycles);
    integrate = 1'b0;
    at(start + cycles + 3.0);
    if (clamp_fall > begun && sample_fall > clamp_fall) t_int = (sample_fall - clamp_fall) * 1e-9;
    else t_int = -1.0;
  endtask

  // Drop EN, raise it two falling clock edges later, calibrate, then run a
  // signal and a dark integration. The clock must be running.
  task automatic run(input real i_signal, input real i_light, input int cycles, output int code,
                     output real gain, output real t_int, output real cal_time, output bit ok);
    real t_int_dark, out_signal, out_dark, dark_start;
    int  waited;

    ok = 1'b0;
    code = -1;
    gain = 0.0;
    t_int = 0.0;
    cal_time = 0.0;

    // enable, in the dark unless light during calibration is asked for
    en = 1'b0;
    integrate = 1'b0;
    i_photo = i_light;
    repeat (2) @(negedge clk);
    en = 1'b1;
    en_rise = $realtime;

    // calibrate
    waited = 0;
    while (cal_done !== 1'b1 && waited < CAL_LIMIT) begin
      @(posedge clk);
      #1 waited++;
    end
    if (cal_done !== 1'b1) $display("ERROR: no cal_done within %0d cycles of EN", CAL_LIMIT);
    else begin
      cal_time = (done_rise - en_rise) * 1e-9;
      code = trim;
      @(posedge clk);
      #1 i_photo = 0.0;

      // signal window
      at(SIGNAL_START - LIGHT_LEAD);
      i_photo = i_signal;
      integrate_for(SIGNAL_START, cycles, t_int);
      at(SIGNAL_START + cycles + READ_DELAY);
      out_signal = out;
      at(SIGNAL_START + cycles + LIGHT_TAIL);
      i_photo = 0.0;

      // dark window
      dark_start = SIGNAL_START + cycles + DARK_GAP;
      integrate_for(dark_start, cycles, t_int_dark);
      at(dark_start + cycles + READ_DELAY);
      out_dark = out;

      // gain per 1 ms at OUT, in mV/pA
      if (t_int <= 0.0 || t_int_dark <= 0.0)
        $display("ERROR: the clamp or sample switch did not open in an integration");
      else begin
        gain = (out_dark - out_signal) * 1e3 / (i_signal * 1e12) * (1e-3 / t_int);
        ok = 1'b1;
      end
    end
  endtask

endmodule
