#!/usr/bin/env tclsh
# betsi_ctrl through the stock OpenROAD flow

set flow_dir [file normalize [file dirname [info script]]]
set root [file dirname $flow_dir]
set work [file join $root build flow]
set design betsi_ctrl
set platform ihp-sg13g2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc say {message} {
    puts "flow: $message"
    flush stdout
}

proc need_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "missing $what: $path"
    }
    return $path
}

# check tools and kit
foreach tool {make yosys openroad sta klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool: $tool"
    }
}
if {![info exists ::env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set flow_home $::env(FLOW_HOME)
need_file [file join $flow_home Makefile] "flow Makefile"
set liberty_dir [file join $flow_home platforms $platform lib]
set liberty [dict create \
    slow [need_file [file join $liberty_dir sg13g2_stdcell_slow_1p08V_125C.lib] "slow Liberty"] \
    fast [need_file [file join $liberty_dir sg13g2_stdcell_fast_1p32V_m40C.lib] "fast Liberty"]]

# start from an empty work area
file delete -force $work
file mkdir $work
set flow_log [file join $work flow.log]

# run the flow through finish
# Yosys's abc can hang with a long TMPDIR and no terminal, so point TMPDIR at /tmp.
set ::env(TMPDIR) /tmp
set make_command [list make -C $work -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work NUM_CORES=2 finish]
say "running the flow on $design for $platform, log in [file join build flow flow.log]"
set log [open $flow_log w]
set pipe [open |[concat $make_command [list 2>@1]] r]
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {[regexp {scripts/flow\.sh (\S+)} $line -> step]
            || [regexp {scripts/synth\.sh \S+ \S*/(\S+)\.log} $line -> step]} {
        say "step $step"
    } elseif {[regexp {def2stream\.py} $line]} {
        say "step GDS merge"
    }
}
close $log
if {[catch {close $pipe} message]} {
    fail "the flow failed, see [file join build flow flow.log]: [lindex [split $message \n] end]"
}

# keep the routed design
set results [file join $work results $platform $design base]
set reports [file join $work reports $platform $design base]
set logs [file join $work logs $platform $design base]
set netlist [need_file [file join $results 6_final.v] "routed netlist"]
set spef [need_file [file join $results 6_final.spef] "routed parasitics"]
foreach {from to} {6_final_pg.v .v 6_final.odb .odb 6_final.def .def 6_final.gds .gds 6_final.spef .spef} {
    file copy -force [need_file [file join $results $from] "flow result"] [file join $work $design$to]
}
say "routed netlist with supply pins in [file join build flow $design.v]"

# time each corner in its own OpenSTA run
set sta_logs {}
foreach corner {slow fast} {
    set ::env(STA_LIBERTY) [dict get $liberty $corner]
    set ::env(STA_NETLIST) $netlist
    set ::env(STA_SPEF) $spef
    set ::env(STA_SDC) [need_file [file join $flow_dir constraint.sdc] "constraints"]
    set ::env(STA_SDC_OUT) [file join $work sta_$corner.sdc]
    set sta_log [file join $work sta_$corner.log]
    say "OpenSTA at the $corner corner, log in [file join build flow sta_$corner.log]"
    if {[catch {exec sta -no_init -no_splash -exit [file join $flow_dir sta.tcl] > $sta_log 2>@1}]} {
        fail "OpenSTA failed at the $corner corner, see $sta_log"
    }
    lappend sta_logs $sta_log
}

# report the figures
if {[catch {exec [info nameofexecutable] [file join $flow_dir figures.tcl] \
        [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.json] {*}$sta_logs \
        2>@ stdout} figures]} {
    fail "no figures from the reports"
}
puts $figures
