# BETSI CTIA core layout

drc off
snap internal
units microns
load ctia_core

source [file join [file dirname [info script]] kit_steps.tcl]

puts "ctia_core: generating devices"
set shapes [dict create]
set small {guard 1 viagate 0 viasrc 0 viadrn 0}
set large {guard 1 viagate 0}
dict set shapes nsw    [device sg13_hv_nmos nsw    [dict merge $small {w 0.5 l 0.45 topc 1 botc 1}]]
dict set shapes nreset [device sg13_hv_nmos nreset [dict merge $small {w 1 l 0.45 topc 1 botc 1}]]
dict set shapes nunit  [device sg13_hv_nmos nunit  [dict merge $large {w 2 l 4 topc 1 botc 1}]]
dict set shapes psw    [device sg13_hv_pmos psw    [dict merge $small {w 0.5 l 0.4 topc 1 botc 1}]]
dict set shapes preset [device sg13_hv_pmos preset [dict merge $small {w 1 l 0.4 topc 1 botc 1}]]
dict set shapes punit  [device sg13_hv_pmos punit  [dict merge $large {w 2 l 4 topc 1 botc 1}]]
dict set shapes pinput [device sg13_hv_pmos pinput [dict merge $large {w 12 l 2 nf 2 topc 1 botc 1}]]
dict set shapes rnull  [device rhigh rnull {w 0.5 l 22 bar 0 guard 0}]
# The unit is drawn 1.14 x 1.15 um: a 1.14 um square misses the 1.30 um2 least MIM area (MIM.f)
dict set shapes unit   [device cap_cmim unit {w 1.14 l 1.15 wmin 1.14 lmin 1.14 cap_surround 0}]
dict set shapes miller [device cap_cmim miller {w 30 l 44 wmax 50 lmax 50 cap_surround 0}]

# Device rows by strip: instance, shape, terminal nets. Strip 1 runs beside the array on the
# channel that the array feeds, and strips 2 and 3 stand above it on short channels of their
# own. The devices on inn come first in strip 1, next to the array, so that the inn track stays
# short and no other stub crosses it.
set rows [dict create]
dict set rows N1 [list [list MRN nreset {D inn S out G rst}]]
dict set rows P1 [list [list M1 pinput {D0 d1 D2 d1 S1 tail G0 inn G1 inn}] \
    [list M2 pinput {D0 n1 D2 n1 S1 tail G0 vcm G1 vcm}] \
    [list MRP preset {D inn S out G rst_b}] \
    [list MT0 punit {D tail S vdd G vbp}]]
foreach name {M3a M4a M4b M3b} {
    if {[string match M3* $name]} {
        dict lappend rows N1 [list $name nunit {D d1 S vss G d1}]
    } else {
        dict lappend rows N1 [list $name nunit {D n1 S vss G d1}]
    }
}
foreach bit {4 3 2 1 0} {
    set strip [expr {$bit >= 2 ? 1 : 2}]
    dict lappend rows N$strip [list MS${bit}N nsw [list D tb$bit S out G trim$bit]]
    dict lappend rows N$strip [list MP${bit}N nsw [list D tb$bit S vcm G trim_b$bit]]
    dict lappend rows P$strip [list MS${bit}P psw [list D out S tb$bit G trim_b$bit]]
    dict lappend rows P$strip [list MP${bit}P psw [list D vcm S tb$bit G trim$bit]]
}
foreach index {0 1 2 3 4} {
    dict lappend rows [expr {$index < 3 ? "N2" : "N3"}] [list M6_$index nunit {D out S vss G n1}]
}
dict lappend rows N3 [list RZ rnull {R1 nz R2 n1}]
foreach index {1 2 3} {
    dict lappend rows P3 [list MT$index punit {D tail S vdd G vbp}]
}
foreach index {0 1 2 3 4} {
    dict lappend rows [expr {$index < 3 ? "P2" : "P3"}] [list M7_$index punit {D out S vdd G vbp}]
}

# Channel tracks, bottom to top
set tracks [dict create]
dict set tracks 1 {vss tb4 tb3 tb2 tb1 tb0 out vcm trim4 trim_b4 trim3 trim_b3 trim2 trim_b2
    trim1 trim_b1 trim0 trim_b0 rst rst_b d1 n1 nz tail vbp shield_low inn shield_high out_top vdd}
