BETSI calibration source, output current and compliance

.param vdd=3.3
vvdd vdd 0 {vdd}

* reference drawn to ground from a high-impedance sink
iiref iref 0 40n
riref iref 0 1t

* summing node and dump held at VCM, each through a current probe
vinn inn 0 1.8
vdump dump 0 1.8
von on 0 {vdd}
vonb on_b 0 0
xcal iref inn dump on on_b vdd 0 cal_isrc

.control
op
let cal_na = i(vinn)*1e9
let cal_error_pct = (cal_na/40 - 1)*100
print cal_na cal_error_pct

* compliance over the integrator's swing at the summing node
dc vinn 1.5 2.1 0.3
let cal_low_na = i(vinn)[0]*1e9
let cal_high_na = i(vinn)[2]*1e9
print cal_low_na cal_high_na

* off: steered to the dump
alter von dc=0
let vdd_now = v(vdd)
alter vonb dc=$&vdd_now
op
let cal_off_pa = i(vinn)*1e12
print cal_off_pa
.endc
.end
