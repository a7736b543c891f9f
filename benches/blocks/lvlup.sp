BETSI level shifter block bench
.param vdd=3.3 vlogic=1.2

* power the shifter from its own sources
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}
vdut_hv vdd_dut 0 {vdd}
vdut_lv vlogic_dut 0 {vlogic}

* drive the input from a kit buffer
va a 0 pulse(0 {vlogic} 20n 0.2n 0.2n 100n 200n)
xbuf in a vlogic 0 sg13g2_buf_1

* load each output with a few transmission gates
xdut in out out_b vdd_dut vlogic_dut 0 lvlup
cout out 0 50f
cout_b out_b 0 50f

.csparam half_vdd={vdd/2}
.csparam half_vlogic={vlogic/2}
.save v(in) v(out) v(out_b) i(vdut_hv) i(vdut_lv)

.control
echo "lvlup: one rising and one falling input edge"
tran 20p 220n

* time both edges from in to out and out_b at half swing
meas tran out_rise trig v(in) val=$&half_vlogic rise=1 targ v(out) val=$&half_vdd rise=1
meas tran out_fall trig v(in) val=$&half_vlogic fall=1 targ v(out) val=$&half_vdd fall=1
meas tran out_b_fall trig v(in) val=$&half_vlogic rise=1 targ v(out_b) val=$&half_vdd fall=1
meas tran out_b_rise trig v(in) val=$&half_vlogic fall=1 targ v(out_b) val=$&half_vdd rise=1

* average both supply currents late after each edge
meas tran ihv_high avg i(vdut_hv) from=100n to=120n
meas tran ilv_high avg i(vdut_lv) from=100n to=120n
meas tran ihv_low avg i(vdut_hv) from=200n to=220n
meas tran ilv_low avg i(vdut_lv) from=200n to=220n

* keep the slower edge and the leakier state
let rise = out_rise
if out_b_rise > rise
  let rise = out_b_rise
end
let fall = out_fall
if out_b_fall > fall
  let fall = out_b_fall
end
let delay = rise
if fall > delay
  let delay = fall
end
let static = abs(ihv_high) + abs(ilv_high)
if abs(ihv_low) + abs(ilv_low) > static
  let static = abs(ihv_low) + abs(ilv_low)
end

* report
let rise_ns = rise * 1e9
let fall_ns = fall * 1e9
let delay_ns = delay * 1e9
let static_na = static * 1e9
echo "lvlup_rise_ns = $&rise_ns"
echo "lvlup_fall_ns = $&fall_ns"
echo "lvlup_delay_ns = $&delay_ns"
echo "lvlup_static_na = $&static_na"
.endc
.end
