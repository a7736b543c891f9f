#!/usr/bin/env tclsh
# BETSI datasheet plots
#
# Reads the run folders of the last `signoff run signoff/betsi.toml` (build/signoff/betsi,
# or the folder given) and writes the datasheet's PNG plots into doc/. The search trace
# reruns the channel deck of that run at tt with its waveforms saved. Generated plots are
# committed with this script.

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build signoff betsi]
if {[llength $argv]} {
    set runs [file normalize [lindex $argv 0]]
}
set spec [file join $runs spec]
set work [file join $root build plots]
set out [file join $root doc]

proc fail {message} {
    puts stderr "plots: error: $message"
    exit 1
}

proc note {message} {
    puts stderr "plots: $message"
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path; run signoff run signoff/betsi.toml first"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc spew {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read a table of numbers under a header line
proc table {path} {
    set rows {}
    foreach line [lrange [split [slurp $path] \n] 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields]} {
            foreach field $fields {
                if {![string is double -strict $field]} {
                    fail "$path: unread line '$line'"
                }
            }
            lappend rows $fields
        }
    }
    if {![llength $rows]} {
        fail "$path holds no rows"
    }
    return $rows
}

# Install gnuplot where it is missing
if {[auto_execok gnuplot] eq ""} {
    note "installing gnuplot-nox"
    if {[catch {exec apt-get install -y -qq --no-install-recommends gnuplot-nox >@ stdout 2>@ stderr}]} {
        fail "gnuplot is missing and could not be installed"
    }
}
file mkdir $work

# Draw with cairo, because the libgd terminal draws every dash type solid
proc gnuplot {name script} {
    global work out
    set path [file join $work $name.gp]
    spew $path "set terminal pngcairo size 640,400 font ',10' noenhanced\nset output '[file join $out $name.png]'\nset grid\n$script\n"
    if {[catch {exec gnuplot $path 2>@ stderr} message]} {
        fail "gnuplot $name: $message"
    }
    note "wrote doc/$name.png"
}

set corners {tt ss_cold ss_hot ff_cold ff_hot}

# Name the bench and the netlists that one of its runs simulated
proc netlist {bench folder} {
    set cells [slurp [file join $folder cells.spice]]
    set total 0
    set extracted 0
    foreach cell {ctia_core cal_isrc cds colbuf bias comparator lvlup} {
        if {[regexp -line "^\\.subckt $cell\\s" $cells]} {
            incr total
            if {[regexp -line "^\\* $cell, extracted" $cells]} {
                incr extracted
            }
        }
    }
    if {$total && $extracted == $total} {
        return "$bench, cells extracted"
    } elseif {$extracted} {
        return "$bench, $extracted of $total cells extracted"
    }
    return "$bench, schematic"
}

# Name a bench's netlists from its first run at tt
proc bench_netlist {bench {label ""}} {
    global spec
    set folders [glob -nocomplain -types d -directory [file join $spec $bench] tt*]
    if {![llength $folders] || ![file exists [file join [lindex [lsort $folders] 0] cells.spice]]} {
        fail "no run of $bench at tt with its cells in $spec"
    }
    set name [expr {$label eq "" ? $bench : $label}]
    return [netlist $name [lindex [lsort $folders] 0]]
}

# Results table for the datasheet: every row's worst value at each corner
note "results table"
proc limits {path} {
    set rows {}
    set name ""
    set in_spec 0
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\[} $line]} {
            set in_spec [regexp {^\[\[spec\]\]} $line]
            set name ""
        } elseif {$in_spec && [regexp {^name\s*=\s*"([^"]+)"} $line -> found]} {
            set name $found
            dict set rows $name {limit "" unit "" stretch 0}
        } elseif {$name ne "" && [regexp {^(max|min)\s*=\s*(\S+)} $line -> kind value]} {
            dict set rows $name limit "[expr {$kind eq "max" ? "at most" : "at least"}] $value"
        } elseif {$name ne "" && [regexp {^unit\s*=\s*"([^"]*)"} $line -> unit]} {
            dict set rows $name unit $unit
        } elseif {$name ne "" && [regexp {^stretch\s*=\s*true} $line]} {
            dict set rows $name stretch 1
        }
    }
    return $rows
}
set rows [dict merge [limits [file join $root signoff betsi.limits.toml]] [limits [file join $root signoff betsi.toml]]]
set found [dict create]
foreach line [lrange [split [slurp [file join $spec values.csv]] \n] 1 end] {
    set fields [split $line ,]
    if {[llength $fields] < 3} continue
    lassign $fields name where value
    if {![string is double -strict $value]} {
        fail "values.csv: $name at $where reads '$value'"
    }
    set corner [lindex $where 0]
    dict lappend found $name $corner $value
}
set sources [dict create \
    gain_error [bench_netlist channel] function_typical [bench_netlist channel] \
    function [bench_netlist channel] gain_error_mismatch [bench_netlist channel] \
    gain_error_stretch [bench_netlist channel] cal_time [bench_netlist channel] \
    power [bench_netlist power] gain_error_pretrim [bench_netlist pretrim] \
    inl [bench_netlist inl] noise [bench_netlist noise "noise (.noise estimate)"] \
    noise_stretch [bench_netlist noise "noise (.noise estimate)"] pm_reset [bench_netlist loop] \
    pm_integrate [bench_netlist loop] model_match {model against channel} \
    frame_spread {frame, model} logic_bench {logic, model in Icarus} \
    logic_reset {logic, Icarus} flow_route {flow, routed layout} flow_setup {flow, routed layout} \
    flow_hold {flow, routed layout} flow_derate {flow} reference_settled [bench_netlist cal_isrc_block] \
    pin_loop_margin [bench_netlist cal_isrc_loops] follower_loop_margin [bench_netlist cal_isrc_loops] \
    comparator_memory [bench_netlist comparator_block] trim_in_range [bench_netlist channel] \
    power_analog [bench_netlist power_blocks] inn_leakage [bench_netlist ctia_core_leak]]
