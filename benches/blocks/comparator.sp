BETSI comparator block bench, decisions in both orders

* The operating point at ss_cold needs more than the default 100 Newton iterations before
* gmin stepping takes over. 300 were enough with VREF at 0.293 and 0.307 V but failed at ss_cold
* with 0.303 V, where 5000 find it.
.option itl1=5000

* supply the comparator from its own sources
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}
vcmp_hv vdd_cmp 0 {vdd}
vcmp_lv vlogic_cmp 0 {vlogic}

* bias from a 1 uA bench current
iref vdd ibias 1u
rref vdd ibias 1g
xbias ibias bias_en bias_en_b vbp vbn vbc vdd vdd 0 bias
vbias_en bias_en_in 0 {vlogic}
xbuf_bias bias_en_lv bias_en_in vlogic 0 sg13g2_buf_1
xup_bias bias_en_lv bias_en bias_en_b vdd vlogic 0 lvlup

* Enable the comparator at 1 us and drop en after the last read, so the current that
* follows is that of integration with the latch holding a high decision.
.param period=2u high=1u first=4u
.param en_off={first+34*period+0.925*period}
ven en_in 0 pwl(0 0 1u 0 1.002u {vlogic} {en_off} {vlogic} {en_off+2n} 0)
xbuf_en en_lv en_in vlogic 0 sg13g2_buf_1
xup_en en_lv en en_b vdd vlogic 0 lvlup

* strobe one clock cycle in two, from 2 us
vstrobe strobe_in 0 pulse(0 {vlogic} 2u 2n 2n {high-2n} {period})
xbuf_strobe strobe_lv strobe_in vlogic 0 sg13g2_buf_1
xup_strobe strobe_lv strobe strobe_b vdd vlogic 0 lvlup

* feed VREF as the channel fixture does
vvref vref_src 0 {vref}
rvref vref_src vref 1k
cvref vref 0 10p
.param vref=0.303

