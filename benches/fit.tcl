# BETSI block runs for the model's parameters

source [file join [file dirname [file normalize [info script]]] meas table.tcl]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach name {PDK_ROOT SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VLOGIC} {
    if {![info exists env($name)]} {
        meas::fail "$name is not set; run this bench through signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set vlogic $env(SIGNOFF_VLOGIC)

# Inline a deck's includes, so that it runs from the run folder
proc flatten {path} {
    global root
    if {[catch {open $path r} channel]} {
        meas::fail "cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    set text {}
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            append text [flatten [file join [file dirname $path] $name]]
        } else {
            append text [string map [list {$ROOT} $root] $line] \n
        }
    }
    return $text
}

# A bench deck's title, and its flattened lines between the title and .end
proc deck_parts {source} {
    set lines [split [flatten $source] \n]
    set rest {}
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} {
            break
        }
        lappend rest $line
    }
    return [list [lindex $lines 0] [join $rest \n]]
}

# Write a deck from a bench deck: the corner's header and cells, its body, then the
# corner's parameters again, because the body sets its own defaults
proc write_deck {source name extra} {
    global env folder vdd vlogic
    lassign [deck_parts $source] title text

    # ngspice folds the case of a cosimulation's path, so link it into the run folder
    set index 0
    foreach {all path} [regexp -all -inline {sim_args=\["([^"]+)"\]} $text] {
        set link [file join $folder cosim$index.vvp]
        file delete $link
        file link -symbolic $link $path
        set text [string map [list $all "sim_args=\[\"./cosim$index.vvp\"\]"] $text]
        incr index
    }
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "$title\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\""
    puts $channel ".include \"$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\""
    puts $channel $text
    puts $channel ".param vdd=$vdd vlogic=$vlogic $extra\n.end"
    close $channel
    return $deck
}

# Run one deck and return its log
proc simulate {name deck} {
    global folder
    return [meas::ngspice $name $deck [file join $folder $name.log]]
}

# Run a deck written here, on a given header
proc generated_run {name title header body} {
    global env folder vdd vlogic
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "$title\n.include \"$header\"\n.include \"$env(SIGNOFF_NETLIST)\""
    puts $channel ".param vdd=$vdd vlogic=$vlogic\n$body\n.end"
    close $channel
    return [simulate $name $deck]
}

# Offsets of comparators at their preamplifier, one deck each: the comparator with its own
# bias cell and column follower, hold 2 mV either side of VREF in a two-point DC sweep (half
# the time of two operating points, the same figures), enabled, latch in reset. The offset is
# where the preamplifier's outputs cross, referred to hold. With a mismatch header,
# each deck takes the header's seed plus its index. A transient staircase of 12 comparators
# on one bias cell found no operating point, and 16 in one deck needed minutes of gmin
# stepping, so the latch pair's own offset, divided by the preamplifier's gain, is left out.
# Some operating points need more than the default 100 Newton iterations before gmin
# stepping takes over; 5000 spent seconds a point on Newton runs that then failed.
proc comparator_offsets {name header count} {
    global folder
    set body {
.option itl1=300
vvdd vdd 0 {vdd}
vvlogic vlogic 0 {vlogic}
ven en 0 {vdd}
venb en_b 0 0
vstrobe strobe 0 0
vstrobeb strobe_b 0 {vdd}
.param vref=0.303
vvref vref 0 {vref}
vhold hold 0 {vref}
ibias vdd ibias 1u
xbias ibias en en_b vbp vbn vbc vdd vdd 0 bias
xcol hold out vbp vbc vdd 0 colbuf
xcmp out vref strobe strobe_b vbp vbc en en_b dout vdd vlogic 0 comparator
* hold at VREF - 2 mV, then VREF + 2 mV: the second point starts from the first
.csparam hold_low={vref-2m}
.csparam hold_high={vref+2m}
.control
dc vhold $&hold_low $&hold_high 0.004
let low = v(xcmp.p1)[0] - v(xcmp.p2)[0]
print low
let high = v(xcmp.p1)[1] - v(xcmp.p2)[1]
print high
.endc
}
    set channel [open $header r]
    set lines [split [read $channel] \n]
    close $channel
    set offsets {}
    set gains {}
    for {set index 0} {$index < $count} {incr index} {
        set copy [file join $folder ${name}_$index.header]
        set channel [open $copy w]
        foreach line $lines {
            if {[regexp -nocase {^\.option.*seed=(\d+)} $line -> seed]} {
                set line [regsub -nocase {seed=\d+} $line "seed=[expr {$seed + $index}]"]
            }
            puts $channel $line
        }
        close $channel
        set text [generated_run ${name}_$index "BETSI comparator at the preamplifier" $copy $body]
        set high [value $text high ${name}_$index " "]
        set low [value $text low ${name}_$index " "]
        set gain [expr {($high - $low) / 4e-3}]
        if {abs($gain) < 1} {
            meas::fail "${name}_$index: the preamplifier's gain of $gain is too small to judge"
        }
        lappend gains [expr {abs($gain)}]
        lappend offsets [expr {-($high + $low) / 2.0 / $gain}]
    }
    return [list $offsets $gains]
}

