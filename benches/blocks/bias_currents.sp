BETSI bias, output currents at 1 uA in

.param vdd=3.3
vvdd vdd 0 {vdd}
ibias vdd ibias 1u
ven en 0 {vdd}
venb en_b 0 0
xbias ibias en en_b vbp vbn vbc ibias_on vdd 0 bias

* tap into the calibration source's pin stage, held about one VSG below vdd
von ibias_on 0 {vdd-0.9}

* replicas of the diodes MP0 and MP1 with their drains held at the diode's own level,
* so each carries exactly the current that the mirror delivers
ecp p 0 vbp 0 1
vip p pd 0
xrp pd vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
ecc c 0 vbc 0 1
vic c cd 0
xrc cd vbc vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 m=1

.control
op
* design values: 1 uA on vbp and vbc, 0.28 uA on the tap
let vbp_ua = -i(vip)*1e6
let vbc_ua = -i(vic)*1e6
let tap_ua = -i(von)*1e6
let vbp_err = abs(vbp_ua/1 - 1)*100
let vbc_err = abs(vbc_ua/1 - 1)*100
let tap_err = abs(tap_ua/0.28 - 1)*100
let bias_error_pct = max(vbp_err, max(vbc_err, tap_err))
print vbp_ua vbc_ua tap_ua bias_error_pct
.endc
.end
