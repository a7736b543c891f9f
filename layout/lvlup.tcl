# BETSI level shifter layout

drc off
snap internal
units microns
load lvlup

source [file join [file dirname [info script]] kit_steps.tcl]

# Generate one device shape and keep its terminals
proc shape {name type params} {
    global shapes
    set base {guard 1 viagate 0 viasrc 0 viadrn 0 topc 1 botc 1 nf 1}
    set params [dict merge $base $params]
    set terminals [device $type lvlup_$name $params]
    dict set terminals fingers [dict get $params nf]
    dict set shapes $name $terminals
}

puts "lvlup: generating devices"
set shapes [dict create]
shape ninput   sg13_lv_nmos {w 1 l 0.13}
shape pinput   sg13_lv_pmos {w 2 l 0.13}
# Four fingers keep the pull-down pair no taller than the output devices
shape npull    sg13_hv_nmos {w 2.5 l 0.45 nf 4}
shape pcross   sg13_hv_pmos {w 1 l 1}
shape noutput  sg13_hv_nmos {w 2 l 0.45}
shape poutput  sg13_hv_pmos {w 4 l 0.4}

# Rows: instance, shape, body, terminal nets. The 1.2 V inverter sits at the left end,
# a full gap clear of the thick-oxide devices.
set rowP {}
lappend rowP [list MPI pinput vlogic {D in_b S vlogic G in}]
lappend rowP [list MP3 poutput vdd {D out S vdd G xn}]
lappend rowP [list MP1 pcross vdd {D xn S vdd G xp}]
lappend rowP [list MP2 pcross vdd {D xp S vdd G xn}]
lappend rowP [list MP4 poutput vdd {D out_b S vdd G xp}]
set rowN {}
lappend rowN [list MNI ninput vss {D in_b S vss G in}]
lappend rowN [list MN3 noutput vss {D out S vss G xn}]
lappend rowN [list MN1 npull vss {D xn S vss G in}]
lappend rowN [list MN2 npull vss {D xp S vss G in_b}]
lappend rowN [list MN4 noutput vss {D out_b S vss G xp}]

# Source and drain strips of these sit too close to the gate contact for a via, so
# their stubs step out sideways on Metal2
set small {ninput pinput noutput poutput}

# Device extents and pins
proc half_width {shape} {
    global shapes
    set bbox [dict get $shapes $shape bbox]
    return [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]
}
proc ring_offset {shape} {
    global shapes
    return [expr {abs([lindex [dict get $shapes $shape B] 1])}]
}

# Pins of one device with their offsets from its centre
proc pins {shape nets side} {
    global shapes
    set result {}
    set flip [expr {$side eq "P" ? -1 : 1}]
    if {[dict get $shapes $shape fingers] == 4} {
        # Strips alternate drain and source from D0 at the finger pitch, and one
        # Metal1 bar joins the four gate contacts
        set x0 [lindex [dict get $shapes $shape D0] 0]
        set pitch [expr {[lindex [dict get $shapes $shape S1] 0] - $x0}]
        set gy [lindex [dict get $shapes $shape G0] 1]
        foreach k {0 1 2 3 4} {
            set pin [expr {$k % 2 ? "S" : "D"}]
            lappend result [list $pin [dict get $nets $pin] [expr {$x0 + $k * $pitch}] 0]
        }
        foreach k {1 2} {
            lappend result [list G [dict get $nets G] [expr {$x0 + ($k + 0.5) * $pitch}] [expr {$flip * abs($gy)}]]
        }
    } else {
        foreach pin {D S} {
            lassign [dict get $shapes $shape $pin] px py
            lappend result [list $pin [dict get $nets $pin] $px $py]
        }
        lassign [dict get $shapes $shape G] gx gy
        lappend result [list G [dict get $nets G] $gx [expr {$flip * abs($gy)}]]
    }
    return $result
}

