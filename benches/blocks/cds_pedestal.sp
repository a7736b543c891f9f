BETSI CDS, sample pedestal over the swing

.param vdd=3.3 step=0.2
vvdd vdd 0 {vdd}
vvclamp vclamp 0 1.5

* starve bias: the bias cell's NMOS diode at its 1 uA
ivbn vdd vbn 1u
xmbn vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* CTIA output: held at VCM while clamped, then stepped down as an integration would
vin in 0 pwl(0 1.8 3u 1.8 4u {1.8-step})

* clamp opens at 2 us and the sample switch at 6 us, with 1 ns edges at vdd
vclamp_n clamp 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vclamp_p clamp_b 0 pwl(0 0 2u 0 2.001u {vdd})
vsample_b sample_b 0 pwl(0 0 6u 0 6.001u {vdd})
xcds in vclamp clamp clamp_b sample_b vbn x hold vdd 0 cds

* the column follower's input: 3.4 fF in a 1 MHz AC run at tt on the extracted colbuf
* (311 um2 layout)
cfollower hold 0 3.4f

.control
let levels = vector(4)
let pedestals = vector(4)
let index = 0
foreach level 0.1 0.5 1.0 1.4
  alterparam step=$level
  reset
  tran 2n 8u
  meas tran x_before find v(x) at=5.9u
  meas tran hold_before find v(hold) at=5.9u
  meas tran hold_after find v(hold) at=7.9u
  let cds_gain = (1.5 - x_before)/$level
  let pedestal_mv = (hold_after - hold_before)*1e3
  echo level $level pedestal_mv $&pedestal_mv cds_gain $&cds_gain
  let pedestals[index] = pedestal_mv
  let index = index + 1
end
let pedestal_change_mv = vecmax(pedestals) - vecmin(pedestals)
print cds_gain pedestal_change_mv
.endc
.end
