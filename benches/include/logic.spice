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

* logic outputs, through kit buffers as the cells would drive them
adac [d_bias_en d_cmp_en d_rst d_clamp d_sample d_cal_on d_strobe d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done]
+ [a_bias_en a_cmp_en a_rst a_clamp a_sample a_cal_on a_strobe a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 cal_done] dac_logic
.model dac_logic dac_bridge out_low=0 out_high={vlogic} t_rise=1n t_fall=1n
xbuf_bias_en bias_en_lv a_bias_en vlogic 0 sg13g2_buf_1
xbuf_cmp_en cmp_en_lv a_cmp_en vlogic 0 sg13g2_buf_1
xbuf_rst rst_lv a_rst vlogic 0 sg13g2_buf_1
xbuf_clamp clamp_lv a_clamp vlogic 0 sg13g2_buf_1
xbuf_sample sample_lv a_sample vlogic 0 sg13g2_buf_1
xbuf_cal_on cal_on_lv a_cal_on vlogic 0 sg13g2_buf_1
xbuf_strobe strobe_lv a_strobe vlogic 0 sg13g2_buf_1
xbuf_trim4 trim4_lv a_trim4 vlogic 0 sg13g2_buf_1
xbuf_trim3 trim3_lv a_trim3 vlogic 0 sg13g2_buf_1
xbuf_trim2 trim2_lv a_trim2 vlogic 0 sg13g2_buf_1
xbuf_trim1 trim1_lv a_trim1 vlogic 0 sg13g2_buf_1
xbuf_trim0 trim0_lv a_trim0 vlogic 0 sg13g2_buf_1
