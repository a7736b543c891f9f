#!/usr/bin/env tclsh
# Run a simulation with progress lines

source [file join [file dirname [file normalize [info script]]] meas table.tcl]

set usage "usage: progress.tcl FOLDER COMMAND ..."
if {[llength $argv] < 2} {
    meas::fail $usage
}
set folder [lindex $argv 0]
set command [lrange $argv 1 end]
if {[file exists $folder]} {
    meas::fail "$folder exists already; every run gets a folder of its own"
}

# Collect every log under the run folder
proc logs {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[logs $path]
        } elseif {[string match *.log $path]} {
            lappend found $path
        }
    }
    return $found
}

# Print the phase lines that the logs gained since the last look
set offsets [dict create]
set started [clock seconds]
set last_line $started
proc look {} {
    global folder offsets started last_line
    foreach path [lsort [logs $folder]] {
        set offset [expr {[dict exists $offsets $path] ? [dict get $offsets $path] : 0}]
        if {[catch {open $path r} channel]} {
            continue
        }
        seek $channel $offset
        set text [read $channel]
        close $channel
        set end [string last \n $text]
        if {$end < 0} {
            continue
        }
        dict set offsets $path [expr {$offset + [string bytelength [string range $text 0 $end]]}]
        foreach line [split [string range $text 0 [expr {$end - 1}]] \n] {
            if {[regexp {^(betsi|model|frame|fit|signoff):} $line]} {
                puts "  [file tail [file dirname $path]]: $line"
                set last_line [clock seconds]
            }
        }
    }
    if {[clock seconds] - $last_line >= 30} {
        puts "  still simulating, [expr {[clock seconds] - $started}] s"
        set last_line [clock seconds]
    }
    flush stdout
    after 5000 look
}

# Run the command, keep its output for the code check
set output ""
proc read_output {channel} {
    global output done
    if {[gets $channel line] >= 0} {
        puts $line
        append output $line\n
    } elseif {[eof $channel]} {
        fconfigure $channel -blocking 1
        set done [expr {[catch {close $channel}] ? 1 : 0}]
    }
}
puts "running in $folder"
set channel [open |[concat $command [list 2>@1]] r]
fconfigure $channel -blocking 0 -buffering line
fileevent $channel readable [list read_output $channel]
after 5000 look
vwait done
look

# Flag a search that ended at either end of the trim array, as the deck's code_at_limit says
foreach {line code limit} [regexp -all -inline {\mcode=([0-9.]+), code_at_limit=([0-9.]+)} $output] {
    if {$limit != 0} {
        puts stderr "progress: error: the search ended on code [expr {int($code)}], the end of the trim range;\
            the gain figure above is not a calibrated one"
        set done 1
    }
}
puts "results in $folder"
exit $done
