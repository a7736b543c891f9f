BETSI CTIA core, feedback capacitance at the nominal code

.param vdd=3.3 vlogic=1.2 isig=1n
vvdd vdd 0 {vdd}
vvlogic vlogic 0 {vlogic}
ibias vdd ibias 1u
xbias ibias vdd 0 vbp vbn vbc vdd vdd 0 bias
vvcm vcm_src 0 1.8
rvcm vcm_src vcm 1k
cvcm vcm 0 10p

* reset released at 5 us, code 12 held through the level shifters
vrst_lv rst_src 0 pwl(0 {vlogic} 5u {vlogic} 5.002u 0)
xbuf_rst rst_lv rst_src vlogic 0 sg13g2_buf_1
xls_rst rst_lv rst rst_b vdd vlogic 0 lvlup
vt3 trim_hi 0 {vlogic}
vt0 trim_lo 0 0
xls4 trim_lo t4 tb4 vdd vlogic 0 lvlup
xls3 trim_hi t3 tb3 vdd vlogic 0 lvlup
xls2 trim_hi t2 tb2 vdd vlogic 0 lvlup
xls1 trim_lo t1 tb1 vdd vlogic 0 lvlup
xls0 trim_lo t0 tb0 vdd vlogic 0 lvlup

* photodiode and the clamped CDS as the loads
ipd vdd inn {isig}
cpd inn vdd 0.5p
xcore inn vcm out rst rst_b t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vbp vbn vdd 0 ctia_core
ccl out 0 2.4p

.tran 20n 40u
.meas tran out_start find v(out) at=10u
.meas tran out_end find v(out) at=30u
.meas tran cf_ff param='isig*20e-6/(out_start-out_end)*1e15'
.meas tran out_reset_v find v(out) at=4u

* Summing node in reset and while the output ramps: the OTA needs an input that grows with
* the ramp rate, and the charge that it leaves on the input capacitance misses the output.
.meas tran inn_reset_v find v(inn) at=4u
.meas tran inn_ramp_v avg v(inn) from=15u to=25u
.meas tran ota_time_ns param='(inn_ramp_v-inn_reset_v)*20e-6/(out_start-out_end)*1e9'
.end
