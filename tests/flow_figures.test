# Flow figure tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set figures [file join [file dirname $tests_dir] flow figures.tcl]

proc figures_of {drc metrics args} {
    global figures
    run $figures [input $drc] [input $metrics] {*}[lmap log $args {input $log}]
}

test flow-1.1 {clean route, setup worst at one corner and hold at the other} -body {
    expect_figures [figures_of flow_drc_none.rpt flow_route_zero.json \
            flow_sta_setup_worst.log flow_sta_hold_worst.log] \
        {route_violations 0 0 setup_slack_ns 12.5 0.001 hold_slack_ns 0.125 0.001 derate_pct 5 0.001}
} -result {}

test flow-1.2 {same corners in the other order} -body {
    expect_figures [figures_of flow_drc_none.rpt flow_route_zero.json \
            flow_sta_hold_worst.log flow_sta_setup_worst.log] \
        {route_violations 0 0 setup_slack_ns 12.5 0.001 hold_slack_ns 0.125 0.001 derate_pct 5 0.001}
} -result {}

test flow-1.3 {three violations are counted} -body {
    expect_figures [figures_of flow_drc_three.rpt flow_route_three.json \
            flow_sta_setup_worst.log flow_sta_hold_worst.log] \
        {route_violations 3 0}
} -result {}

test flow-1.4 {negative slacks keep their sign} -body {
    expect_figures [figures_of flow_drc_none.rpt flow_route_zero.json \
            flow_sta_negative.log flow_sta_hold_worst.log] \
        {setup_slack_ns -0.25 0.001 hold_slack_ns -0.0625 0.001}
} -result {}

test flow-1.5 {least early derate is reported} -body {
    expect_figures [figures_of flow_drc_none.rpt flow_route_zero.json \
            flow_sta_setup_worst.log flow_sta_small_early.log] \
        {derate_pct 3 0.001}
} -result {}

test flow-1.6 {least late derate is reported} -body {
    expect_figures [figures_of flow_drc_none.rpt flow_route_zero.json \
            flow_sta_small_late.log flow_sta_hold_worst.log] \
        {derate_pct 2 0.001}
} -result {}

test flow-2.1 {report and metrics that disagree fail} -body {
    expect_failure [figures_of flow_drc_three.rpt flow_route_zero.json \
            flow_sta_setup_worst.log flow_sta_hold_worst.log]
} -result {}

test flow-2.2 {missing route report fails} -body {
    expect_failure [figures_of flow_drc_missing.rpt flow_route_zero.json \
            flow_sta_setup_worst.log flow_sta_hold_worst.log]
} -result {}

test flow-2.3 {metrics without the violation count fail} -body {
    expect_failure [figures_of flow_drc_none.rpt flow_route_no_count.json \
            flow_sta_setup_worst.log flow_sta_hold_worst.log]
} -result {}

test flow-2.4 {garbled metrics fail} -body {
    expect_failure [figures_of flow_drc_none.rpt flow_route_garbled.json \
            flow_sta_setup_worst.log flow_sta_hold_worst.log]
} -result {}

test flow-2.5 {garbled slack fails} -body {
    expect_failure [figures_of flow_drc_none.rpt flow_route_zero.json \
            flow_sta_setup_worst.log flow_sta_garbled.log]
} -result {}

test flow-2.6 {slack of nan fails} -body {
    expect_failure [figures_of flow_drc_none.rpt flow_route_zero.json \
            flow_sta_nan.log flow_sta_hold_worst.log]
} -result {}

test flow-2.7 {missing hold slack fails} -body {
    expect_failure [figures_of flow_drc_none.rpt flow_route_zero.json \
            flow_sta_setup_worst.log flow_sta_no_hold.log]
} -result {}

test flow-2.8 {missing early derate fails} -body {
    expect_failure [figures_of flow_drc_none.rpt flow_route_zero.json \
            flow_sta_no_early.log flow_sta_hold_worst.log]
} -result {}

test flow-2.9 {no timed path fails} -body {
    expect_failure [figures_of flow_drc_none.rpt flow_route_zero.json \
            flow_sta_setup_worst.log flow_sta_no_path.log]
} -result {}

test flow-2.10 {a figure given twice fails} -body {
    expect_failure [figures_of flow_drc_none.rpt flow_route_zero.json \
            flow_sta_twice.log flow_sta_hold_worst.log]
} -result {}

test flow-2.11 {missing timing log fails} -body {
    expect_failure [figures_of flow_drc_none.rpt flow_route_zero.json \
            flow_sta_setup_worst.log flow_sta_missing.log]
} -result {}

test flow-2.12 {no timing log fails} -body {
    expect_failure [figures_of flow_drc_none.rpt flow_route_zero.json]
} -result {}

cleanupTests
