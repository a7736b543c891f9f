BETSI CTIA core, feedback capacitance with every bit parked and each bit's step

.param vdd=3.3 code=0
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vvdd vdd 0 {vdd}
ivbp vbp 0 1u
xmbias vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
rvbn vbn 0 1meg

* inn held at VCM, out driven with the test signal; reset open
vinn inn 0 dc 1.8 ac 0
vout out 0 dc 1.8 ac 1
vvcm vcm 0 1.8
vrst rst 0 0
vrstb rst_b 0 {vdd}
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
xcore inn vcm out rst rst_b trim4 trim3 trim2 trim1 trim0
+ trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vbp vbn vdd 0 ctia_core

.control
foreach code 0 1 2 4 8 16
  alterparam code=$code
  reset
  ac lin 1 100k 100k
  let feedback = imag(i(vinn))/(2*pi*100e3)*1e15
  set cap$code = $&feedback
end
let cf_fixed_ff = $cap0
let step0_ff = $cap1 - $cap0
let step1_ff = $cap2 - $cap0
let step2_ff = $cap4 - $cap0
let step3_ff = $cap8 - $cap0
let step4_ff = $cap16 - $cap0
print cf_fixed_ff step0_ff step1_ff step2_ff step3_ff step4_ff
.endc
.end
