#!/usr/bin/env tclsh
# Split a net inside a subcircuit

source [file join [file dirname [file normalize [info script]]] table.tcl]

lassign [meas::options $argv {--cell --node --new --devices}] options files
foreach option {--cell --node --new --devices} {
    if {![dict exists $options $option]} {
        meas::fail "usage: split_node.tcl --cell CELL --node NET --new NET --devices NAME,NAME IN OUT"
    }
}
if {[llength $files] != 2} {
    meas::fail "usage: split_node.tcl --cell CELL --node NET --new NET --devices NAME,NAME IN OUT"
}
lassign $files source_path target_path
set cell [string tolower [dict get $options --cell]]
set node [dict get $options --node]
set new [dict get $options --new]
set devices [split [string tolower [dict get $options --devices]] ,]

if {[catch {open $source_path r} channel]} {
    meas::fail "cannot read $source_path"
}
set text [read $channel]
close $channel

# Join continuation lines, so every card is whole
regsub -all {\n\+} $text { } text

# Move the named devices' pins on the net to the new net, and make it a port
set inside 0
set found_cell 0
set moved {}
set lines {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $cell} {
        if {$node ni [lrange $words 2 end]} {
            meas::fail "$cell has no port $node"
        }
        set inside 1
        set found_cell 1
        lappend lines "$line $new"
        continue
    }
    if {$inside && $first eq ".ends"} {
        set inside 0
    }
    if {$inside && $first in $devices} {
        # Nodes come before the first parameter and the subcircuit or model name
        set last [llength $words]
        for {set index 1} {$index < [llength $words]} {incr index} {
            if {[string first = [lindex $words $index]] >= 0} {
                set last $index
                break
            }
        }
        set count 0
        for {set index 1} {$index < $last - 1} {incr index} {
            if {[lindex $words $index] eq $node} {
                lset words $index $new
                incr count
            }
        }
        if {!$count} {
            meas::fail "$first in $cell does not touch $node"
        }
        lappend moved $first
        set line [join $words " "]
    }
    lappend lines $line
}

if {!$found_cell} {
    meas::fail "$source_path has no subcircuit $cell"
}
foreach device $devices {
    if {$device ni $moved} {
        meas::fail "$cell has no device $device"
    }
}

set channel [open $target_path w]
puts -nonewline $channel [join $lines \n]
close $channel
meas::note "moved [llength $moved] devices of $cell from $node to $new"