* Step hold 0.1 us after each strobe falls, so OUT settles for 0.9 us on its column
* line before the next strobe. Trials 0 to 13 pair each small input with a previous
* decision of the other sign, small or large (-250 and +500 mV, the widest that the
* channel's search gives). Trials 14 to 34 climb from -5 to +5 mV.
.param settle=0.9u
.param t1={first+1*period-settle} t2={first+2*period-settle} t3={first+3*period-settle}
.param t4={first+4*period-settle} t5={first+5*period-settle} t6={first+6*period-settle}
.param t7={first+7*period-settle} t8={first+8*period-settle} t9={first+9*period-settle}
.param t10={first+10*period-settle} t11={first+11*period-settle} t12={first+12*period-settle}
.param t13={first+13*period-settle} t14={first+14*period-settle}
vhold hold_pwl 0 pwl(0 {vref-250m} {first-settle} {vref-250m} {first-settle+2n} {vref+2m}
+ {t1} {vref+2m} {t1+2n} {vref-2m} {t2} {vref-2m} {t2+2n} {vref+2m}
+ {t3} {vref+2m} {t3+2n} {vref-1m} {t4} {vref-1m} {t4+2n} {vref+1m}
+ {t5} {vref+1m} {t5+2n} {vref-1m} {t6} {vref-1m} {t6+2n} {vref+500m}
+ {t7} {vref+500m} {t7+2n} {vref-1m} {t8} {vref-1m} {t8+2n} {vref-250m}
+ {t9} {vref-250m} {t9+2n} {vref+1m} {t10} {vref+1m} {t10+2n} {vref+500m}
+ {t11} {vref+500m} {t11+2n} {vref-2m} {t12} {vref-2m} {t12+2n} {vref-250m}
+ {t13} {vref-250m} {t13+2n} {vref+2m} {t14} {vref+2m} {t14+2n} {vref-5m})
bstair hold_src hold_pwl v=0.5m*min(20, floor(max(0, time-{t14})/{period}))
rhold hold_src hold 10k
chold hold 0 40f

* drive OUT from the column buffer onto its 1 pF column line
xcol hold inp vbp vbc vdd 0 colbuf
ccol inp 0 1p

* load the decision with a logic input
xdut inp vref strobe strobe_b vbp vbc en en_b dout vdd_cmp vlogic_cmp 0 comparator
xload dout_buf dout vlogic 0 sg13g2_buf_1

.csparam vlogic={vlogic}
.csparam half_vlogic={vlogic/2}
.csparam half_vdd={vdd/2}
.csparam period={period}
.csparam first={first}
.csparam en_off={en_off}
.save v(hold) v(vref) v(strobe) v(dout) i(vcmp_hv)

.control
echo "comparator: 14 paired trials, then a staircase from -5 to +5 mV"
let t_end = first + 35 * period
tran 10n $&t_end 0 100n

* average the supply current with en low before the first strobe and after the last, and high
let t_off = en_off + 0.05e-6
meas tran i_start avg i(vcmp_hv) from=0.5u to=1u
meas tran i_end avg i(vcmp_hv) from=$&t_off to=$&t_end
meas tran i_on avg i(vcmp_hv) from=1.5u to=2u

* read each paired trial just before the next strobe
let wrong_decisions = 0
let dout_high = vlogic
let dout_low = 0
let k = 0
while k < 14
  let t_strobe = first + k * period
  let t_read = t_strobe + 0.9 * period
  meas tran hold_at find v(hold) at=$&t_strobe
  meas tran vref_at find v(vref) at=$&t_strobe
  meas tran decision find v(dout) at=$&t_read
  let input_mv = (hold_at - vref_at) * 1e3
  if decision > half_vlogic
    let dout_high = min(dout_high, decision)
  else
    let dout_low = max(dout_low, decision)
  end
  if (decision > half_vlogic) eq (input_mv > 0)
    echo "trial $&k: $&input_mv mV read right"
  else
    let wrong_decisions = wrong_decisions + 1
    echo "trial $&k: $&input_mv mV read wrong"
  end
  let k = k + 1
end

* climb the staircase and take the offset midway between the last low and the first high
let first_high = 0
let level_low = -5
let level_high = 5
let k = 14
while k < 35
  let t_strobe = first + k * period
  let t_read = t_strobe + 0.9 * period
  meas tran hold_at find v(hold) at=$&t_strobe
  meas tran vref_at find v(vref) at=$&t_strobe
  meas tran decision find v(dout) at=$&t_read
  let level_mv = (hold_at - vref_at) * 1e3
  if decision > half_vlogic
    echo "staircase: $&level_mv mV read high"
    if first_high eq 0
      let first_high = k
      let level_high = level_mv
    end
  else
    echo "staircase: $&level_mv mV read low"
    if first_high eq 0
      let level_low = level_mv
    else
      let wrong_decisions = wrong_decisions + 1
    end
  end
  let k = k + 1
end

* time the falling and rising decisions of trials 1 and 2
let t_fall = first + 1 * period
let t_rise = first + 2 * period
meas tran delay_fall trig v(strobe) val=$&half_vdd rise=1 td=$&t_fall targ v(dout) val=$&half_vlogic fall=1 td=$&t_fall
meas tran delay_rise trig v(strobe) val=$&half_vdd rise=1 td=$&t_rise targ v(dout) val=$&half_vlogic rise=1 td=$&t_rise

* count a staircase that never crosses as a wrong decision, and report no offset for it
if (first_high eq 0) or (first_high eq 14)
  let wrong_decisions = wrong_decisions + 1
  echo "staircase: no crossing between -5 and +5 mV"
else
  let offset_mv = (level_low + level_high) / 2
  echo "offset_mv = $&offset_mv"
end

* report
let cmp_delay_ns = max(delay_fall, delay_rise) * 1e9
let icmp_on_ua = abs(i_on) * 1e6
let icmp_off_na = max(abs(i_start), abs(i_end)) * 1e9
echo "wrong_decisions = $&wrong_decisions"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "dout_high_v = $&dout_high"
echo "dout_low_v = $&dout_low"
echo "icmp_on_ua = $&icmp_on_ua"
echo "icmp_off_na = $&icmp_off_na"
.endc
.end
