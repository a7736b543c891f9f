BETSI comparator alone, decisions on small steps about VREF

.param vdd=3.3 vlogic=1.2
.param vref=0.303 step=0.8m
.option itl1=5000
vvdd vdd 0 {vdd}
vvlogic vlogic 0 {vlogic}

* bias diodes as in the bias cell, each at 1 uA
ivbp vbp 0 1u
xmbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
ivbc vbc 0 1u
xmbc vbc vbc vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 m=1

* VREF through the channel fixture's source impedance
vvref vref_src 0 {vref}
rvref vref_src vref 1k
cvref vref 0 10p

* replica on, strobe one clock cycle in two
ven en 0 {vdd}
venb en_b 0 0
.param period=2u first=2u
vstrobe strobe 0 pulse(0 {vdd} {first} 2n 2n {period/2-2n} {period})
vstrobeb strobe_b 0 pulse({vdd} 0 {first} 2n 2n {period/2-2n} {period})

* hold steps 0.5 us after each strobe falls: the small step alone, then after a large
* decision of the other sign (-250 and +500 mV, the widest that the search gives).
* Trials 8 to 28 climb from -1 to +1 mV in 0.1 mV steps.
.param t1={first+0.5*period} t2={first+1.5*period} t3={first+2.5*period} t4={first+3.5*period}
.param t5={first+4.5*period} t6={first+5.5*period} t7={first+6.5*period} t8={first+7.5*period}
vhold hold_pwl 0 pwl(0 {vref+step} {t1} {vref+step} {t1+2n} {vref-step}
+ {t2} {vref-step} {t2+2n} {vref+500m} {t3} {vref+500m} {t3+2n} {vref-step}
+ {t4} {vref-step} {t4+2n} {vref-250m} {t5} {vref-250m} {t5+2n} {vref+step}
+ {t6} {vref+step} {t6+2n} {vref-step} {t7} {vref-step} {t7+2n} {vref+step}
+ {t8} {vref+step} {t8+2n} {vref-1m})
bstair hold hold_pwl v=0.1m*min(20, floor(max(0, time-{t8})/{period}))

* OUT from a copy of the column follower on its 1 pF column line
xmcol 0 hold inp inp sg13_hv_pmos w=20u l=1u ng=2 m=1
xmcl1 ncol vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=3
xmcc1 inp vbc ncol vdd sg13_hv_pmos w=2u l=4u ng=1 m=3
ccol inp 0 1p

xdut inp vref strobe strobe_b vbp vbc en en_b dout vdd vlogic 0 comparator
cload dout 0 5f

.csparam period={period}
.csparam first={first}
.csparam half_vlogic={vlogic/2}
.csparam half_vdd={vdd/2}
.save v(hold) v(vref) v(dout) v(strobe)

.control
echo "comparator_decisions: eight trials at +-0.8 mV, then a staircase"
let t_end = first + 29 * period
tran 5n $&t_end 0 50n

* read each decision just before the next strobe
let wrong_decisions = 0
let k = 0
while k < 8
  let t_strobe = first + k * period
  let t_read = t_strobe + 0.9 * period
  meas tran hold_at find v(hold) at=$&t_strobe
  meas tran vref_at find v(vref) at=$&t_strobe
  meas tran decision find v(dout) at=$&t_read
  let input_mv = (hold_at - vref_at) * 1e3
  if (decision > half_vlogic) eq (input_mv > 0)
    echo "trial $&k: $&input_mv mV read right"
  else
    let wrong_decisions = wrong_decisions + 1
    echo "trial $&k: $&input_mv mV read wrong"
  end
  let k = k + 1
end

* take the offset midway between the last low and the first high of the staircase
let level_low = -1
let level_high = 1
let first_high = 0
while k < 29
  let t_strobe = first + k * period
  let t_read = t_strobe + 0.9 * period
  meas tran hold_at find v(hold) at=$&t_strobe
  meas tran vref_at find v(vref) at=$&t_strobe
  meas tran decision find v(dout) at=$&t_read
  let level_mv = (hold_at - vref_at) * 1e3
  if decision > half_vlogic
    if first_high eq 0
      let first_high = k
      let level_high = level_mv
    end
  else
    if first_high eq 0
      let level_low = level_mv
    end
  end
  let k = k + 1
end
if (first_high eq 0) or (first_high eq 8)
  echo "staircase: no crossing between -1 and +1 mV"
else
  let offset_mv = (level_low + level_high) / 2
  echo "offset_mv = $&offset_mv"
end

* strobe to decision of trial 2, a rising one after a low
let t_from = first + 2 * period - 10e-9
meas tran delay trig v(strobe) val=$&half_vdd rise=1 td=$&t_from targ v(dout) val=$&half_vlogic rise=1 td=$&t_from
let decision_delay_ns = delay * 1e9
echo "decision_delay_ns = $&decision_delay_ns"
echo "wrong_decisions = $&wrong_decisions"
.endc
.end
