drc off
snap internal
cellname rename (UNNAMED) nilecho_input
load nilecho_input

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc wire {layer x1 y1 x2 y2 {half 0.115}} {
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Centre of a device's diffusion or resistor body
proc body_centre {cell} {
    load $cell
    box -100um -100um 100um 100um
    select clear
    select area ndiff,ndiffc,nfet,pdiff,pdiffc,pfet,ppres,xpc
    set bounds [select bbox]
    select clear
    load nilecho_input
    return [list [expr {([lindex $bounds 0] + [lindex $bounds 2]) * 0.0025}] \
        [expr {([lindex $bounds 1] + [lindex $bounds 3]) * 0.0025}]]
}

# Placement by body centre, upright or turned clockwise (90)
proc put {cell x y {orient 0}} {
    lassign [body_centre $cell] cx cy
    if {$orient eq "90"} {
        set tx $cy
        set ty [expr {-$cx}]
    } else {
        set tx $cx
        set ty $cy
    }
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um [expr {$x - $tx}]] [um [expr {$y - $ty}]]
    select clear
}

# Contacted tap strip, upright or lying
proc tap {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    set upright [expr {$x2 - $x1 < $y2 - $y1}]
    set length [expr {$upright ? $y2 - $y1 : $x2 - $x1}]
    set count [expr {int(($length - 0.41) / 0.5 + 1e-6) + 1}]
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$upright} {
        rect locali [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        rect metal1 [expr {$xc - 0.115}] $y1 [expr {$xc + 0.115}] $y2
    } else {
        rect locali $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
        rect metal1 $x1 [expr {$yc - 0.115}] $x2 [expr {$yc + 0.115}]
    }
    for {set i 0} {$i < $count} {incr i} {
        if {$upright} {
            set y [expr {$y1 + 0.12 + 0.5 * $i}]
            set cut [list [expr {$xc - 0.085}] $y [expr {$xc + 0.085}] [expr {$y + 0.17}]]
        } else {
            set x [expr {$x1 + 0.12 + 0.5 * $i}]
            set cut [list $x [expr {$yc - 0.085}] [expr {$x + 0.17}] [expr {$yc + 0.085}]]
        }
        rect $contact {*}$cut
        rect viali {*}$cut
    }
}

# Stripe and finger centres of an l = 0.15 um row
proc stripe {x nf k} { return [expr {$x - 0.24 * $nf + 0.48 * $k}] }
proc finger {x nf k} { return [expr {[stripe $x $nf $k] + 0.24}] }