# Read every value printed under a name
# ngspice's print gives "name = value", and a measure "name   =  value" beside it.
proc values {text name run {spacing {\s*}}} {
    set found {}
    foreach {line value} [regexp -all -inline -line "^$name$spacing=$spacing\(\\S+)" $text] {
        set number [meas::number $value]
        if {$number eq ""} {
            meas::fail "$run: $name reads '$value'"
        }
        lappend found $number
    }
    if {![llength $found]} {
        meas::fail "$run printed no $name"
    }
    return $found
}

proc value {text name run {spacing {\s*}}} {
    return [lindex [values $text $name $run $spacing] 0]
}

set source_of [dict create]
proc keep {name value run} {
    global parameters source_of
    dict set parameters $name $value
    dict set source_of $name $run
}
set parameters [dict create]

# Least-squares parabola a + b x + c x^2 through pairs of x and y
proc parabola {points} {
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach {x y} $points {
        for {set power 0} {$power < 5} {incr power} {
            lset sums $power [expr {[lindex $sums $power] + $x ** $power}]
        }
        for {set power 0} {$power < 3} {incr power} {
            lset moments $power [expr {[lindex $moments $power] + $y * $x ** $power}]
        }
    }
    lassign $sums s0 s1 s2 s3 s4
    lassign $moments m0 m1 m2
    set matrix [list [list $s0 $s1 $s2] [list $s1 $s2 $s3] [list $s2 $s3 $s4]]
    set determinant [determinant $matrix]
    if {abs($determinant) < 1e-30} {
        meas::fail "the pedestal's levels are too few or too close for a parabola"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        foreach row {0 1 2} moment [list $m0 $m1 $m2] {
            lset replaced $row $column $moment
        }
        lappend result [expr {[determinant $replaced] / $determinant}]
    }
    return $result
}

