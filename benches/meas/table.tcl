# Measurement table reader

namespace eval meas {
    variable tool [file rootname [file tail $::argv0]]
    variable largest 1.7976931348623157e308
    variable header {}
}

# Report an error and stop
proc meas::fail {message} {
    variable tool
    puts stderr "$tool: error: $message"
    exit 1
}

proc meas::note {message} {
    variable tool
    puts stderr "$tool: $message"
}

# Convert one field, or return an empty string
# Only plain and E notation are accepted, so nan, inf and hexadecimal never pass.
proc meas::number {text} {
    variable largest
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return ""
    }
    set value [expr {double($text)}]
    if {abs($value) > $largest} {
        return ""
    }
    return $value
}

proc meas::positive {text option} {
    set value [number $text]
    if {$value eq "" || $value <= 0} {
        fail "$option must be a positive number, not '$text'"
    }
    return $value
}

# Split options from file arguments
proc meas::options {arguments known} {
    set options [dict create]
    set files {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {[string match --* $word]} {
            if {$word ni $known} {
                fail "unknown option $word"
            }
            if {$index + 1 >= [llength $arguments]} {
                fail "$word needs a value"
            }
            dict set options $word [lindex $arguments [incr index]]
        } else {
            lappend files $word
        }
    }
    return [list $options $files]
}

# Read a header line and rows of numbers
proc meas::read_table {path columns minimum} {
    variable header
    set header {}
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set rows {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }

        if {![llength $header]} {
            foreach field $fields {
                if {[number $field] ne ""} {
                    fail "$path has no header line of column names"
                }
            }
            if {[llength $fields] != $columns} {
                fail "$path has the wrong number of columns in its header ([llength $fields], not $columns)"
            }
            set header $fields
            continue
        }

        if {[llength $fields] != $columns} {
            fail "$path line $line_number has the wrong number of columns ([llength $fields], not $columns)"
        }
        set row {}
        foreach field $fields {
            set value [number $field]
            if {$value eq ""} {
                fail "$path line $line_number: '$field' is not a number"
            }
            lappend row $value
        }
        lappend rows $row
    }

    if {![llength $header]} {
        fail "$path is empty"
    }
    if {[llength $rows] < $minimum} {
        fail "$path has [llength $rows] data rows, at least $minimum needed"
    }
    return $rows
}

# Check the first column is a frequency axis
proc meas::check_frequencies {path rows} {
    variable header
    if {[lindex $header 0] ne "frequency"} {
        fail "$path has '[lindex $header 0]' as its first column, not frequency"
    }
    set previous ""
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency < 0} {
            fail "$path has a negative frequency ($frequency Hz)"
        }
        if {$previous ne "" && $frequency <= $previous} {
            fail "$path frequencies are not strictly increasing at $frequency Hz"
        }
        set previous $frequency
    }
}

# Print one figure
proc meas::report {name value} {
    set text [format %.6g $value]
    if {[number $text] eq ""} {
        fail "$name came out as $text"
    }
    puts "$name = $text"
}

# Run ngspice on a deck from the folder of its log and return the log. A crash, an error
# line or a stopped analysis fails, with the run's name.
proc meas::ngspice {name deck log} {
    cd [file dirname $log]
    if {[catch {exec -ignorestderr ngspice -b $deck >& $log} message]} {
        fail "$name: ngspice failed: $message; see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error|ERROR).*$|Timestep too small|simulation\(s\) aborted} $text found]} {
        fail "$name: ngspice: $found; see $log"
    }
    return $text
}

# Control lines for the two AC runs of Tian's probe at a break, ending in the loop gain T
# written to FILE. CURRENT_ON turns the voltage injection off and the current injection on.
proc meas::tian_runs {drive node probe current_on file} {
    set text "ac dec 20 10 1g\nlet tv = -v($drive)/v($node)\nset voltage_run = \$curplot\n"
    append text "${current_on}reset\nac dec 20 10 1g\n"
    append text "let forward = i($probe)\nlet ti = -forward/(forward + 1)\n"
    append text "let t = ({\$voltage_run}.tv*ti - 1)/({\$voltage_run}.tv + ti + 2)\n"
    append text "wrdata $file t\n"
    return $text
}

# Write a loop deck NAME.sp into the run folder (the bench's title, the corner's header and the
# split cells, the rest of the bench, then the control lines), run it and return its log. An
# operating point that fell back to a transient one is no DC point for these loops.
proc meas::run_loop_deck {name folder bench header cells control} {
    set channel [open $bench r]
    set body [read $channel]
    close $channel
    set lines [split $body \n]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "[lindex $lines 0]\n.include \"$header\"\n.include \"$cells\"\n[join [lrange $lines 1 end] \n]\n.control\nset wr_singlescale\nset wr_vecnames\n$control.endc\n.end"
    close $channel
    set log [file join $folder $name.log]
    set text [ngspice $name $deck $log]
    if {[string first "Transient op started" $text] >= 0} {
        fail "$name: an operating point fell back to a transient one, which is no DC point here; see $log"
    }
    return $text
}

# Check that a command bench runs under signoff and return its run folder
proc meas::signoff_folder {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            fail "$name is not set; run this bench through signoff"
        }
    }
    return $::env(SIGNOFF_DIR)
}
