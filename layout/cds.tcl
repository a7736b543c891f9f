# BETSI CDS layout

drc off
snap internal
units microns
load cds

source [file join [file dirname [info script]] kit_steps.tcl]

puts "cds: generating devices"
set shapes [dict create]
set small {guard 1 viagate 0 viasrc 0 viadrn 0 topc 1 botc 1}
dict set shapes nswitch [device sg13_hv_nmos cds_nswitch [dict merge $small {w 1 l 0.45}]]
# The sample switch has no ring of its own and its gate contact at the top only, so that its
# 0.16 um source and drain contacts can grow downward to take a Via1. The rings of its
# neighbours tie its body.
dict set shapes nsample [device sg13_hv_nmos cds_nsample [dict merge $small {w 0.3 l 0.45 guard 0 botc 0}]]
dict set shapes nstarve [device sg13_hv_nmos cds_nstarve {w 2 l 4 guard 1 viagate 0 topc 1 botc 1}]
dict set shapes pswitch [device sg13_hv_pmos cds_pswitch [dict merge $small {w 1 l 0.4}]]
dict set shapes clampcap [device cap_cmim cds_clampcap {w 40 l 40 wmax 50 lmax 50 cap_surround 0}]
dict set shapes holdcap [device cap_cmim cds_holdcap {w 5.1 l 5.1 cap_surround 0}]
dict set shapes gatecap [device cap_cmim cds_gatecap {w 2.5 l 2.5 cap_surround 0}]

# Rows: instance, shape, terminal nets. The sample switch comes first, so that hold leaves
# it on the side away from every drive and the clamp switch shares its x stub.
set rowN {
    {MSN nsample {D hold G gate S x}}
    {MCN nswitch {D x G clamp S vclamp}}
    {MGN nswitch {D gate G sample_b S starve}}
    {MGS nstarve {D starve G vbn S vss}}
}
set rowP {
    {MCP pswitch {D vclamp G clamp_b S x}}
    {MGP pswitch {D gate G sample_b S vdd}}
}

proc terminal {shape name} {
    global shapes
    return [dict get $shapes $shape $name]
}
proc extent {shape index} {
    global shapes
    return [lindex [dict get $shapes $shape bbox] $index]
}

# Row slot of each shape. The sample switch gets 0.8 um each side, so that its thick-oxide
# mark overlaps its neighbours' (TGO.e) and no gap of it remains.
proc slot {shape side} {
    if {$shape eq "nsample"} {
        return [expr {$side eq "left" ? -0.8 : 0.8}]
    }
    return [extent $shape [expr {$side eq "left" ? 0 : 2}]]
}

# Ring centre lines sit this far inside each device's box
set ringInset [dict create N 0.46 P 0.77]

# Clamp capacitor on the left, its top plate on x and its bottom plate on in
set clampHalf [extent clampcap 2]
set clampX $clampHalf
set clampY $clampHalf
set blockX [expr {2 * $clampHalf + 3.5}]

# Hold capacitor under the N row and gate capacitor over the P row, each top plate taken on
# TopMetal1 to a landing 1.5 um past its bottom plate. The hold capacitor keeps at least 5 um
# of TopMetal1 space from x and the whole channel from the gate capacitor, because x and gate
# move while hold is held.
set holdCapX [expr {$blockX + 8.0}]
set holdCapY [extent holdcap 2]
set holdRiserX [expr {$blockX - 0.6}]

# Channel tracks, bottom to top. x runs next to the N row with a vss track above it, so
# that no switch drive runs beside it. hold has no track and never enters the channel.
set tracks {x vss vclamp starve vbn clamp sample_b gate clamp_b vdd}
set pitch 0.7
set railN 8.6
set channelBottom [expr {$railN + 4.1}]
set trackY [dict create]
set index 0
foreach net $tracks {
    dict set trackY $net [expr {$channelBottom + $index * $pitch}]
    incr index
}
set channelTop [expr {$channelBottom + ($index - 1) * $pitch}]
set railP [expr {$channelTop + 0.5 + 1.86 + 1.09}]
set gateCapX [expr {$blockX + 2.1}]
set gateCapY [expr {$railP + 0.77 + 1.0 + 1.5 + [extent gatecap 2]}]

# The P row starts so that the clamp switch's x stub lands on the end of the x track
set rowStart [dict create N $blockX P [expr {$blockX - 0.285}]]

puts "cds: placing"
place cds_clampcap $clampX $clampY
place cds_gatecap $gateCapX $gateCapY
place cds_holdcap $holdCapX $holdCapY
set centres [dict create]
foreach side {N P} {
    set x [dict get $rowStart $side]
    foreach entry [set row$side] {
        lassign $entry name shape nets
        set x [expr {$x - [slot $shape left]}]
        set ringY [expr {abs([lindex [terminal [expr {$shape eq "nsample" ? "nswitch" : $shape}] B] 1])}]
        set y [expr {$side eq "N" ? $railN + $ringY : $railP - $ringY}]
        place cds_$shape $x $y
        dict set centres $name [list [q $x] [q $y]]
        set x [expr {$x + [slot $shape right]}]
    }
    set end$side $x
}

