# CDS read noise tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set pi [expr {acos(-1.0)}]

# Flat 20 nV/rtHz from 0 to 100 MHz with T = 10 us, so f T ends on a whole
# number and the variance is exactly 2 S^2 fmax.
set flat_mv [expr {1e3 * sqrt(2 * 20e-9 ** 2 * 1e8)}]

test noise-1.1 {flat spectrum after CDS} -body {
    expect_figures [run noise.tcl --tint 10e-6 --cds [input noise_flat.txt]] \
        [list noise_mv $flat_mv 0.1% noise_cds_mv $flat_mv 0.1% noise_plain_mv 0 0]
} -result {}

test noise-1.2 {no plain spectrum is noted} -body {
    dict get [run noise.tcl --tint 10e-6 --cds [input noise_flat.txt]] stderr
} -match glob -result {*--plain*}

test noise-1.3 {doubled density doubles the noise} -body {
    expect_figures [run noise.tcl --tint 10e-6 --cds [input noise_flat_double.txt]] \
        [list noise_cds_mv [expr {2 * $flat_mv}] 0.1%]
} -result {}

test noise-1.4 {plain spectrum alone and in the sum} -body {
    # S^2 rises as 2e-20 f up to 1 MHz, so the plain variance is 1e-8 V^2
    set plain_mv [expr {1e3 * sqrt(1e-8)}]
    expect_figures [run noise.tcl --tint 10e-6 --cds [input noise_flat.txt] \
            --plain [input noise_rising.txt]] \
        [list noise_plain_mv $plain_mv 0.1% noise_cds_mv $flat_mv 0.1% \
            noise_mv [expr {hypot($flat_mv, $plain_mv)}] 0.1%]
} -result {}

# Flat 20 nV/rtHz from 1 kHz to 10 MHz, T = 1.37 us, at 3 and 200 points a decade
set band_mv [expr {1e3 * 20e-9 * sqrt(2 * (1e7 - 1e3) \
    - (sin(2 * $pi * 1e7 * 1.37e-6) - sin(2 * $pi * 1e3 * 1.37e-6)) / ($pi * 1.37e-6))}]

test noise-1.5 {coarse grid matches the exact integral} -body {
    expect_figures [run noise.tcl --tint 1.37e-6 --cds [input noise_flat_coarse.txt]] \
        [list noise_cds_mv $band_mv 1%]
} -result {}

test noise-1.6 {fine grid matches the exact integral} -body {
    expect_figures [run noise.tcl --tint 1.37e-6 --cds [input noise_flat_fine.txt]] \
        [list noise_cds_mv $band_mv 1%]
} -result {}

test noise-1.7 {coarse and fine grids agree} -body {
    set coarse [run noise.tcl --tint 1.37e-6 --cds [input noise_flat_coarse.txt]]
    regexp {noise_cds_mv = (\S+)} [dict get $coarse stdout] -> coarse_mv
    expect_figures [run noise.tcl --tint 1.37e-6 --cds [input noise_flat_fine.txt]] \
        [list noise_cds_mv $coarse_mv 1%]
} -result {}

test noise-1.8 {CDS suppresses noise far below 1/T} -body {
    # Flat from 1 to 100 Hz with T = 10 us, where 4 sin^2(pi f T) is (2 pi f T)^2
    set ratio [expr {sqrt((2 * $pi * 10e-6) ** 2 * (100.0 ** 3 - 1) / (3 * (100.0 - 1)))}]
    set plain_mv [expr {1e3 * 1e-6 * sqrt(100.0 - 1)}]
    expect_figures [run noise.tcl --tint 10e-6 --cds [input noise_low_band.txt] \
            --plain [input noise_low_band.txt]] \
        [list noise_plain_mv $plain_mv 0.1% noise_cds_mv [expr {$ratio * $plain_mv}] 1%]
} -result {}

test noise-2.1 {negative, zero and non-numeric T fail} -body {
    lmap tint {-10e-6 0 10us} {
        expect_failure [run noise.tcl --tint $tint --cds [input noise_flat.txt]]
    }
} -result {{} {} {}}

test noise-2.2 {missing T or CDS spectrum fails} -body {
    list [expect_failure [run noise.tcl --cds [input noise_flat.txt]]] \
        [expect_failure [run noise.tcl --tint 10e-6 --plain [input noise_flat.txt]]]
} -result {{} {}}

test noise-2.3 {nan density fails} -body {
    expect_failure [run noise.tcl --tint 10e-6 --cds [input noise_nan.txt]]
} -result {}

test noise-2.4 {garbled plain spectrum fails} -body {
    expect_failure [run noise.tcl --tint 10e-6 --cds [input noise_flat.txt] \
        --plain [input inl_garbled.txt]]
} -result {}

test noise-2.5 {unsorted frequencies fail} -body {
    expect_failure [run noise.tcl --tint 10e-6 --cds [input noise_unsorted.txt]]
} -result {}

test noise-2.6 {negative density fails} -body {
    expect_failure [run noise.tcl --tint 10e-6 --cds [input noise_negative.txt]]
} -result {}

test noise-2.7 {missing files fail} -body {
    list [expect_failure [run noise.tcl --tint 10e-6 --cds [input noise_absent.txt]]] \
        [expect_failure [run noise.tcl --tint 10e-6 --cds [input noise_flat.txt] \
            --plain [input noise_absent.txt]]]
} -result {{} {}}

test noise-2.8 {complex file fails} -body {
    expect_failure [run noise.tcl --tint 10e-6 --cds [input pm_two_pole_45.txt]]
} -result {}

test noise-2.9 {all-zero spectrum fails} -body {
    list [expect_failure [run noise.tcl --tint 10e-6 --cds [input noise_zero.txt]]] \
        [expect_failure [run noise.tcl --tint 10e-6 --cds [input noise_flat.txt] \
            --plain [input noise_zero.txt]]]
} -result {{} {}}

test noise-2.10 {input-referred or unlabelled spectrum fails} -body {
    list [expect_failure [run noise.tcl --tint 10e-6 --cds [input noise_input_referred.txt]]] \
        [expect_failure [run noise.tcl --tint 10e-6 --cds [input noise_flat.txt] \
            --plain [input noise_time_axis.txt]]] \
        [expect_failure [run noise.tcl --tint 10e-6 --cds [input inl_no_header.txt]]]
} -result {{} {} {}}

cleanupTests
