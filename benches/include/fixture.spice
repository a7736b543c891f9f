* BETSI bench fixture

* Supplies with their source resistance. The transients start with the supplies, the bias
* lines and the calibration source's gate and pin near their levels and every other node at
* zero: with fewer nodes preset, ngspice stalled early in 2 to 13 of 39 runs. The source's
* power-up from zero is shown by cal_isrc_block.
.ic v(vdd)={vdd} v(vlogic)={vlogic} v(xchan.vbp)={vdd-1.1} v(xchan.vbc)={vdd-1.4}
+ v(xchan.xcal.g)={vdd-0.95} v(iref)={vdd-1.65}
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 1n
vvlogic vlogic_src 0 {vlogic}
rvlogic vlogic_src vlogic 1
cvlogic vlogic 0 1n

* bias reference, 1 uA pushed into the bias diode, drawn from VDD
ibias vdd ibias 1u
rbias_out vdd ibias 1g

* calibration reference, 40 nA drawn to ground, flowing whenever VDD is up
iiref iref 0 40n
riref_out iref 0 1t
ciref iref 0 1p

* VREF sits half a trim step (14.5 mV) above VCLAMP - 1.2 V / g_sf, less the sample pedestal
* at the compare (8.5 mV), and is then centred on the codes that the channel measures: at
* 0.305 V the three skews at tt ended 0.4 to 1.6 % low, so it was lowered by 1 % of the step.
* It is one value at every corner.
.param vref=0.293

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