dict set tracks 2 {vss tb1 tb0 out vcm trim1 trim_b1 trim0 trim_b0 n1 vbp vdd}
dict set tracks 3 {vss out n1 nz tail vbp vdd}
set pitch 0.7
set pitchUpper 0.6
set channelBottom 0.0

# Rails and tracks of each strip. Strip 2 clears the input pair (13.95 um above its rail), and
# each upper N rail sits 1.2 um of space and 3.64 um of device above the well below. The upper
# channels carry no inn, so their tracks are closer.
set levels [dict create]
set rails [dict create]
set bottom $channelBottom
foreach strip {1 2 3} {
    dict set rails N$strip [expr {$bottom - 1.6}]
    set step [expr {$strip == 1 ? $pitch : $pitchUpper}]
    set index 0
    foreach net [dict get $tracks $strip] {
        dict set levels $strip $net [expr {$bottom + $index * $step}]
        incr index
    }
    set top [expr {$bottom + ($index - 1) * $step}]
    dict set rails P$strip [expr {$top + 1.6}]
    if {$strip == 1} {
        set channelTop $top
        set bottom [expr {$top + 1.6 + 18.8 + 1.6}]
    } else {
        set bottom [expr {$top + 1.6 + 3.95 + 1.2 + 3.64 + 1.6}]
    }
}
set trackY [dict get $levels 1]
set railN [dict get $rails N1]
set railP [dict get $rails P1]

proc track_of {net side strip} {
    global levels
    if {$strip == 1 && $net eq "out" && $side eq "P"} {
        set net out_top
    }
    return [dict get $levels $strip $net]
}

# Array column and inn drop sit left of the rows
set trunkNets {vss tb4 tb3 tb2 tb1 tb0 out}
set arrayRight 0.0
set trunkX [dict create]
set index 0
foreach net $trunkNets {
    dict set trunkX $net [expr {$arrayRight + 2.0 + $index * 0.8}]
    incr index
}
set shieldX [expr {[dict get $trunkX out] + 1.2}]
set dropX [expr {$shieldX + 2.5}]
set rowStart [expr {$dropX + 3.0}]
set gap 1.0
set tightGap 0.6

# Stub ends for each track, to size the tracks afterwards; strip 1 keys are bare net names
set reach [dict create]
proc reach_key {net strip} {
    return [expr {$strip == 1 ? $net : "$strip/$net"}]
}
proc reach {net x {strip 1}} {
    global reach
    dict lappend reach [reach_key $net $strip] $x
}

puts "ctia_core: placing the rows"
proc half_width {shape} {
    global shapes
    set bbox [dict get $shapes $shape bbox]
    return [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]
}
proc terminal {shape name} {
    global shapes
    return [dict get $shapes $shape $name]
}

# Place a row left to right; N devices hang below their rail, P devices stand on it. The
# resistor lies on its side under its rail, with its ends at the left and right.
set upperStart [expr {$rowStart + 2 * [half_width pinput] + $gap}]
# Strip 2 starts right of M1, because Magic couples its inn gates to any wire within 8 um.
# The devices round inn keep their wider gaps and neighbours, so that the capacitance on inn
# stays at the value that the channel's benches assume.
set starts [dict create N1 $rowStart P1 $rowStart N2 $upperStart P2 $upperStart N3 $rowStart P3 $rowStart]
set spaced {MRN M3a M4a M4b M3b M1 M2 MRP MT0}
set centres [dict create]
set wells [dict create]
set ends [dict create]
foreach key {N1 P1 N2 P2 N3 P3} {
    set side [string index $key 0]
    set rail [dict get $rails $key]
    set x [dict get $starts $key]
    set previous {}
    foreach entry [dict get $rows $key] {
        lassign $entry name shape nets
        # identical neighbours abut on a shared guard ring
        if {[lindex $previous 1] eq $shape && [lindex $previous 0] ni $spaced} {
            set x [expr {$x - $tightGap}]
        }
        set previous [list $name $shape]
        if {$name eq "MRP"} {
            set x [expr {$x + 2.0}]
        }
        if {$side eq "P" && $shape ne "pinput" && ![dict exists $wells $key]} {
            dict set wells $key [list $x $x]
        }
        if {$shape eq "rnull"} {
            set x [q [expr {$x + $gap - $tightGap + 11.43}]]
            set y [q [expr {$rail - 1.0}]]
            box values $x $y $x $y
            getcell rnull 90 child 0 0
            dict set centres $name [list $x $y]
            set x [expr {$x + 11.43 + $gap}]
            continue
        }
        set x [q [expr {$x + [half_width $shape]}]]
        if {$side eq "N"} {
            set y [expr {$rail + [lindex [terminal $shape B] 1]}]
        } else {
            set y [expr {$rail - [lindex [terminal $shape B] 1]}]
        }
        set y [q $y]
        place $shape $x $y
        dict set centres $name [list $x $y]
        if {[dict exists $wells $key]} {
            dict set wells $key [list [lindex [dict get $wells $key] 0] [expr {$x + [half_width $shape]}]]
        }
        set x [expr {$x + [half_width $shape] + ($name in $spaced ? $gap : $tightGap)}]
    }
    dict set ends $key $x
}

