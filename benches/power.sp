BETSI supply power during integration

.param vdd=3.3 vlogic=1.2 cf_skew=0
.include include/fixture.spice
.include include/logic.spice
.include ../top/betsi_channel.spice

xchan vdd vlogic 0 ibias iref vcm vclamp vref inn out
+ rst_lv clamp_lv sample_lv cal_on_lv strobe_lv bias_en_lv cmp_en_lv
+ trim4_lv trim3_lv trim2_lv trim1_lv trim0_lv cmp betsi_channel
cskew inn xchan.octa {cf_skew*0.01*cfix}

* enable, calibrate in the dark, then integrate 1 nA for 100 cycles
ven en_src 0 pwl(0 0 2.5u 0 2.502u {vlogic})
vint integrate_src 0 pwl(0 0 135.5u 0 135.502u {vlogic} 235.5u {vlogic} 235.502u 0)
ilight vdd inn pwl(0 0 128u 0 130u 1n)

* Start from zero, with EN low, rather than from an operating point of a channel whose
* bias is off and whose summing node floats.
.tran 20n 240u 0 400n uic

* Power of both supplies. The logic runs in d_cosim here and draws no supply current;
* benches/power.tcl adds its own supply, run on transistors in power_logic.sp.
.meas tran i_vdd avg i(vvdd) from=140u to=230u
.meas tran i_vlogic avg i(vvlogic) from=140u to=230u
.meas tran power_channel_uw param='-(i_vdd*vdd + i_vlogic*vlogic)*1e6'
.meas tran power_vdd_uw param='-i_vdd*vdd*1e6'
.meas tran power_vlogic_uw param='-i_vlogic*vlogic*1e6'
.end