# Gate contact strips widened to the least Metal1 area, on both ends of every gate
proc widen_gates {shape cx cy} {
    global shapes
    if {$shape eq "pcross"} {
        return
    }
    if {[dict get $shapes $shape fingers] == 1} {
        set gy [expr {abs([lindex [dict get $shapes $shape G] 1])}]
        set reach 0.3
    } else {
        set gy [expr {abs([lindex [dict get $shapes $shape G0] 1])}]
        set reach [expr {-0.7 * [lindex [dict get $shapes $shape D0] 0]}]
    }
    foreach side {1 -1} {
        rect metal1 [expr {$cx - $reach}] [expr {$cy + $side * $gy - 0.08}] [expr {$cx + $reach}] [expr {$cy + $side * $gy + 0.08}]
    }
}

puts "lvlup: placing the rows"
set rowStart 1.0
# Rings abut within a row, and the thin-oxide inverter keeps 1 um clear of the thick oxide
set gap 0.0
set thinGap 1.0
set groupGap 2.0
set centresP [dict create]
set groups {}
set x $rowStart
set body ""
foreach entry $rowP {
    lassign $entry name shape well nets
    set width [expr {2 * [half_width $shape]}]
    if {$well ne $body} {
        if {$body ne ""} {
            set x [expr {$x - $gap + $groupGap}]
        }
        lappend groups [list $well $x]
        set body $well
    }
    dict set centresP $name [q [expr {$x + $width / 2.0}]]
    set x [expr {$x + $width + $gap}]
    lset groups end [list $well [lindex $groups end 1] [expr {$x - $gap}]]
}
set centresN [dict create]
set x $rowStart
foreach entry $rowN {
    lassign $entry name shape well nets
    set width [expr {2 * [half_width $shape]}]
    dict set centresN $name [q [expr {$x + $width / 2.0}]]
    set x [expr {$x + $width + ($shape eq "ninput" ? $thinGap : $gap)}]
}
set endN [expr {$x - $gap}]

# Stubs on the channel: net and x
set stubs {}
foreach row {N P} {
    foreach entry [set row$row] {
        lassign $entry name shape well nets
        set cx [dict get [set centres$row] $name]
        foreach pin [pins $shape $nets $row] {
            lassign $pin kind net px py
            set x [expr {$cx + $px}]
            if {$kind ne "G" && $shape in $small} {
                set x [expr {$cx + ($px < 0 ? -0.8 : 0.8)}]
            }
            lappend stubs [list $net $x]
        }
    }
}
set tieN [expr {$rowStart - 0.6}]
lappend stubs [list vss $tieN]
foreach group $groups {
    lassign $group well left right
    lappend stubs [list $well [expr {$left - 0.5}]]
}

# Channel tracks: each net spans its stubs, and nets share a track where their spans
# leave 0.6 um between them
set span [dict create]
foreach stub $stubs {
    lassign $stub net x
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}
set trackOf [dict create]
set used {}
foreach net [lsort -command {apply {{a b} {
    global span
    return [expr {[lindex [dict get $span $a] 0] < [lindex [dict get $span $b] 0] ? -1 : 1}]
}}} [dict keys $span]] {
    lassign [dict get $span $net] a b
    set a [expr {$a - 0.3}]
    set b [expr {max($b + 0.3, $a + 0.9)}]
    dict set span $net [list $a $b]
    set index 0
    while 1 {
        if {$index >= [llength $used]} {
            lappend used {}
        }
        set free 1
        foreach interval [lindex $used $index] {
            lassign $interval c d
            if {$a < $d + 0.6 && $b > $c - 0.6} {
                set free 0
            }
        }
        if {$free} {
            break
        }
        incr index
    }
    lset used $index [concat [lindex $used $index] [list [list $a $b]]]
    dict set trackOf $net $index
}
set pitch 0.6
set trackCount [llength $used]
puts "lvlup: [dict size $trackOf] nets on $trackCount tracks, rows end at [format %.1f $endN] and [format %.1f [lindex $groups end 2]] um"
proc track_y {net} {
    global trackOf pitch
    return [expr {[dict get $trackOf $net] * $pitch}]
}
set channelTop [expr {($trackCount - 1) * $pitch}]
set railN -0.8
set railP [expr {$channelTop + 0.8}]