# Small switches: gate contact strips widened to the least Metal1 area
foreach key {N1 P1 N2 P2} {
    foreach entry [dict get $rows $key] {
        lassign $entry name shape nets
        if {$shape ni {nsw nreset psw preset}} {
            continue
        }
        lassign [dict get $centres $name] cx cy
        set gy [expr {abs([lindex [terminal $shape G] 1])}]
        foreach side {1 -1} {
            rect metal1 [expr {$cx - 0.3}] [expr {$cy + $side * ($gy - 0.08)}] [expr {$cx + 0.3}] [expr {$cy + $side * ($gy + 0.08)}]
        }
    }
}

# Wells and body rails
foreach strip {1 2 3} {
    set rail [dict get $rails P$strip]
    lassign [dict get $wells P$strip] wellStart wellEnd
    set wellTop [expr {$strip == 1 ? $rail + 8.0 : $rail + 3.95}]
    rect nwell $wellStart [expr {$rail - 2.0}] $wellEnd $wellTop
    set first [lindex [dict get $centres [lindex [dict get $rows P$strip] 0 0]] 0]
    if {$strip == 1} {
        set first [lindex [dict get $centres MRP] 0]
        rect metal1 [lindex [dict get $centres M1] 0] [expr {$rail - 0.08}] [lindex [dict get $centres M2] 0] [expr {$rail + 0.08}]
    }
    rect metal1 $first [expr {$rail - 0.08}] [expr {$wellEnd + 0.7}] [expr {$rail + 0.08}]
    set rail [dict get $rails N$strip]
    rect metal1 [expr {[dict get $starts N$strip] - 1.0}] [expr {$rail - 0.08}] [expr {[dict get $ends N$strip] - $gap}] [expr {$rail + 0.08}]
}

# Rails to their tracks
foreach strip {1 2 3} {
    set tieX [expr {[dict get $starts N$strip] - 0.6}]
    set rail [dict get $rails N$strip]
    set vssY [track_of vss N $strip]
    cut via1 $tieX $rail
    rect metal2 [expr {$tieX - 0.1}] $rail [expr {$tieX + 0.1}] [expr {$vssY + 0.15}]
    cut via2 $tieX $vssY
    reach vss $tieX $strip
    set tieX [expr {[lindex [dict get $wells P$strip] 1] + 0.5}]
    set rail [dict get $rails P$strip]
    set vddY [track_of vdd P $strip]
    cut via1 $tieX $rail
    rect metal2 [expr {$tieX - 0.1}] $rail [expr {$tieX + 0.1}] [expr {$vddY - 0.15}]
    cut via2 $tieX $vddY
    reach vdd $tieX $strip
}
set pairTie [expr {[lindex [dict get $centres M1] 0] + [half_width pinput] + $gap / 2.0}]
cut via1 $pairTie $railP
cut via2 $pairTie $railP
cut via3 $pairTie $railP
rect metal2 [expr {$pairTie - 0.1}] [expr {$railP - 0.6}] [expr {$pairTie + 0.1}] [expr {$railP + 0.15}]
rect metal3 [expr {$pairTie - 0.1}] [expr {$railP - 0.6}] [expr {$pairTie + 0.1}] [expr {$railP + 0.15}]
rect metal4 [expr {$pairTie - 0.1}] $railP [expr {$pairTie + 0.1}] [expr {[dict get $trackY tail] - 0.15}]
cut via3 $pairTie [dict get $trackY tail]
reach tail $pairTie

