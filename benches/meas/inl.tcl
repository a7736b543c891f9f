#!/usr/bin/env tclsh
# Integral nonlinearity

source [file join [file dirname [file normalize [info script]]] table.tcl]

lassign [meas::options $argv {--swing}] options files
if {[llength $files] != 1} {
    meas::fail "usage: inl.tcl ?--swing VOLTS? FILE"
}
set path [lindex $files 0]
set swing 1.4
if {[dict exists $options --swing]} {
    set swing [meas::positive [dict get $options --swing] --swing]
}

set rows [meas::read_table $path 2 4]
set count [llength $rows]

# Find the ranges and means
lassign [lindex $rows 0] x_min y_min
set x_max $x_min
set y_max $y_min
set sum_x 0.0
set sum_y 0.0
foreach row $rows {
    lassign $row x y
    set x_min [expr {min($x_min, $x)}]
    set x_max [expr {max($x_max, $x)}]
    set y_min [expr {min($y_min, $y)}]
    set y_max [expr {max($y_max, $y)}]
    set sum_x [expr {$sum_x + $x}]
    set sum_y [expr {$sum_y + $y}]
}
if {$x_min == $x_max} {
    meas::fail "$path has every input at $x_min, so no line can be fitted"
}
set span [expr {$y_max - $y_min}]
if {$span < 0.98 * $swing} {
    meas::fail [format "%s spans %.4g V, less than the %.4g V swing" $path $span $swing]
}
set mean_x [expr {$sum_x / $count}]
set mean_y [expr {$sum_y / $count}]

# Fit the straight line
set sxx 0.0
set sxy 0.0
foreach row $rows {
    lassign $row x y
    set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
}
set slope [expr {$sxy / $sxx}]
set offset [expr {$mean_y - $slope * $mean_x}]

# Find the largest residual
set worst 0.0
foreach row $rows {
    lassign $row x y
    set worst [expr {max($worst, abs($y - $offset - $slope * $x))}]
}
meas::note [format "%d points, line %.6g + %.6g x, largest residual %.4g V" \
    $count $offset $slope $worst]

meas::report inl_pct [expr {100.0 * $worst / $swing}]
meas::report inl_span_v $span
meas::report inl_slope $slope
