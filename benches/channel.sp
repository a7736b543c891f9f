BETSI channel: enable, calibration, signal and dark integrations

.param vdd=3.3 vlogic=1.2 cf_skew=0
.include include/fixture.spice
.include include/logic.spice
.include ../top/betsi_channel.spice

xchan vdd vlogic 0 ibias iref vcm vclamp vref inn out
+ rst_lv clamp_lv sample_lv cal_on_lv strobe_lv bias_en_lv cmp_en_lv
+ trim4_lv trim3_lv trim2_lv trim1_lv trim0_lv cmp betsi_channel

* fixed feedback capacitor error, cf_skew percent of its nominal value
cskew inn xchan.octa {cf_skew*0.01*cfix}

* array controller: enable and integrate change mid-cycle, between rising clock edges
ven en_src 0 pwl(0 0 2.5u 0 2.502u {vlogic})
vint integrate_src 0 pwl(0 0 157.5u 0 157.502u {vlogic} 257.5u {vlogic} 257.502u 0
+ 291.5u 0 291.502u {vlogic} 391.5u {vlogic} 391.502u 0)

* light: the channel calibrates in the dark unless cal_light is set (a current in A until
* calibration ends at 126 us); excitation pulses end at 138 and 272 us, with a background
* decaying after each, and 1 nA of fluorescence in the first window
.param ibg=10n taubg=2u isig=1n cal_light=0
bbg vdd inn i={ibg}*((time>=128u && time<138u) ? 1 : (time>=138u && time<262u) ? exp(-(time-138u)/{taubg})
+ : (time>=262u && time<272u) ? 1 : (time>=272u) ? exp(-(time-272u)/{taubg}) : 0)
ilight vdd inn pwl(0 {cal_light} 127u {cal_light} 128u 0 148u 0 150u {isig} 266u {isig} 268u 0)

* Start from zero, with EN low, rather than from an operating point of a channel whose
* bias is off and whose summing node floats. A 400 ns step limit moved the gain by 0.02 %
* against 200 ns at tt, and 200 ns by less than 0.05 % against 20 ns.
.tran 20n 400u 0 400n uic
.save v(en) v(cal_done) v(out) v(xchan.octa) v(xchan.clamp) v(xchan.xcds.gate)
+ v(xchan.trim4) v(xchan.trim3) v(xchan.trim2) v(xchan.trim1) v(xchan.trim0)

* calibration
.meas tran t_en when v(en)='vlogic/2' rise=1
.meas tran t_done when v(cal_done)='vlogic/2' rise=1
.meas tran cal_time_us param='(t_done-t_en)*1e6'
.meas tran b4 find v(xchan.trim4) at=140u
.meas tran b3 find v(xchan.trim3) at=140u
.meas tran b2 find v(xchan.trim2) at=140u
.meas tran b1 find v(xchan.trim1) at=140u
.meas tran b0 find v(xchan.trim0) at=140u
.meas tran code param='16*(b4>vdd/2)+8*(b3>vdd/2)+4*(b2>vdd/2)+2*(b1>vdd/2)+(b0>vdd/2)'

* a search that ends on code 0 or 31 has run out of trim range, whatever the gain reads
.meas tran code_at_limit param='(code<0.5)+(code>30.5)'

* Step still settling at the last trial, whose sample opens at 123 us: the change at the
* CTIA output over the next 2 us. Light during calibration adds its own 0.02 mV a pA over
* that time.
.meas tran octa_trial find v(xchan.octa) at=123.1u
.meas tran octa_later find v(xchan.octa) at=125.1u
.meas tran settle_mv param='(octa_later-octa_trial)*1e3'

* signal integration, T_int from the clamp opening to the sample switch's gate falling
.meas tran t_clamp when v(xchan.clamp)='vdd/2' fall=1 td=150u
.meas tran t_sample when v(xchan.xcds.gate)='vdd/2' fall=1 td=150u
.meas tran t_int_us param='(t_sample-t_clamp)*1e6'
.meas tran out_signal find v(out) at=264u

* OUT after the sample switch opens at 259.0 us, against its level 5 us later
.meas tran out_at_0u2 find v(out) at=259.2u
.meas tran out_at_0u5 find v(out) at=259.5u
.meas tran out_settle_200ns_mv param='abs(out_at_0u2-out_signal)*1e3'
.meas tran out_settle_500ns_mv param='abs(out_at_0u5-out_signal)*1e3'
.meas tran out_dark find v(out) at=398u

* gain per 1 ms at OUT, against 10 mV/pA
.meas tran gain_mv_pa param='(out_dark-out_signal)*1e3/(isig*1e12)*(1e-3/(t_sample-t_clamp))'
.meas tran gain_error_signed_pct param='(gain_mv_pa/10-1)*100'
.meas tran gain_error_pct param='abs(gain_error_signed_pct)'
.end
