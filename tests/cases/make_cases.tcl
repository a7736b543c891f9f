#!/usr/bin/env tclsh
# Measurement test inputs
#
# This script writes every data file in tests/cases. Rerun it after changing a
# case and commit the files it writes beside it.

set here [file dirname [file normalize [info script]]]

# Write a header and rows in the wrdata layout
proc write_case {name header rows} {
    global here
    set channel [open [file join $here $name] w]
    puts $channel [string trimright [join [lmap word $header {format " %-15s" $word}] ""]]
    foreach row $rows {
        puts $channel [join [lmap value $row {format "% .8e" $value}] " "]
    }
    close $channel
    puts "wrote $name"
}

proc write_text {name text} {
    global here
    set channel [open [file join $here $name] w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $name"
}

proc log_grid {first last per_decade} {
    set start [expr {round(log10($first) * $per_decade)}]
    set stop [expr {round(log10($last) * $per_decade)}]
    set grid {}
    for {set step $start} {$step <= $stop} {incr step} {
        lappend grid [expr {10 ** (double($step) / $per_decade)}]
    }
    return $grid
}

# Interpolate linearly between breakpoints
proc piecewise {x breakpoints} {
    lassign [lindex $breakpoints 0] x1 y1
    if {$x <= $x1} {
        return $y1
    }
    foreach point [lrange $breakpoints 1 end] {
        lassign $point x2 y2
        if {$x <= $x2} {
            return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / ($x2 - $x1)}]
        }
        lassign $point x1 y1
    }
    return $y1
}

# Ramps with a parabolic bow
# The bow is 7 mV at the ends of the ramp, and the ramp gains 10 mV per fC.
# The falling ramp is the rising one inverted, bow and all.
proc bowed_ramp {sign} {
    set rows {}
    for {set step 0} {$step <= 100} {incr step} {
        set x [expr {$step * 1.4e-15}]
        set u [expr {($step - 50) / 50.0}]
        lappend rows [list $x [expr {0.9 + $sign * (1e13 * ($x - 0.7e-13) + 0.007 * $u * $u)}]]
    }
    return $rows
}
write_case inl_bow.txt {charge vout} [bowed_ramp 1]
write_case inl_bow_falling.txt {charge vout} [bowed_ramp -1]

set rows {}
for {set step 0} {$step <= 20} {incr step} {
    set x [expr {$step * 3.5e-15}]
    lappend rows [list $x [expr {0.5 + 1e13 * $x}]]
}
write_case inl_half_swing.txt {charge vout} $rows
write_case inl_three_points.txt {charge vout} {{0 0.2} {7e-14 0.9} {1.4e-13 1.6}}
write_case inl_same_x.txt {charge vout} {{7e-14 0.2} {7e-14 0.6} {7e-14 1.1} {7e-14 1.6}}
write_text inl_garbled.txt " charge          vout\n 0.00000000e+00  2.00000000e-01\n 3.50000000e-14  5.50000000e-01\n 7.00000000e-14  O.90000000e+00\n 1.05000000e-13  1.25000000e+00\n 1.40000000e-13  1.60000000e+00\n"
write_text inl_nan.txt " charge          vout\n 0.00000000e+00  2.00000000e-01\n 3.50000000e-14  5.50000000e-01\n 7.00000000e-14  nan\n 1.05000000e-13  1.25000000e+00\n 1.40000000e-13  1.60000000e+00\n"
write_text inl_short_row.txt " charge          vout\n 0.00000000e+00  2.00000000e-01\n 3.50000000e-14  5.50000000e-01\n 7.00000000e-14\n 1.05000000e-13  1.25000000e+00\n 1.40000000e-13  1.60000000e+00\n"
write_text inl_no_header.txt " 0.00000000e+00  2.00000000e-01\n 3.50000000e-14  5.50000000e-01\n 7.00000000e-14  9.00000000e-01\n 1.05000000e-13  1.25000000e+00\n 1.40000000e-13  1.60000000e+00\n"

# Flat noise spectra
proc flat {density grid} {
    lmap frequency $grid {list $frequency $density}
}
set wide [linsert [log_grid 1 1e8 10] 0 0.0]
write_case noise_flat.txt {frequency onoise_spectrum} [flat 20e-9 $wide]
write_case noise_flat_double.txt {frequency onoise_spectrum} [flat 40e-9 $wide]
write_case noise_flat_coarse.txt {frequency onoise_spectrum} [flat 20e-9 [log_grid 1e3 1e7 3]]
write_case noise_flat_fine.txt {frequency onoise_spectrum} [flat 20e-9 [log_grid 1e3 1e7 200]]
write_case noise_low_band.txt {frequency onoise_spectrum} [flat 1e-6 [log_grid 1 100 20]]

# Spectrum whose power rises linearly with frequency
set rows {}
for {set step 0} {$step <= 10} {incr step} {
    set frequency [expr {$step * 1e5}]
    lappend rows [list $frequency [expr {sqrt(2e-20 * $frequency)}]]
}
write_case noise_rising.txt {frequency onoise_spectrum} $rows

write_case noise_zero.txt {frequency onoise_spectrum} [flat 0.0 $wide]
write_case noise_input_referred.txt {frequency inoise_spectrum} [flat 20e-9 $wide]
write_case noise_time_axis.txt {time onoise_spectrum} [flat 20e-9 $wide]

