# BETSI comparator layout

drc off
snap internal
units microns
load comparator

source [file join [file dirname [info script]] kit_steps.tcl]

# Generate one device shape and keep its terminals
proc shape {name type params} {
    global shapes
    set base {guard 1 viagate 0 viasrc 0 viadrn 0 topc 1 botc 1 nf 1}
    set params [dict merge $base $params]
    set terminals [device $type comparator_$name $params]
    dict set terminals fingers [dict get $params nf]
    dict set terminals type $type
    dict set shapes $name $terminals
}

puts "comparator: generating devices"
set shapes [dict create]
# The follower and its load use the column follower's parameters, so that the replica
# tracks the column buffer's source-gate voltage
shape follower sg13_hv_pmos {w 10 l 1 nf 2}
shape load     sg13_hv_pmos {w 2 l 4}
shape pair     sg13_hv_pmos {w 10 l 1 nf 2}
shape pswitch  sg13_hv_pmos {w 1 l 0.4}
shape pdriver  sg13_hv_pmos {w 2 l 0.4}
shape pstrobe  sg13_hv_pmos {w 1 l 1}
shape pstage   sg13_hv_pmos {w 4 l 1}
shape platch   sg13_hv_pmos {w 8 l 1}
shape nlong    sg13_hv_nmos {w 1 l 10}
shape nswitch  sg13_hv_nmos {w 1 l 0.45}
shape nlatch   sg13_hv_nmos {w 2 l 2}
set capShapes [dict create]
dict set capShapes crep [device cap_cmim comparator_crep {w 25.7 l 25.7 wmax 30 lmax 30 cap_surround 0}]
dict set capShapes cpair [device cap_cmim comparator_cpair {w 8.2 l 8.2 cap_surround 0}]

# P row: instance, shape, body, terminal nets. Each input device is four 20 um units
# in the order ABBAABBA, and each latch PMOS two units in ABBA, so that both pairs
# share one centroid.
set rowP {}
lappend rowP [list MF follower rep {D vss S rep G vref}]
foreach index {1 2 3} {
    lappend rowP [list ML$index load vdd {D ncas S vdd G vbpl}]
}
foreach index {1 2 3} {
    lappend rowP [list MC$index load vdd {D rep S ncas G vbc}]
}
lappend rowP [list MEU pswitch vdd {D vbpl S vdd G en}]
lappend rowP [list MEP pswitch vdd {D vbpl S vbp G en_b}]
lappend rowP [list MITa load vdd {D ptail S vdd G vbpl}]
lappend rowP [list MITb load vdd {D ptail S vdd G vbpl}]
set unit 0
foreach side {A B B A A B B A} {
    if {$side eq "A"} {
        lappend rowP [list MI1_$unit pair ptail {D p1 S ptail G inp}]
    } else {
        lappend rowP [list MI2_$unit pair ptail {D p2 S ptail G rep}]
    }
    incr unit
}
lappend rowP [list MS1 pstage vdd {D a1 S tail G p2}]
lappend rowP [list MS2 pstage vdd {D a2 S tail G p1}]
lappend rowP [list MP1a platch vdd {D o1 S a1 G o2}]
lappend rowP [list MP2a platch vdd {D o2 S a2 G o1}]
lappend rowP [list MP2b platch vdd {D o2 S a2 G o1}]
lappend rowP [list MP1b platch vdd {D o1 S a1 G o2}]