# Widen the small switches' gate strips to the least Metal1 area
foreach entry [concat $rowN $rowP] {
    lassign $entry name shape nets
    if {$shape eq "nstarve"} {
        continue
    }
    lassign [dict get $centres $name] cx cy
    set gy [expr {abs([lindex [terminal $shape G] 1])}]
    foreach sign [expr {$shape eq "nsample" ? 1 : {1 -1}}] {
        rect metal1 [expr {$cx - 0.3}] [expr {$cy + $sign * ($gy - 0.08)}] [expr {$cx + 0.3}] [expr {$cy + $sign * ($gy + 0.08)}]
    }
}

# Join the guard rings along the outer side of each row, and strap sources on a rail to
# their own ring
foreach side {N P} rail [list $railN $railP] {
    rect metal1 [expr {[dict get $rowStart $side] + 1.0}] [expr {$rail - 0.08}] [expr {[set end$side] - 1.0}] [expr {$rail + 0.08}]
    foreach entry [set row$side] {
        lassign $entry name shape nets
        if {[dict get $nets S] ni {vss vdd}} {
            continue
        }
        lassign [dict get $centres $name] cx cy
        set sx [expr {$cx + [lindex [terminal $shape S] 0]}]
        set ringX [expr {$cx + [extent $shape 2] - [dict get $ringInset $side]}]
        rect metal1 $sx [expr {$cy - 0.15}] $ringX [expr {$cy + 0.15}]
    }
}

set reach [dict create]

puts "cds: wiring the N row up on Metal2"
foreach entry $rowN {
    lassign $entry name shape nets
    lassign [dict get $centres $name] cx cy
    foreach {pin net} $nets {
        lassign [terminal $shape $pin] px py
        if {[dict exists $trackY $net]} {
            set top [expr {[dict get $trackY $net] + 0.15}]
        }
        if {$pin eq "G"} {
            set x $cx
            set y [expr {$cy + abs($py) - 0.025}]
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
            square via1 $x $y 0.2
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $top
        } elseif {$shape ne "nstarve"} {
            # stepped out sideways, clear of the gate contact
            set x [expr {$cx + $px}]
            set y $cy
            if {$shape eq "nsample"} {
                set y [expr {$cy + $py - 0.35}]
                rect metal1 [expr {$x - 0.13}] [expr {$cy + $py - 0.5}] [expr {$x + 0.13}] [expr {$cy + $py + 0.08}]
            }
            set side [expr {$cx + ($px < 0 ? -0.8 : 0.8)}]
            if {$net eq "hold"} {
                # hold leaves sideways onto its riser, away from the gate stub
                square via1 $x $y 0.2
                rect metal2 $holdRiserX [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
                cut via2 $holdRiserX $y
                cut via3 $holdRiserX $y
                rect metal3 [expr {$holdRiserX - 0.1}] [expr {$y - 0.4}] [expr {$holdRiserX + 0.1}] [expr {$y + 0.4}]
                set holdTapY $y
                continue
            }
            square via1 $x $y 0.2
            rect metal2 [expr {$x - ($px < 0 ? -0.145 : 0.145)}] [expr {$y - 0.1}] $side [expr {$y + 0.1}]
            set x $side
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] $top
        } else {
            set x [expr {$cx + $px}]
            rect metal2 [expr {$x - 0.1}] $cy [expr {$x + 0.1}] $top
        }
        cut via2 $x [dict get $trackY $net]
        dict lappend reach $net $x
    }
}

