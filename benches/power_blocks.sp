BETSI supply current of each block in integration

.param vdd=3.3 vlogic=1.2 code=12

* Each block on its own probe of one supply. The bias reference is drawn from VDD, as in the
* power bench.
vvdd vdd 0 {vdd}
vvlogic vlogic 0 {vlogic}
vp_core vdd vdd_core 0
vp_cds vdd vdd_cds 0
vp_buf vdd vdd_buf 0
vp_cal vdd vdd_cal 0
vp_bias vdd vdd_bias 0
vp_cmp vdd vdd_cmp 0
vp_cmp_lv vlogic vlogic_cmp 0
vp_ref vdd vdd_ref 0
ibias vdd_ref ibias 1u

* references as in the channel fixture
vvcm vcm_src 0 1.8
rvcm vcm_src vcm 1k
vvclamp vclamp_src 0 1.5
rvclamp vclamp_src vclamp 1k
vvref vref_src 0 0.307
rvref vref_src vref 1k
iiref iref 0 40n
riref iref 0 1t

* integration: reset and clamp open, sample closed, calibration source steered to VCM,
* comparator off, code 12
.param b4=0 b3=1 b2=1 b1=0 b0=0
vrst rst 0 0
vrstb rst_b 0 {vdd}
vclamp clamp 0 0
vclampb clamp_b 0 {vdd}
vsampleb sample_b 0 0
vt4 trim4 0 {b4*vdd}
vt3 trim3 0 {b3*vdd}
vt2 trim2 0 {b2*vdd}
vt1 trim1 0 {b1*vdd}
vt0 trim0 0 {b0*vdd}
vtb4 trim_b4 0 {(1-b4)*vdd}
vtb3 trim_b3 0 {(1-b3)*vdd}
vtb2 trim_b2 0 {(1-b2)*vdd}
vtb1 trim_b1 0 {(1-b1)*vdd}
vtb0 trim_b0 0 {(1-b0)*vdd}
ven en 0 {vdd}
venb en_b 0 0
vcal_on cal_on 0 0
vcal_onb cal_on_b 0 {vdd}
vcmp_en cmp_en 0 0
vcmp_enb cmp_en_b 0 {vdd}
vstrobe strobe 0 0
vstrobeb strobe_b 0 {vdd}

* the channel's blocks, with the photodiode and the column line
xbias ibias en en_b vbp vbn vbc ibias_on vdd_bias 0 bias
xcore inn vcm octa rst rst_b trim4 trim3 trim2 trim1 trim0
+ trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vbp vbn vdd_core 0 ctia_core
cpd inn vdd 0.5p
xcds octa vclamp clamp clamp_b sample_b vbn x hold vdd_cds 0 cds
xbuf hold out vbp vbc vdd_buf 0 colbuf
ccol out 0 1p
xcal iref inn vcm cal_on cal_on_b ibias_on vdd_cal 0 cal_isrc
xcmp out vref strobe strobe_b vbp vbc cmp_en cmp_en_b cmp vdd_cmp vlogic_cmp 0 comparator

* the twelve level shifters at their levels in integration, on probes of their own
vp_shift vdd vdd_shift 0
vp_shift_lv vlogic vlogic_shift 0
vlv_high lv_high 0 {vlogic}
vlv_low lv_low 0 0
xls_rst lv_low ls_rst ls_rst_b vdd_shift vlogic_shift 0 lvlup
xls_clamp lv_low ls_clamp ls_clamp_b vdd_shift vlogic_shift 0 lvlup
xls_sample lv_high ls_sample ls_sample_b vdd_shift vlogic_shift 0 lvlup
xls_cal_on lv_low ls_cal_on ls_cal_on_b vdd_shift vlogic_shift 0 lvlup
xls_strobe lv_low ls_strobe ls_strobe_b vdd_shift vlogic_shift 0 lvlup
xls_bias_en lv_high ls_bias_en ls_bias_en_b vdd_shift vlogic_shift 0 lvlup
xls_cmp_en lv_low ls_cmp_en ls_cmp_en_b vdd_shift vlogic_shift 0 lvlup
xls_trim4 lv_low ls_trim4 ls_trim_b4 vdd_shift vlogic_shift 0 lvlup
xls_trim3 lv_high ls_trim3 ls_trim_b3 vdd_shift vlogic_shift 0 lvlup
xls_trim2 lv_high ls_trim2 ls_trim_b2 vdd_shift vlogic_shift 0 lvlup
xls_trim1 lv_low ls_trim1 ls_trim_b1 vdd_shift vlogic_shift 0 lvlup
xls_trim0 lv_low ls_trim0 ls_trim_b0 vdd_shift vlogic_shift 0 lvlup

* Hold the integrating loop and the open clamp at their levels with noiseless bench
* resistors, as the loop bench does; they carry no current at the operating point.
rdc octa inn 1g noisy=0
rx x vclamp 10g noisy=0
.nodeset v(octa)=1.8 v(inn)=1.8 v(x)=1.5 v(hold)=1.5
.option itl1=300 gmin=1e-15 rshunt=1e15

.control
op
let core_ua = i(vp_core)*1e6
let cds_ua = i(vp_cds)*1e6
let colbuf_ua = i(vp_buf)*1e6
let cal_isrc_ua = i(vp_cal)*1e6
let bias_ua = i(vp_bias)*1e6
let ibias_ua = i(vp_ref)*1e6
let comparator_ua = i(vp_cmp)*1e6
let comparator_vlogic_na = i(vp_cmp_lv)*1e9
let shifters_na = i(vp_shift)*1e9
let shifters_vlogic_na = i(vp_shift_lv)*1e9
let blocks_vdd_ua = -i(vvdd)*1e6
let blocks_vlogic_na = -i(vvlogic)*1e9
let blocks_uw = blocks_vdd_ua*v(vdd) + blocks_vlogic_na*1e-3*v(vlogic)
let out_op_v = v(octa)
print core_ua cds_ua colbuf_ua cal_isrc_ua bias_ua ibias_ua comparator_ua comparator_vlogic_na
print shifters_na shifters_vlogic_na blocks_vdd_ua blocks_vlogic_na blocks_uw out_op_v
.endc
.end
