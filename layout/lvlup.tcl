# BETSI level shifter layout

drc off
snap internal
units microns
load lvlup

source [file join [file dirname [info script]] kit_steps.tcl]

# Generate one device shape without a ring and keep its terminals. Gate contacts face
# the routing between the rows: on top of the NMOS, below the PMOS.
proc shape {name type params row} {
    global shapes
    set base {guard 0 viagate 0 viasrc 0 viadrn 0 nf 1 conn_gates 1}
    if {$row eq "N"} {
        set base [dict merge $base {topc 1 botc 0}]
    } else {
        set base [dict merge $base {topc 0 botc 1}]
    }
    set params [dict merge $base $params]
    set terminals [device $type lvlup_$name $params]
    dict set terminals fingers [dict get $params nf]
    dict set terminals width [dict get $params w]
    dict set shapes $name $terminals
}

puts "lvlup: generating devices"
set shapes [dict create]
shape ninput   sg13_lv_nmos {w 1 l 0.13} P
shape pinput   sg13_lv_pmos {w 2 l 0.13} P
shape npull    sg13_hv_nmos {w 2.5 l 0.45 nf 4} N
shape noutput  sg13_hv_nmos {w 2 l 0.45} N
shape pcross   sg13_hv_pmos {w 1 l 1} P
shape poutput  sg13_hv_pmos {w 2 l 0.4 nf 2} P

# Diffusion strips of one shape from the left: x offset and terminal
proc strips {shape} {
    global shapes
    if {[dict get $shapes $shape fingers] == 1} {
        return [list [list [lindex [dict get $shapes $shape D] 0] D] [list [lindex [dict get $shapes $shape S] 0] S]]
    }
    set x0 [lindex [dict get $shapes $shape D0] 0]
    set pitch [expr {[lindex [dict get $shapes $shape S1] 0] - $x0}]
    set result {}
    for {set k 0} {$k <= [dict get $shapes $shape fingers]} {incr k} {
        lappend result [list [expr {$x0 + $k * $pitch}] [expr {$k % 2 ? "S" : "D"}]]
    }
    return $result
}

# Diffusion extent of one shape: left, right, bottom and top offsets
proc diffusion {shape} {
    global shapes
    set xs {}
    foreach strip [strips $shape] {
        lappend xs [lindex $strip 0]
    }
    set y [lindex [dict get $shapes $shape [expr {[dict get $shapes $shape fingers] == 1 ? "D" : "D0"}]] 1]
    set half [expr {[dict get $shapes $shape width] / 2.0}]
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] \
        [expr {$y - $half}] [expr {$y + $half}]]
}

# Rows: instance, shape, left edge of its diffusion, terminal nets. The NMOS diffusions
# end at y = 0 and the PMOS ones start at y = rowP. The thin inverter shares the upper
# row: its NMOS sits in the gap that the vlogic and vdd wells must keep between them.
set rowP 1.25
set gap 0.25
set placed {}
proc put {name shape row left nets} {
    global placed rowP
    lassign [diffusion $shape] l r b t
    set cx [q [expr {$left - $l}]]
    set cy [q [expr {$row eq "N" ? -$t : $rowP - $b}]]
    lappend placed [list $name $shape $row $cx $cy $nets]
    return [expr {$left + $r - $l}]
}
# Wells on different nets keep 1.8 um apart, and a thick-oxide PMOS 0.62 um inside its well
set x 0.31
set x [put MPI pinput P $x {D in_b S vlogic G in}]
set wellLogic [expr {$x + 0.31}]
set x [expr {$wellLogic + 0.31}]
set x [put MNI ninput P $x {D in_b S vss G in}]
set wellLeft [expr {max($x + 0.31, $wellLogic + 1.8)}]
set x [expr {$wellLeft + 0.62}]
set pStart $x
set x [put MP3 poutput P $x {D out S vdd G xn}]
set tapLeft [expr {$x + $gap}]
set x [put MP1 pcross P $tapLeft {D xn S vdd G xp}]
set x [put MP2 pcross P [expr {$x + $gap}] {D xp S vdd G xn}]
set tapRight $x
set x [put MP4 poutput P [expr {$x + $gap}] {D out_b S vdd G xp}]
set wellRight [expr {$x + 0.62}]
# NMOS row centred under the PMOS
set nWidth 0
foreach shape {noutput npull npull noutput} {
    lassign [diffusion $shape] l r
    set nWidth [expr {$nWidth + $r - $l + $gap}]
}
set nWidth [expr {$nWidth - $gap}]
set x [q [expr {($wellRight - $nWidth) / 2.0}]]
set nStart $x
set x [put MN3 noutput N $x {D out S vss G xn}]
set x [put MN1 npull N [expr {$x + $gap}] {D xn S vss G in}]
set x [put MN2 npull N [expr {$x + $gap}] {D xp S vss G in_b}]
set x [put MN4 noutput N [expr {$x + $gap}] {D out_b S vss G xp}]
set nEnd $x

