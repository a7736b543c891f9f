BETSI CTIA loop gain, broken at the OTA output

* Run by benches/loop.tcl, which puts the corner's header and the cells, with the OTA
* output split off as port ota, ahead of this text.
.param mode=1 code=0 vi=1 ii=0
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies, bias and references
vvdd vdd 0 {vdd}
ibias vdd ibias 1u
xbias ibias vdd 0 vbp vbn vbc ibias_on vdd 0 bias
vvcm vcm_src 0 1.8
rvcm vcm_src vcm 1k
cvcm vcm 0 10p
vvclamp vclamp_src 0 1.5
rvclamp vclamp_src vclamp 1k
cvclamp vclamp 0 10p

* switch levels: mode 1 is reset, mode 0 integration with the clamp open
vrst rst 0 {mode*vdd}
vrstb rst_b 0 {(1-mode)*vdd}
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

* CTIA with its photodiode, CDS and column buffer as loads
xcore inn vcm octa rst rst_b trim4 trim3 trim2 trim1 trim0
+ trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vbp vbn vdd 0 ota ctia_core
cpd inn vdd 0.5p
xcds octa vclamp clamp clamp_b sample_b vbn x hold vdd 0 cds
xbuf hold out vbp vbc vdd 0 colbuf
ccol out 0 1p

* calibration source on inn, off and steered to VCM, with its reference flowing
iiref iref 0 40n
riref iref 0 1t
ciref iref 0 1p
vcal_on cal_on 0 0
vcal_onb cal_on_b 0 {vdd}
xcal iref inn vcm cal_on cal_on_b ibias_on vdd 0 cal_isrc

* The calibration source's follower loop also has a state with no current. A 1 POhm shunt
* on every node lets gmin stepping find the working one; it draws 2 fA from inn.
.option rshunt=1e15

* estimated wire loads of the CDS, as in the channel
cw_x x 0 5f
cw_hold hold 0 3f

* Hold the integrating loop and the open clamp at their levels with noiseless bench
* resistors, far below the loop's band. 1 GOhm puts the zero near 1 kHz, two decades below
* the crossover in integration; with 100 GOhm the operating point failed at ss_cold.
rdc octa inn 1g noisy=0
rx x vclamp 10g noisy=0

* A loop closed only by a bench resistor needs more Newton iterations and a smaller gmin
* than the defaults at the slow corners; without them ngspice falls back to a transient
* point, which is no DC point for a loop with a millisecond time constant.
.nodeset v(octa)=1.8 v(inn)=1.8 v(x)=1.5 v(hold)=1.5
* 300 Newton iterations are enough at every corner; 5000 spent about a minute a corner on
* Newton runs that failed before gmin stepping found the point.
.option itl1=300 gmin=1e-15

* Tian probe: series voltage and shunt current injection at the break
vi ota octa dc 0 ac {vi}
ii 0 octa dc 0 ac {ii}

* The analyses are added by benches/loop.tcl, one pair of AC runs for each mode and code.
