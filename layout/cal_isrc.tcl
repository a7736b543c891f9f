# BETSI calibration source layout

drc off
snap internal
units microns
load cal_isrc

source [file join [file dirname [info script]] kit_steps.tcl]

puts "cal_isrc: generating devices"
set shapes [dict create]
# Draw gate contacts at both ends even where one is unused. Without the lower one the
# generator leaves too little pSD below the gate (pSD.i1).
set kind {guard 1 viagate 0 topc 1 botc 1}
dict set shapes stack   [device sg13_hv_pmos cal_isrc_stack   [dict merge $kind {w 4 l 10}]]
dict set shapes cascode [device sg13_hv_pmos cal_isrc_cascode [dict merge $kind {w 4 l 2}]]
# MPC (m = 2) is drawn as two devices, which LVS merges
dict set shapes tap     [device sg13_hv_pmos cal_isrc_tap     [dict merge $kind {w 1 l 4}]]
dict set shapes steer   [device sg13_hv_pmos cal_isrc_steer   [dict merge $kind {w 0.5 l 0.4 viasrc 0 viadrn 0}]]
dict set shapes follow  [device sg13_hv_pmos cal_isrc_follow  [dict merge $kind {w 4 l 1}]]
dict set shapes start   [device sg13_hv_nmos cal_isrc_start   [dict merge $kind {w 1 l 2}]]
dict set shapes common  [device sg13_hv_nmos cal_isrc_common  [dict merge $kind {w 2 l 1}]]
dict set shapes amp     [device sg13_hv_nmos cal_isrc_amp     [dict merge $kind {w 4 l 1}]]
dict set shapes diode1  [device sg13_hv_nmos cal_isrc_diode1  [dict merge $kind {w 2.5 l 1}]]
dict set shapes diode2  [device sg13_hv_nmos cal_isrc_diode2  [dict merge $kind {w 5 l 1}]]
dict set shapes mim     [device cap_cmim cal_isrc_mim {w 25.8 l 25.8 wmax 30 lmax 30}]

proc put {shape x y} {
    place cal_isrc_$shape $x $y
}
proc terminal {shape name} {
    global shapes
    return [dict get $shapes $shape $name]
}
proc half_size {shape axis} {
    global shapes
    set bbox [dict get $shapes $shape bbox]
    return [expr {([lindex $bbox [expr {$axis + 2}]] - [lindex $bbox $axis]) / 2.0}]
}
# Find the guard ring's outer edge. The generator's box is a PMOS's n-well, or 0.31 um past
# an NMOS's ring.
proc ring_half {shape axis} {
    set margin [expr {$shape in {start common amp diode1 diode2} ? 0.31 : 0.62}]
    return [expr {[half_size $shape $axis] - $margin}]
}

# Lay out the stack rows
# The stacks alternate device by device, down the first column and up the second, so that
# a linear gradient in either axis moves both alike. Long units share their guard rings.
# The two l = 2 cascodes share one row 0.4 um clear of the long rings, because rings of
# another contact pitch must not overlap, while the thick-oxide marks must still merge (TGO.e).
set columnX [dict create 1 0.0 2 14.2]
set pitch [expr {2 * [ring_half stack 1] - 0.3}]
set clear [expr {2 * [ring_half stack 1] + 0.4}]
set rowY [dict create 0 0.0]
for {set row 1} {$row <= 15} {incr row} {
    set step [expr {$row in {1 2} ? $clear : $pitch}]
    dict set rowY $row [expr {[dict get $rowY [expr {$row - 1}]] - $step}]
}
set pairOffset [expr {[ring_half cascode 0] - 0.15}]

# Assign column, row, shape and offset
set slots [dict create dummy1,0 {1 0 stack} dummy2,0 {2 0 stack} dummy1,15 {1 15 stack} dummy2,14 {2 14 stack}]
for {set k 1} {$k <= 7} {incr k} {
    dict set slots MR$k [list 1 [expr {2 * $k - 1}] stack]
    dict set slots MO$k [list 1 [expr {2 * $k}] stack]
}
for {set k 8} {$k <= 13} {incr k} {
    dict set slots MR$k [list 2 [expr {13 - 2 * ($k - 8)}] stack]
    dict set slots MO$k [list 2 [expr {12 - 2 * ($k - 8)}] stack]
}
dict set slots MOC [list 2 1 cascode -$pairOffset]
dict set slots MRC [list 2 1 cascode $pairOffset]
# The follower load is one more stack unit, so it closes the second column
dict set slots MK {2 15 stack}

