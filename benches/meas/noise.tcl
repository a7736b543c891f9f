#!/usr/bin/env tclsh
# Read noise after correlated double sampling

source [file join [file dirname [file normalize [info script]]] table.tcl]

set pi [expr {acos(-1.0)}]

# Sum S^2 over each interval, weighted or not
proc variance {path tint weighted} {
    global pi
    set rows [meas::read_table $path 2 2]
    meas::check_frequencies $path $rows

    # Accept only an output noise density, as ngspice names it (V/rtHz)
    set column [lindex $meas::header 1]
    if {![string match onoise_* $column]} {
        meas::fail "$path has '$column' as its density column, not an output noise density (onoise_*)"
    }
    set peak 0.0
    foreach row $rows {
        if {[lindex $row 1] < 0} {
            meas::fail "$path has a negative noise density at [lindex $row 0] Hz"
        }
        set peak [expr {max($peak, [lindex $row 1])}]
    }
    if {$peak == 0} {
        meas::fail "$path is zero at every frequency"
    }

    set total 0.0
    lassign [lindex $rows 0] f1 s1
    foreach row [lrange $rows 1 end] {
        lassign $row f2 s2
        # Integrate the CDS weight exactly, because a log grid above 1/T samples
        # its ripple far too coarsely for a trapezoid
        if {$weighted} {
            set weight [expr {2 * ($f2 - $f1) \
                - (sin(2 * $pi * $f2 * $tint) - sin(2 * $pi * $f1 * $tint)) / ($pi * $tint)}]
        } else {
            set weight [expr {$f2 - $f1}]
        }
        set total [expr {$total + 0.5 * ($s1 * $s1 + $s2 * $s2) * $weight}]
        set f1 $f2
        set s1 $s2
    }
    meas::note [format "%s: %d points, %.4g to %.4g Hz, %.6g V^2" \
        $path [llength $rows] [lindex $rows 0 0] $f1 $total]
    return $total
}

lassign [meas::options $argv {--tint --cds --plain}] options extra
if {[llength $extra] || ![dict exists $options --tint] || ![dict exists $options --cds]} {
    meas::fail "usage: noise.tcl --tint SECONDS --cds FILE ?--plain FILE?"
}
set tint [meas::positive [dict get $options --tint] --tint]

set cds [variance [dict get $options --cds] $tint 1]
if {[dict exists $options --plain]} {
    set plain [variance [dict get $options --plain] $tint 0]
} else {
    set plain 0.0
    meas::note "no --plain spectrum given, track-mode noise taken as 0"
}

meas::report noise_mv [expr {1e3 * sqrt($cds + $plain)}]
meas::report noise_cds_mv [expr {1e3 * sqrt($cds)}]
meas::report noise_plain_mv [expr {1e3 * sqrt($plain)}]
