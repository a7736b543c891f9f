# BETSI column buffer layout

drc off
snap internal
units microns
load colbuf

source [file join [file dirname [info script]] kit_steps.tcl]

puts "colbuf: generating devices"
# Follower gates joined on poly at both ends, so one contact serves both fingers
set follower [device sg13_hv_pmos colbuf_follower {w 10 l 1 nf 2 guard 1 viagate 0 conn_gates 1 topc 1 botc 1}]
set load [device sg13_hv_pmos colbuf_load {w 2 l 4 guard 1 viagate 0 topc 1 botc 1}]

# Load row, left to right: cascodes beside the follower, then the current sources
set row {}
foreach index {0 1 2} {
    lappend row [list MC$index {D out S ncas G vbc}]
}
foreach index {0 1 2} {
    lappend row [list ML$index {D ncas S vdd G vbp}]
}

# Tracks run over the load row itself, bottom to top, so that every stub stays inside a
# device. out is on the centre line, where it also passes over the follower's source strip.
set trackY [dict create vbc -1.4 vdd -0.7 out 0.0 ncas 0.7 vbp 1.4]
set tracks [dict keys $trackY]

lassign [dict get $load bbox] loadLeft loadBottom loadRight loadTop
set loadPitch [expr {$loadRight - $loadLeft}]

# The follower lies on its side beside the row, so the cell is no taller than a device. Its
# well sits on out and the load wells on vdd, so the two are kept 2 um apart (NW.b1 asks
# 1.8 um between wells on different nets).
lassign [dict get $follower bbox] followerBottom followerLeft followerTop followerRight
set followerX 0.0
set followerY 0.0
set rowStart [expr {$followerX + $followerRight + 2.0 - $loadLeft}]

puts "colbuf: placing"
box values [q $followerX] [q $followerY] [q $followerX] [q $followerY]
getcell colbuf_follower 90 child 0 0
set reach [dict create]
set x $rowStart
foreach entry $row {
    lassign $entry name nets
    place colbuf_load $x 0
    set centres($name) $x
    set x [expr {$x + $loadPitch}]
}
set rowEnd [expr {$x - $loadPitch}]

puts "colbuf: wiring the load row"
lassign [dict get $load D] drainX
lassign [dict get $load S] sourceX
lassign [dict get $load G] gateX gateY
lassign [dict get $load B] bodyX bodyY
foreach entry $row {
    lassign $entry name nets
    set cx $centres($name)
    foreach {pin net} $nets {
        set y [dict get $trackY $net]
        if {$pin eq "G"} {
            # gate contact on the side of the device that faces its track
            set x $cx
            set padY [expr {($y < 0 ? -1 : 1) * (abs($gateY) - 0.025)}]
            rect metal1 [expr {$x - 0.145}] [expr {$padY - 0.105}] [expr {$x + 0.145}] [expr {$padY + 0.105}]
            square via1 $x $padY 0.2
            set from $padY
        } else {
            set x [expr {$cx + ($pin eq "D" ? $drainX : $sourceX)}]
            set from 0.0
        }
        # at least 0.75 um of Metal2, for its least area
        set low [expr {min($from, $y) - 0.15}]
        set high [expr {max(max($from, $y) + 0.15, $low + 0.75)}]
        rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        cut via2 $x $y
        dict lappend reach $net $x
    }
    # Strap each current source's source to its own guard ring
    if {[dict get $nets S] eq "vdd"} {
        rect metal1 [expr {$cx + $sourceX}] -0.3 [expr {$cx + $loadRight - 0.75}] 0.3
    }
}

# Join the guard rings along the bottom, so every load body is on vdd
rect metal1 [expr {$rowStart}] [expr {-abs($bodyY) - 0.08}] $rowEnd [expr {-abs($bodyY) + 0.08}]