set table ".. Generated by doc/plots.tcl from the last signoff run; do not edit.\n\n"
append table ".. list-table::\n   :header-rows: 1\n\n"
append table "   * - Row\n     - Limit\n"
foreach corner $corners {
    append table "     - $corner\n"
}
append table "     - Run\n"
dict for {name row} $rows {
    if {![dict exists $found $name]} {
        fail "values.csv has no $name"
    }
    set limit [string trim "[dict get $row limit] [dict get $row unit]"]
    if {[dict get $row limit] eq ""} {
        set limit "reported, in [dict get $row unit]"
    } elseif {[dict get $row stretch]} {
        append limit " (stretch)"
    }
    append table "   * - ``$name``\n     - $limit\n"
    foreach corner $corners {
        set worst ""
        foreach {where value} [dict get $found $name] {
            if {$where ne $corner} continue
            if {$worst eq "" || ([string match "at least*" $limit] ? $value < $worst : abs($value) > abs($worst))} {
                set worst $value
            }
        }
        append table "     - [expr {$worst eq "" ? "" : [format %.4g $worst]}]\n"
    }
    append table "     - [dict get $sources $name]\n"
}
spew [file join $out results_table.rst] $table
note "wrote doc/results_table.rst"

# Gain error after calibration, every corner and skew, signed, from each channel run
note "gain error across corners and skews"
set data "corner -15 0 15\n"
foreach corner $corners {
    set row $corner
    foreach skew {-15 0 15} {
        set folders [glob -nocomplain -directory [file join $spec channel] ${corner}_cf_skew_$skew ${corner}_cf_skew_$skew.0]
        if {[llength $folders] != 1} {
            fail "no single channel run at $corner cf_skew=$skew"
        }
        if {![regexp -line {^gain_error_signed_pct\s*=\s*(\S+)} [slurp [file join [lindex $folders 0] run.log]] -> value]
                || ![string is double -strict $value]} {
            fail "the channel run at $corner cf_skew=$skew printed no gain error"
        }
        append row " $value"
    }
    append data "$row\n"
}
spew [file join $work gain_error.dat] $data
set bench [netlist channel [lindex [glob -directory [file join $spec channel] tt_cf_skew_0*] 0]]
gnuplot gain_error "
set title 'Gain error after calibration ($bench)'
set ylabel 'gain error (%)'
set yrange \[-3.2:3.2\]
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set key outside right title 'cf_skew (%)'
set datafile columnheaders
set arrow from graph 0, first 3 to graph 1, first 3 nohead lw 2 dt 2
set arrow from graph 0, first -3 to graph 1, first -3 nohead lw 2 dt 2
plot '[file join $work gain_error.dat]' using 2:xtic(1) title '-15', '' using 3 title '0', '' using 4 title '+15'"

