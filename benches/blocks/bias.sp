BETSI bias, levels and unit currents

.param vdd=3.3
vvdd vdd 0 {vdd}
ibias vdd ibias 1u
ven en 0 {vdd}
venb en_b 0 0
xbias ibias en en_b vbp vbn vbc vdd vdd 0 bias

* unit loads: a PMOS source at vbp, an NMOS sink at vbn, a cascoded PMOS source
vp p 0 1.8
xp p vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
vn n 0 1.5
xn n vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
vc c 0 2.4
xc1 mid vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xc2 c vbc mid vdd sg13_hv_pmos w=2u l=4u ng=1 m=1

.control
op
let vbp_v = v(vbp)
let vbn_v = v(vbn)
let vbc_v = v(vbc)
let unit_p_ua = i(vp)*1e6
let unit_n_ua = -i(vn)*1e6
let cascode_ua = i(vc)*1e6
let cascode_vsd_v = v(vdd) - v(mid)
let bias_supply_ua = -i(vvdd)*1e6
print vbp_v vbn_v vbc_v unit_p_ua unit_n_ua cascode_ua cascode_vsd_v

* disabled
alter ven dc=0
let vdd_now = v(vdd)
alter venb dc=$&vdd_now
op
let off_supply_ua = -i(vvdd)*1e6 - 1
print off_supply_ua
.endc
.end