puts "ctia_core: wiring the rows to the channels"
# N row: metal2 up to the track, switch terminals stepped out clear of the gate pad
proc wire_n {entries strip} {
    global centres
    foreach entry $entries {
        lassign $entry name shape nets
        lassign [dict get $centres $name] cx cy
        foreach {pin net} $nets {
            if {$shape eq "rnull"} {
                set px [expr {$pin eq "R1" ? -11.28 : 11.28}]
                set py 0.0
            } else {
                lassign [terminal $shape $pin] px py
            }
            if {$pin eq "G"} {
                set py [expr {abs($py)}]
            }
            set x [expr {$cx + $px}]
            set y [expr {$cy + $py}]
            set top [expr {[track_of $net N $strip] + 0.15}]
            if {$pin ne "G" && $shape in {nsw nreset}} {
                set side [expr {$cx + ($px < 0 ? -0.8 : 0.8)}]
                square via1 $x $y 0.2
                rect metal2 [expr {$x - ($px < 0 ? -0.145 : 0.145)}] [expr {$y - 0.1}] $side [expr {$y + 0.1}]
                set x $side
            } elseif {$pin eq "G"} {
                set y [expr {$y - 0.025}]
                rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
                square via1 $x $y 0.2
                rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            }
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] $top
            cut via2 $x [track_of $net N $strip]
            reach $net $x $strip
        }
    }
}

