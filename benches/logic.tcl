#!/usr/bin/env tclsh
# Logic bench: search bench around the model and reset test

source [file join [file dirname [file dirname [file normalize [info script]]]] model simulate.tcl]

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    model::fail "SIGNOFF_DIR is not set; run this bench through signoff or make logic"
}
set folder [model::output_folder $env(SIGNOFF_DIR)]
set params [model::readable [file join $model::root tests cases logic.params] "parameter file"]

# Search bench around the model
set image [file join $folder betsi_search.vvp]
model::compile betsi_search_tb $image [concat $model::sources tests/logic/betsi_search_tb.sv]
model::note "running the search bench with [file tail $params]"
set lines [model::simulate $image [list +params=$params] [file join $folder search.log]]
set summary {logic: ([0-9]+) checks, ([0-9]+) failed}
if {![regexp $summary [join $lines \n] -> checks failed] || $checks == 0} {
    model::fail "the search bench reported no checks; see [file join $folder search.log]"
}
set search [model::figures $lines failures]
if {[dict get $search failures] != $failed} {
    model::fail "the search bench counted $failed failed checks,\
        but printed failures = [dict get $search failures]"
}

# Reset test of the control logic alone
set image [file join $folder betsi_reset.vvp]
model::compile betsi_reset_tb $image {rtl/betsi_ctrl.sv tests/logic/betsi_reset_tb.sv}
model::note "running the reset test"
set lines [model::simulate $image {} [file join $folder reset.log]]
if {![regexp {reset: ([0-9]+) samples} [join $lines \n] -> samples] || $samples == 0} {
    model::fail "the reset test took no samples; see [file join $folder reset.log]"
}
set reset [model::figures $lines unknown_outputs]

puts "failures = [dict get $search failures]"
puts "unknown_outputs = [dict get $reset unknown_outputs]"
