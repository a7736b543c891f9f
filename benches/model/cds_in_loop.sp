BETSI CDS driven by the CTIA core, gain and sample pedestal for the model

.param vdd=3.3 vlogic=1.2 charge=0
vvdd vdd 0 {vdd}
vvlogic vlogic 0 {vlogic}
ibias vdd ibias 1u
xbias ibias vdd 0 vbp vbn vbc vdd vdd 0 bias
vvcm vcm_src 0 1.8
rvcm vcm_src vcm 1k
cvcm vcm 0 10p
vvclamp vclamp_src 0 1.5
rvclamp vclamp_src vclamp 1k
cvclamp vclamp 0 10p

* code 12 through the level shifters
vt3 trim_hi 0 {vlogic}
vt0 trim_lo 0 0
xls4 trim_lo t4 tb4 vdd vlogic 0 lvlup
xls3 trim_hi t3 tb3 vdd vlogic 0 lvlup
xls2 trim_hi t2 tb2 vdd vlogic 0 lvlup
xls1 trim_lo t1 tb1 vdd vlogic 0 lvlup
xls0 trim_lo t0 tb0 vdd vlogic 0 lvlup

* a calibration step: reset released at 2 us, clamp at 3 us, charge over 3 us from 4 us,
* sample opened at 14 us, as in a search step, each through 1 kOhm as the sequencer of inl
* and pretrim drives them
vrst_lv rst_src 0 pwl(0 {vlogic} 2u {vlogic} 2.002u 0)
vclamp_lv clamp_src 0 pwl(0 {vlogic} 3u {vlogic} 3.002u 0)
vsample_lv sample_src 0 pwl(0 {vlogic} 14u {vlogic} 14.002u 0)
rrst rst_src rst_lv 1k
rclamp clamp_src clamp_lv 1k
rsample sample_src sample_lv 1k
xls_rst rst_lv rst rst_b vdd vlogic 0 lvlup
xls_clamp clamp_lv clamp clamp_b vdd vlogic 0 lvlup
xls_sample sample_lv sample sample_b vdd vlogic 0 lvlup
ipulse vdd inn pwl(0 0 4u 0 4.002u {charge/3u} 7u {charge/3u} 7.002u 0)

* core with its photodiode, the CDS with the top level's wire loads, and the column buffer
cpd inn vdd 0.5p
xcore inn vcm octa rst rst_b t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vbp vbn vdd 0 ctia_core
xcds octa vclamp clamp clamp_b sample_b vbn x hold vdd 0 cds
cw_x x 0 5f
cw_hold hold 0 3f
xbuf hold out vbp vbc vdd 0 colbuf
ccol out 0 1p

.control
foreach q 0 50f 100f 120f 140f
  alterparam charge=$q
  reset
  tran 10n 16u 0 100n
  meas tran octa_start find v(octa) at=3.8u
  meas tran x_start find v(x) at=3.8u
  meas tran octa_end find v(octa) at=13.8u
  meas tran x_end find v(x) at=13.8u
  meas tran hold_after find v(hold) at=15.5u
  let level = x_end
  let pedestal_mv = (hold_after - x_end)*1e3
  print level pedestal_mv
  if $q ne 0
    let cds_gain = (x_start - x_end)/(octa_start - octa_end)
    let octa_step = octa_start - octa_end
    print cds_gain octa_step
  end
end
.endc
.end