# Held INL residuals against the best-fit line, at every corner
note "INL residuals"
set plot_lines {}
foreach corner $corners {
    set rows [table [file join $spec inl $corner inl_points.txt]]
    set n [llength $rows]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach row $rows {
        lassign $row x y
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set data ""
    foreach row $rows {
        lassign $row x y
        set residual [expr {($y - ($offset + $slope * $x)) / 1.4 * 100}]
        append data "[expr {$x * 1e15}] $residual\n"
    }
    spew [file join $work inl_$corner.dat] $data
    lappend plot_lines "'[file join $work inl_$corner.dat]' using 1:2 with linespoints title '$corner'"
}
gnuplot inl "
set title 'Held INL residuals over the 1.4 V swing ([netlist inl [file join $spec inl tt]])'
set xlabel 'integrated charge (fC)'
set ylabel 'residual (% of 1.4 V)'
set key bottom right
plot [join $plot_lines ,]"

# CDS-weighted output noise in integration, T = 1 ms, at every corner
note "CDS-weighted noise spectrum"
set plot_lines {}
foreach corner $corners {
    set data ""
    foreach row [table [file join $spec noise $corner noise_cds.txt]] {
        lassign $row frequency density
        if {$frequency <= 0} continue
        # Weight by the envelope of 2 |sin(pi f T)|, because the log grid lands on or
        # next to its nulls above 1/T and draws them as spikes down to nothing
        set weighted [expr {$density * 2 * sin(acos(-1) * min($frequency * 1e-3, 0.5))}]
        append data "$frequency [expr {$weighted * 1e6}]\n"
    }
    spew [file join $work noise_$corner.dat] $data
    lappend plot_lines "'[file join $work noise_$corner.dat]' using 1:2 with lines title '$corner'"
}
gnuplot noise "
set title 'Output noise after CDS, T = 1 ms, from .noise ([netlist noise [file join $spec noise tt]])'
set xlabel 'frequency (Hz)'
set ylabel 'CDS-weighted density, envelope (uV/sqrt(Hz))'
set logscale xy
set format x '1e%L'
set format y '%g'
set yrange \[1e-3:10\]
set key bottom left
plot [join $plot_lines ,]"

# Loop gain in reset and integration at ff_hot, the corner with the least margin
note "loop gain"
set folder [file join $spec loop ff_hot]
set plot_lines {}
set phase_lines {}
set marks ""
set colour 0
foreach {run label} {reset_0 {reset, code 0} reset_31 {reset, code 31} int_0 {integration, code 0} int_31 {integration, code 31}} {
    incr colour
    set data ""
    set last ""
    set unwrap 0.0
    foreach row [table [file join $folder loop_$run.txt]] {
        lassign $row frequency real imaginary
        set magnitude [expr {20 * log10(hypot($real, $imaginary))}]
        set phase [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
        if {$last ne ""} {
            while {$phase + $unwrap - $last > 180} { set unwrap [expr {$unwrap - 360}] }
            while {$phase + $unwrap - $last < -180} { set unwrap [expr {$unwrap + 360}] }
        }
        set phase [expr {$phase + $unwrap}]
        set last $phase
        append data "$frequency $magnitude $phase\n"
    }
    spew [file join $work loop_$run.dat] $data
    lappend plot_lines "'[file join $work loop_$run.dat]' using 1:2 with lines lc $colour lw 1.5 title '$label, gain'"
    lappend phase_lines "'[file join $work loop_$run.dat]' using 1:3 with lines axes x1y2 lc $colour dt 2 title '$label, phase'"

    # Mark the margin at the crossover, measured as the sign-off measured it
    set result [exec tclsh [file join $root benches meas phase_margin.tcl] --name pm [file join $folder loop_$run.txt] 2>@ stderr]
    if {![regexp -line {^pm = (\S+)} $result -> margin] || ![regexp -line {^pm_crossover_hz = (\S+)} $result -> crossover]} {
        fail "no phase margin from loop_$run.txt"
    }
    set phase [expr {$margin - 180}]
    switch $run {
        reset_0 { set place "at $crossover, second [expr {$phase - 14}] left offset 0.5,0" }
        reset_31 { set place "at $crossover, second [expr {$phase - 40}] left offset 0.5,0" }
        int_0 { set place "at $crossover, second [expr {$phase + 15}] right offset -0.5,0" }
        int_31 { set place "at $crossover, second [expr {$phase + 15}] left offset 0.5,0" }
    }
    append marks "set arrow from $crossover, second -180 to $crossover, second $phase heads size screen 0.008,90 lc $colour lw 2 front\n"
    append marks "set label '[format %.1f $margin] deg' $place tc lt $colour boxed front\n"
    append marks "set object circle at $crossover, first 0 size screen 0.006 fc lt $colour fs solid front\n"
}
# Put 0 dB and -180 deg on one line, so that each margin rises from it to its phase curve
gnuplot loop "
set title 'CTIA loop gain at ff_hot, margins at unity gain ([netlist loop $folder])'
set xlabel 'frequency (Hz)'
set ylabel 'loop gain (dB)'
set y2label 'phase (deg), dashed'
set ytics 20 nomirror
set y2tics 90
set logscale x
set format x '1e%L'
set yrange \[-80:120\]
set y2range \[-360:90\]
set arrow from graph 0, first 0 to graph 1, first 0 nohead lc 'gray30' lw 1.5
set style textbox opaque noborder margins 1,1
$marks
set key below maxrows 4 samplen 3 spacing 0.9
plot [join $plot_lines ,], [join $phase_lines ,]"

# Frame gain histogram at tt, from the model
note "frame histogram"
set gains {}
foreach line [split [slurp [file join $spec frame tt frame gain_map.txt]] \n] {
    foreach field [regexp -all -inline {\S+} $line] {
        if {[string is double -strict $field]} {
            lappend gains $field
        }
    }
}
if {[llength $gains] < 2880} {
    fail "the frame's gain map holds [llength $gains] numbers, fewer than 36 x 80"
}
set gains [lrange $gains end-2879 end]
set mean [expr {[tcl::mathop::+ {*}$gains] / [llength $gains]}]
set bins [dict create]
foreach gain $gains {
    set bin [expr {round(($gain / $mean - 1) * 100 / 0.05) * 0.05}]
    dict incr bins [format %.2f $bin]
}
set data ""
foreach bin [lsort -real [dict keys $bins]] {
    append data "$bin [dict get $bins $bin]\n"
}
spew [file join $work frame.dat] $data
gnuplot frame "
set title 'Gain of 36 x 80 calibrated channels at tt (frame, model)'
set xlabel 'gain against the frame mean (%)'
set ylabel 'channels'
set logscale y
set style fill solid 0.8
set boxwidth 0.04
plot '[file join $work frame.dat]' using 1:2 with boxes notitle"

# Search trace at tt: rerun the channel deck of the last run with its waveforms saved
note "search trace at tt: rerunning the channel deck (about 3 minutes)"
set source [lindex [glob -nocomplain -directory [file join $spec channel] tt_cf_skew_0 tt_cf_skew_0.0] 0]
if {$source eq ""} {
    fail "no channel run at tt cf_skew=0"
}
set trace [file join $work trace]
file delete -force $trace
file mkdir $trace
foreach name [glob -directory $source -tails *] {
    if {$name ni {run.log run.log.cmd}} {
        file copy [file join $source $name] [file join $trace $name]
    }
}

# Save the comparator's replica of VREF as well, the level that OUT is compared against
set deck [slurp [file join $trace run.sp]]
if {![regsub -line {^\.end\s*$} $deck ".save v(xchan.xcmp.rep)\n.end" deck]} {
    fail "the channel deck has no .end line"
}
spew [file join $trace run.sp] $deck
set init [slurp [file join $runs spice .spiceinit]]
spew [file join $trace .spiceinit] "$init\nset filetype=ascii\n"
cd $trace
if {[catch {exec ngspice -b -r trace.raw run.sp > trace.log 2>@1} message]} {
    fail "ngspice: $message; see [file join $trace trace.log]"
}
set text [slurp trace.raw]
set names {}
regexp {Variables:\n(.*?)\nValues:} $text -> header
foreach line [split $header \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] >= 2} {
        lappend names [lindex $fields 1]
    }
}
foreach want {time v(out) v(xchan.xcmp.rep) v(xchan.trim4) v(xchan.trim3) v(xchan.trim2) v(xchan.trim1) v(xchan.trim0)} {
    if {[lsearch -exact $names $want] < 0} {
        fail "the trace has no $want"
    }
}
set count [llength $names]
set values [regexp -all -inline {\S+} [lindex [regexp -inline {Values:\n(.*)$} $text] 1]]
set data ""
set vdd 3.3
set code 12
set candidate 12
set since 0.0
for {set index 0} {$index + $count < [llength $values]} {incr index [expr {$count + 1}]} {
    set row [lrange $values [expr {$index + 1}] [expr {$index + $count}]]
    set time [lindex $row 0]
    if {$time > 130e-6} break
    # Take a code once it has held for 50 ns, so that bits switching a few nanoseconds
    # apart do not show as a passing code
    set value 0
    foreach bit {4 3 2 1 0} {
        set level [lindex $row [lsearch -exact $names v(xchan.trim$bit)]]
        set value [expr {$value * 2 + ($level > $vdd / 2)}]
    }
    if {$value != $candidate} {
        set candidate $value
        set since $time
    } elseif {$time - $since >= 50e-9} {
        set code $value
    }
    set level [lindex $row [lsearch -exact $names v(out)]]
    set replica [lindex $row [lsearch -exact $names v(xchan.xcmp.rep)]]
    append data "[expr {$time * 1e6}] $level $code $replica\n"
}
spew [file join $work trace.dat] $data
gnuplot search_trace "
set title 'Calibration at tt, cf_skew 0 ([netlist channel $source])'
set xlabel 'time (us)'
set ylabel 'voltage (V)'
set y2label 'trim code'
set y2tics 0, 4, 31
set ytics nomirror
set yrange \[0:3\]
set y2range \[0:64\]
set xrange \[0:130\]
set key top right box opaque
plot '[file join $work trace.dat]' using 1:2 with lines title 'OUT', \\
    '' using 1:4 with lines lw 1.5 title 'VREF at the comparator (replica output)', \\
    '' using 1:3 with steps axes x1y2 lw 2 title 'trim code'"
