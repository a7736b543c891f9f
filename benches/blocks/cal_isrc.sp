BETSI calibration source, power-up, output current and compliance

.param vdd=3.3 cpin=1 start=0

* Start 0 ramps VDD from zero and raises EN 2.5 us after VDD is up. Start 1 has EN high with
* VDD, low from 40 to 60 us, then high again. The first trial comes 37 us after the last EN
* rise, as in the channel, whose bias enable is synchronised to about 5 us.
.param t_off={start > 0.5 ? 40u : 5.5u}
.param t_en={start > 0.5 ? 60u : 7.5u}
.csparam t_en={t_en}

* Supply ramped from zero over 5 us, with the fixture's source resistance. A step through
* 1 Ohm onto 1 nF stalled ngspice 0.18 us in at the fs corner, and a 1 us ramp 0.77 us in
* at ss_cold.
vvdd vdd_src 0 dc {vdd} pwl(0 0 5u {vdd})
rvdd vdd_src vdd 1
cvdd vdd 0 1n

* Bias cell, enabled through the drive of a logic output. Its 1 uA rises with VDD, because
* the full current from zero VDD would lift the diode node above the supply.
ibias vdd ibias dc 1u pwl(0 0 5u 1u)
rbias_out vdd ibias 1g
ven en_src 0 pwl(0 0 5u {start*vdd} {t_off} {start*vdd} {t_off+2n} 0 {t_en} 0 {t_en+2n} {vdd})
ren en_src en 1k
venb en_b_src 0 pwl(0 0 5u {(1-start)*vdd} {t_off} {(1-start)*vdd} {t_off+2n} {vdd} {t_en} {vdd}
+ {t_en+2n} 0)
renb en_b_src en_b 1k
xbias ibias en en_b vbp vbn vbc ibias_on vdd 0 bias

* reference drawn to ground from a high-impedance sink onto the pin's capacitance, stepped up
* 1 % late in the run
iiref iref 0 dc 40n pwl(0 40n {t_en+125u} 40n {t_en+125.1u} 40.4n)
riref iref 0 1t
ciref iref 0 {cpin*1p}

* summing node and dump held at VCM, each through a current probe; the cell's own supply
* through a probe
vinn inn 0 1.8
vdump dump 0 1.8
von on_src 0 {vdd}
ron on_src on 1k
vonb on_b_src 0 0
ronb on_b_src on_b 1k
vcell vdd vdd_cell 0
vtap ibias_on_cell ibias_on 0
xcal iref inn dump on on_b ibias_on_cell vdd_cell 0 cal_isrc

* Resolve currents ten times finer than the default, since the pin stage and the follower
* run on tens of nA. Before the stacks carried their strap wiring, the default stalled on vdd
* within the first microsecond of the ramp in some runs with 0.2 pF on the pin; with it,
* 1e-14 stalled once (tt, 0.2 pF, from power-up), and 1e-13 and the default ran all 20.
.option abstol=1e-13

.control
save i(vinn) i(vcell) i(vtap) v(vdd) v(iref) v(en) v(xcal.g) v(xcal.d) v(xcal.c)
+ v(xcal.oc) v(xcal.od)

* Run from power-up or through the EN cycle. The search lasts from the first trial to 121 us
* after EN, as in the channel.
let t_first = t_en + 37u
let t_search = t_en + 121u
let t_settled = t_en + 122u
let t_step = t_en + 124.9u
let t_peak = t_en + 165u
let t_final = t_en + 185u
let t_stop = t_en + 195u
tran 20n $&t_stop 0 200n uic
meas tran first_trial find i(vinn) at=$&t_first
meas tran settled avg i(vinn) from=$&t_settled to=$&t_step
meas tran search_high max i(vinn) from=$&t_first to=$&t_search
meas tran search_low min i(vinn) from=$&t_first to=$&t_search
meas tran step_peak max i(vinn) from=$&t_step to=$&t_peak
meas tran step_final avg i(vinn) from=$&t_final to=$&t_stop
meas tran pin_trial find v(iref) at=$&t_first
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
let drain_v = v(xcal.d)
let regulator_v = v(xcal.c)
let cell_supply_ua = i(vcell)*1e6
let tap_ua = i(vtap)*1e6
let cascode_vsd_v = v(xcal.oc) - v(xcal.od)
print cal_na cal_error_pct iref_pin_v gate_v drain_v regulator_v cell_supply_ua tap_ua
print cascode_vsd_v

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
