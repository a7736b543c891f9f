# BETSI comparator layout

drc off
snap internal
units microns
load comparator

source [file join [file dirname [info script]] kit_steps.tcl]

# Generate one device shape and keep its terminals. A shape drawn for a row has no
# ring and only the gate contacts that face the channel; its group shares a tap.
proc shape {name type params {row ""}} {
    global shapes
    set base {guard 1 viagate 0 viasrc 0 viadrn 0 topc 1 botc 1 nf 1}
    if {$row eq "P"} {
        set base [dict merge $base {guard 0 topc 0 botc 1}]
    } elseif {$row eq "N"} {
        set base [dict merge $base {guard 0 topc 1 botc 0}]
    }
    set params [dict merge $base $params]
    set terminals [device $type comparator_$name $params]
    dict set terminals fingers [dict get $params nf]
    dict set terminals type $type
    dict set terminals ringless [expr {$row ne ""}]
    dict set shapes $name $terminals
}

puts "comparator: generating devices"
set shapes [dict create]
# The follower and its load use the column follower's parameters and rings, so that the
# replica tracks the column buffer's source-gate voltage. The latch PMOS keep their rings
# too: abutted, their strips lay beside tail and a1 unequally, and comparator_decisions
# on the extracted layout read three of the -0.8 mV steps wrong at ff_hot.
shape follower sg13_hv_pmos {w 10 l 1 nf 2}
shape load     sg13_hv_pmos {w 2 l 4}
shape penable  sg13_hv_pmos {w 1 l 0.4} P
shape tail     sg13_hv_pmos {w 2 l 4} N
shape pair     sg13_hv_pmos {w 10 l 1 nf 2} P
shape pstage   sg13_hv_pmos {w 4 l 1}
shape platch   sg13_hv_pmos {w 8 l 1}
shape pswitch  sg13_hv_pmos {w 1 l 0.4} N
shape pdriver  sg13_hv_pmos {w 2 l 0.4} N
shape pstrobe  sg13_hv_pmos {w 1 l 1} N
shape nlong    sg13_hv_nmos {w 1 l 10} N
shape nswitch  sg13_hv_nmos {w 1 l 0.45} N
shape nlatch   sg13_hv_nmos {w 2 l 2} N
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
lappend rowP [list MEU penable vdd {D vbpl S vdd G en}]
lappend rowP [list MEP penable vdd {D vbpl S vbp G en_b}]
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
# tail sources and the output latch's PMOS in wells of their own, which balances the
# two rows' lengths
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
lappend rowN [list MITa tail vdd {D ptail S vdd G vbpl}]
lappend rowN [list MITb tail vdd {D ptail S vdd G vbpl}]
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

# Source and drain strips of these sit too close to the gate contact for a riser
# beside it, so their stubs step out sideways on Metal2
set small {penable pswitch pdriver}
set jog 0.6

proc half_width {shape} {
    global shapes
    set bbox [dict get $shapes $shape bbox]
    return [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]
}
proc ring_offset {shape} {
    global shapes
    return [expr {abs([lindex [dict get $shapes $shape B] 1])}]
}
proc ringless {shape} {
    global shapes
    return [dict get $shapes $shape ringless]
}
proc is_pmos {shape} {
    global shapes
    return [string match *pmos [dict get $shapes $shape type]]
}

# Half the room that a shape without a ring takes in its row: its diffusion and half the
# space to the next (0.3 um between PMOS, 0.25 um between NMOS), or the reach of its
# side steps
proc reach {shape} {
    global small
    set half [half_width $shape]
    if {[is_pmos $shape]} {
        set half [expr {$half - 0.62}]
    }
    set half [expr {$half + ([is_pmos $shape] ? 0.15 : 0.125)}]
    if {$shape in $small} {
        set half [expr {max($half, 0.91)}]
    }
    return $half
}

