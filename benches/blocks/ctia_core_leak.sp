BETSI CTIA core, leakage into the summing node

.param vdd=3.3 vlogic=1.2 vcm=1.8

* Ground is VCM, so the summing node sits at 0 V. Each of the 61 MIM units on it has a
* 55 mOhm series resistor in the kit model, and with the node at 1.8 V the rounding of
* those terms moves the probe current in steps of about 0.2 pA (2.9 pA in all at tt).
vvss vss 0 {-vcm}
vvdd vdd vss {vdd}
vvlogic vlogic vss {vlogic}
ibias vdd ibias 1u
xbias ibias vdd vss vbp vbn vbc vdd vdd vss bias
vvcm vcm 0 0

* reset open, code 11 held through the level shifters
vrst_lv rst_lv vss 0
xls_rst rst_lv rst rst_b vdd vlogic vss lvlup
vt1 trim_hi vss {vlogic}
vt0 trim_lo vss 0
xls4 trim_lo t4 tb4 vdd vlogic vss lvlup
xls3 trim_hi t3 tb3 vdd vlogic vss lvlup
xls2 trim_lo t2 tb2 vdd vlogic vss lvlup
xls1 trim_hi t1 tb1 vdd vlogic vss lvlup
xls0 trim_hi t0 tb0 vdd vlogic vss lvlup

* summing node held at VCM through the probe, output forced over the swing
vprobe vcm inn 0
vout out vss 1.2
xcore inn vcm out rst rst_b t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vbp vbn vdd vss ctia_core
.csparam vcm_level={vcm}

.control
echo "ctia_core_leak: output forced from 0.4 to 1.9 V"
dc vout 0.4 1.9 0.25
let leak_pa = -i(vprobe)*1e12
print leak_pa

* keep the level with the largest magnitude, with its sign
let worst = vecmax(abs(leak_pa))
let index = 0
let found = 0
while index < length(leak_pa)
  if abs(leak_pa[index]) = worst
    let found = index
  end
  let index = index + 1
end
let inn_leak_pa = leak_pa[found]
let inn_leak_out_v = v(out)[found] - v(vss)[found]
print inn_leak_pa inn_leak_out_v

* With the output at VCM the reset switch has no drain-source voltage, so only its
* junction and gate-induced leakage on the summing node is left. The rest of inn_leak_pa
* is the fixed 1 fS drain-source conductance that the PSP model adds to each reset device.
echo "ctia_core_leak: output at VCM"
alter vout dc=$&vcm_level
op
let inn_leak_vcm_pa = -i(vprobe)*1e12
print inn_leak_vcm_pa
.endc
.end