# Lower row: the NMOS with their bodies on vss, the latch NMOS pair in ABBA, then the
# output latch's PMOS in wells of their own, which balances the two rows' lengths
set rowN {}
lappend rowN [list MIL1 nlong vss {D p1 S l1 G p1}]
lappend rowN [list MIL2 nlong vss {D l1 S vss G p1}]
lappend rowN [list MIL3 nlong vss {D p2 S l2 G p2}]
lappend rowN [list MIL4 nlong vss {D l2 S vss G p2}]
lappend rowN [list MIO nswitch vss {D ptail S vss G en_b}]
lappend rowN [list MRT nswitch vss {D tail S vss G strobe_b}]
lappend rowN [list MR3 nswitch vss {D a1 S vss G strobe_b}]
lappend rowN [list MR1 nswitch vss {D o1 S vss G strobe_b}]
lappend rowN [list MN1a nlatch vss {D o1 S vss G o2}]
lappend rowN [list MN2a nlatch vss {D o2 S vss G o1}]
lappend rowN [list MN2b nlatch vss {D o2 S vss G o1}]
lappend rowN [list MN1b nlatch vss {D o1 S vss G o2}]
lappend rowN [list MR2 nswitch vss {D o2 S vss G strobe_b}]
lappend rowN [list MR4 nswitch vss {D a2 S vss G strobe_b}]
lappend rowN [list MNS1 nswitch vss {D set_b S ns G o2}]
lappend rowN [list MNS2 nswitch vss {D ns S vss G strobe}]
lappend rowN [list MNR1 nswitch vss {D rst_b S nr G o1}]
lappend rowN [list MNR2 nswitch vss {D nr S vss G strobe}]
lappend rowN [list MNQ1 nswitch vss {D q S nq G set_b}]
lappend rowN [list MNQ2 nswitch vss {D nq S vss G qb}]
lappend rowN [list MNB1 nswitch vss {D qb S nqb G rst_b}]
lappend rowN [list MNB2 nswitch vss {D nqb S nqe G q}]
lappend rowN [list MNE nswitch vss {D nqe S vss G en}]
lappend rowN [list MNO nswitch vss {D dout S vss G qb}]
lappend rowN [list MT pstrobe vdd {D tail S vdd G strobe_b}]
lappend rowN [list MPS1 pswitch vdd {D set_b S vdd G o2}]
lappend rowN [list MPS2 pswitch vdd {D set_b S vdd G strobe}]
lappend rowN [list MPR1 pswitch vdd {D rst_b S vdd G o1}]
lappend rowN [list MPR2 pswitch vdd {D rst_b S vdd G strobe}]
lappend rowN [list MPQ1 pswitch vdd {D q S vdd G set_b}]
lappend rowN [list MPQ2 pswitch vdd {D q S vdd G qb}]
lappend rowN [list MPB1 pswitch vdd {D qb S vdd G rst_b}]
lappend rowN [list MPB2 pswitch vdd {D qb S vdd G q}]
lappend rowN [list MPE pswitch vdd {D qb S vdd G en}]
lappend rowN [list MPO pdriver vlogic {D dout S vlogic G qb}]

# Source and drain strips of these sit too close to the gate contact for a via, so
# their stubs step out sideways on Metal2
set small {pswitch pdriver nswitch}

proc half_width {shape} {
    global shapes
    set bbox [dict get $shapes $shape bbox]
    return [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]
}
proc ring_offset {shape} {
    global shapes
    return [expr {abs([lindex [dict get $shapes $shape B] 1])}]
}

