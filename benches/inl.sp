BETSI integral nonlinearity from held outputs

.param vdd=3.3 vlogic=1.2 cf_skew=0 code=12
.include include/fixture.spice
.include include/sequencer.spice
.include ../top/betsi_channel.spice

xchan vdd vlogic 0 ibias iref vcm vclamp vref inn out
+ rst_lv clamp_lv sample_lv cal_on_lv strobe_lv bias_en_lv cmp_en_lv
+ trim4_lv trim3_lv trim2_lv trim1_lv trim0_lv cmp betsi_channel
cskew inn xchan.octa {cf_skew*0.01*cfix}

* Eight separate integrations of 100 us, one every 115 us, each read after the sample
* switch opens, so the held value carries the switch's pedestal at that level.
.param tint=100u period=115u s=10u e=2n
vrst rst_src 0 pwl(0 {vlogic} {s} {vlogic} {s+e} 0 {s+tint+2u} 0 {s+tint+2u+e} {vlogic} {period} {vlogic}) r=0
vclamp clamp_src 0 pwl(0 {vlogic} {s+1u} {vlogic} {s+1u+e} 0 {s+tint+2u} 0 {s+tint+2u+e} {vlogic} {period} {vlogic}) r=0
vsample sample_src 0 pwl(0 {vlogic} {s+tint+1u} {vlogic} {s+tint+1u+e} 0 {period-e} 0 {period} {vlogic}) r=0

* photocurrent steps, changed while the channel is in reset; the step is set below
.param step=0.2029n
ilight vdd inn pwl(0 0 {period} 0 {period+e} {step} {2*period} {step} {2*period+e} {2*step}
+ {3*period} {2*step} {3*period+e} {3*step} {4*period} {3*step} {4*period+e} {4*step}
+ {5*period} {4*step} {5*period+e} {5*step} {6*period} {5*step} {6*period+e} {6*step}
+ {7*period} {6*step} {7*period+e} {7*step})

.control
* Probe the gain at this corner with two integrations, 0 and one step, then set the step
* so that seven steps span 1.42 V at OUT whatever the corner's capacitors.
* Start both runs from zero, as the channel does: the latches and the calibration source's
* follower give the operating point more than one solution, and ngspice fell back to a
* transient one at three corners.
tran 20n 230u 0 200n uic
meas tran probe_dark find v(out) at=113u
meas tran probe_step find v(out) at=228u
let volts_per_step = probe_dark - probe_step
let step_now = 0.2029e-9*1.42/(7*volts_per_step)
set step_value = $&step_now
alterparam step=$step_value
reset

* Run the eight integrations and read each held OUT after the sample switch opens
tran 20n 922u 0 200n uic
echo "charge_c out_v" > inl_points.txt
let k = 0
while k < 8
  let t_read = k*115e-6 + 113e-6
  meas tran held find v(out) at=$&t_read
  let charge = k*$step_value*100e-6
  echo "$&charge $&held" >> inl_points.txt
  let k = k + 1
end
.endc
.end
