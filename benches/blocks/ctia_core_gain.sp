BETSI CTIA core, open-loop DC gain of its OTA, taken in reset

.param vdd=3.3
vvdd vdd 0 {vdd}

* tail and load bias: the bias cell's PMOS diode at its 1 uA
ivbp vbp 0 1u
xmbias vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1

* vbn reaches no device in the core, so only a bench resistor holds it
rvbn vbn 0 1meg

* test signal on VCM, through the reference's impedance
vvcm vcm_src 0 dc 1.8 ac 1
rvcm vcm_src vcm 1k
cvcm vcm 0 10p

* reset closed, code 12 (bits 3 and 2 selected)
vrst rst 0 {vdd}
vrstb rst_b 0 0
vt4 trim4 0 0
vt3 trim3 0 {vdd}
vt2 trim2 0 {vdd}
vt1 trim1 0 0
vt0 trim0 0 0
vtb4 trim_b4 0 {vdd}
vtb3 trim_b3 0 0
vtb2 trim_b2 0 0
vtb1 trim_b1 0 {vdd}
vtb0 trim_b0 0 {vdd}

* core with its photodiode; the load is the CDS clamp capacitor, held at VCLAMP
* through about the clamp switch's resistance
xcore inn vcm out rst rst_b trim4 trim3 trim2 trim1 trim0
+ trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vbp vbn vdd 0 ctia_core
cpd inn vdd 0.5p
xccl out x cap_cmim w=40u l=40u m=1
vvclamp vclamp 0 1.5
rclamp x vclamp 10k

.control
op
let out_op_v = v(out)
print out_op_v
ac lin 1 0.1 0.1
let gain_db = db(v(out)/(v(vcm)-v(inn)))
print gain_db
.endc
.end