# Pins of one device with their offsets from its centre. A two-finger device has its
# drain on both outer strips and a gate contact on each finger.
proc pins {shape nets side} {
    global shapes
    set result {}
    set flip [expr {$side eq "P" ? -1 : 1}]
    if {[dict get $shapes $shape fingers] == 2} {
        lassign [dict get $shapes $shape D0] dx dy
        lassign [dict get $shapes $shape G0] gx gy
        lappend result [list D [dict get $nets D] $dx $dy]
        lappend result [list D [dict get $nets D] [expr {-$dx}] $dy]
        lappend result [list S [dict get $nets S] 0 0]
        lappend result [list G [dict get $nets G] $gx [expr {$flip * abs($gy)}]]
        lappend result [list G [dict get $nets G] [expr {-$gx}] [expr {$flip * abs($gy)}]]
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

# Capacitors in a row over the devices, XCREP first and the matched pair side by side.
# Each drops to the channel beside its bottom plate, through a window kept free of
# the P row's Metal4.
set capPlan {}
set plateLeft 2.5
foreach {name shape net} {XCREP crep rep XCP1 cpair p1 XCP2 cpair p2} {
    set bbox [dict get $capShapes $shape bbox]
    set side [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set drop [expr {$plateLeft - 1.0}]
    lappend capPlan [list $name $shape $net $plateLeft $side $drop]
    set plateLeft [expr {$plateLeft + $side + 3.0}]
}
set windows {}
foreach cap $capPlan {
    lassign $cap name shape net left side drop
    lappend windows [list [expr {$drop - 0.6}] [expr {$left + 0.9}]]
}
proc clear_of_windows {x width} {
    global windows
    foreach window $windows {
        lassign $window a b
        if {$x < $b && $x + $width > $a} {
            set x $b
        }
    }
    return $x
}

puts "comparator: placing the rows"
set rowStart 3.0
# Rings abut within a body group
set gap 0.0
set groupGap 2.0
set centresP [dict create]
set groupsP {}
set x $rowStart
set body ""
foreach entry $rowP {
    lassign $entry name shape well nets
    set width [expr {2 * [half_width $shape]}]
    if {$well ne $body} {
        if {$body ne ""} {
            set x [expr {$x - $gap + $groupGap}]
        }
        set x [clear_of_windows [expr {$x - 0.6}] [expr {$width + 0.6}]]
        set x [expr {$x + 0.6}]
        lappend groupsP [list $well $x]
        set body $well
    } else {
        set x [clear_of_windows $x $width]
    }
    set cx [q [expr {$x + $width / 2.0}]]
    dict set centresP $name $cx
    set x [expr {$x + $width + $gap}]
    lset groupsP end [list $well [lindex $groupsP end 1] [expr {$x - $gap}]]
}
set centresN [dict create]
set groupsN {}
set x $rowStart
set body ""
foreach entry $rowN {
    lassign $entry name shape well nets
    set width [expr {2 * [half_width $shape]}]
    if {$well ne $body} {
        if {$body ne ""} {
            set x [expr {$x - $gap + $groupGap}]
        }
        lappend groupsN [list $well $x]
        set body $well
    }
    dict set centresN $name [q [expr {$x + $width / 2.0}]]
    set x [expr {$x + $width + $gap}]
    lset groupsN end [list $well [lindex $groupsN end 1] [expr {$x - $gap}]]
}

# Stubs on the channel: net, x, and what drops to it
set stubs {}
foreach entry $rowN {
    lassign $entry name shape well nets
    set cx [dict get $centresN $name]
    foreach pin [pins $shape $nets N] {
        lassign $pin kind net px py
        set x [expr {$cx + $px}]
        if {$kind ne "G" && $shape in $small} {
            set x [expr {$cx + ($px < 0 ? -0.8 : 0.8)}]
        }
        lappend stubs [list $net $x]
    }
}
foreach entry $rowP {
    lassign $entry name shape well nets
    set cx [dict get $centresP $name]
    foreach pin [pins $shape $nets P] {
        lassign $pin kind net px py
        set x [expr {$cx + $px}]
        if {$kind ne "G" && $shape in $small} {
            set x [expr {$cx + ($px < 0 ? -0.8 : 0.8)}]
        }
        lappend stubs [list $net $x]
    }
}
foreach group [concat $groupsN $groupsP] {
    lassign $group well left right
    lappend stubs [list $well [expr {$left - 0.5}]]
}
foreach cap $capPlan {
    lassign $cap name shape net left side drop
    lappend stubs [list $net $drop]
    lappend stubs [list vss [expr {$left + 0.3}]]
}

# Channel tracks: each net spans its stubs, and nets share a track where their spans
# leave 0.6 um between them. The two nets of each differential pair lie on neighbouring
# tracks over one common span, so that their wiring loads match.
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
set pairs {{p1 p2} {a1 a2} {o1 o2} {l1 l2} {set_b rst_b} {ns nr}}
foreach pair $pairs {
    lassign [dict get $span [lindex $pair 0]] a b
    lassign [dict get $span [lindex $pair 1]] c d
    foreach net $pair {
        dict set span $net [list [expr {min($a, $c)}] [expr {max($b, $d)}]]
    }
}
set trackOf [dict create]
set used {}
proc track_free {index a b} {
    global used
    foreach interval [lindex $used $index] {
        lassign $interval c d
        if {$a < $d + 0.6 && $b > $c - 0.6} {
            return 0
        }
    }
    return 1
}
proc take_track {index a b} {
    global used
    while {[llength $used] <= $index} {
        lappend used {}
    }
    lset used $index [concat [lindex $used $index] [list [list $a $b]]]
}
proc padded {net} {
    global span
    lassign [dict get $span $net] a b
    return [list [expr {$a - 0.3}] [expr {max($b + 0.3, $a + 0.9)}]]
}

# The inputs, the preamplifier outputs and the latch nodes come first, each pair between
# vss shields. Unshielded, the latch's a1 ran beside rep, and its swing at the strobe
# kicked the replica input by millivolts.
set fixed {vss {p1 p2} shield {inp rep} shield {a1 a2} shield {o1 o2} shield}
set shields {}
set index 0
set below {}
foreach item $fixed {
    if {$item eq "shield"} {
        lassign $below a b
        lappend shields [list $index $a $b]
        take_track $index $a $b
        incr index
        continue
    }
    set a 1e9
    set b -1e9
    foreach net $item {
        lassign [padded $net] c d
        set a [expr {min($a, $c)}]
        set b [expr {max($b, $d)}]
    }
    foreach net $item {
        dict set span $net [list $a $b]
        dict set trackOf $net $index
        take_track $index $a $b
        incr index
    }
    set below [list $a $b]
}
# Each shield also spans the pair above it
for {set number 0} {$number < [llength $shields] - 1} {incr number} {
    lassign [lindex $shields $number] track a b
    set above [lindex $fixed [expr {2 * $number + 3}]]
    lassign [dict get $span [lindex $above 0]] c d
    lset shields $number [list $track [expr {min($a, $c)}] [expr {max($b, $d)}]]
    take_track $track [expr {min($a, $c)}] [expr {max($b, $d)}]
}

# The remaining nets from the left, where they fit
set rest {}
foreach net [lsort -command {apply {{a b} {
    global span
    return [expr {[lindex [dict get $span $a] 0] < [lindex [dict get $span $b] 0] ? -1 : 1}]
}}} [dict keys $span]] {
    if {![dict exists $trackOf $net]} {
        lappend rest $net
    }
}
foreach net $rest {
    set group $net
    foreach pair $pairs {
        if {$net in $pair} {
            set group $pair
        }
    }
    if {[dict exists $trackOf [lindex $group 0]]} {
        continue
    }
    lassign [padded [lindex $group 0]] a b
    set index 0
    while 1 {
        set free 1
        for {set offset 0} {$offset < [llength $group]} {incr offset} {
            set free [expr {$free && [track_free [expr {$index + $offset}] $a $b]}]
        }
        if {$free} {
            break
        }
        incr index
    }
    foreach net $group {
        dict set span $net [list $a $b]
        dict set trackOf $net $index
        take_track $index $a $b
        incr index
    }
}
set pitch 0.55
set trackCount [llength $used]
puts "comparator: [dict size $trackOf] nets on $trackCount tracks, rows end at [format %.1f [lindex $groupsN end 2]] and [format %.1f [lindex $groupsP end 2]] um"
proc track_y {net} {
    global trackOf pitch
    return [expr {[dict get $trackOf $net] * $pitch}]
}
set channelTop [expr {($trackCount - 1) * $pitch}]
set railN -0.8
set railP [expr {$channelTop + 0.8}]

puts "comparator: drawing the rows"
foreach entry $rowN {
    lassign $entry name shape well nets
    set cx [dict get $centresN $name]
    set cy [q [expr {$railN - [ring_offset $shape]}]]
    place comparator_$shape $cx $cy
    if {$shape in $small} {
        # Gate contact strips widened to the least Metal1 area
        set gy [expr {abs([lindex [dict get $shapes $shape G] 1])}]
        foreach side {1 -1} {
            rect metal1 [expr {$cx - 0.3}] [expr {$cy + $side * ($gy - 0.08)}] [expr {$cx + 0.3}] [expr {$cy + $side * ($gy + 0.08)}]
        }
    }
    foreach pin [pins $shape $nets N] {
        lassign $pin kind net px py
        set x [expr {$cx + $px}]
        set y [expr {$cy + $py}]
        set top [expr {[track_y $net] + 0.15}]
        if {$kind eq "G"} {
            set y [expr {$y - 0.025}]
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
    place comparator_$shape $cx $cy
    if {$shape in $small} {
        set gy [expr {abs([lindex [dict get $shapes $shape G] 1])}]
        foreach side {1 -1} {
            rect metal1 [expr {$cx - 0.3}] [expr {$cy + $side * ($gy - 0.08)}] [expr {$cx + 0.3}] [expr {$cy + $side * ($gy + 0.08)}]
        }
    }
    foreach pin [pins $shape $nets P] {
        lassign $pin kind net px py
        set x [expr {$cx + $px}]
        set y [expr {$cy + $py}]
        if {$kind eq "G"} {
            set y [expr {$y + 0.025}]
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

puts "comparator: wells and body rails"
proc is_pmos {shape} {
    global shapes
    return [string match *pmos [dict get $shapes $shape type]]
}
foreach group $groupsN {
    lassign $group well left right
    set tie [expr {$left - 0.5}]
    rect metal1 [expr {$tie - 0.15}] [expr {$railN - 0.08}] $right [expr {$railN + 0.08}]
    set bottom 0
    set pmos 0
    foreach entry $rowN {
        lassign $entry name shape body nets
        set cx [dict get $centresN $name]
        if {$cx > $left && $cx < $right} {
            set bottom [expr {min($bottom, $railN - 2 * [ring_offset $shape] - 0.8)}]
            set pmos [is_pmos $shape]
        }
    }
    if {$pmos} {
        rect nwell [expr {$left - 0.4}] $bottom [expr {$right + 0.4}] [expr {$railN + 0.8}]
    }
    cut via1 $tie $railN
    rect metal2 [expr {$tie - 0.1}] $railN [expr {$tie + 0.1}] [expr {[track_y $well] + 0.15}]
    cut via2 $tie [track_y $well]
}
foreach group $groupsP {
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

puts "comparator: capacitors"
# XCREP centred on the two rows, so that it adds nothing to the cell's height
set rowsBottom $railN
foreach entry $rowN {
    set rowsBottom [expr {min($rowsBottom, $railN - 2 * [ring_offset [lindex $entry 1]])}]
}
set rowsTop $railP
foreach entry $rowP {
    set rowsTop [expr {max($rowsTop, $railP + 2 * [ring_offset [lindex $entry 1]])}]
}
set rowsMiddle [expr {($rowsBottom + $rowsTop) / 2.0}]
foreach cap $capPlan {
    lassign $cap name shape net left side drop
    set cx [expr {$left + $side / 2.0}]
    # The TopMetal1 strip from the drop must lie wholly over its own MIM
    if {$shape eq "crep"} {
        set cy [q $rowsMiddle]
    } else {
        set cy [q [expr {min([track_y p1], [track_y p2]) + $side / 2.0 - 1.45}]]
    }
    if {$cy - $side / 2.0 + 0.3 > [track_y vss]} {
        error "comparator: $name does not reach the vss track"
    }
    if {abs([track_y $net] - $cy) > $side / 2.0 - 1.45} {
        error "comparator: the $net track runs off the MIM of $name"
    }
    place comparator_$shape [q $cx] $cy
    # bottom plate to the vss track through its left margin
    set bx [expr {$left + 0.3}]
    cut via4 $bx [track_y vss]
    square metal4 $bx [track_y vss] 0.4
    cut via3 $bx [track_y vss]
    # top plate over TopMetal1 to a stack beside the plate
    set ty [track_y $net]
    cut via3 $drop $ty
    square metal4 $drop $ty 0.4
    cut via4 $drop $ty
    square metal5 $drop $ty 0.62
    square via5 $drop $ty 0.62
    rect metal6 [expr {$drop - 0.82}] [expr {$ty - 0.82}] $cx [expr {$ty + 0.82}]
}

puts "comparator: channel tracks and labels"
dict for {net interval} $span {
    lassign $interval a b
    set y [track_y $net]
    rect metal3 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
    port_label $net [expr {$a + 0.2}] $y metal3
}

puts "comparator: shields"
set busy {}
foreach stub $stubs {
    lappend busy [lindex $stub 1]
}
foreach cap $capPlan {
    lassign $cap name shape net left side drop
    lappend busy [expr {$left + 0.3}]
}
foreach shield $shields {
    lassign $shield track a b
    set y [expr {$track * $pitch}]
    rect metal3 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
    port_label vss [expr {$a + 0.2}] $y metal3
    set x [expr {$a + 0.3}]
    while 1 {
        set clear 1
        foreach other $busy {
            if {abs($other - $x) < 0.6} {
                set clear 0
                break
            }
        }
        if {$clear} {
            break
        }
        set x [expr {$x + 0.05}]
    }
    lappend busy $x
    cut via3 $x $y
    rect metal4 [expr {$x - 0.1}] [expr {[track_y vss] - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    cut via3 $x [track_y vss]
}

puts "comparator: writing GDS"
select top cell
puts "comparator: bounding box [box values]"
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
