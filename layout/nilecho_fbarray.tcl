drc off
snap internal
cellname rename (UNNAMED) nilecho_fbarray
load nilecho_fbarray

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via3 {x y} {
    square metal3 $x $y 0.3
    square metal4 $x $y 0.3
    square via3 $x $y 0.16
}

proc via4 {x y} {
    square metal5 $x $y 0.8
    square via4 $x $y 0.59
}

proc put {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    select clear
}

# Bounding box of the metal1 inside a search box, in internal units
proc metal1_in {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    select clear
    select area metal1
    set found [select bbox]
    select clear
    return $found
}

# Outline and guard ring of a generated device cell
proc outline {bounds} {
    return [dict create \
        half [expr {[lindex $bounds 2] * 0.005}] \
        ring [expr {[lindex $bounds 3] * 0.005 + 0.085}] \
        ringlow [expr {[lindex $bounds 1] * 0.005 - 0.085}]]
}

# Terminal geometry of a one-finger transistor, from its own shapes
proc measure {cell} {
    load $cell
    set bounds [property FIXED_BBOX]
    set all [metal1_in -200um -200um 200um 200um]
    set top [expr {[lindex $all 3] * 0.005}]
    set bottom [expr {[lindex $all 1] * 0.005}]
    set left [metal1_in -200um [um [expr {$top - 0.01}]] 0um [um $top]]
    set right [metal1_in 0um [um [expr {$top - 0.01}]] 200um [um $top]]
    set gate [metal1_in -200um [um $bottom] 200um [um [expr {$bottom + 0.01}]]]
    load nilecho_fbarray
    return [dict merge [outline $bounds] [dict create \
        top $top bottom $bottom \
        sx [expr {([lindex $left 0] + [lindex $left 2]) * 0.0025}] \
        dx [expr {([lindex $right 0] + [lindex $right 2]) * 0.0025}] \
        gx [expr {([lindex $gate 0] + [lindex $gate 2]) * 0.0025}]]]
}

# Strip and gate pad geometry of a multi-finger transistor, from its own shapes.
# Strips are listed left to right. The pad is the bottom poly contact of the
# first finger.
proc measure_fingers {cell nf} {
    load $cell
    set bounds [property FIXED_BBOX]
    set all [metal1_in -200um -200um 200um 200um]
    set left [expr {[lindex $all 0] * 0.005 + 0.115}]
    set right [expr {[lindex $all 2] * 0.005 - 0.115}]
    set top [expr {[lindex $all 3] * 0.005}]
    set pitch [expr {($right - $left) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$left + $k * $pitch}] }
    set gx [expr {$left + $pitch / 2}]
    box [um [expr {$gx - 0.1}]] [um [expr {-$top - 0.5}]] [um [expr {$gx + 0.1}]] [um [expr {-$top - 0.05}]]
    select area locali
    set pad [select bbox]
    select clear
    load nilecho_fbarray
    return [dict merge [outline $bounds] [dict create \
        top $top strips $strips pitch $pitch \
        gx $gx gy [expr {([lindex $pad 1] + [lindex $pad 3]) * 0.0025}]]]
}

# UNIT CELL
# The kit's unit carries its met3 plate up to a met4 strip on its right edge, so
# a dummy shorts its top plate to that strip.
set unit [device cap_mim_m3_1 w 6.1 l 6.1]
set pitch_x 8.0
set top_x -0.73                         ;# centre of the top plate
set track_in 3.5
set track_out 3.9

# ARRAY MAP
# Columns 0 and 17 and the first and last rows are dummies, each with its top plate
# bridged to its own met3 strip, so that it extracts as a shorted device. Upper
# case units hang on the row's upper track, lower case on its lower track.
#   G g  vgn vgp (input rows, met3 on inp; base units of the feedback row, on out)
#   A a  nan nap    B b  nbn nbp    x  dummy
set rows {
    {out xxxxxxxxxxxxxxxxxx}
    {out xBbbBBbbBbBBbbBBbx}
    {out xBbbBBbbBbBBbbBBbx}
    {out xBbbBBbbBbBBbbBBbx}
    {inp xGggGGggGgGGggGGgx}
    {out xAaAaaAAGgaaAaAaAx}
    {out xBbbBBbbBbBBbbBBbx}
    {inp xGggGGggGgGGggGGgx}
    {out xBbbBBbbBbBBbbBBbx}
    {out xBbbBBbbBbBBbbBBbx}
    {out xBbbBBbbBbBBbbBBbx}
    {out xxxxxxxxxxxxxxxxxx}
}
array set upper {G vgn A nan B nbn}
array set lower {g vgp a nap b nbp}
set af 5                                ;# the feedback row, under an input row

