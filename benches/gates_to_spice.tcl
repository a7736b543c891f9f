#!/usr/bin/env tclsh
# Gate-level Verilog to a SPICE subcircuit of kit cells

source [file join [file dirname [file normalize [info script]]] meas table.tcl]

if {[llength $argv] != 4} {
    meas::fail "usage: tclsh benches/gates_to_spice.tcl NETLIST.v CELLS.spice SUBCKT OUT.spice"
}
lassign $argv netlist library name output

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        meas::fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read the pin order of every cell in the kit's SPICE
set pins [dict create]
foreach {line cell ports} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} [slurp $library]] {
    dict set pins [string tolower $cell] [regexp -all -inline {\S+} $ports]
}
if {![dict size $pins]} {
    meas::fail "$library holds no subcircuits"
}

# Strip comments and attributes, then split into statements
set text [slurp $netlist]
regsub -all {/\*.*?\*/} $text " " text
regsub -all {\(\*.*?\*\)} $text " " text
regsub -all -line {//.*$} $text " " text

# Name a net as SPICE allows: escaped names and bit selects become plain words
proc net_name {word} {
    set word [string trim $word]
    if {[regexp {^1'[bh]0$} $word]} {
        return VSS
    }
    if {[regexp {^1'[bh]1$} $word]} {
        return VDD
    }
    if {[regexp {^[0-9]+'} $word]} {
        meas::fail "a constant wider than one bit is not handled: $word"
    }
    set word [string trimleft $word \\]
    return [string map {[ _ ] {} . _ / _ $ _} $word]
}

set module_ports {}
set widths [dict create]
set instances {}
set aliases [dict create]
set found_module 0
foreach statement [split $text ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq "" || $statement eq "endmodule"} {
        continue
    }
    if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> module list]} {
        if {$module ne $name} {
            meas::fail "$netlist holds module $module, not $name"
        }
        set found_module 1
        foreach port [split $list ,] {
            lappend module_ports [string trim $port]
        }
    } elseif {[regexp {^(input|output|inout)\s+(\[(\d+):(\d+)\]\s+)?(\S+)$} $statement -> kind range high low port]} {
        if {$range ne ""} {
            dict set widths $port [list $high $low]
        }
    } elseif {[regexp {^(wire|reg)\s} $statement]} {
        continue
    } elseif {[regexp {^assign\s+(\S+)\s*=\s*(\S+)$} $statement -> left right]} {
        dict set aliases [net_name $left] [net_name $right]
    } elseif {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance connections]} {
        lappend instances [list $cell $instance $connections]
    } else {
        meas::fail "unread statement in $netlist: $statement"
    }
}
if {!$found_module} {
    meas::fail "$netlist holds no module"
}

# Resolve a net through the assign statements
proc resolve {net} {
    global aliases
    set seen 0
    while {[dict exists $aliases $net]} {
        set net [dict get $aliases $net]
        if {[incr seen] > 1000} {
            meas::fail "assign statements loop at $net"
        }
    }
    return $net
}

# Ports, with buses expanded from the high bit down
set ports {}
foreach port $module_ports {
    if {[dict exists $widths $port]} {
        lassign [dict get $widths $port] high low
        set step [expr {$high >= $low ? -1 : 1}]
        for {set bit $high} {$bit != $low + $step} {incr bit $step} {
            lappend ports [net_name "$port\[$bit\]"]
        }
    } else {
        lappend ports [net_name $port]
    }
}

# Write the subcircuit: an output port driven through an assign gets a 1 mOhm link
set channel [open $output w]
puts $channel "* $name from [file tail $netlist], written by benches/gates_to_spice.tcl"
# The supplies come last, whether or not the netlist lists them
set signals [lsearch -all -inline -not -regexp $ports {^(VDD|VSS)$}]
puts $channel ".subckt $name [join $signals] VDD VSS"
set count 0
foreach item $instances {
    lassign $item cell instance connections
    set key [string tolower $cell]
    if {![dict exists $pins $key]} {
        meas::fail "cell $cell of $instance is not in $library"
    }
    set map [dict create VDD VDD VSS VSS]
    foreach {all pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
        set net [string trim $net]
        if {$net eq ""} {
            set net "open_[net_name $instance]_$pin"
        } else {
            set net [resolve [net_name $net]]
        }
        dict set map $pin $net
    }
    set nodes {}
    foreach pin [dict get $pins $key] {
        if {![dict exists $map $pin]} {
            meas::fail "pin $pin of $instance ($cell) is not connected"
        }
        lappend nodes [dict get $map $pin]
    }
    puts $channel "x[net_name $instance] [join $nodes] $cell"
    incr count
}
foreach port $signals {
    set net [resolve $port]
    if {$net ne $port} {
        puts $channel "rlink_$port $port $net 1m"
    }
}
puts $channel ".ends $name"
close $channel
puts stderr "gates_to_spice: $count cells of $name written to $output"
