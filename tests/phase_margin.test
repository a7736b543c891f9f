# Loop phase margin tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Solve |T| = 1 for a two-pole loop and return the margin and the frequency
proc two_pole_margin {dc p1 p2} {
    set low 0.0
    set high 12.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set frequency [expr {10 ** $middle}]
        set gain [expr {$dc / sqrt((1 + ($frequency / $p1) ** 2) * (1 + ($frequency / $p2) ** 2))}]
        if {$gain > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin [expr {180 - (atan($frequency / $p1) + atan($frequency / $p2)) * 180 / acos(-1.0)}]
    return [list $margin $frequency]
}

test pm-1.1 {two-pole loop near 45 degrees} -body {
    lassign [two_pole_margin 1e4 100 707.1e3] margin frequency
    expect_figures [run phase_margin.tcl --name pm_reset_deg [input pm_two_pole_45.txt]] \
        [list pm_reset_deg $margin 0.5 pm_reset_deg_crossover_hz $frequency 1%]
} -result {}

test pm-1.2 {two-pole loop near 76 degrees} -body {
    lassign [two_pole_margin 1e4 100 4e6] margin frequency
    expect_figures [run phase_margin.tcl --name pm_int_deg [input pm_two_pole_76.txt]] \
        [list pm_int_deg $margin 0.5 pm_int_deg_crossover_hz $frequency 1%]
} -result {}

# The peaked loops cross unity at 10^4.05, 10^4.725 and 10^5.36667 Hz, and
# the worst margin of 30 degrees is put at each crossing in turn.
test pm-2.1 {worst margin at the first crossing} -body {
    expect_figures [run phase_margin.tcl --name pm [input pm_peak_first.txt]] \
        [list pm 30 0.01 pm_crossover_hz [expr {10 ** 4.05}] 0.1%]
} -result {}

test pm-2.2 {worst margin at the middle crossing} -body {
    expect_figures [run phase_margin.tcl --name pm [input pm_peak_middle.txt]] \
        [list pm 30 0.01 pm_crossover_hz [expr {10 ** 4.725}] 0.1%]
} -result {}

test pm-2.3 {worst margin at the last crossing} -body {
    expect_figures [run phase_margin.tcl --name pm [input pm_peak_last.txt]] \
        [list pm 30 0.01 pm_crossover_hz [expr {10 ** (5 + 0.55 / 1.5)}] 0.1%]
} -result {}

test pm-2.4 {phase past -180 degrees is unwrapped} -body {
    expect_figures [run phase_margin.tcl --name pm [input pm_unstable.txt]] \
        [list pm -20 0.01 pm_crossover_hz [expr {10 ** 3.05}] 0.1%]
} -result {}

test pm-2.6 {a phase above zero at the crossing reads as a margin below zero} -body {
    expect_figures [run phase_margin.tcl --name pm [input pm_positive.txt]] \
        [list pm -20 0.01 pm_crossover_hz [expr {10 ** 3.05}] 0.1%]
} -result {}

test pm-2.7 {a phase past -360 degrees reads as a margin below -180} -body {
    expect_figures [run phase_margin.tcl --name pm [input pm_past_360.txt]] \
        [list pm -200 0.01 pm_crossover_hz [expr {10 ** 3.05}] 0.1%]
} -result {}

test pm-3.8 {loop gain with no imaginary part fails} -body {
    expect_failure [run phase_margin.tcl --name pm [input pm_real_only.txt]]
} -result {}

test pm-3.9 {loop gain negative at the lowest frequency fails} -body {
    expect_failure [run phase_margin.tcl --name pm [input pm_inverted.txt]]
} -result {}

test pm-3.1 {loop gain below 1 at the lowest frequency fails} -body {
    expect_failure [run phase_margin.tcl --name pm [input pm_below_unity.txt]]
} -result {}

test pm-3.2 {loop gain that never reaches 1 fails} -body {
    expect_failure [run phase_margin.tcl --name pm [input pm_no_crossing.txt]]
} -result {}

test pm-3.3 {bad names fail} -body {
    lmap name {pm-reset {pm reset} {} pm.deg} {
        expect_failure [run phase_margin.tcl --name $name [input pm_two_pole_45.txt]]
    }
} -result {{} {} {} {}}

test pm-3.4 {missing name fails} -body {
    expect_failure [run phase_margin.tcl [input pm_two_pole_45.txt]]
} -result {}

test pm-3.5 {short row fails} -body {
    expect_failure [run phase_margin.tcl --name pm [input pm_short_row.txt]]
} -result {}

test pm-3.6 {real spectrum fails} -body {
    expect_failure [run phase_margin.tcl --name pm [input noise_flat.txt]]
} -result {}

test pm-3.7 {missing file fails} -body {
    expect_failure [run phase_margin.tcl --name pm [input pm_absent.txt]]
} -result {}

cleanupTests
