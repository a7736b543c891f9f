#!/usr/bin/env tclsh
# Calibration source loop bench

source [file join [file dirname [file normalize [info script]]] meas table.tcl]

set here [file dirname [file normalize [info script]]]
set folder [meas::signoff_folder]

# Make the gate node a port, since split_node.tcl splits ports only
set channel [open $env(SIGNOFF_NETLIST) r]
set text [read $channel]
close $channel
regsub -all {\n\+} $text { } text
set count [regsub -line -nocase {^(\.subckt\s+cal_isrc\s.*)$} $text {\1 g} text]
if {$count != 1} {
    meas::fail "$env(SIGNOFF_NETLIST) has $count subcircuits cal_isrc, not one"
}
set ported [file join $folder cells_ported.spice]
set channel [open $ported w]
puts -nonewline $channel $text
close $channel

# Split g at the follower and its load, and the pin at the common-gate source. Devices are
# picked by model, size and wiring, since the extracted netlist numbers them; the load is the
# only 10 um PMOS with g on its drain or source.
set gate_split [file join $folder cells_gate_split.spice]
set split [file join $folder cells_split.spice]
if {[catch {exec tclsh [file join $here meas split_node.tcl] --cell cal_isrc --node g --new g_drive \
        --select "sg13_hv_pmos w=4u l=1u;sg13_hv_pmos w=4u l=10u node1,3=g" $ported $gate_split 2>@ stderr} message]} {
    meas::fail "split of g failed: $message"
}
if {[catch {exec tclsh [file join $here meas split_node.tcl] --cell cal_isrc --node iref \
        --new pin_drive --select "sg13_hv_nmos w=2u l=1u" $gate_split $split 2>@ stderr} message]} {
    meas::fail "split of iref failed: $message"
}

# Write the deck: each loop at the smallest and largest pin capacitance
set runs {
    pin      0.2  pin_drive iref vpin
    pin      10   pin_drive iref vpin
    follower 0.2  g_drive   g    vfollower
    follower 10   g_drive   g    vfollower
}
set control ""
foreach {loop cpin drive node probe} $runs {
    set quiet "alterparam pin_v=0\nalterparam pin_i=0\nalterparam follower_v=0\nalterparam follower_i=0\n"
    append control "alterparam cpin=$cpin\n$quiet"
    append control "alterparam ${loop}_v=1\nreset\n"
    append control "op\nlet pin_op_v = v(iref)\nlet cal_op_na = i(vinn)*1e9\nprint pin_op_v cal_op_na\n"
    append control [meas::tian_runs $drive $node $probe "${quiet}alterparam ${loop}_i=1\n" loop_${loop}_$cpin.txt]
}

# Run ngspice in the run folder
meas::note "simulating the pin and follower loops at 0.2 and 10 pF on the pin"
set log [file join $folder cal_isrc_loops.log]
set text [meas::run_loop_deck cal_isrc_loops $folder [file join $here cal_isrc_loops.sp] $env(SIGNOFF_HEADER) $split $control]

# Check that every operating point carries IREF, so none is the state with no current
set points [regexp -all -inline -line {^cal_op_na = (\S+)} $text]
set pins [regexp -all -inline -line {^pin_op_v = (\S+)} $text]
if {[llength $points] != 2 * [llength $runs] / 5 || [llength $pins] != [llength $points]} {
    meas::fail "expected [expr {[llength $runs] / 5}] operating points in $log"
}
foreach {line current} $points {pin_line pin} $pins {
    set current [meas::number $current]
    if {$current eq "" || abs($current / 40.0 - 1) > 0.01} {
        meas::fail "an operating point gives $current nA, not 40 nA within 1 %"
    }
}
meas::report cal_op_na $current
meas::report iref_pin_v [meas::number $pin]

# Read the margins: the pin loop at 0.2 pF, where it is fastest, and the worst follower loop
proc margin {file name} {
    global here folder
    set result [exec tclsh [file join $here meas phase_margin.tcl] --name $name [file join $folder $file] 2>@ stderr]
    if {![regexp -line "^$name = (\\S+)" $result -> degrees]
            || ![regexp -line "^${name}_crossover_hz = (\\S+)" $result -> crossover]} {
        meas::fail "no margin read from $file"
    }
    return [list $degrees $crossover]
}

# Loop gain at the lowest frequency, the regulator's ratio for the pin loop
proc low_gain {file} {
    global folder
    set rows [meas::read_table [file join $folder $file] 3 2]
    lassign [lindex $rows 0] frequency real imaginary
    return [expr {hypot($real, $imaginary)}]
}

lassign [margin loop_pin_0.2.txt pin_loop_pm_deg] degrees crossover
meas::report pin_loop_pm_deg $degrees
meas::report pin_loop_crossover_hz $crossover
meas::report pin_loop_gain [low_gain loop_pin_0.2.txt]
lassign [margin loop_pin_10.txt pin_loop_10pf_pm_deg] degrees crossover
meas::report pin_loop_10pf_pm_deg $degrees
meas::report pin_loop_10pf_crossover_hz $crossover

set worst ""
foreach cpin {0.2 10} {
    lassign [margin loop_follower_$cpin.txt follower_loop_pm_deg] degrees crossover
    meas::note [format "follower loop with %s pF on the pin: %.2f deg at %.4g Hz" $cpin $degrees $crossover]
    if {$worst eq "" || $degrees < $worst} {
        set worst $degrees
        set worst_crossover $crossover
    }
}
meas::report follower_loop_pm_deg $worst
meas::report follower_loop_crossover_hz $worst_crossover
