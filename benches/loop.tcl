#!/usr/bin/env tclsh
# CTIA loop bench

source [file join [file dirname [file normalize [info script]]] meas table.tcl]

set here [file dirname [file normalize [info script]]]
set folder [meas::signoff_folder]

# Split the OTA output from the feedback network
set split [file join $folder cells_split.spice]
# The output stage is chosen by model and size, so the extracted core splits as the schematic does.
if {[catch {exec tclsh [file join $here meas split_node.tcl] --cell ctia_core --node out --new ota \
        --select "sg13_hv_nmos l=4u;sg13_hv_pmos l=4u;cap_cmim w=30u l=44u" \
        $env(SIGNOFF_NETLIST) $split 2>@ stderr} message]} {
    meas::fail "split failed: $message"
}

# Write the deck: reset and integration, at codes 0 and 31
set runs {
    reset_0  1 0
    reset_31 1 31
    int_0    0 0
    int_31   0 31
}
set control ""
foreach {run mode code} $runs {
    append control "alterparam mode=$mode\nalterparam code=$code\nalterparam vi=1\nalterparam ii=0\nreset\n"
    append control "op\nlet out_op_v = v(octa)\nprint out_op_v\n"
    append control [meas::tian_runs ota octa vi "alterparam vi=0\nalterparam ii=1\n" loop_$run.txt]
}

# Run ngspice in the run folder
meas::note "simulating reset and integration at codes 0 and 31"
set log [file join $folder loop.log]
set text [meas::run_loop_deck loop $folder [file join $here loop.sp] $env(SIGNOFF_HEADER) $split $control]

# Check each operating point, then the phase margins
set levels [regexp -all -inline -line {^out_op_v = (\S+)} $text]
if {[llength $levels] != 2 * [llength $runs] / 3} {
    meas::fail "expected [expr {[llength $runs] / 3}] operating points in $log"
}
foreach {line level} $levels {run mode code} $runs {
    set level [meas::number $level]
    if {$level eq "" || abs($level - 1.8) > 0.2} {
        meas::fail "$run: out sits at $level V, more than 0.2 V from VCM = 1.8 V"
    }
    meas::report out_op_v $level
    set figure [expr {$mode ? "pm_reset_deg" : "pm_int_deg"}]
    set result [exec tclsh [file join $here meas phase_margin.tcl] --name $figure [file join $folder loop_$run.txt] 2>@ stderr]
    puts $result
}
