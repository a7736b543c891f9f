#!/usr/bin/env tclsh
# BETSI frame of 36 by 80 channels on the model

source [file join [file dirname [file normalize [info script]]] fit.tcl]

# separate instances in each mismatch run, so that every one draws its own
set count 40
set comparators 16

measure_parameters

# Write a header with the kit's mismatch sections and a fixed seed of its own
set channel [open $env(SIGNOFF_HEADER) r]
set header [read $channel]
close $channel
set lines {}
foreach line [split $header \n] {
    if {[regexp -nocase {^(\.lib\s+\S+/corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)$} $line -> start kind section]} {
        set line "$start${section}_mismatch"
    }
    if {[regexp -nocase {^\.option} $line]} {
        set line [regsub -nocase {seed=\d+} $line "seed=101"]
    }
    lappend lines $line
}
set mismatch_header [file join $folder header_mismatch.spice]
set channel [open $mismatch_header w]
puts $channel [join $lines \n]
close $channel
if {[llength [regexp -all -inline -nocase {_mismatch} [join $lines \n]]] != 5} {
    meas::fail "the corner's header does not name the five model sections that have mismatch"
}

proc mismatch_run {name title body} {
    global mismatch_header
    return [generated_run $name $title $mismatch_header $body]
}

# Relative sigma of a list
proc spread {numbers} {
    set n [llength $numbers]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($n)}]
    set sum 0.0
    foreach value $numbers {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($n - 1))}]]
}

# One calibration mirror with its own 40 nA reference, output at VCM. Its pin stage is fed
# by a bench sink at the bias cell's tap current, which sets no part of the mirror's DC current.
proc mirror_cells {count} {
    set body "vvdd vdd 0 {vdd}\nvon on 0 {vdd}\nvonb on_b 0 0\nvdump dump 0 1.8\n"
    for {set index 0} {$index < $count} {incr index} {
        append body "iiref$index iref$index 0 40n\nriref$index iref$index 0 1t\n"
        append body "iibias_on$index ibias_on$index 0 0.28u\n"
        append body "vinn$index inn$index 0 1.8\n"
        append body "xcal$index iref$index inn$index dump on on_b ibias_on$index vdd 0 cal_isrc\n"
    }
    return $body
}

# Find one nominal mirror's operating point first. Its node voltages seed every copy in the
# mismatch run: from zero, the 40 cells' operating point took gmin stepping and about 18 s,
# and from this guess it converges in about a dozen Newton steps to the same currents.
meas::note "$corner: one calibration mirror, its operating point"
set text [generated_run mirror_seed "BETSI calibration mirror, operating point" $env(SIGNOFF_HEADER) \
    "[mirror_cells 1].control\nop\nprint all\n.endc"]
set seed [dict create iref [value $text iref0 mirror_seed] ibias_on [value $text ibias_on0 mirror_seed]]
foreach {line node voltage} [regexp -all -inline -line {^xcal0\.(\w+) = (\S+)} $text] {
    if {[meas::number $voltage] eq ""} {
        meas::fail "mirror_seed: node $node reads '$voltage'"
    }
    dict set seed $node $voltage
}
if {[dict size $seed] < 4} {
    meas::fail "mirror_seed printed too few nodes of the mirror"
}

# calibration mirrors: each cell with its own 40 nA reference, output at VCM
meas::note "$corner: $count calibration mirrors with mismatch"
set body [mirror_cells $count]
set nodeset {}
for {set index 0} {$index < $count} {incr index} {
    dict for {node voltage} $seed {
        if {$node in {iref ibias_on}} {
            lappend nodeset "v($node$index)=$voltage"
        } else {
            lappend nodeset "v(xcal$index.$node)=$voltage"
        }
    }
}
append body ".nodeset [join $nodeset]\n"
append body ".control\nop\n"
for {set index 0} {$index < $count} {incr index} {
    append body "let mirror$index = i(vinn$index)\nprint mirror$index\n"
}
append body ".endc"
set text [mismatch_run mirrors "BETSI calibration mirrors with mismatch" $body]
set currents {}
for {set index 0} {$index < $count} {incr index} {
    lappend currents [value $text mirror$index mirrors]
}
lassign [spread $currents] mean sigma
set sigma_i_cal [expr {$sigma / $mean}]

# feedback units: each 1.14 x 1.15 um unit on its own probe at 100 kHz
meas::note "$corner: $count feedback units with mismatch"
set body "vdrive drive 0 dc 0 ac 1\n"
for {set index 0} {$index < $count} {incr index} {
    append body "vunit$index plate$index 0 0\n"
    append body "xunit$index drive plate$index cap_cmim w=1.14e-6 l=1.15e-6 m=1\n"
}
append body ".control\nac lin 1 100k 100k\n"
for {set index 0} {$index < $count} {incr index} {
    append body "let unit$index = imag(i(vunit$index))/(2*pi*100e3)\nprint unit$index\n"
}
append body ".endc"
set text [mismatch_run units "BETSI feedback units with mismatch" $body]
set units {}
for {set index 0} {$index < $count} {incr index} {
    lappend units [expr {abs([value $text unit$index units])}]
}
lassign [spread $units] mean sigma
set sigma_c_unit [expr {$sigma / $mean}]

# comparators at their preamplifier, each with its own bias cell and column follower
meas::note "$corner: $comparators comparators with mismatch"
lassign [comparator_offsets comparators $mismatch_header $comparators] offsets gains
lassign [spread $offsets] mean sigma_cmp_offset
lassign [spread $gains] preamp_gain

# write the sigmas, then image the frame
set sigmas [file join $folder frame.sigmas]
set channel [open $sigmas w]
puts $channel "# BETSI mismatch at $corner, from the runs of this bench"
puts $channel [format "sigma_c_unit %.6g    # $count units" $sigma_c_unit]
puts $channel [format "sigma_i_cal %.6g    # $count calibration mirrors" $sigma_i_cal]
puts $channel [format "sigma_cmp_offset %.6g    # $comparators comparators, at the preamplifier" $sigma_cmp_offset]
close $channel
set params [file join $folder model.params]
write_parameters $params
meas::note "$corner: imaging 36 x 80 channels"
set out [file join $folder frame]
if {[catch {exec tclsh [file join $root model run_frame.tcl] $params $sigmas --out $out 2>@ stderr} text]} {
    meas::fail "frame failed: $text"
}

# report
report_parameters
puts [format "sigma_c_unit_pct = %.4f" [expr {$sigma_c_unit * 100}]]
puts [format "sigma_i_cal_pct = %.4f" [expr {$sigma_i_cal * 100}]]
puts [format "sigma_cmp_offset_mv = %.4f" [expr {$sigma_cmp_offset * 1e3}]]
puts [format "preamp_gain = %.3f" $preamp_gain]
puts $text