puts "cal_isrc: placing the stacks"
# Place the stack units
set centres [dict create]
dict for {name slot} $slots {
    lassign $slot column row shape offset
    if {$offset eq ""} {
        set offset 0.0
    }
    set x [q [expr {[dict get $columnX $column] + $offset}]]
    set y [q [dict get $rowY $row]]
    put $shape $x $y
    dict set centres $name [list $x $y $shape $column]
}

# Find a side terminal (-1 left, 1 right)
proc side_terminal {name side} {
    global centres
    lassign [dict get $centres $name] cx cy shape
    lassign [terminal $shape D] px py
    return [list [expr {$cx + $side * abs($px)}] [expr {$cy + $py}]]
}

# Tie a terminal to its ring
proc ring_tie {name side} {
    global centres
    lassign [dict get $centres $name] cx cy shape
    lassign [side_terminal $name $side] x y
    set ring [expr {$cx + $side * ([ring_half $shape 0] - 0.15)}]
    rect metal1 $x [expr {$y - 0.15}] $ring [expr {$y + 0.15}]
}

# Short every dummy to its ring (vdd), so that LVS drops it
dict for {name where} $centres {
    if {![string match dummy* $name]} {
        continue
    }
    lassign $where cx cy shape
    ring_tie $name -1
    ring_tie $name 1
    set gy [expr {$cy + abs([lindex [terminal $shape G] 1])}]
    rect metal1 [expr {$cx - 0.3}] [expr {$gy - 0.05}] [expr {$cx + 0.3}] [expr {$cy + [ring_half $shape 1] - 0.15}]
}

# Join the rings
set ringY [ring_half stack 1]
foreach column {1 2} {
    set x [expr {[dict get $columnX $column] - 2.5}]
    foreach {upper lower} {0 1 1 2} {
        rect metal1 [expr {$x - 0.08}] [expr {[dict get $rowY $lower] + $ringY - 0.15}] \
            [expr {$x + 0.08}] [expr {[dict get $rowY $upper] - $ringY + 0.15}]
    }
}
set arrayTop $ringY
set ringLeft [expr {[dict get $columnX 1] - [ring_half stack 0] + 0.07}]
set ringRight [expr {[dict get $columnX 2] + [ring_half stack 0] - 0.07}]
rect metal1 $ringLeft [expr {$arrayTop - 0.23}] $ringRight [expr {$arrayTop - 0.07}]

puts "cal_isrc: gate spines"
# Run a g spine over each column
set gBand [expr {$arrayTop - 0.2}]
foreach column {1 2} {
    set x [dict get $columnX $column]
    rect metal4 [expr {$x - 0.15}] [expr {[dict get $rowY 15] - 0.15}] [expr {$x + 0.15}] [expr {$gBand + 0.15}]
}
dict for {name where} $centres {
    if {[string match dummy* $name]} {
        continue
    }
    lassign $where cx cy shape
    set gy [expr {$cy + abs([lindex [terminal $shape G] 1]) - 0.025}]
    rect metal1 [expr {$cx - 0.145}] [expr {$gy - 0.105}] [expr {$cx + 0.145}] [expr {$gy + 0.105}]
    square via1 $cx $gy 0.2
    square via2 $cx $gy 0.2
    square via3 $cx $gy 0.2
    rect metal2 [expr {$cx - 0.4}] [expr {$gy - 0.1}] [expr {$cx + 0.4}] [expr {$gy + 0.1}]
    rect metal3 [expr {$cx - 0.4}] [expr {$gy - 0.1}] [expr {$cx + 0.4}] [expr {$gy + 0.1}]
}
# Bridge the cascode gates
lassign [dict get $centres MOC] x1 y
lassign [dict get $centres MRC] x2
set gy [expr {$y + abs([lindex [terminal cascode G] 1]) - 0.025}]
rect metal4 [expr {$x1 - 0.1}] [expr {$gy - 0.15}] [expr {$x2 + 0.1}] [expr {$gy + 0.15}]

