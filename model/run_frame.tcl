#!/usr/bin/env tclsh
# BETSI frame on the model

source [file join [file dirname [file normalize [info script]]] simulate.tcl]

set usage "usage: tclsh model/run_frame.tcl PARAMS SIGMAS --out FOLDER \[--seed N\]"
lassign [model::options $argv {--out --seed}] options files
if {[llength $files] != 2} {
    model::fail $usage
}
set params [model::readable [lindex $files 0] "parameter file"]
set sigmas [model::readable [lindex $files 1] "sigma file"]
set folder ""
if {[dict exists $options --out]} {
    set folder [dict get $options --out]
}
set folder [model::output_folder $folder]
set seed 1
if {[dict exists $options --seed]} {
    set seed [dict get $options --seed]
    if {![string is integer -strict $seed] || $seed < 1} {
        model::fail "--seed must be a positive integer, not '$seed'"
    }
}

# Compile, then image the frame
set image [file join $folder betsi_frame.vvp]
model::compile betsi_frame $image [concat $model::sources model/betsi_frame.sv]
foreach name {gain_map.txt code_histogram.txt} {
    file delete [file join $folder $name]
}
model::note "imaging the frame with [file tail $params] and [file tail $sigmas], seed $seed"
set start [clock milliseconds]
set lines [model::simulate $image [list +params=$params +sigmas=$sigmas +out=$folder +seed=$seed] \
    [file join $folder frame.log]]
model::note "frame took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

# Check the written files, then report
foreach name {gain_map.txt code_histogram.txt} {
    if {![file isfile [file join $folder $name]] || [file size [file join $folder $name]] == 0} {
        model::fail "the frame wrote no $name"
    }
}
foreach line $lines {
    if {[regexp {^(code histogram|  code |worst channel)} $line]} {
        puts $line
    }
}
set names {gain_mean_mv_pa gain_spread_pct}
set figures [model::figures $lines $names]
foreach name $names {
    puts "$name = [dict get $figures $name]"
}