# Centre height of a device. A ringed one rests its ring on the row's rail; one without
# a ring has its gate contacts 0.2 um past the rail, towards its own row.
proc centre_y {shape row} {
    global shapes railP railN
    if {![ringless $shape]} {
        if {$row eq "P"} {
            return [q [expr {$railP + [ring_offset $shape]}]]
        }
        return [q [expr {$railN - [ring_offset $shape]}]]
    }
    set key [expr {[dict get $shapes $shape fingers] == 2 ? "G0" : "G"}]
    set gy [lindex [dict get $shapes $shape $key] 1]
    if {$row eq "P"} {
        return [q [expr {$railP + 0.2 - $gy}]]
    }
    return [q [expr {$railN - 0.2 - $gy}]]
}

# Lower and upper edge of a placed device
proc extent {shape row} {
    global shapes
    set cy [centre_y $shape $row]
    set bbox [dict get $shapes $shape bbox]
    return [list [expr {$cy + [lindex $bbox 1]}] [expr {$cy + [lindex $bbox 3]}]]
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
# Each drops to the channel beside its bottom plate, where the P row keeps its Metal4
# 0.6 um clear.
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
    lappend windows $drop [expr {$left + 0.3}]
}

# Stub positions of one device, with the side steps of the short ones
proc stub_xs {shape cx row} {
    global small jog
    set result {}
    foreach pin [pins $shape {D - S - G -} $row] {
        lassign $pin kind net px py
        if {$kind ne "G" && $shape in $small} {
            set px [expr {$px < 0 ? -$jog : $jog}]
        }
        lappend result [expr {$cx + $px}]
    }
    return $result
}
proc clear_of_windows {xs} {
    global windows
    foreach x $xs {
        foreach window $windows {
            if {abs($x - $window) < 0.6} {
                return 0
            }
        }
    }
    return 1
}

puts "comparator: placing the rows"
set rowStart 3.0
# Rings abut within a body group, and devices without rings keep their diffusions 0.25
# to 0.3 um apart. Wells of different nets keep 1.8 um apart, and a well keeps 0.62 um from
# an NMOS diffusion.
set afterRing 0.6
proc group_gap {row previous next} {
    set lead [expr {[ringless $next] ? 1.32 : 0.4}]
    if {![is_pmos $previous]} {
        return [expr {-0.15 + 0.62 + $lead + 0.1}]
    }
    # the PMOS groups below the channel have a tap at each end
    set reach [expr {$row eq "N" ? 1.32 : 0.47}]
    return [expr {$reach + 1.8 + $lead}]
}
proc place_row {row windowed} {
    global rowStart afterRing
    upvar centres$row centres groups$row groups
    set centres [dict create]
    set groups {}
    set x $rowStart
    set body ""
    set ringed 0
    foreach entry [set ::row$row] {
        lassign $entry name shape well nets
        if {[ringless $shape]} {
            set width [expr {2 * [reach $shape]}]
        } else {
            set width [expr {2 * [half_width $shape]}]
        }
        if {$well ne $body} {
            if {$body ne ""} {
                set x [expr {$x + [group_gap $row $previous $shape]}]
            }
            set start 1
            set body $well
            set ringed 0
        } else {
            set start 0
            if {$ringed && [ringless $shape]} {
                set x [expr {$x + $afterRing}]
            }
        }
        # step right until neither the pins nor the group's tie sit over a window
        while {$windowed} {
            set xs [stub_xs $shape [q [expr {$x + $width / 2.0}]] $row]
            if {$start} {
                lappend xs [expr {$x - 0.5}]
            }
            if {[clear_of_windows $xs]} {
                break
            }
            set x [expr {$x + 0.05}]
        }
        if {$start} {
            lappend groups [list $well $x]
        }
        set ringed [expr {![ringless $shape]}]
        set previous $shape
        dict set centres $name [q [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width}]
        lset groups end [list $well [lindex $groups end 1] $x]
    }
}
place_row P 1
place_row N 0

