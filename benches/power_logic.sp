BETSI control logic on the kit's stdcell transistors, its own supply
* Run by benches/power.tcl, which puts the corner's header, the kit's stdcell netlists and the
* logic's gate-level netlist (betsi_ctrl, synthesised from rtl/betsi_ctrl.sv) in front of it,
* with the corner's vlogic.

* The logic's own supply, measured alone
vvlogic vlogic 0 {vlogic}

* Clock with 2 ns edges, rising at whole microseconds as in the channel, into the 32
* flip-flops through one sg13g2_buf_8, as a clock tree would drive them; the synthesised
* netlist has none. A smooth clock (tanh of a sine), as the channel's bridge reads, stopped
* this deck with 'timestep too small' at the clock node within 3 us, and so did the pulse
* clock through 50 Ohm straight onto the clock pins at 7.5 us.
vclk clk_src 0 pulse(0 {vlogic} 1u 2n 2n 0.498u 1u)
rclk clk_src clk_in 50
xclk_buf clk clk_in vlogic 0 sg13g2_buf_8

* EN mid-cycle, before the first clock edge rather than at 2.5 us as in the channel, so the
* count starts two cycles sooner; INTEGRATE low; the comparator reads low
ven en_src 0 pwl(0 0 0.5u 0 0.502u {vlogic})
ren en_src en 50
vint integrate_src 0 0
rint integrate_src integrate 50
vcmp cmp_src 0 0
rcmp cmp_src cmp 1k

xctrl clk en integrate cmp bias_en cmp_en rst clamp sample cal_on strobe
+ trim4 trim3 trim2 trim1 trim0 cal_done vlogic 0 betsi_ctrl

* each output drives one level shifter's 1.2 V input, about 5 fF with its wire
cl_bias_en bias_en 0 5f
cl_cmp_en cmp_en 0 5f
cl_rst rst 0 5f
cl_clamp clamp 0 5f
cl_sample sample 0 5f
cl_cal_on cal_on 0 5f
cl_strobe strobe 0 5f
cl_trim4 trim4 0 5f
cl_trim3 trim3 0 5f
cl_trim2 trim2 0 5f
cl_trim1 trim1 0 5f
cl_trim0 trim0 0 5f
cl_cal_done cal_done 0 5f

* The supply current over six whole cycles of the start-up count, which begins at 2 us. The
* count toggles the tick register every cycle, where integration toggles only the clock's
* own load, so this is an upper bound for the logic's draw during integration. Reaching
* integration on transistors takes 130 cycles, about half an hour of CPU at this deck's rate.
.tran 20n 9u 0 400n
.save v(clk) v(bias_en) i(vvlogic)
.meas tran i_logic avg i(vvlogic) from=3u to=9u
.meas tran power_logic_uw param='-i_logic*vlogic*1e6'
.end