# Rows next to an input row sit further off, to make room for the inp shield
# between their tracks.
set row_y {}
set y 0.0
set previous out
foreach row $rows {
    set bottom [lindex $row 0]
    if {[llength $row_y] > 0} {
        if {$bottom eq "inp" || $previous eq "inp"} {
            set y [expr {$y - 9.2}]
        } else {
            set y [expr {$y - 8.2}]
        }
    }
    lappend row_y $y
    set previous $bottom
}

# BUSES
# met5 buses at the left join the rows' tracks, the held ones 6 um off the group
# ones. inp runs down a met3 bus at the left edge, out down one at the right edge.
array set bus_x {nan -10.0 nap -13.2 nbn -16.4 nbp -19.6 vgn -27.2 vgp -30.4}
set array_right [expr {17 * $pitch_x + 3.98}]
set out_bus_left [expr {$array_right + 1.5}]
set out_bus_right [expr {$out_bus_left + 4.0}]
set inp_bus_left -7.5
set inp_bus_right -5.5

# UNITS AND TRACKS
set track_ends {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set bottom [lindex [lindex $rows $r] 0]
    set map [lindex [lindex $rows $r] 1]
    set cy [lindex $row_y $r]
    set last_col(up) -1
    set last_col(down) -1

    for {set c 0} {$c < 18} {incr c} {
        set cx [expr {$c * $pitch_x}]
        set code [string index $map $c]
        if {($r == $af || $r == $af - 1) && [string match {[Gg]} [string index [lindex $rows $af 1] $c]]} {
            # A jumper's via4 lands on these top plates, which Magic allows only
            # on paint of the same cell, so they are flattened.
            set before [cellname list childinst nilecho_fbarray]
            put $unit $cx $cy
            foreach inst [cellname list childinst nilecho_fbarray] {
                if {[lsearch -exact $before $inst] < 0} { select cell $inst; flatten -doinplace; select clear }
            }
        } else {
            put $unit $cx $cy
        }
        set tx [expr {$cx + $top_x}]
        if {$code eq "x"} {
            rect metal4 [expr {$cx + 2.0}] [expr {$cy - 0.5}] [expr {$cx + 3.6}] [expr {$cy + 0.5}]
        } elseif {$bottom eq "out" && [string match {[Gg]} $code]} {
            # base units reach the input row above with a met5 jumper
        } elseif {[info exists upper($code)]} {
            rect metal4 [expr {$tx - 0.5}] [expr {$cy + 2.8}] [expr {$tx + 0.5}] [expr {$cy + $track_out}]
            set row_net(up) $upper($code)
            set last_col(up) $c
        } else {
            rect metal4 [expr {$tx - 0.5}] [expr {$cy - 2.8}] [expr {$tx + 0.5}] [expr {$cy - $track_out}]
            set row_net(down) $lower($code)
            set last_col(down) $c
        }
    }

    # met3 strip of the row, out to its bus
    if {$bottom eq "inp"} {
        rect metal3 $inp_bus_left [expr {$cy - 4.7}] $array_right [expr {$cy + 4.7}]
    } else {
        rect metal3 -3.98 [expr {$cy - 3.25}] $out_bus_right [expr {$cy + 3.25}]
    }

    # tracks, each to a via4 on its bus
    foreach side {up down} sign {1 -1} {
        if {$last_col($side) < 0} continue
        set name $row_net($side)
        set xb $bus_x($name)
        set xe [expr {$last_col($side) * $pitch_x + $top_x + 0.5}]
        rect metal4 [expr {$xb - 0.59}] [expr {$cy + $sign * $track_in}] $xe [expr {$cy + $sign * $track_out}]
        set yv [expr {$cy + $sign * ($track_out - 0.59)}]
        via4 $xb $yv
        lappend track_ends [list $name $xb $yv]
    }

    # inp shields between an input row's tracks and its neighbours'
    if {$bottom eq "inp"} {
        foreach sign {1 -1} {
            set y1 [expr {$cy + $sign * 4.2}]
            set y2 [expr {$cy + $sign * 4.6}]
            rect metal4 [expr {$bus_x(vgp) - 1.0}] $y1 [expr {$array_right - 0.3}] $y2
            for {set xv 0.0} {$xv < $array_right - 1.0} {set xv [expr {$xv + 8.0}]} {
                rect via3 [expr {$xv - 0.16}] [expr {$cy + $sign * 4.24}] [expr {$xv + 0.16}] [expr {$cy + $sign * 4.56}]
            }
        }
    }
}