# Stubs on the channel: net, x, and what drops to it
set stubs {}
foreach side {N P} {
    if {$side eq "P"} {
        set stubsN [llength $stubs]
    }
    foreach entry [set row$side] {
        lassign $entry name shape well nets
        set cx [dict get [set centres$side] $name]
        foreach pin [pins $shape $nets $side] {
            lassign $pin kind net px py
            set x [expr {$cx + $px}]
            if {$kind ne "G" && $shape in $small} {
                set x [expr {$cx + ($px < 0 ? -$jog : $jog)}]
            }
            lappend stubs [list $net $x]
        }
    }
}
set busyMetal4 {}
foreach stub [lrange $stubs $stubsN end] {
    lappend busyMetal4 [lindex $stub 1]
}
foreach group [concat $groupsN $groupsP] {
    lassign $group well left right
    lappend stubs [list $well [expr {$left - 0.5}]]
}
foreach group $groupsP {
    lappend busyMetal4 [expr {[lindex $group 1] - 0.5}]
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
# The lowest tracks run over the NMOS row, below the shielded block, and carry only
# nets whose NMOS-row risers pass no side step on their way down.
set band 8
set gateNets {}
foreach entry $rowN {
    lassign $entry name shape well nets
    if {$shape in $small} {
        lappend gateNets [dict get $nets G]
    }
}
set fixed {vss {p1 p2} shield {inp rep} shield {a1 a2} shield {o1 o2} shield}
# vss is the lower shield of p1 and p2, so it spans them too. When tail and strobe_b on
# the band below ran past its end beside p1 alone, comparator_decisions on the extracted
# layout read three of the -0.8 mV steps wrong at tt.
set vssLeft 1e9
set vssRight -1e9
foreach net {vss p1 p2} {
    lassign [dict get $span $net] a b
    set vssLeft [expr {min($vssLeft, $a)}]
    set vssRight [expr {max($vssRight, $b)}]
}
dict set span vss [list $vssLeft $vssRight]
set shields {}
set index $band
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
    foreach net $group {
        if {$net in $gateNets} {
            set index $band
        }
    }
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
# Tracks 0.25 um wide at a pitch of 0.5 um keep 0.25 um between them, and the via
# caps 0.21 um
set pitch 0.5
set halfTrack 0.125
set trackCount [llength $used]
puts "comparator: [dict size $trackOf] nets on $trackCount tracks, rows end at [format %.1f [lindex $groupsN end 2]] and [format %.1f [lindex $groupsP end 2]] um"
proc track_y {net} {
    global trackOf pitch
    return [expr {[dict get $trackOf $net] * $pitch}]
}
set channelTop [expr {($trackCount - 1) * $pitch}]
set railN [expr {[track_y vss] - 0.8}]
set railP [expr {$channelTop + 0.8}]

# Via onto a track: the Metal3 end lies along the track, so that vias on neighbouring
# tracks keep their space
proc track_cut {via x y} {
    global halfTrack
    if {$via eq "via2"} {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    } else {
        rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    rect metal3 [expr {$x - 0.15}] [expr {$y - $halfTrack}] [expr {$x + 0.15}] [expr {$y + $halfTrack}]
    square $via $x $y 0.2
}

# Gate contact of a short device widened to the least Metal1 area
proc widen_gate {shape cx cy} {
    global shapes small
    if {$shape in $small || $shape eq "nswitch"} {
        set gy [lindex [dict get $shapes $shape G] 1]
        rect metal1 [expr {$cx - 0.3}] [expr {$cy + $gy - 0.08}] [expr {$cx + 0.3}] [expr {$cy + $gy + 0.08}]
    }
}

puts "comparator: drawing the rows"
foreach entry $rowN {
    lassign $entry name shape well nets
    set cx [dict get $centresN $name]
    set cy [centre_y $shape N]
    place comparator_$shape $cx $cy
    widen_gate $shape $cx $cy
    foreach pin [pins $shape $nets N] {
        lassign $pin kind net px py
        set x [expr {$cx + $px}]
        set y [expr {$cy + $py}]
        set top [expr {[track_y $net] + 0.15}]
        if {$kind eq "G"} {
            if {![ringless $shape]} {
                set y [expr {$y - 0.025}]
            }
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
            square via1 $x $y 0.2
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } elseif {$shape in $small} {
            set side [expr {$cx + ($px < 0 ? -$jog : $jog)}]
            square via1 $x $y 0.2
            rect metal2 [expr {$x - ($px < 0 ? -0.15 : 0.15)}] [expr {$y - 0.1}] [expr {$side + ($px < 0 ? -0.1 : 0.1)}] [expr {$y + 0.1}]
            set x $side
        } else {
            square via1 $x $y 0.2
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
        # riser up or down to the track, at least 0.75 um long for the least Metal2 area
        set low [expr {min($y - 0.1, [track_y $net] - 0.15)}]
        set high [expr {max($y + 0.1, $top)}]
        if {$high - $low < 0.75} {
            set low [expr {$high - 0.75}]
        }
        rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        track_cut via2 $x [track_y $net]
    }
}
foreach entry $rowP {
    lassign $entry name shape well nets
    set cx [dict get $centresP $name]
    set cy [centre_y $shape P]
    place comparator_$shape $cx $cy
    widen_gate $shape $cx $cy
    foreach pin [pins $shape $nets P] {
        lassign $pin kind net px py
        set x [expr {$cx + $px}]
        set y [expr {$cy + $py}]
        if {$kind eq "G"} {
            if {![ringless $shape]} {
                set y [expr {$y + 0.025}]
            }
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
            square via1 $x $y 0.2
            cut via2 $x $y
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            rect metal3 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } elseif {$shape in $small} {
            set side [expr {$cx + ($px < 0 ? -$jog - 0.15 : $jog + 0.15)}]
            square via1 $x $y 0.2
            rect metal2 [expr {$x - ($px < 0 ? -0.15 : 0.15)}] [expr {$y - 0.15}] $side [expr {$y + 0.15}]
            set x [expr {$cx + ($px < 0 ? -$jog : $jog)}]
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
        track_cut via3 $x [track_y $net]
    }
}

puts "comparator: wells and body rails"
# Devices of one group: their shapes, the lowest and highest edge, and the right end of
# the ringed ones
proc group_span {row left right} {
    global centres$row row$row
    set low 1e9
    set high -1e9
    set ringEnd ""
    set kinds {}
    foreach entry [set row$row] {
        lassign $entry name shape body nets
        set cx [dict get [set centres$row] $name]
        if {$cx > $left && $cx < $right} {
            lassign [extent $shape $row] lo hi
            set low [expr {min($low, $lo)}]
            set high [expr {max($high, $hi)}]
            lappend kinds $shape
            if {![ringless $shape]} {
                set ringEnd [expr {$cx + [half_width $shape]}]
            }
        }
    }
    return [list $low $high $ringEnd $kinds]
}

# Side tap of a group without rings, 0.4 by 0.8 um, with Metal1 over it
proc side_tap {tie y pmos} {
    set kind [expr {$pmos ? "hvnsubdiff" : "hvpsubdiff"}]
    rect $kind [expr {$tie - 0.2}] [expr {$y - 0.4}] [expr {$tie + 0.2}] [expr {$y + 0.4}]
    rect ${kind}cont [expr {$tie - 0.13}] [expr {$y - 0.33}] [expr {$tie + 0.13}] [expr {$y + 0.33}]
    rect metal1 [expr {$tie - 0.2}] [expr {$y - 0.4}] [expr {$tie + 0.2}] [expr {$y + 0.4}]
}

# Tap strip along a group without rings, from its tie to its right end
proc tap_strip {tie right y pmos} {
    set kind [expr {$pmos ? "hvnsubdiff" : "hvpsubdiff"}]
    rect $kind [expr {$tie - 0.2}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    rect ${kind}cont [expr {$tie - 0.13}] [expr {$y - 0.08}] [expr {$right - 0.07}] [expr {$y + 0.08}]
    rect metal1 [expr {$tie - 0.2}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

# The NMOS group is tapped along its far side, since it is longer than the 20 um that
# latch-up allows from a tie; the short PMOS groups below the channel at their left end
foreach group $groupsN {
    lassign $group well left right
    set tie [expr {$left - 0.5}]
    lassign [group_span N $left $right] low high ringEnd kinds
    set pmos [is_pmos [lindex $kinds 0]]
    if {$pmos} {
        set tapY [expr {$railN - 0.9}]
        side_tap $tie $tapY 1
        side_tap [expr {$right + 0.5}] $tapY 1
    } else {
        # clear of the gates' pSD rule by 0.4 um below the poly ends
        set tapY [expr {$low - 0.5}]
        tap_strip $tie [expr {$right - 0.15}] $tapY 0
    }
    if {$pmos} {
        rect nwell [expr {$tie - 0.82}] [expr {min($low, $tapY - 1.02)}] [expr {$right + 1.32}] [expr {$railN + 0.2}]
    }
    cut via1 $tie $tapY
    rect metal2 [expr {$tie - 0.1}] $tapY [expr {$tie + 0.1}] [expr {[track_y $well] + 0.15}]
    track_cut via2 $tie [track_y $well]
}
foreach group $groupsP {
    lassign $group well left right
    set tie [expr {$left - 0.5}]
    lassign [group_span P $left $right] low high ringEnd kinds
    if {$ringEnd ne ""} {
        # rings joined on a rail along the channel
        rect metal1 [expr {$tie - 0.15}] [expr {$railP - 0.08}] $ringEnd [expr {$railP + 0.08}]
        set top $high
        foreach shape $kinds {
            if {![ringless $shape]} {
                set top [expr {max($top, $railP + 2 * [ring_offset $shape] + 0.8)}]
            }
        }
        rect nwell [expr {$left - 0.4}] [expr {$railP - 0.8}] [expr {$right + 0.47}] $top
        set tieY $railP
    } else {
        set tieY [expr {$high - 0.62 + 0.65}]
        tap_strip $tie [expr {$right - 0.15}] $tieY 1
        rect nwell [expr {$tie - 0.82}] [expr {$railP - 0.2}] [expr {$right + 0.47}] [expr {$tieY + 0.77}]
    }
    cut via1 $tie $tieY
    cut via2 $tie $tieY
    cut via3 $tie $tieY
    rect metal2 [expr {$tie - 0.1}] [expr {$tieY - 0.15}] [expr {$tie + 0.1}] [expr {$tieY + 0.6}]
    rect metal3 [expr {$tie - 0.1}] [expr {$tieY - 0.15}] [expr {$tie + 0.1}] [expr {$tieY + 0.6}]
    rect metal4 [expr {$tie - 0.1}] [expr {[track_y $well] - 0.15}] [expr {$tie + 0.1}] $tieY
    track_cut via3 $tie [track_y $well]
}

puts "comparator: capacitors"
# XCREP centred on the two rows, so that it adds nothing to the cell's height
set rowsBottom $railN
foreach entry $rowN {
    set rowsBottom [expr {min($rowsBottom, [lindex [extent [lindex $entry 1] N] 0])}]
}
set rowsTop $railP
foreach entry $rowP {
    set rowsTop [expr {max($rowsTop, [lindex [extent [lindex $entry 1] P] 1])}]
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
    track_cut via3 $bx [track_y vss]
    # top plate over TopMetal1 to a stack beside the plate
    set ty [track_y $net]
    track_cut via3 $drop $ty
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
    rect metal3 $a [expr {$y - $halfTrack}] $b [expr {$y + $halfTrack}]
    port_label $net [expr {$a + 0.2}] $y metal3
}

puts "comparator: shields"
# Each shield drops to the vss track on Metal4, clear of the P row's Metal4 and the
# capacitors' stacks; the NMOS row rises on Metal2 and does not interfere
set busy $busyMetal4
foreach cap $capPlan {
    lassign $cap name shape net left side drop
    lappend busy [expr {$left + 0.3}] $drop
}
lassign [dict get $span vss] vssLeft vssRight
foreach shield $shields {
    lassign $shield track a b
    set y [expr {$track * $pitch}]
    rect metal3 $a [expr {$y - $halfTrack}] $b [expr {$y + $halfTrack}]
    port_label vss [expr {$a + 0.2}] $y metal3
    set x [expr {max($a, $vssLeft) + 0.3}]
    while 1 {
        if {$x > min($b, $vssRight) - 0.3} {
            error "comparator: no room for the stub of the shield on track $track"
        }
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
    track_cut via3 $x $y
    rect metal4 [expr {$x - 0.1}] [expr {[track_y vss] - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    track_cut via3 $x [track_y vss]
}

puts "comparator: writing GDS"
select top cell
puts "comparator: bounding box [box values]"
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
