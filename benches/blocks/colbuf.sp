BETSI column buffer, gain and levels

.param vdd=3.3
vvdd vdd 0 {vdd}
ibias vdd ibias 1u
xbias ibias vdd 0 vbp vbn vbc vdd vdd 0 bias

* hold level swept over the CDS swing, OUT on its column line
vin in 0 1.5
xbuf in out vbp vbc vdd 0 colbuf
ccol out 0 1p

.control
dc vin 0.1 1.5 0.01
let out_top_v = v(out)[140]
let out_bottom_v = v(out)[0]
let buffer_gain = (v(out)[140] - v(out)[0])/1.4
let slope = deriv(v(out))
let buffer_gain_min = vecmin(slope)
print out_top_v out_bottom_v buffer_gain buffer_gain_min
.endc
.end
