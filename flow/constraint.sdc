# betsi_ctrl constraints

# clock
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# integrate must change at least a quarter period away from a rising edge of clk
set_input_delay -clock clk -max [expr {0.75 * $clk_period}] [get_ports integrate]
set_input_delay -clock clk -min [expr {0.25 * $clk_period}] [get_ports integrate]

# cmp changes only after strobe rises and holds until the next strobe. No
# credit is taken for the strobe path, so its earliest change is at the edge.
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# en reaches only asynchronous clears, and every register but the synchroniser
# holds its reset value until bias_en rises two edges after the release. Bound
# the release to half a period so it reaches every register well before that,
# and drop the removal check, which the synchroniser makes meaningless.
set_max_delay -ignore_clock_latency [expr {0.5 * $clk_period}] -from [get_ports en]
set_false_path -hold -from [get_ports en]

# outputs
set_output_delay -clock clk -max [expr {0.5 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