puts "cds: wiring the P row down on Metal4"
foreach entry $rowP {
    lassign $entry name shape nets
    lassign [dict get $centres $name] cx cy
    foreach {pin net} $nets {
        lassign [terminal $shape $pin] px py
        if {$pin eq "G"} {
            set x $cx
            set y [expr {$cy - abs($py) + 0.025}]
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
            square via1 $x $y 0.2
            cut via2 $x $y
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            rect metal3 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } else {
            set x [expr {$cx + $px}]
            set y $cy
            square via1 $x $y 0.2
            rect metal2 [expr {$x - ($px < 0 ? -0.145 : 0.145)}] [expr {$y - 0.1}] [expr {$cx + ($px < 0 ? -0.9 : 0.9)}] [expr {$y + 0.1}]
            set x [expr {$cx + ($px < 0 ? -0.8 : 0.8)}]
            cut via2 $x $y
            rect metal3 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
        cut via3 $x $y
        rect metal4 [expr {$x - 0.1}] [expr {[dict get $trackY $net] - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        cut via3 $x [dict get $trackY $net]
        dict lappend reach $net $x
    }
}

puts "cds: capacitor plates"
# Top plate on TopMetal1 to its landing above (side 1) or below (side -1) the capacitor,
# down to Metal4, then across to its riser and on to endY
proc top_plate {capX capY half side landX riserX endY} {
    set landY [expr {$capY + $side * ($half + 1.5)}]
    rect metal6 [expr {$landX - 0.82}] $capY [expr {$landX + 0.82}] [expr {$landY + $side * 0.82}]
    square via5 $landX $landY 0.62
    square metal5 $landX $landY 0.62
    cut via4 $landX $landY
    rect metal4 [expr {min($landX, $riserX) - 0.1}] [expr {$landY - 0.15}] [expr {max($landX, $riserX) + 0.1}] [expr {$landY + 0.15}]
    rect metal4 [expr {$riserX - 0.1}] [expr {min($landY, $endY) - 0.15}] [expr {$riserX + 0.1}] [expr {max($landY, $endY) + 0.15}]
}

# Bottom plate from a point on its Metal5 to its track
proc bottom_plate {marginX marginY net} {
    global trackY reach
    set trackAt [dict get $trackY $net]
    cut via4 $marginX $marginY
    square metal4 $marginX $marginY 0.4
    rect metal4 [expr {$marginX - 0.1}] [expr {min($marginY, $trackAt)}] [expr {$marginX + 0.1}] [expr {max($marginY, $trackAt)}]
    cut via3 $marginX $trackAt
    dict lappend reach $net $marginX
}

set gateHalf [extent gatecap 2]
set holdHalf [extent holdcap 2]
# hold rises left of the N row to the sample switch, clear of its gate stub
top_plate $holdCapX $holdCapY $holdHalf 1 [expr {$holdCapX - $holdHalf + 1.0}] $holdRiserX $holdTapY

# Ground a Metal4 strip between the hold riser and the clamp capacitor. Without it the riser
# took 0.19 fF from in and 0.15 fF from x, which kicked hold by about 8 mV when reset and
# clamp returned after the sample, in proportion to the signal.
set holdShieldX [expr {$blockX - 1.7}]
set holdShieldBottom [expr {$holdCapY + $holdHalf + 0.5}]
rect metal4 [expr {$holdShieldX - 0.15}] $holdShieldBottom [expr {$holdShieldX + 0.15}] [expr {[dict get $trackY vss] + 0.15}]
cut via3 $holdShieldX [dict get $trackY vss]
dict lappend reach vss $holdShieldX
bottom_plate [expr {$holdCapX + $holdHalf - 0.3}] $holdCapY vss

# gate drops between the P row's stubs, and the gate capacitor's bottom plate reaches on
# Metal5 past the P row's end to drop to vss
set gateRiserX [expr {$gateCapX + 1.0}]
top_plate $gateCapX $gateCapY $gateHalf -1 $gateRiserX $gateRiserX [dict get $trackY gate]
cut via3 $gateRiserX [dict get $trackY gate]
dict lappend reach gate $gateRiserX
set gateGroundX [expr {$blockX + 7.0}]
rect metal5 [expr {$gateCapX + $gateHalf - 0.5}] [expr {$gateCapY - 0.25}] [expr {$gateGroundX + 0.3}] [expr {$gateCapY + 0.25}]
bottom_plate $gateGroundX $gateCapY vss

# Take the clamp capacitor's top plate on TopMetal1 past its bottom plate's right edge, then
# down onto the x track. The bottom plate carries in, so its Metal5 loads the CTIA rather than x.
set xLandX [expr {2 * $clampHalf + 0.75}]
set xY [dict get $trackY x]
rect metal6 $clampX [expr {$xY - 0.82}] [expr {$xLandX + 0.82}] [expr {$xY + 0.82}]
square via5 $xLandX $xY 0.62
square metal5 $xLandX $xY 0.62
cut via4 $xLandX $xY
square metal4 $xLandX $xY 0.4
cut via3 $xLandX $xY
dict lappend reach x $xLandX
dict lappend reach vss $xLandX

puts "cds: channel tracks"
foreach net $tracks {
    set xs [dict get $reach $net]
    set y [dict get $trackY $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.6)}]
    rect metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

puts "cds: ports and internal nets"
foreach net $tracks {
    port_label $net [tcl::mathfunc::max {*}[dict get $reach $net]] [dict get $trackY $net] metal3
}
port_label in [expr {$clampX - $clampHalf + 0.3}] $clampY metal5
port_label hold $holdRiserX [expr {$holdTapY - 0.6}] metal4

puts "cds: writing GDS"
select top cell
puts "cds: bounding box [box values]"
file mkdir build/layout
gds write build/layout/cds.gds
quit -noprompt
