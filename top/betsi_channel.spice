* BETSI channel

.subckt betsi_channel vdd vlogic vss ibias iref vcm vclamp vref inn out
+ rst_lv clamp_lv sample_lv cal_on_lv strobe_lv bias_en_lv cmp_en_lv
+ trim4_lv trim3_lv trim2_lv trim1_lv trim0_lv cmp

* level shifters, 1.2 V to 3.3 V
xls_rst     rst_lv     rst     rst_b     vdd vlogic vss lvlup
xls_clamp   clamp_lv   clamp   clamp_b   vdd vlogic vss lvlup
xls_sample  sample_lv  sample  sample_b  vdd vlogic vss lvlup
xls_cal_on  cal_on_lv  cal_on  cal_on_b  vdd vlogic vss lvlup
xls_strobe  strobe_lv  strobe  strobe_b  vdd vlogic vss lvlup
xls_bias_en bias_en_lv bias_en bias_en_b vdd vlogic vss lvlup
xls_cmp_en  cmp_en_lv  cmp_en  cmp_en_b  vdd vlogic vss lvlup
xls_trim4   trim4_lv   trim4   trim_b4   vdd vlogic vss lvlup
xls_trim3   trim3_lv   trim3   trim_b3   vdd vlogic vss lvlup
xls_trim2   trim2_lv   trim2   trim_b2   vdd vlogic vss lvlup
xls_trim1   trim1_lv   trim1   trim_b1   vdd vlogic vss lvlup
xls_trim0   trim0_lv   trim0   trim_b0   vdd vlogic vss lvlup

* bias
xbias ibias bias_en bias_en_b vbp vbn vbc ibias_on vdd vss bias

* integrator, CDS and column buffer
xcore inn vcm octa rst rst_b trim4 trim3 trim2 trim1 trim0
+ trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vbp vbn vdd vss ctia_core
xcds octa vclamp clamp clamp_b sample_b vbn x hold vdd vss cds
xbuf hold out vbp vbc vdd vss colbuf

* calibration source, parked on VCM when off
xcal iref inn vcm cal_on cal_on_b ibias_on vdd vss cal_isrc

* comparator against VREF
xcmp out vref strobe strobe_b vbp vbc cmp_en cmp_en_b cmp vdd vlogic vss comparator

* estimated loads of the routes between cells, until the channel is assembled; the wiring
* inside each cell comes from its extraction
cw_hold hold vss 3f
cw_vbp  vbp  vss 20f
cw_vbc  vbc  vss 20f
.ends betsi_channel
