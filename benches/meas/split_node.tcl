#!/usr/bin/env tclsh
# Split a net inside a subcircuit

source [file join [file dirname [file normalize [info script]]] table.tcl]

set usage "usage: split_node.tcl --cell CELL --node NET --new NET (--devices NAME,NAME | --select 'MODEL KEY=VALUE nodeN,M=NET ...;...') IN OUT"
lassign [meas::options $argv {--cell --node --new --devices --select}] options files
foreach option {--cell --node --new} {
    if {![dict exists $options $option]} {
        meas::fail $usage
    }
}
if {[llength $files] != 2 || [dict exists $options --devices] == [dict exists $options --select]} {
    meas::fail $usage
}
lassign $files source_path target_path
set cell [string tolower [dict get $options --cell]]
set node [dict get $options --node]
set new [dict get $options --new]
set devices {}
if {[dict exists $options --devices]} {
    set devices [split [string tolower [dict get $options --devices]] ,]
}

# Read each selection as a model name and the parameters that must match
set patterns {}
if {[dict exists $options --select]} {
    foreach pattern [split [string tolower [dict get $options --select]] ";"] {
        set words [regexp -all -inline {\S+} $pattern]
        if {![llength $words] || [string first = [lindex $words 0]] >= 0} {
            meas::fail "--select pattern '$pattern' must start with a model name"
        }
        foreach word [lrange $words 1 end] {
            if {![regexp {^[^=]+=[^=]+$} $word]} {
                meas::fail "--select pattern '$pattern' has '$word', not KEY=VALUE"
            }
        }
        lappend patterns $words
    }
}
set selected [lrepeat [llength $patterns] 0]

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
    if {!$inside || $first eq "" || [string index $first 0] in {* .}} {
        lappend lines $line
        continue
    }

    # Nodes come before the first parameter and the subcircuit or model name
    set last [llength $words]
    for {set index 1} {$index < [llength $words]} {incr index} {
        if {[string first = [lindex $words $index]] >= 0} {
            set last $index
            break
        }
    }

    # Pick a selected device only where it touches the net
    set parameters [string tolower [lrange $words $last end]]
    set model [string tolower [lindex $words $last-1]]
    set chosen [expr {$first in $devices}]
    for {set pattern 0} {$pattern < [llength $patterns]} {incr pattern} {
        set wanted [lindex $patterns $pattern]
        if {$model ne [lindex $wanted 0] || [lsearch -exact [lrange $words 1 $last-2] $node] < 0} {
            continue
        }
        set match 1
        foreach parameter [lrange $wanted 1 end] {
            if {[regexp {^node([0-9]+(?:,[0-9]+)*)=(.+)$} $parameter -> positions net]} {
                set found 0
                foreach position [split $positions ,] {
                    if {$position >= 1 && $position <= $last - 2 && [lindex $words $position] eq $net} {
                        set found 1
                    }
                }
                set match [expr {$match && $found}]
            } elseif {$parameter ni $parameters} {
                set match 0
            }
        }
        if {$match} {
            set chosen 1
            lset selected $pattern [expr {[lindex $selected $pattern] + 1}]
        }
    }

    if {$chosen} {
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
foreach wanted $patterns count $selected {
    if {!$count} {
        meas::fail "$cell has no device '[join $wanted]' on $node"
    }
}

set channel [open $target_path w]
puts -nonewline $channel [join $lines \n]
close $channel
meas::note "moved [llength $moved] devices of $cell from $node to $new"
