#!/usr/bin/env tclsh
# BETSI model at one set of parameters

source [file join [file dirname [file normalize [info script]]] simulate.tcl]

set usage "usage: tclsh model/run_model.tcl PARAMS --out FOLDER\
    \[--cf-skew PCT\] \[--isig A\] \[--light A\] \[--cycles N\]"
lassign [model::options $argv {--out --cf-skew --isig --light --cycles}] options files
if {[llength $files] != 1} {
    model::fail $usage
}
set params [model::readable [lindex $files 0] "parameter file"]
set folder ""
if {[dict exists $options --out]} {
    set folder [dict get $options --out]
}
set folder [model::output_folder $folder]

# Pass the run options on as plusargs
set plusargs [list +params=$params]
foreach {option plusarg} {--cf-skew cf_skew --isig isig --light light} {
    if {[dict exists $options $option]} {
        lappend plusargs +$plusarg=[model::number [dict get $options $option] $option]
    }
}
if {[dict exists $options --cycles]} {
    set cycles [dict get $options --cycles]
    if {![string is integer -strict $cycles] || $cycles < 1} {
        model::fail "--cycles must be a whole number of at least 1, not '$cycles'"
    }
    lappend plusargs +cycles=$cycles
}

# Compile, run and check the figures
set image [file join $folder betsi_model.vvp]
model::compile betsi_model_tb $image [concat $model::sources model/betsi_model_tb.sv]
model::note "running the model with [file tail $params]"
set lines [model::simulate $image $plusargs [file join $folder model.log]]
set names {code cal_time_us t_int_us c_feedback_ff gain_mv_pa gain_error_signed_pct gain_error_pct}
set figures [model::figures $lines $names]
foreach name $names {
    puts "$name = [dict get $figures $name]"
}
