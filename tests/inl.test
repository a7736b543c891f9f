# Integral nonlinearity tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The bow is 7 mV at the ends of a 101-point ramp. The fitted line sits at the
# bow's mean, 0.34 of its end value, so the largest residual is 0.66 of 7 mV.
set bow_inl [expr {100.0 * 0.007 * (1 - 0.34) / 1.4}]

test inl-1.1 {rising ramp with a bow} -body {
    expect_figures [run inl.tcl [input inl_bow.txt]] \
        [list inl_pct $bow_inl 1% inl_span_v 1.4 1e-6 inl_slope 1e13 1e-4%]
} -result {}

test inl-1.2 {falling ramp keeps the INL and the negative slope} -body {
    expect_figures [run inl.tcl [input inl_bow_falling.txt]] \
        [list inl_pct $bow_inl 1% inl_span_v 1.4 1e-6 inl_slope -1e13 1e-4%]
} -result {}

test inl-1.3 {swing sets the scale} -body {
    expect_figures [run inl.tcl --swing 1.42 [input inl_bow.txt]] \
        [list inl_pct [expr {$bow_inl * 1.4 / 1.42}] 0.5%]
} -result {}

test inl-1.4 {straight ramp over a smaller swing} -body {
    expect_figures [run inl.tcl --swing 0.7 [input inl_half_swing.txt]] \
        {inl_pct 0 1e-6 inl_span_v 0.7 1e-6 inl_slope 1e13 1e-4%}
} -result {}

test inl-2.1 {ramp short of the swing fails} -body {
    expect_failure [run inl.tcl [input inl_half_swing.txt]]
} -result {}

test inl-2.2 {three points fail} -body {
    expect_failure [run inl.tcl --swing 1.4 [input inl_three_points.txt]]
} -result {}

test inl-2.3 {equal inputs fail} -body {
    expect_failure [run inl.tcl [input inl_same_x.txt]]
} -result {}

test inl-2.4 {garbled field fails} -body {
    expect_failure [run inl.tcl [input inl_garbled.txt]]
} -result {}

test inl-2.5 {nan field fails} -body {
    expect_failure [run inl.tcl [input inl_nan.txt]]
} -result {}

test inl-2.6 {short row fails} -body {
    expect_failure [run inl.tcl [input inl_short_row.txt]]
} -result {}

test inl-2.7 {missing header fails} -body {
    expect_failure [run inl.tcl [input inl_no_header.txt]]
} -result {}

test inl-2.8 {missing file fails} -body {
    expect_failure [run inl.tcl [input inl_absent.txt]]
} -result {}

test inl-2.9 {three-column file fails} -body {
    expect_failure [run inl.tcl [input pm_two_pole_45.txt]]
} -result {}

test inl-2.10 {bad swing fails} -body {
    list [expect_failure [run inl.tcl --swing 0 [input inl_bow.txt]]] \
        [expect_failure [run inl.tcl --swing volts [input inl_bow.txt]]]
} -result {{} {}}

cleanupTests