# Connect the follower load
ring_tie MK -1
lassign [side_terminal MK 1] x y
cut via2 $x $y
cut via3 $x $y
rect metal3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
rect metal4 [dict get $columnX 2] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]

puts "cal_isrc: stack straps"
# Place strap tracks beside each column, the reference stack's inner and the output stack's outer
set trackOffset [dict create R [expr {[ring_half stack 0] + 0.5}] O [expr {[ring_half stack 0] + 1.0}]]

proc stub {name side trackX} {
    lassign [side_terminal $name $side] x y
    rect metal2 $x [expr {$y - 0.1}] [expr {$trackX + ($trackX > $x ? 0.1 : -0.1)}] [expr {$y + 0.1}]
    cut via2 $trackX $y
    return $y
}
proc strap {net x y1 y2} {
    rect metal3 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
    port_label $net $x [expr {($y1 + $y2) / 2.0}] metal3
}

set chains [dict create R {} O {}]
for {set k 1} {$k <= 13} {incr k} {
    dict lappend chains R [list MR$k [expr {$k < 13 ? "rs$k" : "rc"}]]
    dict lappend chains O [list MO$k [expr {$k < 13 ? "os$k" : "oc"}]]
}
dict lappend chains R {MRC d}
dict lappend chains O {MOC od}
foreach stack {R O} {
    set chain [dict get $chains $stack]
    # tie the first source to the ring, then strap unit to unit up to the cascode
    set side -1
    ring_tie [lindex $chain 0 0] $side
    for {set index 0} {$index < [llength $chain] - 2} {incr index} {
        lassign [lindex $chain $index] name net
        set next [lindex $chain [expr {$index + 1}] 0]
        set side [expr {-$side}]
        set column [lindex [dict get $centres $name] 3]
        if {$column == [lindex [dict get $centres $next] 3]} {
            set trackX [expr {[dict get $columnX $column] + $side * [dict get $trackOffset $stack]}]
            set y1 [stub $name $side $trackX]
            set y2 [stub $next $side $trackX]
            strap $net $trackX $y1 $y2
        } else {
            # keep the side for the link between the columns, drawn below
            set side [expr {-$side}]
        }
    }
}

# Link the columns at the foot
# MR7 and MR8 share a row, so their strap crosses straight over. MO7 runs down the second
# column's outer track to MO8.
set outerLeft [expr {[dict get $columnX 2] - [dict get $trackOffset O]}]
lassign [side_terminal MR7 1] x1 y
lassign [side_terminal MR8 -1] x2
rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
port_label rs7 [expr {($x1 + $x2) / 2.0}] $y metal2
set y1 [stub MO7 1 $outerLeft]
set y2 [stub MO8 -1 $outerLeft]
strap os7 $outerLeft $y1 $y2

# Connect the cascode sources
# The reference cascode sits right of the output one, so its source crosses on Metal3.
set y1 [stub MOC -1 $outerLeft]
set y2 [stub MO13 -1 $outerLeft]
strap oc $outerLeft $y1 $y2
set innerLeft [expr {[dict get $columnX 2] - [dict get $trackOffset R]}]
lassign [side_terminal MRC -1] x y
set y [expr {$y - 1.0}]
cut via2 $x $y
rect metal3 [expr {$innerLeft - 0.1}] [expr {$y - 0.1}] $x [expr {$y + 0.1}]
lassign [side_terminal MR13 -1] x y2
strap rc $innerLeft $y $y2
cut via2 $innerLeft $y2
rect metal2 $innerLeft [expr {$y2 - 0.1}] $x [expr {$y2 + 0.1}]