# Via1 with its metal1 stretched sideways, for pads just above a stripe end
proc via1_flat {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via1 and via2 stacked, metal1 to metal3
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Via1 to via3 stacked, metal1 to metal4
proc via123 {x y} {
    via12 $x $y
    via3 $x $y
}

# Horizontal stripes of a turned device: metal1 widened over x1..x2 and a via1
# on each, under a metal2 strap
proc hstrap {ys x1 x2} {
    foreach y $ys {
        rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
        rect via1 [expr {$x1 + 0.1}] [expr {$y - 0.13}] [expr {$x2 - 0.1}] [expr {$y + 0.13}]
    }
    rect metal2 $x1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] $x2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# DEVICES
set wide_n [device nfet_01v8 w 5 l 0.15 nf 16 guard 0]
set wide_p [device pfet_01v8 w 5 l 0.15 nf 16 guard 0]
set pair_cell [device nfet_01v8 w 5 l 0.15 nf 4 guard 0]
set sense_cell [device nfet_01v8 w 5 l 0.15 nf 2 guard 0]
set discharge_cell [device nfet_01v8 w 2 l 0.5 nf 2 guard 0 topc 1 botc 0]
set tie_cell [device nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1]
set return_cell [device nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
set hold_cell [device nfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 1 botc 0]
set starve_cell [device nfet_01v8 w 0.42 l 4 nf 1 guard 0 topc 0 botc 1]
set rec_cell [device nfet_01v8 w 4 l 0.15 nf 1 guard 0 topc 1 botc 0]
set busy_cap [device nfet_01v8 w 7 l 7 nf 1 guard 0 topc 0 botc 1]
set slow_cap [device nfet_01v8 w 5 l 5 nf 1 guard 0 topc 1 botc 0]
set long_p [device pfet_01v8 w 0.42 l 20 nf 1 guard 0 topc 1 botc 0]
set ip_cell [device pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 1 botc 0]
set p042 [device pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 0]
set p084 [device pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 0]
set p100 [device pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0 botc 0]
set n042 [device nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 0]
set n084 [device nfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 0]
set in_cell [device nfet_01v8 w 0.42 l 2 nf 1 guard 0 topc 1 botc 0]
set rin_cell [device res_high_po_0p35 l 27.275 nx 11 guard 0]
set rtx_cell [device res_high_po_0p35 l 10 nx 2 guard 0]

# RESISTORS
# XRtx in two 10 um rows at the top, from rtx to inp, then Rin in eleven rows
# of 27.275 um from inp at the left to vss at the bottom right
set res_left 0.2
set rin_length [expr {27.275 + 4.16}]
proc row {k} { return [expr {0.175 + (12 - $k) * 0.83}] }
put $rtx_cell [expr {$res_left + 7.08}] [expr {([row 0] + [row 1]) / 2.0}] 90
put $rin_cell [expr {$res_left + $rin_length / 2.0}] [row 7] 90
proc link {x1 x2 y_a y_b} {
    rect metal1 $x1 [expr {$y_b - 0.125}] $x2 [expr {$y_a + 0.125}]
}
set left_head [list [expr {$res_left + 0.03}] [expr {$res_left + 2.135}]]
set right_head [list [expr {$res_left + $rin_length - 2.135}] [expr {$res_left + $rin_length - 0.03}]]
for {set k 1} {$k < 12} {incr k} {
    set ends [expr {$k % 2 ? $left_head : $right_head}]
    link {*}$ends [row $k] [row [expr {$k + 1}]]
}
link [expr {$res_left + 12.025}] [expr {$res_left + 14.13}] [row 0] [row 1]

# FLOOR PLAN
# XMlp's well on lpg sits at the left, 4.5 um from the deep n-well (nwell.7),
# with XMlq and the two MOS capacitors in the gap. The deep n-well holds the
# isolated p-wells dis and lim in one column and the clamp well beside them, and
# runs down the right edge under the three 20 um pfets. The logic lies over it.
set lp_x 3.95
set lp_y 15.2
set q_x 8.45
set q_y 14.3
set cs_x 12.645
set cs_y 13.8
set cb_x 11.09
set cb_y 21.45
set dn_x1 16.2
set dn_y1 11.4
set col_x [expr {$dn_x1 + 1.03}]
set col_w 5.34
set dis_y1 [expr {$dn_y1 + 1.03}]
set dis_y2 [expr {$dis_y1 + 3.0}]
set lim_y1 [expr {$dis_y2 + 0.84}]
set lim_y2 [expr {$lim_y1 + 6.4}]
set clamp_x1 [expr {$col_x + $col_w + 0.84}]
set cn_x [expr {$clamp_x1 + 3.8}]
set cn_y [expr {($dis_y1 + $lim_y2) / 2.0}]
set s_x [expr {$cn_x + 3.7}]
set rec_x [expr {$s_x + 1.29}]
set cs2_x [expr {$rec_x + 1.0}]
set clamp_x2 [expr {$cs2_x + 0.705}]
set long_x [expr {$clamp_x2 + 0.9}]
set long_y [expr {$lim_y2 - 10.27}]
set dn_x2 [expr {$long_x + 3.4}]
set dn_y2 [expr {$lim_y2 + 1.03}]

# WELLS
# Taps are drawn after the wells, because n-well painted over a p-tap turns it
# into an n-tap.
rect dnwell $dn_x1 $dn_y1 $dn_x2 $dn_y2
rect dnwell [expr {$long_x - 0.8}] [expr {$long_y - 11.15}] $dn_x2 $dn_y1
rect nwell [expr {$dn_x1 - 0.4}] [expr {$dn_y1 - 0.4}] [expr {$dn_x2 + 0.4}] [expr {$dn_y2 + 0.4}]
rect nwell [expr {$long_x - 1.2}] [expr {$long_y - 11.55}] [expr {$dn_x2 + 0.4}] $dn_y1
foreach {x1 y1 x2 y2} [list \
    $col_x $dis_y1 [expr {$col_x + $col_w}] $dis_y2 \
    $col_x $lim_y1 [expr {$col_x + $col_w}] $lim_y2 \
    $clamp_x1 $dis_y1 $clamp_x2 $lim_y2] {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase nwell
}
rect nwell 0 [expr {$lp_y - 4.165}] [expr {$lp_x + 3.005}] [expr {$lp_y + 4.165}]

# LPG WELL
# XMlp turned, so its stripes lie across: inp on the odd ones, lm on the even
# ones, gate pads down both sides on vss and the lpg tap at the left edge
put $wide_p $lp_x $lp_y 90
proc lp_stripe {k} { global lp_y; return [expr {$lp_y + 3.84 - 0.48 * $k}] }
set lp_inp {}
set lp_lm {}
for {set k 0} {$k <= 16} {incr k} {
    if {$k % 2} { lappend lp_inp [lp_stripe $k] } else { lappend lp_lm [lp_stripe $k] }
}
hstrap $lp_inp [expr {$lp_x - 2.3}] [expr {$lp_x - 0.6}]
hstrap $lp_lm [expr {$lp_x + 0.6}] [expr {$lp_x + 2.3}]
set lp_top [expr {$lp_y + 4.25}]
foreach side {-1 1} {
    wire metal1 [expr {$lp_x + $side * 2.775}] [expr {$lp_y - 3.745}] [expr {$lp_x + $side * 2.775}] [expr {$lp_top + 0.115}]
}
wire metal1 [expr {$lp_x - 2.89}] $lp_top [expr {$lp_x + 2.89}] $lp_top
tap nsd 0.25 [expr {$lp_y - 3.9}] 0.66 [expr {$lp_y + 3.9}]
via1 [expr {$lp_x + 2.775}] [expr {$lp_y - 3.9}]

# GAP DEVICES
# XMlq with lm on its inner stripes, XCslow beside it and XCb above both, its
# gate pad at the bottom
put $pair_cell $q_x $q_y
rect poly [expr {[finger $q_x 4 0] - 0.075}] [expr {$q_y + 2.61}] [expr {[finger $q_x 4 3] + 0.165}] [expr {$q_y + 2.94}]
set q_top [expr {$q_y + 2.775}]
wire metal1 [expr {[finger $q_x 4 1] - 0.145}] $q_top [expr {[finger $q_x 4 3] + 0.145}] $q_top
wire metal1 [expr {[finger $q_x 4 0] - 0.145}] [expr {$q_y - 2.775}] [expr {[finger $q_x 4 2] + 0.145}] [expr {$q_y - 2.775}]
set lm_y [expr {$q_y + 1.2}]
foreach k {1 3} { via1 [stripe $q_x 4 $k] $lm_y }
wire metal2 [expr {$lp_x + 0.6}] $lm_y [expr {[stripe $q_x 4 3] + 0.16}] $lm_y 0.13
put $slow_cap $cs_x $cs_y
put $busy_cap $cb_x $cb_y
set cs_pad [expr {$cs_y + 2.775}]
set cb_pad [expr {$cb_y - 3.775}]

# LIMITER WELL
# Stripes of the pair: clamp, lim, inp, lim, clamp. A poly bar over the top
# joins its four gates, which alternate their pads top and bottom.
set pair_x [expr {$col_x + 2.015}]
set pair_y [expr {($lim_y1 + $lim_y2) / 2.0}]
put $pair_cell $pair_x $pair_y
rect poly [expr {[finger $pair_x 4 0] - 0.075}] [expr {$pair_y + 2.61}] [expr {[finger $pair_x 4 3] + 0.165}] [expr {$pair_y + 2.94}]
set pair_top [expr {$pair_y + 2.775}]
wire metal1 [expr {[finger $pair_x 4 1] - 0.145}] $pair_top [expr {[finger $pair_x 4 3] + 0.145}] $pair_top
wire metal1 [expr {[finger $pair_x 4 0] - 0.145}] [expr {$pair_y - 2.775}] [expr {[finger $pair_x 4 2] + 0.145}] [expr {$pair_y - 2.775}]
set lt_x [expr {$pair_x + 2.195}]
set lt_y [expr {$pair_y + 1.0}]
put $hold_cell $lt_x $lt_y
tap psd [expr {$col_x + 0.2}] [expr {$lim_y1 + 0.3}] [expr {$col_x + 0.61}] [expr {$lim_y2 - 0.3}]

# lim on metal2 from the tap, the pair and XMlt's source
set lim_line [expr {$pair_y + 0.5}]
foreach x [list [expr {$col_x + 0.405}] [stripe $pair_x 4 1] [stripe $pair_x 4 3] [expr {$lt_x + 0.645}]] {
    via1 $x $lim_line
}
wire metal2 [expr {$col_x + 0.245}] $lim_line [expr {$lt_x + 0.805}] $lim_line 0.13
wire metal1 [expr {$lt_x + 0.645}] [expr {$lim_line - 0.16}] [expr {$lt_x + 0.645}] [expr {$lt_y - 0.2}]

# limg from the top pads to XMlt's drain
set limg_x [expr {$lt_x - 0.645}]
via1_flat [finger $pair_x 4 3] $pair_top
via1 $limg_x $lt_y
wire metal2 [finger $pair_x 4 3] $pair_top $limg_x $pair_top 0.13
wire metal2 $limg_x $lt_y $limg_x $pair_top 0.13

# DISCHARGE WELL
# Stripes of the pair: rtx, dis, vss, with XMdt's drain on the left
set dis_x [expr {$col_x + 1.845}]
set dis_y [expr {$dis_y1 + 1.4}]
put $discharge_cell $dis_x $dis_y
set dt_x [expr {$dis_x + 1.6}]
put $tie_cell $dt_x $dis_y
tap psd [expr {$col_x + 0.2}] [expr {$dis_y1 + 0.3}] [expr {$col_x + 0.61}] [expr {$dis_y2 - 0.3}]
set disg_y [expr {$dis_y + 1.275}]
wire metal1 [expr {$dis_x - 0.625}] $disg_y [expr {$dt_x - 0.105}] $disg_y
wire metal1 [expr {$dt_x - 0.22}] [expr {$dis_y + 0.4}] [expr {$dt_x - 0.22}] [expr {$disg_y + 0.115}]
set dis_line [expr {$dis_y - 0.2}]
foreach x [list [expr {$col_x + 0.405}] $dis_x [expr {$dt_x + 0.22}]] {
    via1 $x $dis_line
}
wire metal2 [expr {$col_x + 0.245}] $dis_line [expr {$dt_x + 0.38}] $dis_line 0.13

# CLAMP WELL
# XMcn turned, its even stripes on clamp and odd ones on vss, which the gate
# bars on both sides join
put $wide_n $cn_x $cn_y 90
proc cn_stripe {k} { global cn_y; return [expr {$cn_y + 3.84 - 0.48 * $k}] }
set cn_clamp {}
for {set k 0} {$k <= 16} {incr k 2} { lappend cn_clamp [cn_stripe $k] }
hstrap $cn_clamp [expr {$cn_x - 0.2}] [expr {$cn_x + 1.3}]
for {set k 1} {$k < 16} {incr k 2} {
    wire metal1 [expr {$cn_x - 2.66}] [cn_stripe $k] [expr {$cn_x + 2.66}] [cn_stripe $k]
}
set vss_line [expr {$dis_y1 + 0.45}]
foreach side {-1 1} {
    wire metal1 [expr {$cn_x + $side * 2.775}] [expr {$vss_line - 0.115}] [expr {$cn_x + $side * 2.775}] [expr {$cn_y + 3.745}]
}
tap psd [expr {$clamp_x1 + 0.2}] [expr {$dis_y1 + 0.3}] [expr {$clamp_x1 + 0.61}] [expr {$lim_y2 - 0.3}]

# XMs, XMrec and XMcs, with clamp on a metal2 line through their stripes
put $sense_cell $s_x $cn_y
put $rec_cell $rec_x [expr {$cn_y - 0.8}]
put $return_cell $cs2_x [expr {$cn_y - 2.0}]
set clamp_line [expr {$cn_y - 2.0}]
foreach x [list [stripe $s_x 2 0] [stripe $s_x 2 2] [expr {$rec_x - 0.22}] [expr {$cs2_x + 0.22}]] {
    via1 $x $clamp_line
}
wire metal2 [expr {$cn_x + 1.3}] $clamp_line [expr {$cs2_x + 0.38}] $clamp_line 0.13

# vss along the bottom of the well
wire metal1 [expr {$clamp_x1 + 0.29}] $vss_line [expr {$cs2_x - 0.105}] $vss_line
wire metal1 [finger $s_x 2 0] $vss_line [finger $s_x 2 0] [expr {$cn_y - 2.66}]
wire metal1 [expr {$cn_x + 2.66}] [expr {$cn_y + 2.775}] [expr {[finger $s_x 2 1] + 0.145}] [expr {$cn_y + 2.775}]
wire metal1 [expr {$rec_x + 0.22}] $vss_line [expr {$rec_x + 0.22}] [expr {$cn_y - 2.7}]
wire metal1 [expr {$cs2_x - 0.22}] $vss_line [expr {$cs2_x - 0.22}] [expr {$cn_y - 2.4}]

# LONG PFETS
# XMbu and XMbv in series through bum at the bottom, XMrp at the right with
# vdd at its foot, where an n-tap holds the strip's well
set long_xs [list $long_x [expr {$long_x + 1.3}] [expr {$long_x + 2.6}]]
foreach x $long_xs {
    put $long_p $x $long_y 90
}
lassign $long_xs bu_x bv_x rp_x
set long_top [expr {$long_y + 10.145}]
set long_foot [expr {$long_y - 10.145}]
set foot_tap [expr {$long_y - 10.85}]
tap nsd [expr {$long_x - 0.5}] [expr {$foot_tap - 0.205}] [expr {$long_x + 3.3}] [expr {$foot_tap + 0.205}]
wire metal1 $bu_x [expr {$long_y - 10.45}] $bv_x [expr {$long_y - 10.45}]
foreach x [list $bu_x $bv_x] {
    wire metal1 $x [expr {$long_y - 10.565}] $x $long_foot 0.21
}
wire metal1 $rp_x $foot_tap $rp_x $long_foot 0.21

# INP
# From the pair's middle stripe along metal3 to XMlp, then down XMlp's strap to
# the resistor heads and out at the left edge
set inp_y [expr {$pair_y - 1.37}]
via12 [stripe $pair_x 4 2] $inp_y
wire metal3 [expr {$lp_x - 1.45}] $inp_y [stripe $pair_x 4 2] $inp_y 0.15
via2 [expr {$lp_x - 1.45}] $inp_y
rect metal2 [expr {$lp_x - 2.3}] [row 2] [expr {$lp_x - 1.8}] [expr {$lp_y - 3.5}]
via1 [expr {$lp_x - 2.05}] [row 1]
wire metal2 0 [row 1] [expr {$lp_x - 2.05}] [row 1] 0.13

# RTX
via12 0.6 [row 0]
set rtx_y [expr {$dis_y1 + 0.57}]
wire metal3 0.6 [row 0] 0.6 [expr {$rtx_y + 0.15}] 0.15
wire metal3 0.6 $rtx_y [expr {$dis_x - 0.79}] $rtx_y 0.15
via12 [expr {$dis_x - 0.79}] $rtx_y

# CLAMP BETWEEN THE WELLS
set clamp_y [expr {$pair_y - 2.3}]
foreach x [list [stripe $pair_x 4 0] [stripe $pair_x 4 4]] {
    via12 $x $clamp_y
}
via2 [expr {$cn_x + 0.4}] $clamp_y
wire metal3 [stripe $pair_x 4 0] $clamp_y [expr {$cn_x + 0.4}] $clamp_y 0.15

# VSS TRUNK
# A metal2 line under the wells joins XMlp's gate, XMlq and XCslow, the
# discharge pair, the clamp well and the far end of Rin.
set trunk_y [expr {$dn_y1 - 0.3}]
set rin_end [expr {$res_left + $rin_length - 0.6}]
wire metal2 [expr {$lp_x + 2.6}] $trunk_y [expr {$rin_end + 0.13}] $trunk_y 0.13
wire metal2 [expr {$lp_x + 2.775}] $trunk_y [expr {$lp_x + 2.775}] [expr {$lp_y - 3.9}] 0.13
set q_vss [expr {$q_y - 2.1}]
foreach k {0 2 4} { via1 [stripe $q_x 4 $k] $q_vss }
rect metal2 [expr {[stripe $q_x 4 0] - 0.16}] [expr {$trunk_y - 0.13}] [expr {[stripe $q_x 4 4] + 0.16}] [expr {$q_vss + 0.13}]
set cs_vss [expr {$cs_y - 2.75}]
foreach x [list [expr {$cs_x - 2.645}] [expr {$cs_x + 2.645}]] {
    wire metal1 $x $cs_vss $x [expr {$cs_y - 2.4}]
}
wire metal1 [expr {$cs_x - 2.76}] $cs_vss [expr {$cs_x + 2.76}] $cs_vss
via1 $cs_x $cs_vss
wire metal2 $cs_x $trunk_y $cs_x $cs_vss 0.13
set dis_vss [expr {$dis_y - 0.73}]
via1 [expr {$dis_x + 0.79}] $dis_vss
wire metal2 [expr {$dis_x + 0.79}] $trunk_y [expr {$dis_x + 0.79}] $dis_vss 0.13
set clamp_drop [expr {$cn_x + 1.9}]
via1 $clamp_drop $vss_line
wire metal2 $clamp_drop $trunk_y $clamp_drop $vss_line 0.13

# Substrate tap of the gap, between XCslow and XCb
tap psd [expr {$cs_x - 2.7}] [expr {$cs_pad + 0.335}] [expr {$cs_x + 2.65}] [expr {$cs_pad + 0.745}]
via1 [expr {$cs_x + 2.3}] [expr {$cs_pad + 0.535}]
wire metal2 [expr {$cs_x + 2.3}] $trunk_y [expr {$cs_x + 2.3}] [expr {$cs_pad + 0.535}] 0.13

# Far end of Rin
via1 $rin_end [row 12]
wire metal2 $rin_end 0 $rin_end $trunk_y 0.13

# BUSY AND BUSYB
# Two metal3 lines across the top of the wells, from the recovery inverter at
# the left to XMrec, XMs, XCb and XMbu
set busy_y [expr {$lim_y2 - 0.77}]
set busyb_y [expr {$lim_y2 + 0.13}]
set ip_x 2.6
set ip_y 22.0
set in_x 5.0
set in_y 21.0
wire metal3 [expr {$ip_x - 0.22}] $busy_y $rec_x $busy_y 0.15
wire metal3 $ip_x $busyb_y $bu_x $busyb_y 0.15
set rec_pad [expr {$cn_y + 1.475}]
via1_flat $rec_x $rec_pad
wire metal2 $rec_x $rec_pad $rec_x $busy_y 0.13
via2 $rec_x $busy_y
via1 $s_x [expr {$cn_y + 2.0}]
wire metal2 $s_x [expr {$cn_y + 2.0}] $s_x $busyb_y 0.13
via2 $s_x $busyb_y
set cb_riser [expr {$cb_x + 2.5}]
via1 $cb_riser $cb_pad
wire metal2 $cb_riser $cb_pad $cb_riser $busyb_y 0.13
via2 $cb_riser $busyb_y
via1 $bu_x [expr {$long_top - 0.1}]
via2 $bu_x [expr {$long_top - 0.1}]
wire metal3 $bu_x [expr {$long_top - 0.1}] $bu_x $busyb_y 0.15

# RECOVERY INVERTER
# XMip in an n-well of its own on vref, 4.5 um clear of the deep n-well, and
# XMin beside it on the substrate
put $ip_cell $ip_x $ip_y
put $in_cell $in_x $in_y
rect nwell [expr {$ip_x - 1.3}] [expr {$ip_y - 1.18}] [expr {$ip_x + 0.55}] [expr {$ip_y + 1.6}]
tap nsd [expr {$ip_x - 1.1}] [expr {$ip_y - 0.8}] [expr {$ip_x - 0.69}] [expr {$ip_y + 0.8}]
wire metal1 [expr {$ip_x - 0.895}] [expr {$ip_y + 0.8}] [expr {$ip_x - 0.22}] [expr {$ip_y + 0.8}]
wire metal1 [expr {$ip_x - 0.895}] [expr {$ip_y + 0.6}] [expr {$ip_x - 0.895}] [expr {$ip_y + 0.915}]
via12 [expr {$ip_x + 0.22}] $busy_y
set ip_pad [expr {$ip_y + 1.275}]
via1_flat $ip_x $ip_pad
via2 $ip_x $ip_pad
wire metal3 $ip_x $busyb_y $ip_x $ip_pad 0.3
via12 [expr {$in_x - 1.145}] $in_y
wire metal3 [expr {$in_x - 1.145}] $in_y [expr {$in_x - 1.145}] $busy_y 0.15
set in_pad [expr {$in_y + 0.485}]
via1 $in_x $in_pad
wire metal2 $in_x $in_pad $in_x $busyb_y 0.13
via2 $in_x $busyb_y
set vss_riser 6.95
wire metal1 [expr {$in_x + 1.145}] $in_y $vss_riser $in_y

# LOGIC ROWS
# Seventeen columns over the deep n-well, pfets below in the ring's n-well and
# nfets above, each pair on one poly gate with its pad in the gap. Nets run on
# metal2 tracks, L1 to L6 under the pfets' tops and U1 to U7 over the nfets;
# gate pads reach their track up a metal3 riser.
set x0 [expr {$dn_x1 + 0.15}]
proc cx {i} { global x0; return [expr {$x0 + $i}] }
set p_top 26.0
set n_bot [expr {$p_top + 1.0}]
set gap_y [expr {$p_top + 0.45}]
foreach k {1 2 3 4 5 6} { set L$k [expr {$p_top - 0.21 - 0.45 * ($k - 1)}] }
foreach k {1 2 3 4 5 6 7} { set U$k [expr {$n_bot + 0.21 + 0.45 * ($k - 1)}] }
set rail_y [expr {$U7 + 0.49}]
set vdd_y [expr {$lim_y2 + 0.405}]

proc pdev {i cell w} {
    global p_top
    put $cell [cx $i] [expr {$p_top - $w / 2.0}]
}
proc ndev {i cell w} {
    global n_bot
    put $cell [cx $i] [expr {$n_bot + $w / 2.0}]
}

# Gate pad in the gap, left of the poly so that it clears a drain joined on the right
proc gate_pad {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
proc gate {i {up 1}} {
    global p_top n_bot gap_y
    set x [cx $i]
    set top [expr {$up ? $n_bot : $gap_y}]
    rect poly [expr {$x - 0.075}] $p_top [expr {$x + 0.075}] $top
    gate_pad [expr {$x - 0.12}] $gap_y
}
proc joined {i} {
    global p_top n_bot
    set x [cx $i]
    rect locali [expr {$x + 0.135}] [expr {$p_top - 0.1}] [expr {$x + 0.305}] [expr {$n_bot + 0.1}]
}

# Gate pad up a metal3 riser to a track
proc riser {i track} {
    global gap_y
    set x [expr {[cx $i] - 0.12}]
    via12 $x $gap_y
    wire metal3 $x $gap_y $x $track 0.3
    via2 $x $track
}

# Stripe of column i (side -1 left, 1 right) to a track, with a metal1 stub
# where the track lies off the diffusion
proc tie {i side track {from ""}} {
    set x [expr {[cx $i] + 0.22 * $side}]
    if {$from ne ""} { wire metal1 $x $from $x $track }
    via1 $x $track
}

# Metal2 track over a span
proc track {y x1 x2} {
    wire metal2 [expr {$x1 - 0.16}] $y [expr {$x2 + 0.16}] $y 0.13
}

# Metal1 jumper between neighbouring stripes, at y, from stripes ending at y_end
proc jumper {xa xb y y_end} {
    wire metal1 [expr {$xa - 0.115}] $y [expr {$xb + 0.115}] $y
    foreach x [list $xa $xb] { wire metal1 $x [expr {$y - 0.115}] $x $y_end }
}

# Nwell of the pfet row, joined to the ring
rect nwell [expr {[cx 0] - 0.55}] [expr {$dn_y2 + 0.3}] [expr {[cx 16] + 0.55}] [expr {$p_top + 0.18}]

# DEVICES OF THE LOGIC
#   0 XMbq1/XMbq3  tx   lbm, lb       9 XMdu2        vss  disg
#   1 XMbq2/XMbq4  ga   lb           10 XMdtp/XMdtn  tx   dtg
#   2 XMgp1/XMgn1  txb  lpg          11 XMtp1/XMtn1  txb  ltg
#   3 XMgp2/XMgn2  gab  lpg, lgs     12 XMtp2/XMtn2  gab  ltm, ltn
#   4 XMlu1/XMrn   tx   lu1, slow    13 XMtp3/XMtn3  txd  ltg, ltn
#   5 XMlu2/XMlz   ga, ltg  lu2      14 XMtp/XMtn    tx   txb
#   6 XMlu4        txdb lu2          15 XMdp/XMdn    slow txd
#   7 XMlu3        vss  limg         16 XMbp/XMbn    txd  txdb
#   8 XMdu1/XMdz   txb  dup
foreach {i pcell wp ncell wn} [list \
    0 $p084 0.84 $n042 0.42   1 $p084 0.84 $n042 0.42   2 $p042 0.42 $n084 0.84 \
    3 $p042 0.42 $n084 0.84   4 $p100 1 $n042 0.42      5 $p100 1 $n042 0.42 \
    6 $p100 1 {} 0            7 $p100 1 {} 0            8 $p084 0.84 $n042 0.42 \
    9 $p084 0.84 {} 0         10 $p042 0.42 $n042 0.42  11 $p042 0.42 $n084 0.84 \
    12 $p042 0.42 $n084 0.84  13 $p042 0.42 $n084 0.84  14 $p084 0.84 $n042 0.42 \
    15 $p084 0.84 $n042 0.42  16 $p084 0.84 $n042 0.42] {
    pdev $i $pcell $wp
    if {$ncell ne ""} { ndev $i $ncell $wn }
}
foreach i {0 1 2 3 4 8 10 11 12 13 14 15 16} { gate $i }
foreach i {5 6} { gate $i 0 }
foreach i {1 2 5 8 10 11 14 15 16} { joined $i }

# XMlz's gate leaves over its top to a pad right of its stripes
set lz_x [cx 5]
set lz_top [expr {$n_bot + 0.42}]
set lz_pad_x [expr {$lz_x + 0.62}]
set lz_pad_y [expr {$lz_top + 0.4}]
rect poly [expr {$lz_x - 0.075}] $lz_top [expr {$lz_x + 0.075}] [expr {$lz_pad_y + 0.075}]
rect poly [expr {$lz_x - 0.075}] [expr {$lz_pad_y - 0.075}] $lz_pad_x [expr {$lz_pad_y + 0.075}]
gate_pad $lz_pad_x $lz_pad_y

# XMlu3 and XMdu2 have their gates on vss, up a metal3 riser to the rail
foreach i {7 9} {
    gate $i 0
    set x [expr {[cx $i] - 0.12}]
    via12 $x $gap_y
    wire metal3 $x $gap_y $x $rail_y 0.15
    via12 $x $rail_y
}

# XMgn3, starved pull-down of lpg, left of the rows
set gn3_x 3.5
set gn3_y [expr {$n_bot + 0.21}]
put $starve_cell $gn3_x $gn3_y
set gn3_vref [expr {$gn3_x + 1.0}]
wire metal1 $gn3_vref $L1 $gn3_vref [expr {$n_bot - 0.275}]
via1 $gn3_vref $L1

# RAILS
# vdd on the ring's tap under the rows, vss on a substrate tap over them
tap nsd [expr {$dn_x1 + 0.5}] [expr {$vdd_y - 0.205}] [expr {$bu_x - 0.6}] [expr {$vdd_y + 0.205}]
wire metal1 [expr {[cx 0] - 0.4}] $vdd_y [expr {$rp_x + 0.95}] $vdd_y
wire metal1 $bv_x $long_top $bv_x $vdd_y
set vdd_edge [expr {$rp_x + 0.95}]
wire metal1 $vdd_edge $foot_tap $vdd_edge $vdd_y
wire metal1 $rp_x $foot_tap $vdd_edge $foot_tap
tap psd 0.9 [expr {$rail_y - 0.205}] [expr {[cx 16] + 0.5}] [expr {$rail_y + 0.205}]
foreach i {0 14 15 16} { wire metal1 [expr {[cx $i] - 0.22}] $vdd_y [expr {[cx $i] - 0.22}] [expr {$p_top - 0.84}] }
foreach i {0 1 4 5 8 10 12 13 14 15 16} { wire metal1 [expr {[cx $i] - 0.22}] [expr {$n_bot + 0.4}] [expr {[cx $i] - 0.22}] $rail_y }
wire metal1 [expr {$gn3_x - 2.145}] $gn3_y [expr {$gn3_x - 2.145}] $rail_y
wire metal1 $vss_riser $in_y $vss_riser $rail_y

# vss of XCb up to the rail, and of the rail down to the clamp well
set cb_vss [expr {$cb_y + 3.8}]
foreach x [list [expr {$cb_x - 3.645}] [expr {$cb_x + 3.645}]] {
    wire metal1 $x [expr {$cb_y + 3.4}] $x $cb_vss
}
set cap_vss [expr {[cx 0] - 0.75}]
wire metal1 [expr {$cb_x - 3.76}] $cb_vss $cap_vss $cb_vss
wire metal1 $cap_vss [expr {$cb_vss - 0.115}] $cap_vss $rail_y
via2 $clamp_drop [expr {$vss_line - 0.45}]
via3 $clamp_drop [expr {$vss_line - 0.45}]
via123 $clamp_drop $rail_y
wire metal4 $clamp_drop [expr {$vss_line - 0.45}] $clamp_drop $rail_y 0.3
wire metal1 [expr {[cx 16] + 0.5}] $rail_y $clamp_drop $rail_y

# LOWER TRACKS
set p1_bot [expr {$p_top - 1.0}]
set p4_bot [expr {$p_top - 0.42}]
set p8_bot [expr {$p_top - 0.84}]
# L1 vref
track $L1 [expr {$ip_x - 0.895}] [expr {$bv_x + 0.53}]
foreach {i side} {2 -1 3 1 4 -1 8 -1 10 -1 11 -1 12 -1} { tie $i $side $L1 }
via1 [expr {$ip_x - 0.895}] [expr {$ip_y + 0.3}]
wire metal2 [expr {$ip_x - 0.895}] [expr {$ip_y + 0.3}] [expr {$ip_x - 0.895}] $L1 0.13
foreach x [list $bu_x $bv_x] {
    via1 [expr {$x + 0.53}] [expr {$long_top - 1.0}]
    wire metal2 [expr {$x + 0.53}] [expr {$long_top - 1.0}] [expr {$x + 0.53}] $L1 0.13
}
# L2 lu2, L3 lu1, L4 limg
track $L2 [expr {[cx 5] + 0.22}] [expr {[cx 7] - 0.22}]
tie 5 1 $L2; tie 6 1 $L2; tie 7 -1 $L2
track $L3 [expr {[cx 4] + 0.22}] [expr {[cx 6] - 0.22}]
tie 4 1 $L3 $p1_bot; tie 5 -1 $L3 $p1_bot; tie 6 -1 $L3 $p1_bot
track $L4 $limg_x [expr {[cx 7] + 0.22}]
tie 7 1 $L4 $p1_bot
wire metal2 $limg_x $pair_top $limg_x $L4 0.13
# L5 ltg
set lt_pad [expr {$lt_y + 0.485}]
track $L5 $lt_x [expr {[cx 13] + 0.22}]
tie 11 1 $L5 $p4_bot; tie 13 1 $L5 $p4_bot
via1 $lt_x $lt_pad
wire metal2 $lt_x $lt_pad $lt_x $L5 0.13
# L6 lb, disg, dtg
set lb_x [finger $q_x 4 3]
via1_flat $lb_x $q_top
wire metal2 $lb_x $q_top $lb_x $L6 0.13
track $L6 $lb_x [expr {[cx 1] + 0.22}]
tie 1 1 $L6 $p8_bot
set disg_drop [expr {$clamp_x1 + 0.9}]
via1_flat [expr {$dt_x - 0.45}] $disg_y
wire metal2 [expr {$dt_x - 0.45}] $disg_y $disg_drop $disg_y 0.13
wire metal2 $disg_drop $disg_y $disg_drop $L6 0.13
track $L6 $disg_drop [expr {[cx 9] + 0.22}]
tie 9 1 $L6 $p8_bot
set dtg_drop [expr {$clamp_x1 + 2.8}]
set dt_pad [expr {$dis_y - 0.775}]
via1_flat $dt_x $dt_pad
wire metal2 $dt_x $dt_pad $dtg_drop $dt_pad 0.13
wire metal2 $dtg_drop $dt_pad $dtg_drop $L6 0.13
track $L6 $dtg_drop [expr {[cx 10] + 0.22}]
tie 10 1 $L6 $p4_bot
# lbm, lpg, dup and ltm between neighbouring stripes
jumper [expr {[cx 0] + 0.22}] [expr {[cx 1] - 0.22}] [expr {$p_top - 1.05}] [expr {$p_top - 0.3}]
jumper [expr {[cx 2] + 0.22}] [expr {[cx 3] - 0.22}] [expr {$p_top - 0.6}] [expr {$p_top - 0.3}]
jumper [expr {[cx 8] + 0.22}] [expr {[cx 9] - 0.22}] [expr {$p_top - 1.05}] [expr {$p_top - 0.3}]
jumper [expr {[cx 12] + 0.22}] [expr {[cx 13] - 0.22}] [expr {$p_top - 0.6}] [expr {$p_top - 0.3}]

# UPPER TRACKS
set n4_top [expr {$n_bot + 0.42}]
set n8_top [expr {$n_bot + 0.84}]
# U1 lpg, gab, txd
set lpg_x 0.455
via1 $lpg_x [expr {$lp_y + 3.7}]
wire metal2 $lpg_x [expr {$lp_y + 3.7}] $lpg_x $U1 0.13
track $U1 $lpg_x [expr {[cx 2] + 0.22}]
tie 2 1 $U1
track $U1 [expr {[cx 3] - 0.12}] [expr {[cx 12] - 0.12}]
riser 3 $U1; riser 12 $U1
track $U1 [expr {[cx 13] - 0.12}] $cs2_x
riser 13 $U1; riser 16 $U1
tie 15 1 $U1
set txd_turn [expr {$L1 - 0.6}]
via1_flat $cs2_x [expr {$cn_y - 1.225}]
wire metal2 $cs2_x [expr {$cn_y - 1.225}] $cs2_x $txd_turn 0.13
via2 $cs2_x $txd_turn
wire metal3 $cs2_x $txd_turn $cs2_x $U1 0.15
via2 $cs2_x $U1
# U2 lgs, ltg to XMlz
track $U2 [expr {$gn3_x + 2.145}] [expr {[cx 3] + 0.22}]
tie 3 1 $U2 $n8_top
wire metal1 [expr {$gn3_x + 2.145}] $gn3_y [expr {$gn3_x + 2.145}] $U2
via1 [expr {$gn3_x + 2.145}] $U2
track $U2 $lz_pad_x [expr {[cx 11] + 0.22}]
via1 $lz_pad_x $U2
tie 11 1 $U2 $n8_top
# U3 slow, from XCslow up metal4 to XMrp's drain
set slow_x [expr {$cs_x - 1.2}]
via1 $slow_x $cs_pad
via2 $slow_x $cs_pad
via3 $slow_x $cs_pad
wire metal4 $slow_x $cs_pad $slow_x $U3 0.3
via3 $slow_x $U3
via2 $slow_x $U3
track $U3 $slow_x $rp_x
tie 4 1 $U3 $n4_top
riser 15 $U3
via1 $rp_x [expr {$long_top - 0.1}]
wire metal2 $rp_x [expr {$long_top - 0.1}] $rp_x $U3 0.13
# U4 tx, on to XMrp's gate
track $U4 [expr {[cx 0] - 0.12}] [expr {$rp_x + 0.53}]
riser 0 $U4; riser 4 $U4; riser 10 $U4; riser 14 $U4
via1 [expr {$rp_x + 0.53}] [expr {$long_top - 1.0}]
wire metal2 [expr {$rp_x + 0.53}] [expr {$long_top - 1.0}] [expr {$rp_x + 0.53}] $U4 0.13
# U5 lb, txb
track $U5 [expr {[cx 0] + 0.22}] [expr {[cx 1] + 0.22}]
tie 0 1 $U5 $n4_top; tie 1 1 $U5 $n4_top
track $U5 [expr {[cx 2] - 0.12}] [expr {[cx 14] + 0.22}]
riser 2 $U5; riser 8 $U5; riser 11 $U5
tie 14 1 $U5 $n4_top
# U6 ga, txdb
track $U6 [expr {[cx 1] - 0.12}] [expr {[cx 5] - 0.12}]
riser 1 $U6; riser 5 $U6
track $U6 [expr {[cx 6] - 0.12}] [expr {[cx 16] + 0.22}]
riser 6 $U6
tie 16 1 $U6 $n4_top
# U7 ltn
track $U7 [expr {[cx 11] - 0.22}] [expr {[cx 13] + 0.22}]
tie 11 -1 $U7 $n8_top; tie 12 1 $U7 $n8_top; tie 13 1 $U7 $n8_top
# lgn between the two left nfets of the lpg gate
jumper [expr {[cx 2] - 0.22}] [expr {[cx 3] - 0.22}] [expr {$n_bot + 1.1}] $n_bot

# PINS
# The digital pins leave at the top on metal3, far from inp at the left edge.
set top_y [expr {$rail_y + 0.3}]
set pin_x {}
foreach {i name} {0 tx 16 txd 1 ga 3 gab} {
    set x [expr {[cx $i] - 0.12}]
    wire metal3 $x $gap_y $x $top_y 0.15
    dict set pin_x $name $x
}
set vref_x [expr {[cx 0] - 1.05}]
via2 $vref_x $L1
wire metal3 $vref_x $L1 $vref_x $top_y 0.15
pin inp metal2 0.1 [row 1]
foreach name {tx txd ga gab} {
    pin $name metal3 [dict get $pin_x $name] [expr {$top_y - 0.15}]
}
pin vref metal3 $vref_x [expr {$top_y - 0.15}]
pin vdd metal1 $vdd_edge 8.0
pin vss metal2 $rin_end 0.1
select top cell
gds write nilecho_input.gds
quit -noprompt
