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

# Device rows: instance, shape, terminal nets. The devices on inn come first, next to the
# array, so that the inn track stays short and no other stub crosses it.
set rowN [list [list MRN nreset {D inn S out G rst}]]
set rowP [list [list M1 pinput {D0 d1 D2 d1 S1 tail G0 inn G1 inn}] \
    [list M2 pinput {D0 n1 D2 n1 S1 tail G0 vcm G1 vcm}] \
    [list MRP preset {D inn S out G rst_b}]]
foreach name {M3a M4a M4b M3b} {
    if {[string match M3* $name]} {
        lappend rowN [list $name nunit {D d1 S vss G d1}]
    } else {
        lappend rowN [list $name nunit {D n1 S vss G d1}]
    }
}
foreach index {0 1 2 3 4} {
    lappend rowN [list M6_$index nunit {D out S vss G n1}]
}
lappend rowN [list RZ rnull {R1 nz R2 n1}]
foreach index {0 1 2 3} {
    lappend rowP [list MT$index punit {D tail S vdd G vbp}]
}
foreach index {0 1 2 3 4} {
    lappend rowP [list M7_$index punit {D out S vdd G vbp}]
}
foreach bit {4 3 2 1 0} {
    lappend rowN [list MS${bit}N nsw [list D tb$bit S out G trim$bit]]
    lappend rowN [list MP${bit}N nsw [list D tb$bit S vcm G trim_b$bit]]
    lappend rowP [list MS${bit}P psw [list D out S tb$bit G trim_b$bit]]
    lappend rowP [list MP${bit}P psw [list D vcm S tb$bit G trim$bit]]
}

# Channel tracks, bottom to top
set tracks {vss tb4 tb3 tb2 tb1 tb0 out vcm trim4 trim_b4 trim3 trim_b3 trim2 trim_b2
    trim1 trim_b1 trim0 trim_b0 rst rst_b d1 n1 nz tail vbp shield_low inn shield_high out_top vdd}