# Pins: kind, net, x, y. Gates take one contact each; the thin devices' strips step
# out sideways, since their gate contact is too close for a riser beside it.
set thin {ninput pinput}
proc pins {shape cx cy row nets} {
    global shapes thin
    set result {}
    lassign [diffusion $shape] l r b t
    set middle [expr {$cy + ($b + $t) / 2.0}]
    foreach strip [strips $shape] {
        lassign $strip px pin
        lappend result [list $pin [dict get $nets $pin] [expr {$cx + $px}] $middle]
    }
    set gy [expr {$row eq "N" ? $cy + $t + 0.22 : $cy + $b - 0.22}]
    switch $shape {
        npull {set gx -1.245}
        default {set gx 0}
    }
    lappend result [list G [dict get $nets G] [expr {$cx + $gx}] $gy]
    return $result
}

# Channel nets: sources go to their rails on Metal1 and need no track
set stubs {}
foreach device $placed {
    lassign $device name shape row cx cy nets
    foreach pin [pins $shape $cx $cy $row $nets] {
        lassign $pin kind net x y
        if {$kind eq "S" && $shape ne "ninput"} {
            continue
        }
        if {$shape in $thin && $kind ne "G"} {
            set x [expr {$cx + ($x < $cx ? -0.655 : 0.655)}]
        }
        lappend stubs [list $net $x]
    }
}
# vss reaches its track from a source strip of MN1
foreach device $placed {
    lassign $device name shape row cx cy nets
    if {$name eq "MN1"} {
        set vssRiser [expr {$cx - 0.83}]
        lappend stubs [list vss $vssRiser]
    }
}

# Tracks run on Metal3 over the NMOS row, from the top down, and nets share a track
# where their spans leave 0.6 um between them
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
    set a [expr {$a - 0.15}]
    set b [expr {max($b + 0.15, $a + 0.9)}]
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
set pitch 0.55
set trackTop 0.45
puts "lvlup: [dict size $trackOf] nets on [llength $used] tracks"
proc track_y {net} {
    global trackOf pitch trackTop
    return [expr {$trackTop - [dict get $trackOf $net] * $pitch}]
}

# Metal2 from a pin to its track, at least 0.75 um long for the least Metal2 area
proc riser {x from to} {
    set low [expr {min($from, $to) - 0.15}]
    set high [expr {max($from, $to) + 0.15}]
    if {$high - $low < 0.75} {
        set low [expr {$high - 0.75}]
    }
    rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

puts "lvlup: drawing the devices"
foreach device $placed {
    lassign $device name shape row cx cy nets
    place lvlup_$shape $cx $cy
    foreach pin [pins $shape $cx $cy $row $nets] {
        lassign $pin kind net x y
        if {$kind eq "S" && $shape ne "ninput"} {
            continue
        }
        set track [track_y $net]
        if {$row eq "N"} {
            # NMOS: Metal2 riser to the track
            if {$kind eq "G"} {
                rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
            }
            square via1 $x $y 0.2
            riser $x $y $track
            cut via2 $x $track
            continue
        }
        # PMOS row: stack to Metal4 and drop to the track
        if {$kind eq "G"} {
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
            square via1 $x $y 0.2
            cut via2 $x $y
            rect metal2 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]
            rect metal3 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]
        } elseif {$shape in $thin} {
            set side [expr {$cx + ($x < $cx ? -0.655 : 0.655)}]
            square via1 $x $y 0.2
            rect metal2 [expr {min($x, $side) - 0.15}] [expr {$y - 0.1}] [expr {max($x, $side) + 0.15}] [expr {$y + 0.1}]
            set x $side
            cut via2 $x $y
            rect metal3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
        } else {
            square via1 $x $y 0.2
            cut via2 $x $y
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
            rect metal3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
        }
        cut via3 $x $y
        rect metal4 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        cut via3 $x $track
    }
}

