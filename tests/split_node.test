# Net split tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Read a written netlist back
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set target [file join [tcltest::temporaryDirectory] split_out.spice]

test split-1.1 {output stage moves to the new port, feedback stays} -body {
    set result [run split_node.tcl --cell amp --node out --new ota --devices XM6,XM7,XCC [input split_netlist.spice] $target]
    set text [slurp $target]
    list [dict get $result code] \
        [regexp -line {^\.subckt amp inn vcm out vdd vss ota$} $text] \
        [regexp -line {^XM6 ota n1 vss vss nch } $text] \
        [regexp -line {^XM7 ota bias vdd vdd pch } $text] \
        [regexp -line {^XCC ota nz cap } $text] \
        [regexp -line {^XCF inn out cap } $text]
} -result {0 1 1 1 1 1}

test split-1.2 {another subcircuit with the same device name is left alone} -body {
    run split_node.tcl --cell amp --node out --new ota --devices XM6 [input split_netlist.spice] $target
    regexp -line {^XM6 out vss vss vss nch } [slurp $target]
} -result 1

test split-1.3 {every pin of a device on the net moves, and nothing after its nodes} -body {
    run split_node.tcl --cell amp --node vss --new probe --devices XM6,XRZ [input split_netlist.spice] $target
    set text [slurp $target]
    list [regexp -line {^XM6 out n1 probe probe nch w=2u l=1u m=5$} $text] \
        [regexp -line {^XRZ nz n1 probe res w=0.5u l=25u$} $text]
} -result {1 1}

test split-2.1 {missing subcircuit fails} -body {
    expect_failure [run split_node.tcl --cell nokit_amp --node out --new ota --devices XM6 [input split_netlist.spice] $target]
} -result {}

test split-2.2 {device not in the cell fails} -body {
    expect_failure [run split_node.tcl --cell amp --node out --new ota --devices XM6,XM9 [input split_netlist.spice] $target]
} -result {}

test split-2.3 {device that does not touch the net fails} -body {
    expect_failure [run split_node.tcl --cell amp --node out --new ota --devices XM1 [input split_netlist.spice] $target]
} -result {}

test split-2.4 {net that is not a port fails} -body {
    expect_failure [run split_node.tcl --cell amp --node nz --new ota --devices XCC [input split_netlist.spice] $target]
} -result {}

test split-2.5 {missing input file fails} -body {
    expect_failure [run split_node.tcl --cell amp --node out --new ota --devices XM6 [input no_such_netlist.spice] $target]
} -result {}

test split-2.6 {missing option fails} -body {
    expect_failure [run split_node.tcl --cell amp --node out --devices XM6 [input split_netlist.spice] $target]
} -result {}

test split-3.1 {selected output devices move, the feedback cap and other nets stay} -body {
    set result [run split_node.tcl --cell amp --node out --new ota \
        --select "nch l=1u m=5;pch w=2u;cap w=20u l=40u" [input split_netlist.spice] $target]
    set text [slurp $target]
    list [dict get $result code] \
        [regexp -line {^XM6 ota n1 vss vss nch } $text] \
        [regexp -line {^XM7 ota bias vdd vdd pch } $text] \
        [regexp -line {^XCC ota nz cap } $text] \
        [regexp -line {^XCF inn out cap } $text] \
        [regexp -line {^XM1 d1 inn tail vdd pch } $text]
} -result {0 1 1 1 1 1}

test split-3.2 {a selection that matches nothing on the net fails} -body {
    list [expect_failure [run split_node.tcl --cell amp --node out --new ota \
            --select "nch l=4u" [input split_netlist.spice] $target]] \
        [expect_failure [run split_node.tcl --cell amp --node out --new ota \
            --select "pch w=1u" [input split_netlist.spice] $target]]
} -result {{} {}}

test split-3.3 {a garbled selection or both kinds of choice fail} -body {
    list [expect_failure [run split_node.tcl --cell amp --node out --new ota \
            --select "l=1u nch" [input split_netlist.spice] $target]] \
        [expect_failure [run split_node.tcl --cell amp --node out --new ota \
            --select "nch l" [input split_netlist.spice] $target]] \
        [expect_failure [run split_node.tcl --cell amp --node out --new ota --devices XM6 \
            --select "nch l=1u" [input split_netlist.spice] $target]]
} -result {{} {} {}}

file delete $target

test split-3.4 {a node key picks one of two devices of one model and size} -body {
    set result [run split_node.tcl --cell amp --node vdd --new probe \
        --select "pch w=1u l=1u node2=inn" [input split_netlist.spice] $target]
    set text [slurp $target]
    list [dict get $result code] \
        [regexp -line {^XM1 d1 inn tail probe pch } $text] \
        [regexp -line {^XM2 n1 vcm tail vdd pch } $text]
} -result {0 1 1}

test split-3.5 {a node key with two positions matches either of them} -body {
    set result [run split_node.tcl --cell amp --node vdd --new probe \
        --select "pch w=2u l=1u node1,3=vdd" [input split_netlist.spice] $target]
    set text [slurp $target]
    list [dict get $result code] \
        [regexp -line {^XM7 out bias probe probe pch } $text] \
        [regexp -line {^XM1 d1 inn tail vdd pch } $text]
} -result {0 1 1}

test split-3.6 {a node key on a position past the nodes matches nothing} -body {
    expect_failure [run split_node.tcl --cell amp --node vdd --new probe \
        --select "pch w=1u l=1u node5=inn" [input split_netlist.spice] $target]
} -result {}

cleanupTests