# base units of the feedback row to the input row above
for {set c 0} {$c < 18} {incr c} {
    set code [string index [lindex [lindex $rows $af] 1] $c]
    if {![string match {[Gg]} $code]} continue
    set tx [expr {$c * $pitch_x + $top_x}]
    set y1 [lindex $row_y $af]
    set y2 [lindex $row_y [expr {$af - 1}]]
    via4 $tx $y1
    via4 $tx $y2
    rect metal5 [expr {$tx - 0.8}] $y1 [expr {$tx + 0.8}] $y2
}

# met3 buses
set top_y [expr {[lindex $row_y 0] + 3.25}]
set bottom_y [expr {[lindex $row_y end] - 3.25}]
rect metal3 $out_bus_left $bottom_y $out_bus_right $top_y
rect metal3 $inp_bus_left [expr {[lindex $row_y 7] - 4.7}] $inp_bus_right [expr {[lindex $row_y 4] + 4.7}]

# SWITCH DEVICES
# Drain and source leave upwards to met2 rails and the gate downwards to the
# control rails. One-finger transistors have their gate contact below, and the
# wide pfets are parallel copies of them. The gain switches' nfets and the wide
# holder are multi-finger devices (w/l x nf, w per finger), so that a held node
# sits on their shared inner strips only and carries the least n-diffusion.
set nfet {}
foreach {w l} {0.42 0.3  0.5 0.5  0.42 0.15  1 0.5  4 0.15  1 0.15} {
    dict set nfet $w/$l [device nfet_01v8 w $w l $l topc 0]
}
# At l = 0.15 the kit alternates the poly contacts of a multi-finger device top
# and bottom. Their metal is left off, so that the strips' met1 passes over the
# top ones, and a poly bar below joins the fingers.
foreach {w l nf} {2 0.15 2  5 0.15 2  5 0.15 8  4 0.15 4} {
    dict set nfet ${w}/${l}x$nf [device nfet_01v8 w $w l $l nf $nf topc 0 viagate 0]
}
set pfet {}
foreach {w l} {0.42 0.3  0.5 0.5  1 0.5  4 0.15  10 0.15} {
    dict set pfet $w/$l [device pfet_01v8 w $w l $l topc 0]
}
set shape {}
foreach {size cell} [concat $nfet $pfet] {
    if {[regexp {x(\d+)$} $size -> nf]} {
        dict set shape $cell [measure_fingers $cell $nf]
    } else {
        dict set shape $cell [measure $cell]
    }
}

# SWITCH ROWS
# type, w/l, left and right terminal, gate. A multi-finger device takes its left
# terminal on the outer strips and every second one, and its right terminal on
# the strips between. Held-gate devices sit at the left of each row and
# group-node devices at the right, so that no rail of a group node passes a held
# gate's terminals.
set n_row {
    n 0.42/0.3 vgn vgn azb
    n 0.5/0.5 vgn vgn azb
    n 5/0.15x2 midb vgn gb
    n 2/0.15x2 mida vgn ga
    n 0.5/0.5 mtan vgn az
    n 0.5/0.5 vgn mtbn az
    n 1/0.15 midb vbn gbb
    n 1/0.15 mida vbn gab
    n 0.42/0.15 mtan vbn azb
    n 0.42/0.15 mtbn vbn azb
    n 5/0.15x8 midb nbn gb
    n 4/0.15 nan mida ga
    n 0.5/0.5 nan mtan az
    n 1/0.5 mtbn nbn az
}
set p_row {
    n 0.42/0.3 vgp vgp azb
    n 0.5/0.5 vgp vgp azb
    n 5/0.15x2 mpb vgp gb
    n 2/0.15x2 mpa vgp ga
    n 0.5/0.5 mtap vgp az
    n 0.5/0.5 vgp mtbp az
    n 4/0.15x4 vref mpb gbb
    n 4/0.15 mpa vref gab
    n 0.42/0.15 mtap vref azb
    n 0.42/0.15 mtbp vref azb
    gap
    p 0.42/0.3 vgp vgp az
    p 0.5/0.5 vgp vgp az
    p 10/0.15 vgp mpb gbb
    p 10/0.15 mpb vgp gbb
    p 10/0.15 vgp mpb gbb
    p 10/0.15 mpb vgp gbb
    p 4/0.15 vgp mpa gab
    p 4/0.15 mpa vgp gab
    p 0.5/0.5 mtap vgp azb
    p 0.5/0.5 vgp mtbp azb
    p 10/0.15 mpb nbp gbb
    p 10/0.15 nbp mpb gbb
    p 10/0.15 mpb nbp gbb
    p 10/0.15 nbp mpb gbb
    p 10/0.15 mpb nbp gbb
    p 10/0.15 nbp mpb gbb
    p 10/0.15 mpb nbp gbb
    p 10/0.15 nbp mpb gbb
    p 4/0.15 mpa nap gab
    p 4/0.15 nap mpa gab
    p 0.5/0.5 nap mtap azb
    p 1/0.5 nbp mtbp azb
    gap
    n 5/0.15x8 mpb nbp gb
    n 4/0.15 nap mpa ga
    n 0.5/0.5 nap mtap az
    n 1/0.5 mtbp nbp az
}