proc determinant {m} {
    lassign [lindex $m 0] a b c
    lassign [lindex $m 1] d e f
    lassign [lindex $m 2] g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Measure the model's parameters at this corner, each from its block run
proc measure_parameters {} {
    global env here corner parameters
    # Reference levels from the channel fixture
    set fixture [flatten [file join $here include fixture.spice]]
    foreach {name pattern} {
        vref   {^\.param vref=(\S+)}
        vclamp {^vvclamp \S+ 0 (\S+)}
        vcm    {^vvcm \S+ 0 (\S+)}
        c_in   {^cpd inn \S+ (\S+)p}
    } {
        if {![regexp -line $pattern $fixture -> text] || [meas::number $text] eq ""} {
            meas::fail "the channel fixture gives no $name"
        }
        keep $name [meas::number $text] fixture
    }
    dict set parameters c_in [expr {[dict get $parameters c_in] * 1e-12}]

    # dark current at this temperature, as the fixture gives it
    keep i_dark [expr {1e-12 * pow(2, ($env(SIGNOFF_TEMP) - 85) / 8.0)}] fixture
    keep t_clock 1e-6 "channel deck"

    # OTA gain and the feedback array, on the core as this run gives it
    meas::note "$corner: OTA gain and feedback array"
    set text [simulate core_gain [write_deck [file join $here blocks ctia_core_gain.sp] core_gain ""]]
    keep ota_gain [expr {pow(10, [value $text gain_db core_gain] / 20.0)}] ctia_core_gain
    set text [simulate core_ramp [write_deck [file join $here blocks ctia_core.sp] core_ramp ""]]
    keep ota_time [expr {[value $text ota_time_ns core_ramp] * 1e-9}] ctia_core_block
    set text [simulate core_caps [write_deck [file join $here blocks ctia_core_caps.sp] core_caps ""]]
    keep c_fixed [expr {[value $text cf_fixed_ff core_caps] * 1e-15}] ctia_core_caps
    foreach bit {0 1 2 3 4} {
        keep c_bit$bit [expr {[value $text step${bit}_ff core_caps] * 1e-15}] ctia_core_caps
    }

    # calibration current at VCM
    meas::note "$corner: calibration current"
    set text [simulate cal_current [write_deck [file join $here model cal_current.sp] cal_current ""]]
    keep i_cal [value $text i_cal cal_current] cal_current

    # CDS gain and pedestal against the level at x, with the core driving the CDS as in the
    # channel: the pedestal is fitted as a parabola in x - VCLAMP
    meas::note "$corner: CDS gain and sample pedestal, driven by the core"
    set text [simulate cds_in_loop [write_deck [file join $here model cds_in_loop.sp] cds_in_loop ""]]
    set levels [values $text level cds_in_loop " "]
    set pedestals [values $text pedestal_mv cds_in_loop " "]
    set gains [values $text cds_gain cds_in_loop " "]
    if {[llength $levels] != 5 || [llength $pedestals] != 5 || [llength $gains] != 4} {
        meas::fail "cds_in_loop: expected five levels and four gains"
    }
    set points {}
    foreach level $levels pedestal $pedestals {
        lappend points [expr {$level - [dict get $parameters vclamp]}] [expr {$pedestal * 1e-3}]
    }
    lassign [parabola $points] constant linear square
    keep pedestal $constant cds_in_loop
    keep pedestal_slope $linear cds_in_loop
    keep pedestal_curve $square cds_in_loop
    keep g_cds [expr {[tcl::mathop::+ {*}$gains] / 4.0}] cds_in_loop
    keep clamp_pedestal [expr {[lindex $levels 0] - [dict get $parameters vclamp]}] cds_in_loop

    # Scale the feedback array to the capacitance that the 120 fC step sees at code 12, so
    # that the small-signal values hold over the calibration swing
    set steps [values $text octa_step cds_in_loop " "]
    if {[llength $steps] != 4} {
        meas::fail "cds_in_loop: expected four output steps"
    }
    set nominal [expr {[dict get $parameters c_fixed] + [dict get $parameters c_bit2] + [dict get $parameters c_bit3]}]
    set scale [expr {120e-15 / [lindex $steps 2] / $nominal}]
    if {abs($scale - 1) > 0.02} {
        meas::fail "cds_in_loop: the step gives [expr {($scale - 1) * 100}] % more feedback than ctia_core_caps"
    }
    foreach name {c_fixed c_bit0 c_bit1 c_bit2 c_bit3 c_bit4} {
        keep $name [expr {[dict get $parameters $name] * $scale}] "ctia_core_caps, times $scale from cds_in_loop"
    }

    # column follower
    meas::note "$corner: column follower"
    set text [simulate colbuf [write_deck [file join $here blocks colbuf.sp] colbuf ""]]
    set gain [value $text buffer_gain colbuf]
    keep g_sf $gain colbuf
    keep v_sf [expr {[value $text out_top_v colbuf] - $gain * 1.5}] colbuf

    # comparator threshold against VREF, referred to hold
    meas::note "$corner: comparator offset"
    lassign [comparator_offsets comparator $env(SIGNOFF_HEADER) 1] offsets
    keep cmp_offset [lindex $offsets 0] "comparator preamplifier"
}

# Write the parameter file, naming each value's run
proc write_parameters {path} {
    global corner parameters source_of
    set channel [open $path w]
    puts $channel "# BETSI model parameters at $corner, from the block runs named beside them"
    dict for {name number} $parameters {
        puts $channel [format "%-16s %.9g    # %s" $name $number [dict get $source_of $name]]
    }
    close $channel
}

# List the parameters with their runs
proc report_parameters {} {
    global parameters source_of
    puts "parameter        value            run"
    dict for {name number} $parameters {
        puts [format "  %-14s %-16.6g %s" $name $number [dict get $source_of $name]]
    }
}
