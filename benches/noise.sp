BETSI read noise after CDS, estimated from .noise

.param vdd=3.3 vlogic=1.2 cf_skew=0 code=12 mode=0 cfix=71.2f
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies, bias and references
vvdd vdd 0 {vdd}
ibias vdd ibias 1u
xbias ibias vdd 0 vbp vbn vbc vdd vdd 0 bias
vvcm vcm_src 0 dc 1.8 ac 1
rvcm vcm_src vcm 1k
cvcm vcm 0 10p
vvclamp vclamp_src 0 1.5
rvclamp vclamp_src vclamp 1k
cvclamp vclamp 0 10p

* integrating, sample closed; mode 0 has the clamp open, mode 1 closed (track mode of hold)
vrst rst 0 0
vrstb rst_b 0 {vdd}
vclamp clamp 0 {mode*vdd}
vclampb clamp_b 0 {(1-mode)*vdd}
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

* channel at the nominal code, with the photodiode, CDS and column buffer
xcore inn vcm octa rst rst_b trim4 trim3 trim2 trim1 trim0
+ trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vbp vbn vdd 0 ctia_core
cpd inn vdd 0.5p
cskew inn octa {cf_skew*0.01*cfix}
xcds octa vclamp clamp clamp_b sample_b vbn x hold vdd 0 cds
xbuf hold out vbp vbc vdd 0 colbuf
ccol out 0 1p

* estimated wire loads of the CDS, as in the channel
cw_x x 0 5f
cw_hold hold 0 3f

* Dark current shot noise into inn, 2qI with I = 1 pA at 85 C halving every 8 C below.
* A resistor from inn to VCM, which sit at one level, gives 4kT/R = 2qI when R = 2kT/(qI).
rshot inn vcm r='2*8.617333e-5*(temper+273.15)*1e12*pwr(2,(85-temper)/8)'

* Hold the integrating loop and the open clamp at their levels with noiseless bench
* resistors, far below the CDS band.
rdc octa inn 100g noisy=0
rx x vclamp 10g noisy=0

* Help the operating point of a loop closed by 100 GOhm at the slow corners. A 1 POhm shunt
* on every node (2 fA from inn) lets gmin stepping reach it at ss_cold. Since the bias cell
* gained its always-on tap, ss_cold also needs the bias lines set near their levels.
.option rshunt=1e15
.nodeset v(octa)=1.8 v(inn)=1.8 v(x)=1.5 v(hold)=1.5 v(ibias)=0.8 v(vbn)=0.8 v(vbp)={vdd-1.1} v(vbc)={vdd-1.4}
* 300 Newton iterations are enough at every corner; 5000 only lengthened the Newton runs
* that failed before gmin stepping found the point.
.option itl1=300 gmin=1e-15

.control
set wr_singlescale
set wr_vecnames

* integration: OTA noise at the CTIA output, carried to OUT by the CDS and buffer gain
op
let out_op_v = v(octa)
print out_op_v
ac dec 1 1k 1k
let cds_gain = mag(v(out)/v(octa))
let buffer_gain = mag(v(out)/v(hold))
print cds_gain buffer_gain
noise v(octa) vvcm dec 20 1 1g
setplot noise1
let onoise_out = onoise_spectrum*ac1.cds_gain
if abs(op1.out_op_v - 1.8) < 0.2
  wrdata noise_cds.txt onoise_out
else
  echo "out sits more than 0.2 V from VCM; no spectrum written"
end

* Track mode: the noise on hold is frozen when the sample switch opens, so it reaches OUT
* at the buffer's DC gain, not through its bandwidth. The buffer's own noise comes on top.
alterparam mode=1
reset
noise v(hold) vvcm dec 20 1 100g
noise v(out) vvcm dec 20 1 100g
setplot noise5
let onoise_spectrum = sqrt((noise3.onoise_spectrum*ac1.buffer_gain)^2 + noise5.onoise_spectrum^2)
wrdata noise_track.txt onoise_spectrum
.endc
.end