# Devices stand 0.5 um apart, their guard rings joined by li, since rings that
# overlap between cells put contacts on top of each other.
set ring_gap 0.5
proc bridge {x_edge y} {
    global ring_gap
    rect locali [expr {$x_edge - 0.085}] [expr {$y - 0.2}] [expr {$x_edge + $ring_gap + 0.085}] [expr {$y + 0.2}]
}

# poly bar under the fingers, and met1 on the first bottom contact
proc finger_gate {s x yc} {
    set strips [dict get $s strips]
    set pitch [dict get $s pitch]
    set y_diff [expr {$yc - [dict get $s top]}]
    rect poly [expr {$x + [lindex $strips 0] + $pitch / 2 - 0.165}] [expr {$y_diff - 0.44}] \
        [expr {$x + [lindex $strips end] - $pitch / 2 + 0.165}] [expr {$y_diff - 0.11}]
    set gx [expr {$x + [dict get $s gx]}]
    set gy [expr {$yc + [dict get $s gy]}]
    square viali $gx $gy 0.085
    rect metal1 [expr {$gx - 0.145}] [expr {$gy - 0.115}] [expr {$gx + 0.145}] [expr {$gy + 0.115}]
}

proc place_row {devices x0 yc} {
    global nfet pfet shape ring_gap
    set terminals {}
    set gates {}
    set x [expr {$x0 - $ring_gap}]
    set top -1e9
    set bottom 1e9
    set i 0
    set previous ""
    set well {}
    while {$i < [llength $devices]} {
        set kind [lindex $devices $i]
        if {$kind eq "gap"} {
            set x [expr {$x + 2.5}]
            set previous ""
            incr i
            continue
        }
        lassign [lrange $devices [expr {$i + 1}] [expr {$i + 4}]] size left right gate
        incr i 5
        set cell [dict get [expr {$kind eq "n" ? $nfet : $pfet}] $size]
        set s [dict get $shape $cell]
        if {$previous ne ""} { bridge $x $yc }
        set x [expr {$x + $ring_gap + [dict get $s half]}]
        put $cell $x $yc
        if {[dict exists $s strips]} {
            set k 0
            foreach xs [dict get $s strips] {
                lappend terminals [list [expr {$k % 2 ? $right : $left}] [expr {$x + $xs}] [expr {$yc + [dict get $s top]}]]
                incr k
            }
            finger_gate $s $x $yc
            lappend gates [list $gate [expr {$x + [dict get $s gx]}] [expr {$yc + [dict get $s gy] - 0.1}]]
        } else {
            lappend terminals [list $left [expr {$x + [dict get $s sx]}] [expr {$yc + [dict get $s top]}]]
            lappend terminals [list $right [expr {$x + [dict get $s dx]}] [expr {$yc + [dict get $s top]}]]
            lappend gates [list $gate [expr {$x + [dict get $s gx]}] [expr {$yc + [dict get $s bottom]}]]
        }
        set top [expr {max($top, $yc + [dict get $s ring])}]
        set bottom [expr {min($bottom, $yc + [dict get $s ringlow])}]
        if {$kind eq "p"} {
            set x1 [expr {$x - [dict get $s half] - 0.265}]
            set x2 [expr {$x + [dict get $s half] + 0.265}]
            set y1 [expr {$yc + [dict get $s ringlow] - 0.18}]
            set y2 [expr {$yc + [dict get $s ring] + 0.18}]
            if {$well eq ""} {
                set well [list $x1 $y1 $x2 $y2]
            } else {
                lassign $well a b c d
                set well [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
            }
        }
        set x [expr {$x + [dict get $s half]}]
        set previous $kind
    }
    if {$well ne ""} { rect nwell {*}$well }
    return [list $terminals $gates $top $bottom $x $well]
}

# Each net gets one met2 rail level. Terminals leave on met1 to a via1 on it.
proc rails {terminals order y0 step extend} {
    set level 0
    set span {}
    foreach net $order {
        if {$net eq "-"} { incr level; continue }
        set y [expr {$y0 + $step * $level}]
        set xs {}
        foreach t $terminals {
            lassign $t name x yt
            if {$name ne $net} continue
            lappend xs $x
            rect metal1 [expr {$x - 0.115}] $yt [expr {$x + 0.115}] $y
            via1 $x $y
        }
        if {[dict exists $extend $net]} { lappend xs {*}[dict get $extend $net] }
        if {[llength $xs] > 0} {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
            dict set span $net [list $x1 $x2 $y]
        }
        incr level
    }
    return $span
}

proc gate_rails {gates order y0 step} {
    set level 0
    set span {}
    foreach net $order {
        set y [expr {$y0 - $step * $level}]
        set xs {}
        foreach g $gates {
            lassign $g name x yb
            if {$name ne $net} continue
            lappend xs $x
            rect metal1 [expr {$x - 0.13}] [expr {$yb + 0.05}] [expr {$x + 0.13}] $y
            via1 $x $y
        }
        dict set span $net [list [expr {[tcl::mathfunc::min {*}$xs]}] [expr {[tcl::mathfunc::max {*}$xs]}] $y]
        incr level
    }
    return $span
}

# BANK FLOOR PLAN
# The vss spine and the control verticals stand at the far left, then the two
# device rows: the vgn half above, the vgp half below.
set x_left -131.0
set x_spine [expr {$x_left - 7.5}]
set y_n -14.0
set rail_step 0.7
set gate_order {ga gb gab gbb az azb}

set x0 [expr {$x_left + 2.0}]

lassign [place_row $n_row $x0 $y_n] n_terms n_gates n_top n_bottom n_end n_well
# vbn and vref run under the held rail along its whole length as a shield
set n_order {nan nbn midb mida mtan mtbn - - vbn - - vgn}
set n_rail0 [expr {$n_top + 1.0}]
set n_span [rails $n_terms $n_order $n_rail0 $rail_step \
    [dict create vgn $bus_x(vgn) nan $bus_x(nan) nbn $bus_x(nbn) vbn [list [expr {$x_spine + 1.0}] $bus_x(vgn)]]]
set n_gate0 [expr {$n_bottom - 1.0}]
set n_gspan [gate_rails $n_gates $gate_order $n_gate0 $rail_step]

set p_rail_top [expr {$n_gate0 - $rail_step * [llength $gate_order] - 0.6}]
set p_order {nap nbp mpb mpa mtap mtbp vref - - vgp}
# the tallest device of the lower row is the wide pfet
set p_half [dict get [dict get $shape [dict get $pfet 10/0.15]] ring]
set p_rail0 [expr {$p_rail_top - $rail_step * ([llength $p_order] - 1)}]
set y_p [expr {$p_rail0 - 1.0 - $p_half}]
lassign [place_row $p_row $x0 $y_p] p_terms p_gates p_top p_bottom p_end p_well
set p_span [rails $p_terms $p_order $p_rail0 $rail_step \
    [dict create vgp $bus_x(vgp) nap $bus_x(nap) nbp $bus_x(nbp) vref [list [expr {$x_spine + 1.0}] $bus_x(vgp)]]]
set p_gate0 [expr {$p_bottom - 1.4}]
set p_gspan [gate_rails $p_gates $gate_order $p_gate0 $rail_step]

# control verticals join the two rows' control rails
set k 0
foreach net $gate_order {
    set xv [expr {$x_left - 2.0 - 0.8 * $k}]
    set yn [lindex [dict get $n_gspan $net] 2]
    set yp [lindex [dict get $p_gspan $net] 2]
    rect metal1 [expr {$xv - 0.15}] $yp [expr {$xv + 0.15}] $yn
    via1 $xv $yn
    via1 $xv $yp
    rect metal2 [expr {$xv - 0.16}] [expr {$yn - 0.15}] [lindex [dict get $n_gspan $net] 1] [expr {$yn + 0.15}]
    rect metal2 [expr {$xv - 0.16}] [expr {$yp - 0.15}] [lindex [dict get $p_gspan $net] 1] [expr {$yp + 0.15}]
    pin $net metal1 $xv [expr {($yn + $yp) / 2}]
    incr k
}

# TAPS
# Only vss taps the substrate. The rings of the nfets at both ends of the rows
# reach the vss spine on met2. The pfet rings go to vdd.
proc ring_tap {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.35}] [expr {$x + 0.13}] [expr {$y + 0.35}]
}
foreach y_row [list $y_n $y_p] {
    ring_tap $x0 $y_row
    via1 $x0 $y_row
    rect metal2 $x_spine [expr {$y_row - 0.15}] [expr {$x0 + 0.16}] [expr {$y_row + 0.15}]
}
set y_vss [expr {$p_bottom - 0.6}]
ring_tap $p_end $y_p
rect metal1 [expr {$p_end - 0.13}] $y_vss [expr {$p_end + 0.13}] $y_p
via1 $p_end $y_vss
rect metal2 $x_spine [expr {$y_vss - 0.15}] [expr {$p_end + 0.16}] [expr {$y_vss + 0.15}]
rect metal2 [expr {$x_spine - 0.3}] [expr {$y_vss - 0.15}] [expr {$x_spine + 0.3}] [expr {$y_n + 0.15}]
pin vss metal2 $x_spine [expr {($y_n + $y_p) / 2}]