puts "lvlup: drawing the rows"
foreach entry $rowN {
    lassign $entry name shape well nets
    set cx [dict get $centresN $name]
    set cy [q [expr {$railN - [ring_offset $shape]}]]
    place lvlup_$shape $cx $cy
    widen_gates $shape $cx $cy
    foreach pin [pins $shape $nets N] {
        lassign $pin kind net px py
        set x [expr {$cx + $px}]
        set y [expr {$cy + $py}]
        set top [expr {[track_y $net] + 0.15}]
        if {$kind eq "G"} {
            set y [expr {$y}]
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
            square via1 $x $y 0.2
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } elseif {$shape in $small} {
            set side [expr {$cx + ($px < 0 ? -0.8 : 0.8)}]
            square via1 $x $y 0.2
            rect metal2 [expr {$x - ($px < 0 ? -0.145 : 0.145)}] [expr {$y - 0.1}] $side [expr {$y + 0.1}]
            set x $side
        } else {
            square via1 $x $y 0.2
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] $top
        cut via2 $x [track_y $net]
    }
}
foreach entry $rowP {
    lassign $entry name shape well nets
    set cx [dict get $centresP $name]
    set cy [q [expr {$railP + [ring_offset $shape]}]]
    place lvlup_$shape $cx $cy
    widen_gates $shape $cx $cy
    foreach pin [pins $shape $nets P] {
        lassign $pin kind net px py
        set x [expr {$cx + $px}]
        set y [expr {$cy + $py}]
        if {$kind eq "G"} {
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
            square via1 $x $y 0.2
            cut via2 $x $y
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            rect metal3 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } elseif {$shape in $small} {
            set side [expr {$cx + ($px < 0 ? -0.9 : 0.9)}]
            square via1 $x $y 0.2
            rect metal2 [expr {$x - ($px < 0 ? -0.145 : 0.145)}] [expr {$y - 0.1}] $side [expr {$y + 0.1}]
            set x [expr {$cx + ($px < 0 ? -0.8 : 0.8)}]
            cut via2 $x $y
            rect metal3 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } else {
            square via1 $x $y 0.2
            cut via2 $x $y
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
            rect metal3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
        }
        cut via3 $x $y
        rect metal4 [expr {$x - 0.1}] [expr {[track_y $net] - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        cut via3 $x [track_y $net]
    }
}

puts "lvlup: wells and body rails"
rect metal1 [expr {$tieN - 0.4}] [expr {$railN - 0.08}] $endN [expr {$railN + 0.08}]
cut via1 $tieN $railN
rect metal2 [expr {$tieN - 0.1}] $railN [expr {$tieN + 0.1}] [expr {[track_y vss] + 0.15}]
cut via2 $tieN [track_y vss]
foreach group $groups {
    lassign $group well left right
    set tie [expr {$left - 0.5}]
    rect metal1 [expr {$tie - 0.15}] [expr {$railP - 0.08}] $right [expr {$railP + 0.08}]
    set top 0
    foreach entry $rowP {
        lassign $entry name shape body nets
        set cx [dict get $centresP $name]
        if {$cx > $left && $cx < $right} {
            set top [expr {max($top, $railP + 2 * [ring_offset $shape] + 0.8)}]
        }
    }
    rect nwell [expr {$left - 0.4}] [expr {$railP - 0.8}] [expr {$right + 0.4}] $top
    cut via1 $tie $railP
    cut via2 $tie $railP
    cut via3 $tie $railP
    rect metal2 [expr {$tie - 0.1}] [expr {$railP - 0.15}] [expr {$tie + 0.1}] [expr {$railP + 0.6}]
    rect metal3 [expr {$tie - 0.1}] [expr {$railP - 0.15}] [expr {$tie + 0.1}] [expr {$railP + 0.6}]
    rect metal4 [expr {$tie - 0.1}] [expr {[track_y $well] - 0.15}] [expr {$tie + 0.1}] $railP
    cut via3 $tie [track_y $well]
}

puts "lvlup: channel tracks and labels"
dict for {net interval} $span {
    lassign $interval a b
    set y [track_y $net]
    rect metal3 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
    port_label $net [expr {$a + 0.2}] $y metal3
}

puts "lvlup: writing GDS"
select top cell
puts "lvlup: bounding box [box values]"
file mkdir build/layout
gds write build/layout/lvlup.gds
quit -noprompt