puts "cal_isrc: pin stage and steering rows"
# List the row devices with their left, right and gate nets
set rowP {
    {MPC1 tap {L c G ibias_on}}
    {MPC2 tap {L c G ibias_on}}
    {MPD tap {L ibias_on G ibias_on}}
    {MSO steer {L out R od G on_b}}
    {MSD steer {L dump R od G on}}
}
set rowN {
    {MU start {L g R d G c}}
    {MCG common {L d R iref G c}}
    {MA amp {L c R vss G iref}}
    {MD1 diode1 {L c R cm G c}}
    {MD2 diode2 {L cm R vss G cm}}
}
set rowStart [expr {[dict get $columnX 1] - [ring_half stack 0] - 0.9}]

# Place the P row above the array
# The row stands 1.5 um clear of the array, room for the d and od turns, and its rings stand
# 1.44 um apart, so every thick-oxide mark keeps its 0.86 um (TGO.e).
set pBottom [expr {$arrayTop + 1.5}]
set x $rowStart
set pTop $pBottom
foreach entry $rowP {
    lassign $entry name shape nets
    set x [expr {$x + [half_size $shape 0]}]
    set y [expr {$pBottom + [ring_half $shape 1]}]
    put $shape $x $y
    dict set centres $name [list [q $x] [q $y] $shape]
    set pTop [expr {max($pTop, $pBottom + 2 * [ring_half $shape 1])}]
    set x [expr {$x + [half_size $shape 0] + 0.2}]
    lappend gaps [expr {$x - 0.1}]
}
set pEnd [expr {$x - 0.2}]
# Join the P rings on one rail and to the array's rings
set railP [expr {$pBottom + 0.15}]
rect metal1 [expr {$rowStart - 0.1}] [expr {$railP - 0.08}] [expr {$pEnd - 0.69}] [expr {$railP + 0.08}]
foreach column {1 2} {
    set x [dict get $columnX $column]
    rect metal1 [expr {$x - 0.5}] [expr {$arrayTop - 0.23}] [expr {$x + 0.5}] $railP
}

# Widen the steering gate strips
# The strips of a 0.4 um gate are under the least Metal1 area (M1.d).
foreach name {MSO MSD} {
    lassign [dict get $centres $name] cx cy
    set gy [expr {abs([lindex [terminal steer G] 1])}]
    foreach side {1 -1} {
        rect metal1 [expr {$cx - 0.3}] [expr {$cy + $side * ($gy - 0.08)}] [expr {$cx + 0.3}] [expr {$cy + $side * ($gy + 0.08)}]
    }
}

# Stack the channel tracks
set tracks {ibias_on od c d g iref cm vss}
# The steering controls and outputs run straight up on Metal4 to the top edge
set upward {out dump on on_b}
set channelBottom [expr {$pTop + 0.6}]
set trackY [dict create]
set index 0
foreach net $tracks {
    dict set trackY $net [expr {$channelBottom + $index * 0.6}]
    incr index
}
set channelTop [dict get $trackY vss]
set reach [dict create]
proc reach {net x} {
    global reach
    dict lappend reach $net $x
}

# Hang the N row from its rail
set nHeight 0.0
foreach entry $rowN {
    set nHeight [expr {max($nHeight, 2 * [ring_half [lindex $entry 1] 1])}]
}
set nTop [expr {$channelTop + 0.6 + $nHeight}]
set x $rowStart
foreach entry $rowN {
    lassign $entry name shape nets
    set x [expr {$x + [half_size $shape 0]}]
    set y [expr {$nTop - [ring_half $shape 1]}]
    put $shape $x $y
    dict set centres $name [list [q $x] [q $y] $shape]
    set nEnd [expr {$x + [ring_half $shape 0]}]
    set x [expr {$x + [half_size $shape 0] + 1.0}]
    # the vss tie drops between the first two devices
    if {![info exists tieX]} {
        set tieX [expr {$x - 0.5}]
    }
}
set railN [expr {$nTop - 0.15}]
rect metal1 [expr {$rowStart - 0.1}] [expr {$railN - 0.08}] [expr {$nEnd - 0.07}] [expr {$railN + 0.08}]