puts "lvlup: rails, taps and wells"
# vss: substrate tap under the NMOS row, its sources strapped down to it
# The tap's pSD keeps 0.4 um from the NMOS gates
set railN -3.1
rect hvpsubdiff [expr {$nStart}] [expr {$railN - 0.15}] $nEnd [expr {$railN + 0.15}]
rect hvpsubdiffcont [expr {$nStart + 0.15}] [expr {$railN - 0.08}] [expr {$nEnd - 0.15}] [expr {$railN + 0.08}]
rect metal1 $nStart [expr {$railN - 0.15}] $nEnd [expr {$railN + 0.15}]
port_label vss [expr {$nStart + 0.3}] $railN metal1
foreach device $placed {
    lassign $device name shape row cx cy nets
    lassign [diffusion $shape] l r b t
    foreach pin [pins $shape $cx $cy $row $nets] {
        lassign $pin kind net x y
        if {$kind eq "S" && $row eq "N"} {
            rect metal1 [expr {$x - 0.13}] $railN [expr {$x + 0.13}] [expr {$cy + $b + 0.1}]
        }
    }
}
square via1 $vssRiser -1.25 0.2
riser $vssRiser -1.25 [track_y vss]
cut via2 $vssRiser [track_y vss]

# vdd: Metal1 rail over the row and a well tap over the cross-coupled pair
set railP [expr {$rowP + 2.0 + 0.28}]
rect nwell $wellLeft [expr {$rowP - 0.62}] $wellRight [expr {$rowP + 2.62}]
rect metal1 $pStart [expr {$railP - 0.08}] [expr {$wellRight - 0.62}] [expr {$railP + 0.08}]
# The well tap keeps clear of the pSD that encloses the PMOS gates by 0.4 um
set tapY [expr {$rowP + 1.0 + 0.5 + 0.15}]
rect hvnsubdiff $tapLeft [expr {$tapY - 0.15}] $tapRight [expr {$tapY + 0.15}]
rect hvnsubdiffcont [expr {$tapLeft + 0.07}] [expr {$tapY - 0.08}] [expr {$tapRight - 0.07}] [expr {$tapY + 0.08}]
rect metal1 $tapLeft [expr {$tapY - 0.15}] $tapRight $railP
port_label vdd [expr {$pStart + 0.3}] $railP metal1

# vlogic: the thin PMOS in a well of its own, tapped above it
set logicTap [expr {$rowP + 2.0 + 0.35 + 0.15}]
rect nwell 0 [expr {$rowP - 0.31}] $wellLogic [expr {$logicTap + 0.15 + 0.24}]
rect nsubdiff 0.31 [expr {$logicTap - 0.15}] [expr {$wellLogic - 0.31}] [expr {$logicTap + 0.15}]
rect nsubdiffcont 0.38 [expr {$logicTap - 0.08}] [expr {$wellLogic - 0.38}] [expr {$logicTap + 0.08}]
port_label vlogic [expr {$wellLogic / 2.0}] $logicTap metal1

# Sources of the upper row strapped to their rails
foreach device $placed {
    lassign $device name shape row cx cy nets
    lassign [diffusion $shape] l r b t
    foreach pin [pins $shape $cx $cy $row $nets] {
        lassign $pin kind net x y
        if {$kind ne "S" || $row ne "P" || $shape eq "ninput"} {
            continue
        }
        set top [expr {$net eq "vlogic" ? $logicTap : ($shape eq "pcross" ? $tapY : $railP)}]
        rect metal1 [expr {$x - 0.13}] [expr {$cy + $t - 0.1}] [expr {$x + 0.13}] $top
    }
}

puts "lvlup: tracks and labels"
dict for {net interval} $span {
    lassign $interval a b
    set y [track_y $net]
    rect metal3 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
    if {$net ni {vss vdd vlogic}} {
        port_label $net [expr {$a + 0.2}] $y metal3
    }
}

puts "lvlup: writing GDS"
select top cell
puts "lvlup: bounding box [box values]"
file mkdir build/layout
gds write build/layout/lvlup.gds
quit -noprompt