set pfet_ring [expr {[lindex $p_well 0] + 0.265}]
ring_tap $pfet_ring $y_p
via1 $pfet_ring $y_p
rect metal2 [expr {$pfet_ring - 1.2}] [expr {$y_p - 0.15}] $pfet_ring [expr {$y_p + 0.15}]
pin vdd metal2 [expr {$pfet_ring - 1.0}] $y_p

# RAILS TO BUSES
# A rail climbs on met3 at its bus to a spot between two rows' tracks, and
# steps up to met5 there.
proc drop {x y_rail y_stack} {
    via2 $x $y_rail
    rect metal3 [expr {$x - 0.3}] $y_rail [expr {$x + 0.3}] $y_stack
    via3 $x $y_stack
    via4 $x $y_stack
}
foreach net {vgn nan nbn} {
    set yr [lindex [dict get $n_span $net] 2]
    set ys [expr {[lindex $row_y [expr {$net eq "vgn" ? 3 : 1}]] - 0.5}]
    drop $bus_x($net) $yr $ys
    lappend track_ends [list $net $bus_x($net) $ys]
}
foreach net {vgp nap nbp} {
    set yr [lindex [dict get $p_span $net] 2]
    set ys [expr {[lindex $row_y 3] - 0.5}]
    drop $bus_x($net) $yr $ys
    lappend track_ends [list $net $bus_x($net) $ys]
}
foreach net {vgn vgp nan nap nbn nbp} {
    set ys {}
    foreach t $track_ends {
        if {[lindex $t 0] eq $net} { lappend ys [lindex $t 2] }
    }
    rect metal5 [expr {$bus_x($net) - 0.8}] [expr {[tcl::mathfunc::min {*}$ys] - 0.8}] \
        [expr {$bus_x($net) + 0.8}] [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
}

# PORTS
pin out metal3 [expr {($out_bus_left + $out_bus_right) / 2}] [lindex $row_y 6]
pin inp metal3 [expr {($inp_bus_left + $inp_bus_right) / 2}] [lindex $row_y 5]
pin vgn metal2 [expr {[lindex [dict get $n_span vgn] 0] + 0.3}] [lindex [dict get $n_span vgn] 2]
pin vgp metal2 [expr {[lindex [dict get $p_span vgp] 0] + 0.3}] [lindex [dict get $p_span vgp] 2]
pin vbn metal2 [expr {[lindex [dict get $n_span vbn] 0] + 0.3}] [lindex [dict get $n_span vbn] 2]
pin vref metal2 [expr {[lindex [dict get $p_span vref] 0] + 0.3}] [lindex [dict get $p_span vref] 2]

gds write nilecho_fbarray.gds
quit -noprompt