# Place the follower
# Its body is its source (g), so it gets an n-well of its own beyond the N row.
set x [expr {$nEnd + 1.2 + [half_size follow 0]}]
set y [expr {$nTop - [ring_half follow 1]}]
put follow $x $y
dict set centres MF [list [q $x] [q $y] follow]
lappend rowN {MF follow {L vss R g G d}}

puts "cal_isrc: wiring the rows to the channel"
# Drop the N row to the channel
foreach entry $rowN {
    lassign $entry name shape nets
    lassign [dict get $centres $name] cx cy
    foreach {pin net} $nets {
        if {$pin eq "G"} {
            set x $cx
            set y [expr {$cy - abs([lindex [terminal $shape G] 1]) + 0.025}]
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
            square via1 $x $y 0.2
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } else {
            lassign [terminal $shape D] px py
            set x [expr {$cx + ($pin eq "L" ? -1 : 1) * abs($px)}]
            set y [expr {$cy + $py}]
        }
        rect metal2 [expr {$x - 0.1}] [expr {[dict get $trackY $net] - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        cut via2 $x [dict get $trackY $net]
        reach $net $x
    }
}
# Tie the follower ring to g
lassign [dict get $centres MF] cx cy
set x [expr {$cx - [ring_half follow 0] + 0.15}]
set y [expr {$cy - 1.5}]
cut via1 $x $y
rect metal2 [expr {$x - 0.1}] [expr {[dict get $trackY g] - 0.15}] [expr {$x + 0.1}] $y
cut via2 $x [dict get $trackY g]
reach g $x

# Raise the P row to the channel
foreach entry $rowP {
    lassign $entry name shape nets
    lassign [dict get $centres $name] cx cy
    foreach {pin net} $nets {
        if {$pin eq "G"} {
            set x $cx
            set y [expr {$cy + abs([lindex [terminal $shape G] 1]) - 0.025}]
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
            square via1 $x $y 0.2
            cut via2 $x $y
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.6}]
            rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.6}]
        } else {
            set side [expr {$pin eq "L" ? -1 : 1}]
            lassign [terminal $shape D] px py
            set x [expr {$cx + $side * abs($px)}]
            set y [expr {$cy + $py}]
            if {$shape eq "steer"} {
                # step out clear of the gate pad
                square via1 $x $y 0.2
                rect metal2 [expr {$x - $side * 0.145}] [expr {$y - 0.1}] [expr {$cx + $side * 0.9}] [expr {$y + 0.1}]
                set x [expr {$cx + $side * 0.8}]
                cut via2 $x $y
                rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.6}]
            } else {
                cut via2 $x $y
                rect metal3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
            }
        }
        cut via3 $x $y
        if {$net in $upward} {
            rect metal4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] $nTop
            port_label $net $x [expr {$nTop - 0.3}] metal4
            continue
        }
        rect metal4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {[dict get $trackY $net] + 0.15}]
        cut via3 $x [dict get $trackY $net]
        reach $net $x
    }
}

# Tie the tap sources and rails
foreach name {MPC1 MPC2 MPD} {
    ring_tie $name 1
}
cut via1 $tieX $railN
rect metal2 [expr {$tieX - 0.1}] [expr {[dict get $trackY vss] - 0.15}] [expr {$tieX + 0.1}] $railN
cut via2 $tieX [dict get $trackY vss]
reach vss $tieX

puts "cal_isrc: risers from the array"
# Raise d, od and g to the channel
# d and od rise on the second column's right tracks, which are free above the cascodes,
# turn along the strip under the P row on Metal3, and go up through the gaps of the P row
# on Metal4. od leaves its cascode on Metal3 over the reference cascode.
set riserX [dict create od [expr {[dict get $columnX 2] + [dict get $trackOffset R]}] \
    d [expr {[dict get $columnX 2] + [dict get $trackOffset O]}]]
