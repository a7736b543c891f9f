* BETSI bench fixture

* Supplies with their source resistance, ramped from zero over 1 us. Every node starts at
* zero and EN rises 2.5 us after the supplies start, which is the channel's power-up. With the
* supplies stepped up at the start and the calibration source's stacks at zero, ngspice
* stopped on the stacks' inner nodes in 3 of 22 channel starts.
vvdd vdd_src 0 pwl(0 0 1u {vdd})
rvdd vdd_src vdd 1
cvdd vdd 0 1n
vvlogic vlogic_src 0 pwl(0 0 1u {vlogic})
rvlogic vlogic_src vlogic 1
cvlogic vlogic 0 1n

* bias reference, 1 uA pushed into the bias diode, drawn from VDD
ibias vdd ibias 1u
rbias_out vdd ibias 1g

* calibration reference, 40 nA drawn to ground, flowing whenever VDD is up
iiref iref 0 40n
riref_out iref 0 1t
ciref iref 0 1p

* VREF is one value at every corner, placed in the dark. Fed with each corner's block runs,
* the model rounds every corner and skew to within 1.5 % from 0.304 to 0.311 V, but there the
* transistors and the model end one code apart at ff_cold or ff_hot with the capacitor nominal,
* whose codes change near 0.304 and 0.306 V on transistors and 0.3065 and 0.3085 V on the
* model. At 0.303 V they agree at every corner, and ss_hot with +15 % ends one code low.
.param vref=0.303

* reference voltages from buffered sources
vvcm vcm_src 0 1.8
rvcm vcm_src vcm 1k
cvcm vcm 0 10p
vvclamp vclamp_src 0 1.5
rvclamp vclamp_src vclamp 1k
cvclamp vclamp 0 10p
vvref vref_src 0 {vref}
rvref vref_src vref 1k
cvref vref 0 10p

* Fixed feedback capacitor of the core at tt, 30 units with their wiring as extracted; the
* benches skew it by cf_skew percent of this value.
.param cfix=71.2f

* photodiode junction, p+ on inn, n-well at VDD
cpd inn vdd 0.5p

* dark current, 1 pA at 85 C, halving every 8 C below
bdark vdd inn i=1p*pwr(2, (temper-85)/8)

* column line at OUT
ccol out 0 1p
