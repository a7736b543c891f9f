# Routed betsi_ctrl timing at one corner

foreach name {STA_LIBERTY STA_NETLIST STA_SPEF STA_SDC STA_SDC_OUT} {
  if { ![info exists ::env($name)] } {
    puts "missing $name"
    exit 1
  }
}

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design betsi_ctrl
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# derate 5 % early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

read_spef $::env(STA_SPEF)

# check the annotation
with_output_to_variable annotation { report_parasitic_annotation }
puts $annotation
if { ![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
     || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial] } {
  puts "unparsed parasitic annotation report"
  exit 1
}
if { $unannotated != 0 || $partial != 0 } {
  puts "$unannotated unannotated and $partial partially annotated drivers"
  exit 1
}

# check the constraints
# en has no input delay on purpose: it is asynchronous and bounded by set_max_delay.
if { ![check_setup -verbose -no_clock -unconstrained_endpoints -loops -multiple_clock \
         -generated_clocks -no_output_delay] } {
  puts "check_setup found unconstrained or unclocked timing"
  exit 1
}

# read back the derates
write_sdc -no_timestamp $::env(STA_SDC_OUT)
set handle [open $::env(STA_SDC_OUT)]
set derate [dict create]
foreach line [split [read $handle] \n] {
  if { [regexp {^set_timing_derate (.*)$} $line -> options] } {
    if { ![regexp {^-(early|late) ([0-9.]+)$} $options -> edge value] } {
      puts "derate not on every cell and net: $line"
      exit 1
    }
    dict set derate $edge $value
  }
}
close $handle

# report
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
foreach edge {early late} {
  if { [dict exists $derate $edge] } {
    puts "sta $edge [dict get $derate $edge]"
  }
}
puts "sta setup [worst_slack -max]"
puts "sta hold [worst_slack -min]"
