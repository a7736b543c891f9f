* BETSI control logic through d_cosim

* Clock from the bench, rising at whole microseconds, straight into the logic's input
* bridge. No analog block sees it. Its edges are smooth (tanh of a sine, about 6 ns from 10
* to 90 %), so they set no breakpoints of their own, and vtick marks each rising edge 1 ns
* after its crossing, so the bridge reads it there. A pulse clock's two corners an edge
* cost twice the time points of the whole run. The falling edge, which the logic ignores,
* is read at the next time point; a step limit under 0.5 us keeps one in each low half.
bclk clk_src 0 v=(time < 0.75u) ? 0 : {vlogic}*0.5*(1+tanh(40*sin(6.283185307e6*time)))
rclk clk_src clk 50
vtick tick 0 pwl(0 0 1.001u 0 2.001u 1 3.001u 0) r=1.001u
rtick tick 0 1k

* enable and integrate from the array controller
ren en_src en_in 50
xbuf_en en en_in vlogic 0 sg13g2_buf_1
rint integrate_src integrate_in 50
xbuf_int integrate integrate_in vlogic 0 sg13g2_buf_1

* The logic's switching events cost most of a run's time points, each limited by the
* truncation error of charge, whose floor is chgtol. At 2e-14 C instead of 1e-14 a run at tt
* took 11 % fewer Newton iterations and its gain moved by 0.07 %; the codes stayed at every
* corner. 3e-14 and 4e-14 C stopped two mismatch runs at the comparator's decision. The
* benches that read a pedestal or a small residual (the model's block runs, inl) keep 1e-14:
* at 2e-14 the sample pedestal read by the model's CDS run moved by up to 0.6 mV.
.option chgtol=2e-14

* Keep the normal truncation-error tolerance for the bridges; ngspice would cut it to 1
* for XSPICE devices, which doubles the time points of a run.
.option xtrtol=7

* logic inputs; one threshold, so a slow edge never reads as unknown
aadc [clk en integrate cmp] [d_clk d_en d_int d_cmp] adc_logic
.model adc_logic adc_bridge in_low={vlogic/2} in_high={vlogic/2}

* control logic
actrl [d_clk d_en d_int d_cmp]
+ [d_bias_en d_cmp_en d_rst d_clamp d_sample d_cal_on d_strobe d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/betsi_ctrl.vvp"]

* logic outputs: the bridges' 1 ns ramps drive the level shifters' 1.2 V inputs. The routed
* logic's output cells are not simulated here: 13 kit buffers were 52 of the 327
* transistors and a fifth of the run time, and moved the gain by 0.03 % at tt.
adac [d_bias_en d_cmp_en d_rst d_clamp d_sample d_cal_on d_strobe d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done]
+ [bias_en_lv cmp_en_lv rst_lv clamp_lv sample_lv cal_on_lv strobe_lv trim4_lv trim3_lv trim2_lv trim1_lv trim0_lv cal_done] dac_logic
.model dac_logic dac_bridge out_low=0 out_high={vlogic} t_rise=1n t_fall=1n
