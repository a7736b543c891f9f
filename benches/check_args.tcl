#!/usr/bin/env tclsh
# Make variable checks

source [file join [file dirname [file normalize [info script]]] meas table.tcl]

set usage "usage: check_args.tcl (skew PERCENT | light AMPERES | corner NAME) ..."
if {![llength $argv] || [llength $argv] % 2} {
    meas::fail $usage
}
set root [file dirname [file dirname [file normalize [info script]]]]

# Read the corner names from the locked limits
proc corners {root} {
    set path [file join $root signoff betsi.limits.toml]
    if {[catch {open $path r} channel]} {
        meas::fail "cannot read the corners from $path"
    }
    set names {}
    set in_corner 0
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*\[\[(\w+)\]\]} $line -> table]} {
            set in_corner [expr {$table eq "corner"}]
        } elseif {$in_corner && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    close $channel
    if {![llength $names]} {
        meas::fail "no corner found in $path"
    }
    return $names
}

# Check each variable as its make target uses it
foreach {kind value} $argv {
    switch -- $kind {
        skew {
            set number [meas::number $value]
            if {$number eq ""} {
                meas::fail "CF_SKEW must be a number in percent, such as -15, not '$value'"
            }
            if {$number <= -100 || $number >= 100} {
                meas::fail "CF_SKEW=$value would take the fixed capacitor to zero or double it; give -99 to 99"
            }
        }
        light {
            set number [meas::number $value]
            if {$number eq "" || $number < 0 || $number > 1e-9} {
                meas::fail "LIGHT must be a current in A from 0 to 1e-9, such as 20e-12, not '$value'"
            }
        }
        corner {
            set names [corners $root]
            if {$value ni $names} {
                meas::fail "CORNER=$value is not a corner of this channel; use one of [join $names {, }]"
            }
        }
        default {
            meas::fail $usage
        }
    }
}