set turnY [dict create od [expr {$arrayTop + 0.45}] d [expr {$arrayTop + 0.95}]]
set upX [dict create g [lindex $gaps 0] d [lindex $gaps 1] od [lindex $gaps 2]]
lassign [side_terminal MOC 1] x y
cut via2 $x [expr {$y + 1.0}]
rect metal3 $x [expr {$y + 0.9}] [dict get $riserX od] [expr {$y + 1.1}]
foreach {name net} {MRC d MOC od} {
    set x [dict get $riserX $net]
    if {$net eq "d"} {
        set y [stub $name 1 $x]
    } else {
        set y [expr {[lindex [side_terminal $name 1] 1] + 1.0}]
    }
    set turn [dict get $turnY $net]
    set up [dict get $upX $net]
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$turn + 0.1}]
    rect metal3 [expr {$up - 0.1}] [expr {$turn - 0.1}] [expr {$x + 0.1}] [expr {$turn + 0.1}]
    cut via3 $up $turn
    rect metal4 [expr {$up - 0.1}] [expr {$turn - 0.15}] [expr {$up + 0.1}] [expr {[dict get $trackY $net] + 0.15}]
    cut via3 $up [dict get $trackY $net]
    reach $net $up
}
set x [dict get $upX g]
rect metal4 [expr {[dict get $columnX 1] - 0.15}] [expr {$gBand - 0.15}] [expr {[dict get $columnX 2] + 0.15}] [expr {$gBand + 0.15}]
rect metal4 [expr {$x - 0.1}] [expr {$gBand - 0.15}] [expr {$x + 0.1}] [expr {[dict get $trackY g] + 0.15}]
cut via3 $x [dict get $trackY g]
reach g $x

puts "cal_isrc: MIM over the stacks"
# Lay the MIM over the stacks
# Its bottom plate (Metal5) is on vss and shields the stacks from d.
set mimX [expr {([dict get $columnX 1] + [dict get $columnX 2]) / 2.0}]
set mimY [expr {$arrayTop - [half_size mim 1]}]
put mim $mimX $mimY
set plate [half_size mim 0]
# Tie the bottom plate to vss
set vssX [expr {$mimX - $plate + 0.3}]
set y [expr {$mimY + $plate - 1.5}]
cut via4 $vssX $y
square metal4 $vssX $y 0.4
rect metal4 [expr {$vssX - 0.1}] $y [expr {$vssX + 0.1}] [expr {[dict get $trackY vss] + 0.15}]
cut via3 $vssX [dict get $trackY vss]
reach vss $vssX
# Bring the top plate up past the bottom plate to the d turn
set joinX [expr {[dict get $upX d] + 2.0}]
set joinY [dict get $turnY d]
rect metal6 [expr {$joinX - 0.82}] [expr {$arrayTop - 1.5}] [expr {$joinX + 0.82}] [expr {$joinY + 0.82}]
square via5 $joinX $joinY 0.62
square metal5 $joinX $joinY 0.62
cut via4 $joinX $joinY
square metal4 $joinX $joinY 0.4
cut via3 $joinX $joinY

puts "cal_isrc: wells"
# Cover the vdd devices with one n-well
set wellLeft [expr {[dict get $columnX 1] - [half_size stack 0]}]
set wellRight [expr {[dict get $columnX 2] + [half_size stack 0]}]
rect nwell $wellLeft [expr {[dict get $rowY 15] - [half_size stack 1]}] $wellRight [expr {$arrayTop + 0.62}]
rect nwell [expr {$rowStart - 0.2}] [expr {$arrayTop + 0.62}] $pEnd [expr {$pTop + 0.62}]

puts "cal_isrc: channel tracks"
# Draw each track over its reach, with room for a label at its left end
foreach net $tracks {
    set xs [dict get $reach $net]
    set y [dict get $trackY $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - ($net eq "vss" ? 0.15 : 0.75)}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.6)}]
    rect metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

puts "cal_isrc: labels"
# Label the tracks
foreach net $tracks {
    if {$net ne "vss"} {
        port_label $net [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.45}] [dict get $trackY $net] metal3
    }
}
# Label the supplies
port_label vdd [expr {$rowStart + 0.2}] $railP metal1
port_label vss $tieX [expr {($railN + [dict get $trackY vss]) / 2.0}] metal2

puts "cal_isrc: writing GDS"
select top cell
puts "cal_isrc: bounding box [box values]"
file mkdir build/layout
gds write build/layout/cal_isrc.gds
quit -noprompt
