BETSI CDS, gain and sample pedestal

.param vdd=3.3 vlogic=1.2 step=0.2
vvdd vdd 0 {vdd}
vvlogic vlogic 0 {vlogic}
vvclamp vclamp_src 0 1.5
rvclamp vclamp_src vclamp 1k
cvclamp vclamp 0 10p

* CTIA output: held at VCM while clamped, then stepped down as an integration would
vin in_src 0 pwl(0 1.8 3u 1.8 4u {1.8-step})
rin in_src in 5k

* clamp opens at 2 us, sample at 6 us, through the project's level shifters
vclamp_lv clamp_src 0 pwl(0 {vlogic} 2u {vlogic} 2.002u 0)
vsample_lv sample_src 0 pwl(0 {vlogic} 6u {vlogic} 6.002u 0)
xbuf_clamp clamp_lv clamp_src vlogic 0 sg13g2_buf_1
xbuf_sample sample_lv sample_src vlogic 0 sg13g2_buf_1
xls_clamp clamp_lv clamp clamp_b vdd vlogic 0 lvlup
xls_sample sample_lv sample sample_b vdd vlogic 0 lvlup
xcds in vclamp clamp clamp_b sample_b vbn x hold vdd 0 cds

* wire loads on x and hold, as the top level estimates them
cw_x x 0 5f
cw_hold hold 0 3f

* column buffer as the load on hold
ibias vdd ibias 1u
xbias ibias vdd 0 vbp vbn vbc vdd vdd 0 bias
xbuf hold out vbp vbc vdd 0 colbuf
ccol out 0 1p

.control
foreach level 0.1 0.5 1.0 1.4
  alterparam step=$level
  reset
  tran 2n 8u
  meas tran x_before find v(x) at=5.9u
  meas tran hold_before find v(hold) at=5.9u
  meas tran hold_after find v(hold) at=7.9u
  meas tran in_after find v(in) at=5.9u
  let cds_gain = (1.5 - x_before)/(1.8 - in_after)
  let pedestal_mv = (hold_after - hold_before)*1e3
  print hold_before cds_gain pedestal_mv
end
.endc
.end
