BETSI comparator block bench
.param vdd=3.3 vlogic=1.2
.param vref=0.3 hold_step=2m hold_span=5m
.param period=1u start=4u

* power the comparator from its own sources
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}
vcmp_hv vdd_cmp 0 {vdd}
vcmp_lv vlogic_cmp 0 {vlogic}

* bias from a 1 uA bench current
iref vdd ibias 1u
rref vdd ibias 100meg
xbias ibias bias_en bias_en_b vbp vbn vbc vdd 0 bias

* drive the enables and strobe from kit buffers through level shifters
vbias_en bias_en_in 0 {vlogic}
xbuf_bias bias_en_lv bias_en_in vlogic 0 sg13g2_buf_1
xup_bias bias_en_lv bias_en bias_en_b vdd vlogic 0 lvlup
ven en_in 0 pulse(0 {vlogic} 2u 0.2n 0.2n 1 2)
xbuf_en en_lv en_in vlogic 0 sg13g2_buf_1
xup_en en_lv en en_b vdd vlogic 0 lvlup
vstrobe_init strobe_mid 0 pulse(0 {vlogic} 0.5u 0.2n 0.2n 50n 1)
vstrobe strobe_in strobe_mid pulse(0 {vlogic} {start} 0.2n 0.2n {period/2} {period})
xbuf_strobe strobe_lv strobe_in vlogic 0 sg13g2_buf_1
xup_strobe strobe_lv strobe strobe_b vdd vlogic 0 lvlup

* feed vref through its source resistance
vvref vref_src 0 {vref}
rvref vref_src vref 10k
cvref vref 0 1p

* step hold 2 mV either side of vref, then ramp it slowly through vref; OUT carries its
* 1 pF column line and is strobed once a cycle of the 1 MHz clock, as in the channel
vhold hold_src 0 pwl(0 {vref+hold_step} {start+0.2*period} {vref+hold_step} {start+0.2*period+1n} {vref-hold_step}
+ {start+1.2*period} {vref-hold_step} {start+1.2*period+1n} {vref+hold_step} {start+2.2*period} {vref+hold_step}
+ {start+2.2*period+1n} {vref-hold_step} {start+3.2*period} {vref-hold_step} {start+3.2*period+1n} {vref-hold_span}
+ {start+4*period} {vref-hold_span} {start+54*period} {vref+hold_span})
rhold hold_src hold 10k
chold hold 0 1p
xcol hold inp vbp vbc vdd 0 colbuf
ccol inp 0 1p

* load the comparator with a logic input
xdut inp vref strobe strobe_b vbp vbc en en_b dout vdd_cmp vlogic_cmp 0 comparator
xload dout_buf dout vlogic 0 sg13g2_buf_1

.csparam half_vdd={vdd/2}
.csparam half_vlogic={vlogic/2}
.csparam period={period}
.csparam start={start}
.csparam stop={start+54*period}
.save v(inp) v(xdut.rep) v(strobe) v(dout) i(vcmp_hv)

.control
echo "comparator: enable at 2 us, four steps and a ramp from the first strobe"
let t_end = stop + 0.5 * period
tran 5n $&t_end

* average the replica current with en low, then high, with no strobe
meas tran i_off avg i(vcmp_hv) from=1u to=2u
meas tran i_on avg i(vcmp_hv) from=3u to=4u

* read the decisions at +2, -2, +2 and -2 mV before each next strobe
let wrong = 0
let expect = 1
let k = 0
while k < 4
  let t_read = start + (k + 0.9) * period
  meas tran decision find v(dout) at=$&t_read
  if (decision > half_vlogic) ne (expect > 0.5)
    let wrong = wrong + 1
  end
  let expect = 1 - expect
  let k = k + 1
end
let difference = v(inp) - v(xdut.rep)
let t_above = start + 2 * period
let t_below = start + 3 * period
meas tran above find difference at=$&t_above
meas tran below find difference at=$&t_below

* time both dout edges from strobe
let t_fall = start + 0.5 * period
let t_rise = start + 1.5 * period
meas tran delay_fall trig v(strobe) val=$&half_vdd rise=1 td=$&t_fall targ v(dout) val=$&half_vlogic fall=1 td=$&t_fall
meas tran delay_rise trig v(strobe) val=$&half_vdd rise=1 td=$&t_rise targ v(dout) val=$&half_vlogic rise=1 td=$&t_rise

* take inp minus the replica at the strobe that first reads high on the ramp
let t_ramp = start + 4.5 * period
meas tran t_flip when v(dout)=$&half_vlogic rise=1 td=$&t_ramp
let t_strobe = start + floor((t_flip - start) / period) * period
meas tran offset find difference at=$&t_strobe

* report
let delay = delay_rise
if delay_fall > delay
  let delay = delay_fall
end
let cmp_delay_ns = delay * 1e9
let cmp_offset_mv = offset * 1e3
let cmp_above_mv = above * 1e3
let cmp_below_mv = below * 1e3
let cmp_irep_on_ua = abs(i_on) * 1e6
let cmp_irep_off_na = abs(i_off) * 1e9
echo "cmp_wrong = $&wrong"
echo "cmp_above_mv = $&cmp_above_mv"
echo "cmp_below_mv = $&cmp_below_mv"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_irep_on_ua = $&cmp_irep_on_ua"
echo "cmp_irep_off_na = $&cmp_irep_off_na"
.endc
.end