write_text noise_nan.txt " frequency       onoise_spectrum\n 1.00000000e+03  2.00000000e-08\n 1.00000000e+04  nan\n 1.00000000e+05  2.00000000e-08\n"
write_text noise_unsorted.txt " frequency       onoise_spectrum\n 1.00000000e+03  2.00000000e-08\n 1.00000000e+05  2.00000000e-08\n 1.00000000e+04  2.00000000e-08\n"
write_text noise_negative.txt " frequency       onoise_spectrum\n 1.00000000e+03  2.00000000e-08\n 1.00000000e+04 -2.00000000e-08\n 1.00000000e+05  2.00000000e-08\n"

# Loop gains from magnitude and phase
proc loop_rows {grid gain_of phase_of} {
    set degrees [expr {180.0 / acos(-1.0)}]
    set rows {}
    foreach frequency $grid {
        set magnitude [{*}$gain_of $frequency]
        set phase [expr {[{*}$phase_of $frequency] / $degrees}]
        lappend rows [list $frequency [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    return $rows
}

# Two-pole loops
proc two_pole_gain {dc p1 p2 frequency} {
    expr {$dc / sqrt((1 + ($frequency / $p1) ** 2) * (1 + ($frequency / $p2) ** 2))}
}
proc two_pole_phase {p1 p2 frequency} {
    expr {-(atan($frequency / $p1) + atan($frequency / $p2)) * 180.0 / acos(-1.0)}
}
set grid [log_grid 1 1e9 20]
write_case pm_two_pole_45.txt {frequency t t} \
    [loop_rows $grid {two_pole_gain 1e4 100 707.1e3} {two_pole_phase 100 707.1e3}]
write_case pm_two_pole_76.txt {frequency t t} \
    [loop_rows $grid {two_pole_gain 1e4 100 4e6} {two_pole_phase 100 4e6}]
write_case pm_below_unity.txt {frequency t t} \
    [loop_rows $grid {two_pole_gain 0.5 100 4e6} {two_pole_phase 100 4e6}]
write_case pm_no_crossing.txt {frequency t t} \
    [loop_rows [log_grid 1 1e5 20] {two_pole_gain 1e4 100 1e12} {two_pole_phase 100 1e12}]

# Loops with a resonant peak
# Log gain is piecewise linear between grid points, so unity is crossed at
# 10^4.05, 10^4.725 and 10^5.36667 Hz. The phase is flat around every crossing.
proc peak_gain {frequency} {
    expr {10 ** [piecewise [expr {log10($frequency)}] {{0 4.05} {4.5 -0.45} {5.0 0.55} {6.0 -0.95} {8.0 -2.95}}]}
}
proc peak_phase {first middle last frequency} {
    piecewise [expr {log10($frequency)}] [list {0 -2} \
        [list 3.8 $first] [list 4.3 $first] [list 4.6 $middle] [list 4.9 $middle] \
        [list 5.2 $last] [list 5.5 $last] {8.0 -250}]
}
set grid [log_grid 1 1e8 10]
write_case pm_peak_first.txt {frequency t t} [loop_rows $grid peak_gain {peak_phase -150 -120 -130}]
write_case pm_peak_middle.txt {frequency t t} [loop_rows $grid peak_gain {peak_phase -130 -150 -120}]
write_case pm_peak_last.txt {frequency t t} [loop_rows $grid peak_gain {peak_phase -130 -120 -150}]

# Unstable loop, phase past -180 degrees at 10^3.05 Hz
proc unstable_gain {frequency} {
    expr {10 ** (3.05 - log10($frequency))}
}
proc unstable_phase {frequency} {
    piecewise [expr {log10($frequency)}] {{0 -10} {2 -200} {4 -200} {6 -300}}
}
write_case pm_unstable.txt {frequency t t} [loop_rows [log_grid 1 1e6 10] unstable_gain unstable_phase]

# Positive feedback, phase rising from 0 to +160 degrees at the crossing at 10^3.05 Hz
proc rising_phase {frequency} {
    piecewise [expr {log10($frequency)}] {{0 0} {2 160} {6 160}}
}
write_case pm_positive.txt {frequency t t} [loop_rows [log_grid 1 1e6 10] unstable_gain rising_phase]

# Phase past -360 degrees at the crossing at 10^3.05 Hz, which folding would read as +160
proc falling_phase {frequency} {
    piecewise [expr {log10($frequency)}] {{0 -10} {2 -380} {6 -380}}
}
write_case pm_past_360.txt {frequency t t} [loop_rows [log_grid 1 1e6 10] unstable_gain falling_phase]

# Real loop gain with no imaginary part, crossing unity at 10^3.05 Hz
proc zero_phase {frequency} {
    return 0.0
}
write_case pm_real_only.txt {frequency t t} [loop_rows [log_grid 1 1e6 10] unstable_gain zero_phase]

# Loop gain that starts negative, positive feedback from the lowest frequency
proc inverted_phase {frequency} {
    piecewise [expr {log10($frequency)}] {{0 -175} {6 -260}}
}
write_case pm_inverted.txt {frequency t t} [loop_rows [log_grid 1 1e6 10] unstable_gain inverted_phase]

write_text pm_short_row.txt " frequency       t               t\n 1.00000000e+00  1.00000000e+04 -1.00000000e+02\n 1.00000000e+01  9.90000000e+03\n 1.00000000e+02  5.00000000e+03 -5.00000000e+03\n"
