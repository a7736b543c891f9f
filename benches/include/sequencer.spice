* BETSI bench sequencer for a fixed trim code

* Drives the 1.2 V control inputs as the logic would after calibration: bias on from the
* start, comparator off, trim held at {code}. Held levels are ideal sources that rise with
* the supply; the switch lines come from the deck's rst_src, clamp_src and sample_src
* through 1 kOhm, the drive of a logic output. Kit buffers here were a sixth of the
* channel's transistors. Held levels stepped to VLOGIC at the start, above the ramping
* supply, stopped ngspice on inn in 2 of 20 starts at ss_cold.
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vbias_en bias_en_lv 0 pwl(0 0 1u {vlogic})
vcmp_en cmp_en_lv 0 0
vstrobe strobe_lv 0 0
vcal_on cal_on_lv 0 0
vtrim4 trim4_lv 0 pwl(0 0 1u {b4*vlogic})
vtrim3 trim3_lv 0 pwl(0 0 1u {b3*vlogic})
vtrim2 trim2_lv 0 pwl(0 0 1u {b2*vlogic})
vtrim1 trim1_lv 0 pwl(0 0 1u {b1*vlogic})
vtrim0 trim0_lv 0 pwl(0 0 1u {b0*vlogic})
rrst rst_src rst_lv 1k
rclamp clamp_src clamp_lv 1k
rsample sample_src sample_lv 1k
