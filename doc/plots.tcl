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
    if {[catch {exec apt-get install -y -qq gnuplot-nox >@ stdout 2>@ stderr}]} {
        fail "gnuplot is missing and could not be installed"
    }
}
file mkdir $work

proc gnuplot {name script} {
    global work out
    set path [file join $work $name.gp]
    spew $path "set terminal png size 640,400 font ',10'\nset output '[file join $out $name.png]'\nset grid\n$script\n"
    if {[catch {exec gnuplot $path 2>@ stderr} message]} {
        fail "gnuplot $name: $message"
    }
    note "wrote doc/$name.png"
}

# Gain error after calibration, every corner and skew
note "gain error across corners and skews"
set lines [split [slurp [file join $spec values.csv]] \n]
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set data "corner -15 0 15\n"
foreach corner $corners {
    set row $corner
    foreach skew {-15 0 15} {
        set found ""
        foreach line $lines {
            set fields [split $line ,]
            if {[lindex $fields 0] eq "gain_error" && [lindex $fields 1] eq "$corner cf_skew=$skew"} {
                set found [lindex $fields 2]
            }
        }
        if {$found eq ""} {
            fail "values.csv has no gain_error at $corner cf_skew=$skew"
        }
        append row " $found"
    }
    append data "$row\n"
}
spew [file join $work gain_error.dat] $data
gnuplot gain_error "
set title 'Gain error after calibration (channel, core extracted)'
set ylabel '|gain error| (%)'
set yrange \[0:3.2\]
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set key top left title 'cf\\_skew (%)'
set arrow from graph 0, first 3 to graph 1, first 3 nohead lw 2 dt 2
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
set title 'Held INL residuals over the 1.4 V swing (inl, core schematic)'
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
        set weighted [expr {$density * 2 * abs(sin(acos(-1) * $frequency * 1e-3))}]
        append data "$frequency [expr {$weighted * 1e6}]\n"
    }
    spew [file join $work noise_$corner.dat] $data
    lappend plot_lines "'[file join $work noise_$corner.dat]' using 1:2 with lines title '$corner'"
}
gnuplot noise "
set title 'Output noise density after CDS weighting, T = 1 ms (noise, .noise estimate)'
set xlabel 'frequency (Hz)'
set ylabel 'uV/sqrt(Hz)'
set logscale xy
set format x '10^{%L}'
set key bottom left
plot [join $plot_lines ,]"

# Loop gain in reset and integration at ff_hot, the corner with the least margin
note "loop gain"
set plot_lines {}
foreach {run label} {reset_0 {reset, code 0} reset_31 {reset, code 31} int_0 {integration, code 0} int_31 {integration, code 31}} {
    set data ""
    set last ""
    set unwrap 0.0
    foreach row [table [file join $spec loop ff_hot loop_$run.txt]] {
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
    lappend plot_lines "'[file join $work loop_$run.dat]' using 1:2 with lines title '$label'"
    lappend phase_lines "'[file join $work loop_$run.dat]' using 1:3 with lines axes x1y2 dt 2 notitle"
}
gnuplot loop "
set title 'CTIA loop gain at ff\\_hot (loop, core schematic; phase dashed)'
set xlabel 'frequency (Hz)'
set ylabel 'loop gain (dB)'
set y2label 'phase (deg)'
set y2tics
set ytics nomirror
set logscale x
set format x '10^{%L}'
set yrange \[-40:120\]
set key top right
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
set source [file join $spec channel tt_cf_skew_0.0]
set trace [file join $work trace]
file delete -force $trace
file mkdir $trace
foreach name [glob -directory $source -tails *] {
    if {$name ni {run.log run.log.cmd}} {
        file copy [file join $source $name] [file join $trace $name]
    }
}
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
foreach want {time v(out) v(xchan.trim4) v(xchan.trim3) v(xchan.trim2) v(xchan.trim1) v(xchan.trim0)} {
    if {[lsearch -exact $names $want] < 0} {
        fail "the trace has no $want"
    }
}
set count [llength $names]
set values [regexp -all -inline {\S+} [lindex [regexp -inline {Values:\n(.*)$} $text] 1]]
set data ""
set vdd 3.3
for {set index 0} {$index + $count < [llength $values]} {incr index [expr {$count + 1}]} {
    set row [lrange $values [expr {$index + 1}] [expr {$index + $count}]]
    set time [lindex $row 0]
    if {$time > 130e-6} break
    set code 0
    foreach bit {4 3 2 1 0} {
        set level [lindex $row [lsearch -exact $names v(xchan.trim$bit)]]
        set code [expr {$code * 2 + ($level > $vdd / 2)}]
    }
    append data "[expr {$time * 1e6}] [lindex $row [lsearch -exact $names v(out)]] $code\n"
}
spew [file join $work trace.dat] $data
gnuplot search_trace "
set title 'Calibration at tt, cf\\_skew 0 (channel, core extracted)'
set xlabel 'time (us)'
set ylabel 'OUT (V)'
set y2label 'trim code'
set y2tics
set ytics nomirror
set y2range \[0:32\]
set xrange \[0:130\]
set key bottom left
plot '[file join $work trace.dat]' using 1:2 with lines title 'OUT', '' using 1:3 with steps axes x1y2 lw 2 title 'trim code'"