# P row: stack to metal4, then down to the track
proc wire_p {entries strip} {
    global centres
    foreach entry $entries {
        lassign $entry name shape nets
        lassign [dict get $centres $name] cx cy
        if {$shape eq "pinput"} {
            set nets [dict merge $nets [list D2 [dict get $nets D0]]]
        }
        foreach {pin net} $nets {
            if {$pin eq "D2"} {
                lassign [terminal $shape D0] px py
                set px [expr {-$px}]
            } else {
                lassign [terminal $shape $pin] px py
            }
            if {[string match G* $pin]} {
                set py [expr {-abs($py)}]
            }
            set x [expr {$cx + $px}]
            set y [expr {$cy + $py}]
            if {[string match G* $pin]} {
                set y [expr {$y + 0.025}]
                rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
                square via1 $x $y 0.2
                cut via2 $x $y
                rect metal2 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
                rect metal3 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            } elseif {$shape in {psw preset}} {
                set side [expr {$cx + ($px < 0 ? -0.9 : 0.9)}]
                square via1 $x $y 0.2
                rect metal2 [expr {$x - ($px < 0 ? -0.145 : 0.145)}] [expr {$y - 0.1}] $side [expr {$y + 0.1}]
                set x [expr {$cx + ($px < 0 ? -0.8 : 0.8)}]
                cut via2 $x $y
                rect metal3 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            } else {
                cut via2 $x $y
                rect metal3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
            }
            cut via3 $x $y
            set level [track_of $net P $strip]
            rect metal4 [expr {$x - 0.1}] [expr {$level - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            cut via3 $x $level
            reach [expr {$net eq "out" && $strip == 1 ? "out_top" : $net}] $x $strip
        }
    }
}

foreach strip {1 2 3} {
    wire_n [dict get $rows N$strip] $strip
    wire_p [dict get $rows P$strip] $strip
}

puts "ctia_core: Miller capacitor and the risers between the channels"
# The Miller MIM lies over strips 2 and 3, its top level with the devices of strip 3 and its
# left edge clear of the input pair, so that no inn wire lies under it
set lastStub [tcl::mathfunc::max {*}[dict values $ends]]
set millerRight [expr {$lastStub + 0.5}]
set millerX [expr {$millerRight - 15.6}]
set millerY [expr {[dict get $rails P3] + 3.95 - 22.6}]
if {$millerRight - 31.2 < [lindex [dict get $centres M2] 0] + [half_width pinput] + 2.0} {
    error "the Miller MIM reaches over the input pair"
}
place miller $millerX $millerY
# bottom plate (nz) down to its track through the plate margin
set nzY [track_of nz N 3]
set nzX [expr {$millerX + 15.3}]
cut via3 $nzX $nzY
square metal4 $nzX $nzY 0.4
cut via4 $nzX $nzY
reach nz $nzX 3

# Risers on metal4 join each net that more than one channel carries; out comes first, under
# the join to the Miller top plate. The trunks from the array reach channel 1 only later. The
# tb risers sit between supply risers, since a vbp riser beside tb0 moved the bit 0 step.
set riserX [expr {$millerRight + 1.5}]
foreach net {out n1 tail vbp vdd tb1 vss tb0 vcm} {
    set strips {}
    foreach strip {1 2 3} {
        if {[dict exists $reach [reach_key $net $strip]] || ($strip == 1 && $net in $trunkNets)} {
            lappend strips $strip
        }
    }
    if {[llength $strips] < 2} {
        continue
    }
    set ys {}
    foreach strip $strips {
        set y [track_of $net N $strip]
        lappend ys $y
        cut via3 $riserX $y
        reach $net $riserX $strip
    }
    if {$net eq "out"} {
        set joinX $riserX
        lappend ys $millerY
        cut via3 $riserX [dict get $trackY out_top]
        reach out_top $riserX
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$riserX - 0.1}] [expr {$low - 0.15}] [expr {$riserX + 0.1}] [expr {$high + 0.15}]
    set riserX [expr {$riserX + 0.45}]
}

# top plate (out) over to the out riser
rect metal6 [expr {$millerX + 14.0}] [expr {$millerY - 0.82}] [expr {$joinX + 0.82}] [expr {$millerY + 0.82}]
square via5 $joinX $millerY 0.62
square metal5 $joinX $millerY 0.62
cut via4 $joinX $millerY

puts "ctia_core: capacitor array"
# Inner 7 x 11 grid, rows 3 to -3 from the top, columns -5 to 5, in a ring of dummies.
# F is a fixed unit, 0 to 4 a trim bit's unit and x a dummy. Every bit and the 30 fixed
# units are symmetric about the centre in both axes.
set pattern {
    xxF4FxF4Fxx
    4F4F3F3F4F4
    FF3421243FF
    xxxFF0FFxxx
    FF3421243FF
    4F4F3F3F4F4
    xxF4FxF4Fxx
}
set pitchX 5.0
set pitchY 5.5
set arrayLeft [expr {$arrayRight - 13 * $pitchX}]
set arrayBottom [expr {$channelTop + 2.0}]
proc unit_centre {row column} {
    global arrayLeft arrayBottom pitchX pitchY
    return [list [expr {$arrayLeft + ($column + 6.5) * $pitchX}] [expr {$arrayBottom + ($row + 4.5) * $pitchY}]]
}
proc kind_of {row column} {
    global pattern
    if {abs($row) > 3 || abs($column) > 5} {
        return x
    }
    return [string index [lindex $pattern [expr {3 - $row}]] [expr {$column + 5}]]
}
proc net_of {kind} {
    if {$kind eq "F"} {
        return out
    }
    if {$kind eq "x"} {
        return vss
    }
    return tb$kind
}

# Units, plates and bridges between dummies
for {set row -4} {$row <= 4} {incr row} {
    for {set column -6} {$column <= 6} {incr column} {
        lassign [unit_centre $row $column] cx cy
        place unit $cx $cy
        if {[kind_of $row $column] ne "x"} {
            continue
        }
        foreach {dr dc} {0 1 1 0} {
            if {abs($row + $dr) <= 4 && abs($column + $dc) <= 6 && [kind_of [expr {$row + $dr}] [expr {$column + $dc}]] eq "x"} {
                lassign [unit_centre [expr {$row + $dr}] [expr {$column + $dc}]] nx ny
                rect metal5 [expr {$cx - 1.17 * (1 - $dc)}] [expr {$cy - 1.17 * (1 - $dr)}] \
                    [expr {$nx + 1.17 * (1 - $dc)}] [expr {$ny + 1.17 * (1 - $dr)}]
                rect metal6 [expr {$cx - 0.82 * (1 - $dc)}] [expr {$cy - 0.82 * (1 - $dr)}] \
                    [expr {$nx + 0.82 * (1 - $dc)}] [expr {$ny + 0.82 * (1 - $dr)}]
            }
        }
    }
}

# Dummy plates tied together outside the ring
lassign [unit_centre -4 -6] ringLeft ringBottom
lassign [unit_centre 4 6] ringRight ringTop
set apron 3.0
rect metal5 [expr {$ringLeft - 1.17 - $apron}] [expr {$ringBottom - 1.17}] [expr {$ringLeft - 1.17}] [expr {$ringTop + 1.17}]
rect metal6 [expr {$ringLeft - 0.82 - $apron}] [expr {$ringBottom - 0.82}] [expr {$ringLeft - 0.82}] [expr {$ringTop + 0.82}]
rect metal5 [expr {$ringLeft - 1.17}] [expr {$ringBottom - 1.17}] [expr {$ringLeft + 1.17}] [expr {$ringTop + 1.17}]
for {set row -4} {$row <= 4} {incr row} {
    lassign [unit_centre $row -6] cx cy
    square via5 [expr {$ringLeft - 1.17 - $apron / 2.0}] $cy 0.62
}

# Top plates on inn: a TopVia2 on every unit and one TopMetal2 strip for each row, joined
# by a bus beside the centre column. TopMetal1 stays the landing pad of each unit, because
# TopMetal1 over the bottom plate's margin couples inn to the unit's own bottom plate. The
# pad is 1.9 um, set by the TopVia2 enclosure (TV2.c). TM1.a alone would allow 1.64 um.
set busX [expr {[lindex [unit_centre 0 0] 0] + $pitchX / 2.0}]
for {set row -3} {$row <= 3} {incr row} {
    set first 99
    set last -99
    for {set column -5} {$column <= 5} {incr column} {
        if {[kind_of $row $column] ne "x"} {
            set first [expr {min($first, $column)}]
            set last [expr {max($last, $column)}]
            lassign [unit_centre $row $column] ux uy
            square via6 $ux $uy 1.9
        }
    }
    lassign [unit_centre $row $first] x1 cy
    lassign [unit_centre $row $last] x2 cy
    rect metal7 [expr {$x1 - 0.95}] [expr {$cy - 1.0}] [expr {$x2 + 0.95}] [expr {$cy + 1.0}]
}
set busTop [lindex [unit_centre 3 0] 1]
set busBottom [lindex [unit_centre -3 0] 1]
rect metal7 [expr {$busX - 1.0}] [expr {$busBottom - 1.0}] [expr {$busX + 1.0}] [expr {$busTop + 1.0}]

# Bottom plates: a track for each net below each row, taken right to the trunks
set arrayTracks [dict create]
for {set row -3} {$row <= 3} {incr row} {
    lassign [unit_centre $row 0] cx cy
    set nets {vss}
    for {set column -5} {$column <= 5} {incr column} {
        set kind [kind_of $row $column]
        if {$kind ne "x" && [net_of $kind] ni $nets} {
            lappend nets [net_of $kind]
        }
    }
    set rowTrack [dict create]
    set index 0
    foreach net $nets {
        dict set rowTrack $net [expr {$cy - 1.54 - $index * 0.5}]
        incr index
    }
    set leftmost [dict create]
    for {set column 5} {$column >= -5} {incr column -1} {
        set kind [kind_of $row $column]
        if {$kind eq "x"} {
            continue
        }
        set net [net_of $kind]
        lassign [unit_centre $row $column] ux uy
        set ty [dict get $rowTrack $net]
        cut via4 $ux [expr {$uy - 1.0}]
        square metal4 $ux [expr {$uy - 1.0}] 0.4
        cut via3 $ux [expr {$uy - 1.0}]
        rect metal3 [expr {$ux - 0.1}] [expr {$ty - 0.15}] [expr {$ux + 0.1}] [expr {$uy - 1.0}]
        cut via3 $ux $ty
        dict set leftmost $net $ux
    }
    cut via4 $busX [dict get $rowTrack vss]
    dict set leftmost vss $busX
    foreach net $nets {
        set ty [dict get $rowTrack $net]
        set start [dict get $leftmost $net]
        set end [dict get $trunkX $net]
        rect metal4 [expr {$start - 0.15}] [expr {$ty - 0.13}] [expr {$end + 0.15}] [expr {$ty + 0.13}]
        cut via3 $end $ty
        dict lappend arrayTracks $net $ty
    }
    # right ring column to the vss track of this gap
    cut via4 $ringRight [dict get $rowTrack vss]
}

# Grounded Metal5 over every gap between rows, above the tracks and under the bus
for {set row -3} {$row <= 4} {incr row} {
    lassign [unit_centre $row 0] cx cy
    rect metal5 $ringLeft [expr {$cy - $pitchY + 1.17 + 0.3}] $ringRight [expr {$cy - 1.17 - 0.3}]
}

# Trunks down to the channel
foreach net $trunkNets {
    set x [dict get $trunkX $net]
    set top [tcl::mathfunc::max {*}[dict get $arrayTracks $net]]
    rect metal3 [expr {$x - 0.15}] [expr {[dict get $trackY $net] - 0.15}] [expr {$x + 0.15}] [expr {$top + 0.15}]
    reach $net $x
}

puts "ctia_core: inn from the array to the channel"
# TopMetal2 leaves the array, since the dummy ring closes TopMetal1
set innY [dict get $trackY inn]
rect metal7 [expr {$busX - 1.0}] [expr {$innY - 1.0}] [expr {$busX + 1.0}] $busBottom
rect metal7 [expr {$busX - 1.0}] [expr {$innY - 1.0}] [expr {$dropX + 1.0}] [expr {$innY + 1.0}]
square metal6 $dropX $innY 1.9
square via6 $dropX $innY 1.9
square metal5 [expr {$dropX + 1.6}] $innY 0.62
square via5 [expr {$dropX + 1.6}] $innY 0.62
rect metal6 $dropX [expr {$innY - 0.95}] [expr {$dropX + 2.42}] [expr {$innY + 0.95}]
cut via4 [expr {$dropX + 1.6}] $innY
square metal4 [expr {$dropX + 1.6}] $innY 0.4
cut via3 [expr {$dropX + 1.6}] $innY
reach inn [expr {$dropX + 1.6}]

# Shield tracks beside inn, tied to vss
foreach net {shield_low shield_high} {
    set y [dict get $trackY $net]
    cut via3 $shieldX $y
    reach $net $shieldX
    reach $net [expr {[tcl::mathfunc::max {*}[dict get $reach inn]] + 1.0}]
}
rect metal4 [expr {$shieldX - 0.1}] [expr {[dict get $trackY vss] - 0.15}] [expr {$shieldX + 0.1}] [expr {[dict get $trackY shield_high] + 0.15}]
cut via3 $shieldX [dict get $trackY vss]
reach vss $shieldX

puts "ctia_core: channel tracks"
foreach strip {1 2 3} {
    foreach net [dict get $tracks $strip] {
        set key [reach_key $net $strip]
        if {![dict exists $reach $key]} {
            continue
        }
        set xs [dict get $reach $key]
        set y [dict get $levels $strip $net]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.6)}]
        rect metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
}

puts "ctia_core: ports"
foreach net {inn vcm out rst rst_b trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vbp vdd vss} {
    foreach strip {1 2 3} {
        set key [reach_key $net $strip]
        if {[dict exists $reach $key]} {
            port_label $net [tcl::mathfunc::min {*}[dict get $reach $key]] [dict get $levels $strip $net] metal3
            break
        }
    }
}
# vbn is a port of the core that this OTA leaves unused
set vbnX [expr {$rowStart - 0.6}]
set vbnY [expr {$railN - 3.0}]
rect metal3 [expr {$vbnX - 0.15}] [expr {$vbnY - 0.5}] [expr {$vbnX + 0.15}] [expr {$vbnY + 0.5}]
port_label vbn $vbnX $vbnY metal3

puts "ctia_core: writing GDS"
select top cell
puts "ctia_core: bounding box [box values]"
file mkdir build/layout
gds write build/layout/ctia_core.gds
quit -noprompt