puts "colbuf: wiring the follower"
# Turned a quarter: drains are the outer strips at y = +-1.38, the source the middle one,
# and the joined gates run down both ends
lassign [dict get $follower D0] drainOffset
lassign [dict get $follower G] fingerOffset gateOffset
set drainY [expr {abs($drainOffset)}]
set gateX [expr {$followerX + abs($gateOffset) - 0.025}]
set gateY [expr {$followerY + abs($fingerOffset)}]

# Tie the drains to vss
set vssX [expr {$followerX - 3.0}]
foreach side {-1 1} {
    cut via2 $vssX [expr {$followerY + $side * $drainY}]
}
rect metal3 [expr {$vssX - 0.15}] [expr {$followerY - $drainY - 0.15}] [expr {$vssX + 0.15}] [expr {$followerY + $drainY + 0.15}]

# Tap the substrate to vss left of the follower's well
set tapX [expr {$followerX + $followerLeft - 1.4}]
rect hvpsubdiff [expr {$tapX - 0.5}] [expr {$followerY - 0.5}] [expr {$tapX + 0.5}] [expr {$followerY + 0.5}]
rect hvpsubdiffcont [expr {$tapX - 0.25}] [expr {$followerY - 0.25}] [expr {$tapX + 0.25}] [expr {$followerY + 0.25}]
rect metal1 [expr {$tapX - 0.35}] [expr {$followerY - 0.35}] [expr {$tapX + 0.35}] [expr {$followerY + 0.35}]
cut via1 $tapX $followerY
cut via2 $tapX $followerY
rect metal2 [expr {$tapX - 0.1}] [expr {$followerY - 0.4}] [expr {$tapX + 0.1}] [expr {$followerY + 0.4}]
rect metal3 [expr {$tapX - 0.15}] [expr {$followerY - 0.15}] $vssX [expr {$followerY + 0.15}]

# Drop the source strip onto the out track, which runs over it
set stripX [expr {$followerX + 3.0}]
cut via2 $stripX $followerY
dict lappend reach out $stripX

# Tie the body ring to the out track, from its right side below the end of the gate strip
set ringX [expr {$followerX + $followerRight - 0.77}]
set ringY [expr {$followerY - 1.75}]
cut via1 $ringX $ringY
rect metal2 [expr {$ringX - 0.1}] [expr {$ringY - 0.15}] [expr {$ringX + 0.1}] [expr {[dict get $trackY out] + 0.15}]
cut via2 $ringX [dict get $trackY out]
dict lappend reach out $ringX

# Contact the gate between the fingers' strips at the right end
rect metal1 [expr {$gateX - 0.105}] [expr {$gateY - 0.145}] [expr {$gateX + 0.105}] [expr {$gateY + 0.145}]
square via1 $gateX $gateY 0.2
cut via2 $gateX $gateY
rect metal2 [expr {$gateX - 0.1}] [expr {$gateY - 0.1}] [expr {$gateX + 0.7}] [expr {$gateY + 0.1}]
rect metal3 [expr {$gateX - 0.1}] [expr {$gateY - 0.15}] [expr {$gateX + 0.7}] [expr {$gateY + 0.15}]

puts "colbuf: tracks"
foreach net $tracks {
    set xs [dict get $reach $net]
    set y [dict get $trackY $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}

puts "colbuf: ports"
foreach net {vbc vdd out vbp} {
    port_label $net [tcl::mathfunc::max {*}[dict get $reach $net]] [dict get $trackY $net] metal3
}
# internal net, labelled so that the extracted netlist keeps its name
port_label ncas [tcl::mathfunc::max {*}[dict get $reach ncas]] [dict get $trackY ncas] metal3
port_label vss $vssX $followerY metal3
port_label in [expr {$gateX + 0.4}] $gateY metal3

puts "colbuf: writing GDS"
select top cell
puts "colbuf: bounding box [box values]"
file mkdir build/layout
gds write build/layout/colbuf.gds
quit -noprompt