set pitch 0.7
set channelBottom 0.0
set trackY [dict create]
set index 0
foreach net $tracks {
    dict set trackY $net [expr {$channelBottom + $index * $pitch}]
    incr index
}
set channelTop [expr {$channelBottom + ($index - 1) * $pitch}]
proc track_of {net side} {
    global trackY
    if {$net eq "out" && $side eq "P"} {
        return [dict get $trackY out_top]
    }
    return [dict get $trackY $net]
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
set railN [expr {$channelBottom - 1.6}]
set railP [expr {$channelTop + 1.6}]
set gap 1.0

# Stub ends for each track, to size the tracks afterwards
set reach [dict create]
proc reach {net x} {
    global reach
    dict lappend reach $net $x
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

set centres [dict create]
set x $rowStart
foreach entry $rowN {
    lassign $entry name shape nets
    set x [expr {$x + [half_width $shape]}]
    if {$shape eq "rnull"} {
        set y [expr {$railN - 0.6 - 11.61}]
    } else {
        set y [expr {$railN + [lindex [terminal $shape B] 1]}]
    }
    set x [q $x]
    set y [q $y]
    place $shape $x $y
    dict set centres $name [list $x $y]
    set x [expr {$x + [half_width $shape] + $gap}]
}
set endN $x
set x $rowStart
foreach entry $rowP {
    lassign $entry name shape nets
    if {$name eq "MRP"} {
        set x [expr {$x + 2.0}]
        set wellStart $x
    }
    set x [q [expr {$x + [half_width $shape]}]]
    set y [q [expr {$railP - [lindex [terminal $shape B] 1]}]]
    place $shape $x $y
    dict set centres $name [list $x $y]
    set wellEnd [expr {$x + [half_width $shape]}]
    set x [expr {$x + [half_width $shape] + $gap}]
}
set endP $x

# Small switches: gate contact strips widened to the least Metal1 area
foreach entry [concat $rowN $rowP] {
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

# Wells and body rails
rect nwell $wellStart [expr {$railP - 2.0}] $wellEnd [expr {$railP + 8.0}]
rect metal1 [expr {$rowStart - 1.0}] [expr {$railN - 0.08}] [expr {$endN - $gap}] [expr {$railN + 0.08}]
rect metal1 [lindex [dict get $centres M1] 0] [expr {$railP - 0.08}] [lindex [dict get $centres M2] 0] [expr {$railP + 0.08}]
rect metal1 [lindex [dict get $centres MRP] 0] [expr {$railP - 0.08}] [expr {$wellEnd + 0.7}] [expr {$railP + 0.08}]

# Rails to their tracks
set tieX [expr {$rowStart - 0.6}]
cut via1 $tieX $railN
rect metal2 [expr {$tieX - 0.1}] $railN [expr {$tieX + 0.1}] [expr {[dict get $trackY vss] + 0.15}]
cut via2 $tieX [dict get $trackY vss]
reach vss $tieX
set tieX [expr {$wellEnd + 0.5}]
cut via1 $tieX $railP
rect metal2 [expr {$tieX - 0.1}] $railP [expr {$tieX + 0.1}] [expr {[dict get $trackY vdd] - 0.15}]
cut via2 $tieX [dict get $trackY vdd]
reach vdd $tieX
set pairTie [expr {[lindex [dict get $centres M1] 0] + [half_width pinput] + $gap / 2.0}]
cut via1 $pairTie $railP
cut via2 $pairTie $railP
cut via3 $pairTie $railP
rect metal2 [expr {$pairTie - 0.1}] [expr {$railP - 0.6}] [expr {$pairTie + 0.1}] [expr {$railP + 0.15}]
rect metal3 [expr {$pairTie - 0.1}] [expr {$railP - 0.6}] [expr {$pairTie + 0.1}] [expr {$railP + 0.15}]
rect metal4 [expr {$pairTie - 0.1}] $railP [expr {$pairTie + 0.1}] [expr {[dict get $trackY tail] - 0.15}]
cut via3 $pairTie [dict get $trackY tail]
reach tail $pairTie

puts "ctia_core: wiring the rows to the channel"
# N row: metal2 up to the track, switch terminals stepped out clear of the gate pad
foreach entry $rowN {
    lassign $entry name shape nets
    lassign [dict get $centres $name] cx cy
    foreach {pin net} $nets {
        lassign [terminal $shape $pin] px py
        if {$pin eq "G"} {
            set py [expr {abs($py)}]
        }
        set x [expr {$cx + $px}]
        set y [expr {$cy + $py}]
        set top [expr {[track_of $net N] + 0.15}]
        if {$shape eq "rnull" && $pin eq "R2"} {
            set side [expr {$cx + 1.2}]
            rect metal2 $x [expr {$y - 0.1}] [expr {$side + 0.1}] [expr {$y + 0.1}]
            set x $side
        } elseif {$pin ne "G" && $shape in {nsw nreset}} {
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
        cut via2 $x [track_of $net N]
        reach $net $x
    }
}

# P row: stack to metal4, then down to the track
foreach entry $rowP {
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
        set bottom [expr {[track_of $net P] - 0.15}]
        rect metal4 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$y + 0.1}]
        cut via3 $x [track_of $net P]
        reach [expr {$net eq "out" ? "out_top" : $net}] $x
    }
}

puts "ctia_core: Miller capacitor"
set lastStub [expr {max($endN, $endP)}]
set joinX [expr {$lastStub + 1.0}]
set millerX [expr {$joinX + 1.5 + 15.6}]
set millerY [expr {($channelBottom + $channelTop) / 2.0}]
place miller $millerX $millerY
# bottom plate (nz) from the track through the plate margin
set nzY [dict get $trackY nz]
set nzX [expr {$millerX - 15.3}]
cut via3 $nzX $nzY
square metal4 $nzX $nzY 0.4
cut via4 $nzX $nzY
reach nz $nzX
# top plate (out) over to the join between the two out tracks
rect metal6 [expr {$joinX - 0.82}] [expr {$millerY - 0.82}] [expr {$millerX - 14.0}] [expr {$millerY + 0.82}]
square via5 $joinX $millerY 0.62
square metal5 $joinX $millerY 0.62
cut via4 $joinX $millerY
rect metal4 [expr {$joinX - 0.1}] [expr {[dict get $trackY out] - 0.15}] [expr {$joinX + 0.1}] [expr {[dict get $trackY out_top] + 0.15}]
cut via3 $joinX [dict get $trackY out]
cut via3 $joinX [dict get $trackY out_top]
reach out $joinX
reach out_top $joinX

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
foreach net $tracks {
    if {![dict exists $reach $net]} {
        continue
    }
    set xs [dict get $reach $net]
    set y [dict get $trackY $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.6)}]
    rect metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

puts "ctia_core: ports"
foreach net {inn vcm out rst rst_b trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vbp vdd vss} {
    set xs [dict get $reach $net]
    port_label $net [expr {[tcl::mathfunc::min {*}$xs]}] [dict get $trackY $net] metal3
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
