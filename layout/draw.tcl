proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Generate a device once, drop the placed copy, and keep its cell
proc device {kind args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind probe {*}$args
    set cell [instance list celldef probe]
    select cell probe
    delete
    select clear
    return $cell
}

# A generator cell is symmetric about its origin, so its origin goes to (x, y).
proc center {name x y} {
    select cell $name
    set bounds [select bbox]
    set dx [expr {round($x / 0.005 - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0)}]
    set dy [expr {round($y / 0.005 - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0)}]
    if {$dx != 0} {move e $dx}
    if {$dy != 0} {move n $dy}
    select clear
}

proc place {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$args
    center $name $x $y
}

proc place_turned {name device x y args} {
    place $name $device $x $y {*}$args
    select cell $name
    clockwise 90
    center $name $x $y
}

set port_index 0
proc pin {name layer x y} {
    global port_index
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make [incr port_index]
    select clear
}
