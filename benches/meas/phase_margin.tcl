#!/usr/bin/env tclsh
# Loop phase margin

source [file join [file dirname [file normalize [info script]]] table.tcl]

lassign [meas::options $argv {--name}] options files
if {[llength $files] != 1 || ![dict exists $options --name]} {
    meas::fail "usage: phase_margin.tcl --name NAME FILE"
}
set name [dict get $options --name]
if {![regexp {^[A-Za-z0-9_]+$} $name]} {
    meas::fail "--name '$name' must be letters, digits and underscores"
}
set path [lindex $files 0]

set rows [meas::read_table $path 3 2]
meas::check_frequencies $path $rows
if {[lindex $rows 0 0] <= 0} {
    meas::fail "$path starts at 0 Hz, which has no logarithm"
}

# Refuse a loop gain with no imaginary part, whose phase says nothing
if {![llength [lsearch -all -inline -not -real [lmap row $rows {lindex $row 2}] 0.0]]} {
    meas::fail "$path has no imaginary part at any frequency"
}

# Convert to log magnitude and phase, tracked continuously from the lowest frequency. An
# integrating loop may start past -90 deg, but one that starts near 180 deg is positive
# feedback.
set degrees [expr {180.0 / acos(-1.0)}]
set points {}
set previous ""
foreach row $rows {
    lassign $row frequency real imaginary
    set magnitude [expr {hypot($real, $imaginary)}]
    if {$magnitude == 0} {
        meas::fail "$path has zero loop gain at $frequency Hz"
    }
    set phase [expr {atan2($imaginary, $real) * $degrees}]
    if {$previous ne ""} {
        set phase [expr {$phase + 360.0 * round(($previous - $phase) / 360.0)}]
    } elseif {abs($phase) >= 150.0} {
        meas::fail [format "%s starts at a phase of %.1f deg, which is no negative feedback loop" \
            $path $phase]
    }
    set previous $phase
    lappend points [list [expr {log10($frequency)}] [expr {log10($magnitude)}] $phase]
}
if {[lindex $points 0 1] < 0} {
    meas::fail [format "%s has |T| = %.4g at its lowest frequency, below 1" \
        $path [expr {10 ** [lindex $points 0 1]}]]
}

# Find every unity crossing
set worst ""
lassign [lindex $points 0] log_f1 gain1 phase1
foreach point [lrange $points 1 end] {
    lassign $point log_f2 gain2 phase2
    if {($gain1 >= 0) != ($gain2 >= 0)} {
        set fraction [expr {$gain1 / ($gain1 - $gain2)}]
        set crossover [expr {10 ** ($log_f1 + $fraction * ($log_f2 - $log_f1))}]
        # Count the margin from the continuous phase. A phase that has passed -360 deg gives a
        # margin below -180, and one that has risen past zero reads 180 deg short of itself,
        # so neither can pass as a large positive margin.
        set phase [expr {$phase1 + $fraction * ($phase2 - $phase1)}]
        if {$phase <= 0} {
            set margin [expr {180.0 + $phase}]
        } else {
            set margin [expr {$phase - 180.0}]
        }
        meas::note [format "unity gain at %.6g Hz, phase margin %.3f deg" $crossover $margin]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
            set worst_crossover $crossover
        }
    }
    lassign $point log_f1 gain1 phase1
}
if {$worst eq ""} {
    meas::fail "$path never crosses unity gain"
}

meas::report $name $worst
meas::report ${name}_crossover_hz $worst_crossover
