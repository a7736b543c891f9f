#!/usr/bin/env tclsh
# Flow figures from its reports

package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] benches meas table.tcl]

if {[llength $argv] < 3} {
    meas::fail "usage: figures.tcl DRC_REPORT ROUTE_METRICS STA_LOG..."
}
lassign $argv drc_report route_metrics
set sta_logs [lrange $argv 2 end]

proc read_file {path} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        meas::fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# count routing violations
set violations 0
foreach line [split [read_file $drc_report] \n] {
    if {[regexp {^\s*violation type:} $line]} {
        incr violations
    }
}
if {[catch {json::json2dict [read_file $route_metrics]} metrics]} {
    meas::fail "$route_metrics is not JSON"
}
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    meas::fail "$route_metrics has no detailedroute__route__drc_errors"
}
set counted [dict get $metrics detailedroute__route__drc_errors]
if {![string is digit -strict $counted] || $counted != $violations} {
    meas::fail "$drc_report lists $violations violations, $route_metrics says '$counted'"
}

# take the worst slack and the least derate over the corners
set worst [dict create]
foreach log $sta_logs {
    set found [dict create]
    foreach line [split [read_file $log] \n] {
        if {![regexp {^sta (\S+) (.*)$} $line -> name text]} {
            continue
        }
        set value [meas::number $text]
        if {$name ni {setup hold early late} || $value eq "" || [dict exists $found $name]} {
            meas::fail "$log: unparsed line '$line'"
        }
        dict set found $name $value
    }
    foreach name {setup hold early late} {
        if {![dict exists $found $name]} {
            meas::fail "$log has no $name figure"
        }
    }

    # OpenSTA gives 1e30 where no path is timed
    foreach name {setup hold} {
        if {abs([dict get $found $name]) >= 1e29} {
            meas::fail "$log: no $name path was timed"
        }
    }
    meas::note [format "%s: setup slack %.3f ns, hold slack %.3f ns, derate %.4g and %.4g" \
        [file tail $log] [dict get $found setup] [dict get $found hold] \
        [dict get $found early] [dict get $found late]]

    dict set found early [expr {(1.0 - [dict get $found early]) * 100.0}]
    dict set found late [expr {([dict get $found late] - 1.0) * 100.0}]
    dict for {name value} $found {
        if {![dict exists $worst $name] || $value < [dict get $worst $name]} {
            dict set worst $name $value
        }
    }
}

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.3f" [dict get $worst setup]]
puts [format "hold_slack_ns = %.3f" [dict get $worst hold]]
puts [format "derate_pct = %.4g" [expr {min([dict get $worst early], [dict get $worst late])}]]
