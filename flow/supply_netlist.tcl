# Netlist with supply pins

# The flow's 6_final.v has no supply pins, which transistor-level simulation
# needs. Write a second netlist with them, without the physical-only cells.
write_verilog -include_pwr_gnd -remove_cells [find_physical_only_masters] \
  $::env(RESULTS_DIR)/6_final_pg.v
