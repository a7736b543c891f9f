# Kit steps shared by the cell scripts

# Snap to the 5 nm grid
proc q {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] \
        [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One cut with vertical end caps on both metals
proc cut {via x y} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $metals $via] {
        if {$metal eq "metal1"} {
            square metal1 $x $y 0.3
        } else {
            rect $metal [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
    }
    square $via $x $y 0.2
}

# Generated devices
proc device {type cell params} {
    set parameters [sg13g2::${type}_check [dict merge [sg13g2::${type}_defaults] $params]]
    cellname create $cell
    pushstack $cell
    sg13g2::${type}_draw $parameters
    set terminals {}
    foreach name {D S G B D0 S1 G0 G1 R1 R2} {
        if {![catch {findlabel $name}]} {
            set where [box values]
            dict set terminals $name [list [lindex $where 0] [lindex $where 1]]
        }
    }
    select top cell
    set terminals [dict merge $terminals [dict create bbox [box values]]]
    erase labels
    popstack
    return $terminals
}

proc place {cell x y} {
    box values [q $x] [q $y] [q $x] [q $y]
    getcell $cell child 0 0
}

# Label a port on metal
proc port_label {name x y layer} {
    box values [q [expr {$x - 0.05}]] [q [expr {$y - 0.05}]] [q [expr {$x + 0.05}]] [q [expr {$y + 0.05}]]
    label $name c $layer
}
