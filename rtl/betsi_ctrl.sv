// BETSI channel control

`timescale 1ns / 1ps

module betsi_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       integrate,
    input  logic       cmp,
    output logic       bias_en,
    output logic       cmp_en,
    output logic       rst,
    output logic       clamp,
    output logic       sample,
    output logic       cal_on,
    output logic       strobe,
    output logic [4:0] trim,
    output logic       cal_done
);

  localparam logic [4:0] TRIM_NOMINAL = 5'd12;

  // end the bias start-up
  localparam logic [4:0] STARTUP_END = 5'd31;

  // time a search step
  localparam logic [4:0] RELEASE_RESET = 5'd4;
  localparam logic [4:0] RELEASE_CLAMP = 5'd5;
  localparam logic [4:0] CHARGE        = 5'd6;
  // Six settle cycles: the integrating loop needs about 7 time constants at
  // ss_hot before the step is within a small fraction of a trim step.
  localparam logic [4:0] SETTLE        = 5'd9;
  localparam logic [4:0] OPEN_SAMPLE   = 5'd15;
  localparam logic [4:0] COMPARE       = 5'd16;
  localparam logic [4:0] DECIDE        = 5'd17;

  logic [1:0] en_sync;
  logic [4:0] tick, tick_next;
  logic [4:0] trial, trial_next;
  logic       done_next;
  logic       phase_end;
  logic [4:0] kept;
  logic       seen_now;
  logic [1:0] seen;
  logic       held;

  // synchronise the release of en
  always_ff @(posedge clk or negedge en)
    if (!en) en_sync <= '0;
    else en_sync <= {en_sync[0], 1'b1};

  assign bias_en = en_sync[1];

  // step from start-up through one phase per trim bit (trial one-hot) to done
  assign phase_end = (trial == '0) ? tick == STARTUP_END : tick == DECIDE;

  always_comb begin
    tick_next  = tick + 5'd1;
    trial_next = trial;
    done_next  = cal_done;
    if (!bias_en || cal_done) begin
      tick_next = '0;
    end else if (phase_end) begin
      tick_next  = '0;
      trial_next = (trial == '0) ? 5'b10000 : trial >> 1;
      done_next  = trial == 5'b00001;
    end
  end

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      tick     <= '0;
      trial    <= '0;
      cal_done <= 1'b0;
      cmp_en   <= 1'b0;
    end else begin
      tick     <= tick_next;
      trial    <= trial_next;
      cal_done <= done_next;
      cmp_en   <= trial_next != '0;
    end

  // search the trim code from 0, MSB first
  // Move trim only at the edge that raises rst for a new step or for the end of
  // the search, so the feedback array never switches while the integrator runs.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      kept <= '0;
      trim <= TRIM_NOMINAL;
    end else begin
      if (trial_next != '0 && tick_next == DECIDE && !cmp) kept <= kept | trial;
      if (bias_en && !cal_done && phase_end) trim <= kept | trial_next;
    end

  // track integrate, ignored until calibrated
  assign seen_now = integrate && cal_done;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      seen <= '0;
      held <= 1'b0;
    end else begin
      seen <= {seen[0], seen_now};
      held <= held || seen_now;
    end

  // drive the switches
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      {rst, clamp, sample, cal_on, strobe} <= 5'b11100;
    end else if (trial_next != '0) begin
      rst    <= tick_next < RELEASE_RESET;
      clamp  <= tick_next < RELEASE_CLAMP;
      sample <= tick_next < OPEN_SAMPLE;
      cal_on <= tick_next >= CHARGE && tick_next < SETTLE;
      strobe <= tick_next == COMPARE;
    end else if (done_next) begin
      // T_int runs from the clamp opening to the sample opening, one edge
      // later each, so it equals the number of edges that saw integrate high.
      rst    <= !(seen_now || seen != '0);
      clamp  <= seen == '0;
      sample <= seen_now || seen[0] || !held;
      cal_on <= 1'b0;
      strobe <= 1'b0;
    end else begin
      {rst, clamp, sample, cal_on, strobe} <= 5'b11100;
    end

endmodule
