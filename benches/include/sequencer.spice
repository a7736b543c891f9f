* BETSI bench sequencer for a fixed trim code

* Drives the 1.2 V control inputs through kit buffers, as the logic would after
* calibration: bias on from the start, comparator off, trim held at {code}.
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vbias_en bias_en_src 0 {vlogic}
vcmp_en cmp_en_src 0 0
vstrobe strobe_src 0 0
vcal_on cal_on_src 0 0
vtrim4 trim4_src 0 {b4*vlogic}
vtrim3 trim3_src 0 {b3*vlogic}
vtrim2 trim2_src 0 {b2*vlogic}
vtrim1 trim1_src 0 {b1*vlogic}
vtrim0 trim0_src 0 {b0*vlogic}
xbuf_bias_en bias_en_lv bias_en_src vlogic 0 sg13g2_buf_1
xbuf_cmp_en cmp_en_lv cmp_en_src vlogic 0 sg13g2_buf_1
xbuf_strobe strobe_lv strobe_src vlogic 0 sg13g2_buf_1
xbuf_cal_on cal_on_lv cal_on_src vlogic 0 sg13g2_buf_1
xbuf_trim4 trim4_lv trim4_src vlogic 0 sg13g2_buf_1
xbuf_trim3 trim3_lv trim3_src vlogic 0 sg13g2_buf_1
xbuf_trim2 trim2_lv trim2_src vlogic 0 sg13g2_buf_1
xbuf_trim1 trim1_lv trim1_src vlogic 0 sg13g2_buf_1
xbuf_trim0 trim0_lv trim0_src vlogic 0 sg13g2_buf_1
xbuf_rst rst_lv rst_src vlogic 0 sg13g2_buf_1
xbuf_clamp clamp_lv clamp_src vlogic 0 sg13g2_buf_1
xbuf_sample sample_lv sample_src vlogic 0 sg13g2_buf_1
