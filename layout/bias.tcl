# BETSI bias layout

drc off
snap internal
units microns
load bias

source [file join [file dirname [info script]] kit_steps.tcl]

puts "bias: generating devices"
set shapes [dict create]
set small {guard 1 viagate 0 viasrc 0 viadrn 0 topc 1 botc 1}
set large {guard 1 viagate 0 topc 1 botc 1}
dict set shapes nunit   [device sg13_hv_nmos bias_nunit   [dict merge $large {w 2 l 4}]]
dict set shapes nnarrow [device sg13_hv_nmos bias_nnarrow [dict merge $large {w 0.5 l 4}]]
dict set shapes nswitch [device sg13_hv_nmos bias_nswitch [dict merge $small {w 1 l 0.5}]]
dict set shapes punit   [device sg13_hv_pmos bias_punit   [dict merge $large {w 2 l 4}]]
dict set shapes pnarrow [device sg13_hv_pmos bias_pnarrow [dict merge $large {w 0.5 l 4}]]
dict set shapes pswitch [device sg13_hv_pmos bias_pswitch [dict merge $small {w 1 l 0.4}]]

# Rows: instance, shape, terminal nets. The mirror outputs MN1 and MN2 sit on both sides of
# the diode MN0, so a gradient along the row moves vbp and vbc alike.
set rowN {
    {MN5 nnarrow {D ibias_on G ibias S vss}}
    {MN1 nunit   {D vbp G vbn S vss}}
    {MN0 nunit   {D ibias G ibias S vss}}
    {MN2 nunit   {D vbc G vbn S vss}}
    {MN4 nswitch {D ibias G en S vbn}}
    {MN3 nswitch {D vbn G en_b S vss}}
}
set rowP {
    {MP2 pswitch {D vbp G en S vdd}}
    {MP0 punit   {D vbp G vbp S vdd}}
    {MP1 pnarrow {D vbc G vbc S vdd}}
    {MP3 pswitch {D vbc G en S vdd}}
}

proc terminal {shape name} {
    global shapes
    return [dict get $shapes $shape $name]
}
proc extent {shape index} {
    global shapes
    return [lindex [dict get $shapes $shape bbox] $index]
}

# Ring centre lines sit this far inside each device's box
set ringInset [dict create N 0.46 P 0.77]

# Channel tracks, bottom to top, between the rows
set tracks {vss ibias vbn en en_b ibias_on vbc vbp vdd}
set pitch 0.7
set railN 0.0
set channelBottom [expr {$railN + 4.1}]
set trackY [dict create]
set index 0
foreach net $tracks {
    dict set trackY $net [expr {$channelBottom + $index * $pitch}]
    incr index
}
set channelTop [expr {$channelBottom + ($index - 1) * $pitch}]
set railP [expr {$channelTop + 0.5 + 2.36 + 1.59}]

puts "bias: placing the rows"
set centres [dict create]
foreach side {N P} {
    set row [set row$side]
    set x 0.0
    foreach entry $row {
        lassign $entry name shape nets
        set x [expr {$x - [extent $shape 0]}]
        set ringY [expr {abs([lindex [terminal $shape B] 1])}]
        set y [expr {$side eq "N" ? $railN + $ringY : $railP - $ringY}]
        place bias_$shape $x $y
        dict set centres $name [list [q $x] [q $y]]
        set x [expr {$x + [extent $shape 2]}]
    }
    set end$side $x
}

# Widen the small switches' gate strips to the least Metal1 area
foreach entry [concat $rowN $rowP] {
    lassign $entry name shape nets
    if {$shape ni {nswitch pswitch}} {
        continue
    }
    lassign [dict get $centres $name] cx cy
    set gy [expr {abs([lindex [terminal $shape G] 1])}]
    foreach sign {1 -1} {
        rect metal1 [expr {$cx - 0.3}] [expr {$cy + $sign * ($gy - 0.08)}] [expr {$cx + 0.3}] [expr {$cy + $sign * ($gy + 0.08)}]
    }
}

# Join the guard rings along the outer side of each row, and strap every source on a rail
# to its own ring
foreach side {N P} rail [list $railN $railP] {
    rect metal1 1.0 [expr {$rail - 0.08}] [expr {[set end$side] - 1.0}] [expr {$rail + 0.08}]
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

puts "bias: wiring the N row up on Metal2"
foreach entry $rowN {
    lassign $entry name shape nets
    lassign [dict get $centres $name] cx cy
    foreach {pin net} $nets {
        lassign [terminal $shape $pin] px py
        set top [expr {[dict get $trackY $net] + 0.15}]
        if {$pin eq "G"} {
            set x $cx
            set y [expr {$cy + abs($py) - 0.025}]
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
            square via1 $x $y 0.2
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $top
        } elseif {$shape eq "nswitch"} {
            # stepped out sideways, clear of the gate contact
            set x [expr {$cx + $px}]
            set side [expr {$cx + ($px < 0 ? -0.8 : 0.8)}]
            square via1 $x $cy 0.2
            rect metal2 [expr {$x - ($px < 0 ? -0.145 : 0.145)}] [expr {$cy - 0.1}] $side [expr {$cy + 0.1}]
            set x $side
            rect metal2 [expr {$x - 0.1}] [expr {$cy - 0.1}] [expr {$x + 0.1}] $top
        } else {
            set x [expr {$cx + $px}]
            rect metal2 [expr {$x - 0.1}] $cy [expr {$x + 0.1}] $top
        }
        cut via2 $x [dict get $trackY $net]
        dict lappend reach $net $x
    }
}

puts "bias: wiring the P row down on Metal4"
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
        } elseif {$shape eq "pswitch"} {
            set x [expr {$cx + $px}]
            set y $cy
            square via1 $x $y 0.2
            rect metal2 [expr {$x - ($px < 0 ? -0.145 : 0.145)}] [expr {$y - 0.1}] [expr {$cx + ($px < 0 ? -0.9 : 0.9)}] [expr {$y + 0.1}]
            set x [expr {$cx + ($px < 0 ? -0.8 : 0.8)}]
            cut via2 $x $y
            rect metal3 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } else {
            set x [expr {$cx + $px}]
            set y $cy
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
            cut via2 $x $y
            rect metal3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
        }
        cut via3 $x $y
        rect metal4 [expr {$x - 0.1}] [expr {[dict get $trackY $net] - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        cut via3 $x [dict get $trackY $net]
        dict lappend reach $net $x
    }
}

puts "bias: channel tracks"
foreach net $tracks {
    set xs [dict get $reach $net]
    set y [dict get $trackY $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.6)}]
    rect metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

puts "bias: ports"
foreach net $tracks {
    port_label $net [tcl::mathfunc::min {*}[dict get $reach $net]] [dict get $trackY $net] metal3
}

puts "bias: writing GDS"
select top cell
puts "bias: bounding box [box values]"
file mkdir build/layout
gds write build/layout/bias.gds
quit -noprompt
