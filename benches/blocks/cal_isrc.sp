BETSI calibration source, power-up, output current and compliance

.param vdd=3.3

* Supply ramped from zero over 5 us, with the fixture's source resistance. A step through
* 1 Ohm onto 1 nF stalled ngspice 0.18 us in at the fs corner, and a 1 us ramp 0.77 us in
* at ss_cold.
vvdd vdd_src 0 dc {vdd} pwl(0 0 5u {vdd})
rvdd vdd_src vdd 1
cvdd vdd 0 1n

* reference drawn to ground from a high-impedance sink, stepped up 1 % late in the run
iiref iref 0 dc 40n pwl(0 40n 130u 40n 130.1u 40.4n)
riref iref 0 1t
ciref iref 0 1p

* summing node and dump held at VCM, each through a current probe
vinn inn 0 1.8
vdump dump 0 1.8
von on_src 0 {vdd}
ron on_src on 1k
vonb on_b_src 0 0
ronb on_b_src on_b 1k
xcal iref inn dump on on_b vdd 0 cal_isrc

.control
save i(vinn) i(vvdd) v(vdd) v(iref) v(xcal.g)

* power-up from zero: the first calibration charge starts at 42 us, 37 us after VDD is up,
* where the channel's starts 42 us after, and the search lasts until 126 us
tran 20n 200u 0 200n uic
meas tran first_trial find i(vinn) at=42u
meas tran settled avg i(vinn) from=127u to=129.9u
meas tran search_high max i(vinn) from=42u to=126u
meas tran search_low min i(vinn) from=42u to=126u
meas tran step_peak max i(vinn) from=130u to=170u
meas tran step_final avg i(vinn) from=190u to=200u
let first_trial_na = first_trial*1e9
let settled_na = settled*1e9
let settle_error_pct = abs(first_trial/settled - 1)*100
let search_error_pct = max(abs(search_high/settled - 1), abs(search_low/settled - 1))*100
let step_overshoot_pct = (step_peak - step_final)/(step_final - settled)*100
print first_trial_na settled_na settle_error_pct search_error_pct step_overshoot_pct

* settled operating point
op
let cal_na = i(vinn)*1e9
let cal_error_pct = (cal_na/40 - 1)*100
let iref_pin_v = v(iref)
let gate_v = v(xcal.g)
let cell_supply_ua = -i(vvdd)*1e6
print cal_na cal_error_pct iref_pin_v gate_v cell_supply_ua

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
