BETSI gain before trim, at the nominal code 12

.param vdd=3.3 vlogic=1.2 cf_skew=0 code=12
.include include/fixture.spice
.include include/sequencer.spice
.include ../top/betsi_channel.spice

xchan vdd vlogic 0 ibias iref vcm vclamp vref inn out
+ rst_lv clamp_lv sample_lv cal_on_lv strobe_lv bias_en_lv cmp_en_lv
+ trim4_lv trim3_lv trim2_lv trim1_lv trim0_lv cmp betsi_channel
cskew inn xchan.octa {cf_skew*0.01*cfix}

* two integrations of 100 us as the logic runs them: reset released at s1 and s2, clamp
* one cycle later, sample opened 100 cycles after that, reset and clamp back one cycle on
.param tint=100u s1=45u s2=185u e=2n
vrst rst_src 0 pwl(0 {vlogic} {s1} {vlogic} {s1+e} 0 {s1+tint+2u} 0 {s1+tint+2u+e} {vlogic}
+ {s2} {vlogic} {s2+e} 0 {s2+tint+2u} 0 {s2+tint+2u+e} {vlogic})
vclamp clamp_src 0 pwl(0 {vlogic} {s1+1u} {vlogic} {s1+1u+e} 0 {s1+tint+2u} 0 {s1+tint+2u+e} {vlogic}
+ {s2+1u} {vlogic} {s2+1u+e} 0 {s2+tint+2u} 0 {s2+tint+2u+e} {vlogic})
vsample sample_src 0 pwl(0 {vlogic} {s1+tint+1u} {vlogic} {s1+tint+1u+e} 0
+ {s2} 0 {s2+e} {vlogic} {s2+tint+1u} {vlogic} {s2+tint+1u+e} 0)

* light: excitation ending about 30 us before each window, decaying background, 1 nA of
* signal in the first window only
.param ibg=10n taubg=2u isig=1n
bbg vdd inn i={ibg}*((time>=5u && time<15u) ? 1 : (time>=15u && time<148u) ? exp(-(time-15u)/{taubg})
+ : (time>=148u && time<158u) ? 1 : (time>=158u) ? exp(-(time-158u)/{taubg}) : 0)
ilight vdd inn pwl(0 0 36u 0 38u {isig} 156u {isig} 158u 0)

* A 400 ns step limit, as in the channel deck, where it moved the gain by 0.02 % against 200 ns
.tran 20n 295u 0 400n uic

.meas tran t_clamp when v(xchan.clamp)='vdd/2' fall=1
.meas tran t_sample when v(xchan.sample)='vdd/2' fall=1
.meas tran t_int_us param='(t_sample-t_clamp)*1e6'
.meas tran out_signal find v(out) at=150u
.meas tran out_dark find v(out) at=290u
.meas tran gain_mv_pa param='(out_dark-out_signal)*1e3/(isig*1e12)*(1e-3/(t_sample-t_clamp))'
.meas tran gain_error_signed_pct param='(gain_mv_pa/10-1)*100'
.meas tran gain_error_pct param='abs(gain_error_signed_pct)'
.end
