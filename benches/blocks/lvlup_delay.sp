BETSI level shifter alone, delay of its slowest edge

.param vdd=3.3 vlogic=1.2
vvdd vdd 0 {vdd}
vvlogic vlogic 0 {vlogic}

* input with the 2 ns edges of the logic clock, one pulse of 100 ns
vin in 0 pulse(0 {vlogic} 20n 2n 2n 100n 200n)

* each output loaded by a few transmission gates
xdut in out out_b vdd vlogic 0 lvlup
cout out 0 50f
cout_b out_b 0 50f

.csparam half_vdd={vdd/2}
.csparam half_vlogic={vlogic/2}
.save v(in) v(out) v(out_b)

.control
echo "lvlup_delay: one rising and one falling input edge"
tran 20p 220n

* time both edges from in to out and out_b at half swing
meas tran out_rise trig v(in) val=$&half_vlogic rise=1 targ v(out) val=$&half_vdd rise=1
meas tran out_fall trig v(in) val=$&half_vlogic fall=1 targ v(out) val=$&half_vdd fall=1
meas tran out_b_fall trig v(in) val=$&half_vlogic rise=1 targ v(out_b) val=$&half_vdd fall=1
meas tran out_b_rise trig v(in) val=$&half_vlogic fall=1 targ v(out_b) val=$&half_vdd rise=1

* report the slowest of the four
let delay = max(max(out_rise, out_fall), max(out_b_fall, out_b_rise))
let delay_ns = delay * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
