// BETSI model parameters

`timescale 1ns / 1ps

module betsi_params (
    output logic loaded,
    output real  vcm,
    output real  vclamp,
    output real  vref,
    output real  ota_gain,
    output real  ota_time,
    output real  c_in,
    output real  c_fixed,
    output real  c_bit0,
    output real  c_bit1,
    output real  c_bit2,
    output real  c_bit3,
    output real  c_bit4,
    output real  i_cal,
    output real  t_clock,
    output real  g_cds,
    output real  pedestal,
    output real  pedestal_slope,
    output real  pedestal_curve,
    output real  clamp_pedestal,
    output real  g_sf,
    output real  v_sf,
    output real  cmp_offset,
    output real  i_dark
);

  logic file_loaded;

  localparam NAMES = {
    "vcm vclamp vref ota_gain c_in c_fixed c_bit0 c_bit1 c_bit2 c_bit3 c_bit4 i_cal t_clock ",
    "g_cds pedestal pedestal_slope g_sf v_sf cmp_offset i_dark ota_time pedestal_curve clamp_pedestal"
  };

  betsi_value_file #(
      .PLUSARG("params"),
      .NAMES(NAMES)
  ) file (
      .loaded(file_loaded)
  );

  assign vcm            = file.values[0];
  assign vclamp         = file.values[1];
  assign vref           = file.values[2];
  assign ota_gain       = file.values[3];
  assign c_in           = file.values[4];
  assign c_fixed        = file.values[5];
  assign c_bit0         = file.values[6];
  assign c_bit1         = file.values[7];
  assign c_bit2         = file.values[8];
  assign c_bit3         = file.values[9];
  assign c_bit4         = file.values[10];
  assign i_cal          = file.values[11];
  assign t_clock        = file.values[12];
  assign g_cds          = file.values[13];
  assign pedestal       = file.values[14];
  assign pedestal_slope = file.values[15];
  assign g_sf           = file.values[16];
  assign v_sf           = file.values[17];
  assign cmp_offset     = file.values[18];
  assign i_dark         = file.values[19];
  assign ota_time       = file.values[20];
  assign pedestal_curve = file.values[21];
  assign clamp_pedestal = file.values[22];

  // refuse values that no channel can have
  initial begin
    loaded = 1'b0;
    wait (file_loaded === 1'b1);
    #0;
    if (!(ota_gain > 0 && ota_time >= 0 && c_in >= 0 && c_fixed > 0 && c_bit0 > 0 && c_bit1 > 0 && c_bit2 > 0 &&
          c_bit3 > 0 && c_bit4 > 0 && i_cal > 0 && t_clock > 0 && g_cds > 0 && g_sf > 0))
      $fatal(1, "gains, capacitances, i_cal and t_clock must be positive (c_in may be zero)");
    if (!(vclamp > vref)) $fatal(1, "vclamp must lie above vref");
    loaded = 1'b1;
  end

endmodule
