BETSI calibration current for the model

.param vdd=3.3
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 1n

* reference drawn to ground as in the channel fixture
iiref iref 0 40n
riref iref 0 1t
ciref iref 0 1p

* bias cell, whose always-on tap biases the source's pin stage
ibias vdd ibias 1u
xbias ibias vdd 0 vbp vbn vbc ibias_on vdd 0 bias

* source on, summing node and dump held at VCM
vinn inn 0 1.8
vdump dump 0 1.8
von on_src 0 {vdd}
ron on_src on 1k
vonb on_b_src 0 0
ronb on_b_src on_b 1k
xcal iref inn dump on on_b ibias_on vdd 0 cal_isrc

.control
op
let i_cal = i(vinn)
print i_cal
.endc
.end
