BETSI calibration source alone, first-trial current from power-up

.param vdd=3.3 cpin=1

* The first trial comes 37 us after EN, which rises 2.5 us after VDD is up, as in the channel
.param t_en=7.5u
.csparam t_en={t_en}

* Ramp the supply from zero over 5 us through the fixture's source resistance
vvdd vdd_src 0 dc {vdd} pwl(0 0 5u {vdd})
rvdd vdd_src vdd 1
cvdd vdd 0 1n

* Sink the bias cell's always-on tap, which rises with the supply as its IBIAS does
itap ibias_on 0 dc 0.28u pwl(0 0 5u 0.28u)

* Draw the reference to ground from a high-impedance sink onto the pin's capacitance
iiref iref 0 dc 40n
riref iref 0 1t
ciref iref 0 {cpin*1p}

* Hold the summing node and dump at VCM, and steer the output to the summing node
vinn inn 0 1.8
vdump dump 0 1.8
von on_src 0 {vdd}
ron on_src on 1k
vonb on_b_src 0 0
ronb on_b_src on_b 1k
xcal iref inn dump on on_b ibias_on vdd 0 cal_isrc

* Resolve currents ten times finer than the default, since the pin stage and the follower
* run on tens of nA
.option abstol=1e-13

.control
* Measure the first trial against the current settled after the search
save i(vinn)
let t_first = t_en + 37u
let t_settled = t_en + 122u
let t_stop = t_en + 125u
tran 20n $&t_stop 0 200n uic
meas tran first_trial find i(vinn) at=$&t_first
meas tran settled avg i(vinn) from=$&t_settled to=$&t_stop
let first_trial_na = first_trial*1e9
let settled_na = settled*1e9
let settle_error_pct = abs(first_trial/settled - 1)*100
print first_trial_na settled_na settle_error_pct
.endc
.end
