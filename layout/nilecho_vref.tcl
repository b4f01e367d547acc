drc off
snap internal
cellname rename (UNNAMED) nilecho_vref
load nilecho_vref

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# A generator cell is centred on its bounding box, which a device with gate
# contacts on one side only overhangs by 0.155 um on that side. place puts the
# device itself, not its box, at (x, y), upright or turned a quarter cw or ccw.
proc place {name device turn x y args} {
    set shift 0.0
    if {[dict exists $args topc] && [dict get $args topc] == 0} { set shift 0.155 }
    if {[dict exists $args botc] && [dict get $args botc] == 0} { set shift -0.155 }
    switch $turn {
        up  { set cx $x; set cy [expr {$y - $shift}] }
        cw  { set cx [expr {$x - $shift}]; set cy $y }
        ccw { set cx [expr {$x + $shift}]; set cy $y }
    }
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$args
    if {$turn eq "cw"} { select cell $name; clockwise 90 }
    if {$turn eq "ccw"} { select cell $name; clockwise 270 }
    select cell $name
    set bounds [select bbox]
    set dx [expr {round($cx / 0.005 - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0)}]
    set dy [expr {round($cy / 0.005 - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0)}]
    if {$dx != 0} {move e $dx}
    if {$dy != 0} {move n $dy}
    select clear
}

# Metal2 strap over the listed stripes, one via per stripe, with each stripe's
# metal1 widened under its via
proc strap {xs y1 y2} {
    foreach x $xs {
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    }
    rect metal2 [expr {[lindex $xs 0] - 0.2}] $y1 [expr {[lindex $xs end] + 0.2}] $y2
}

proc wire {layer x1 y1 x2 y2 {half 0.115}} {
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# RESISTOR ARRAY
# 25 segments of 20 um: a dummy at each end, the divider's 20 and the filter's
# three. XRtop (B) and XRbottom (A) interleave as ABBA, so both share one centroid.
#   0 dummy   1 to 20 ABBAABBAABBAABBAABBA   21 to 23 filter   24 dummy
set xr 1.71
set nseg 25
set res_x1 [expr {$xr + 0.82 + 0.83 * $nseg}]
place xres sky130_fd_pr__res_high_po_0p35 up [expr {($xr + $res_x1) / 2.0}] 12.73 \
    l 20 nx $nseg viagb 100
proc seg {i} {
    global xr
    return [expr {$xr + 0.825 + 0.83 * $i}]
}
set head_low 0.68
set head_high 24.78

# FILTER CAPACITOR
set cap_x0 [expr {$res_x1 + 0.3}]
set cap_x1 [expr {$cap_x0 + 21.6}]
place xcap sky130_fd_pr__nfet_01v8 up [expr {$cap_x0 + 10.8}] 10.87 w 20 l 20 nf 1 viagb 100
set cap_left [expr {$cap_x0 + 0.655}]
set cap_right [expr {$cap_x1 - 0.655}]

# SINK ROW
# XMfoot is finger 0 and XMsink fingers 1 to 9 of one row. Stripe 0 is foot,
# odd stripes vss and the other even stripes follower.
set xs [expr {$xr - 0.15}]
set sink_cy 29.13
place xsink sky130_fd_pr__nfet_01v8 up [expr {$xs + (1.31 + 2.29 * 10) / 2.0}] $sink_cy \
    w 5 l 2 nf 10 topc 0 botc 1 viagt 100
proc sink_stripe {k} {
    global xs
    return [expr {$xs + 0.655 + 2.29 * $k}]
}

# ISOLATED ROW
# XMshift and XMfol sit in two p-wells of one deep n-well, split by an n-well
# strip, each p-well tied to the device's source
set iso_cy 37.43
set shift_x0 $xs
set fol_x0 [expr {$shift_x0 + 3.60 + 1.20}]
set fol_x1 [expr {$fol_x0 + 1.31 + 2.29 * 9}]
place xshift sky130_fd_pr__nfet_01v8 up [expr {$shift_x0 + 1.80}] $iso_cy \
    w 5 l 2 nf 1 topc 0 botc 1
place xfol sky130_fd_pr__nfet_01v8 up [expr {($fol_x0 + $fol_x1) / 2.0}] $iso_cy \
    w 5 l 2 nf 9 topc 0 botc 1
proc fol_stripe {k} {
    global fol_x0
    return [expr {$fol_x0 + 0.655 + 2.29 * $k}]
}

# POWER-DOWN DEVICES
# XMsw in an n-well that joins the isolation ring. The switches sit in a row on
# the capacitor, each turned with its drain down and its gate contact on the left.
set sw_x0 30.02
set sw_cy 38.415
place xsw sky130_fd_pr__pfet_01v8 up [expr {$sw_x0 + 1.445}] $sw_cy \
    w 5 l 0.5 nf 2 topc 0 botc 1 viagt 100
set off_cy 22.915
set xdf_x 28.0
set xdg_x 31.04
set xdr_x 34.08
foreach name {xdf xdg xdr} x [list $xdf_x $xdg_x $xdr_x] {
    place $name sky130_fd_pr__nfet_01v8 ccw $x $off_cy w 1 l 0.15 nf 1 topc 1 botc 0
}

# WELLS
# The n-well ring reaches 0.4 um outside the deep n-well and 1.03 um inside it.
# It keeps 0.18 um from every nfet's tap ring, where the generator's p-well ends,
# or Magic's GDS output and its cells disagree. Magic reads a p-well back under
# each tap grown by 0.13 um and closes gaps up to 0.84 um, so the rings of the
# two p-wells stand 1.2 um apart.
set hole_y1 [expr {$iso_cy - 3.55}]
set hole_y2 [expr {$iso_cy + 3.24}]
set hole_xs {}
lappend hole_xs [expr {$shift_x0 - 0.18}] [expr {$shift_x0 + 3.78}]
lappend hole_xs [expr {$fol_x0 - 0.18}] [expr {$fol_x1 + 0.18}]
set dnw_x1 [expr {[lindex $hole_xs 0] - 1.03}]
set dnw_x2 [expr {[lindex $hole_xs end] + 1.03}]
rect dnwell $dnw_x1 [expr {$hole_y1 - 1.03}] $dnw_x2 [expr {$hole_y2 + 1.03}]
rect nwell [expr {$dnw_x1 - 0.4}] [expr {$hole_y1 - 1.43}] [expr {$dnw_x2 + 0.4}] [expr {$hole_y2 + 1.43}]
foreach {x1 x2} $hole_xs {
    box [um $x1] [um $hole_y1] [um $x2] [um $hole_y2]
    erase nwell
}

# N-WELL TAP AND VDD BUS
set bus_y [expr {$sw_cy + 2.885}]
rect nsd 0.5 [expr {$bus_y - 0.205}] 29.2 [expr {$bus_y + 0.205}]
rect locali 0.5 [expr {$bus_y - 0.165}] 29.2 [expr {$bus_y + 0.165}]
for {set x 0.7} {$x < 29.0} {set x [expr {$x + 0.5}]} {
    rect nsc $x [expr {$bus_y - 0.085}] [expr {$x + 0.17}] [expr {$bus_y + 0.085}]
    rect viali $x [expr {$bus_y - 0.085}] [expr {$x + 0.17}] [expr {$bus_y + 0.085}]
}
rect metal1 0.3 [expr {$bus_y - 0.205}] [expr {$sw_x0 + 2.89}] [expr {$bus_y + 0.205}]

# DIVIDER AND FILTER SEGMENTS IN SERIES
foreach {a b} {2 3 6 7 10 11 14 15 18 19 21 22} {
    rect metal1 [expr {[seg $a] - 0.125}] $head_low [expr {[seg $b] + 0.125}] [expr {$head_low + 0.25}]
}
foreach {a b} {4 5 8 9 12 13 16 17 22 23} {
    rect metal1 [expr {[seg $a] - 0.125}] [expr {$head_high - 0.25}] [expr {[seg $b] + 0.125}] $head_high
}
foreach {a b} {1 4 5 8 9 12 13 16 17 20} {
    via1 [seg $a] 2.45
    via1 [seg $b] 2.45
    wire metal2 [seg $a] 2.45 [seg $b] 2.45 0.13
}
foreach {a b} {3 6 7 10 11 14 15 18} {
    via1 [seg $a] 23.0
    via1 [seg $b] 23.0
    wire metal2 [seg $a] 23.0 [seg $b] 23.0 0.13
}

# Dummy heads tied to the ring
foreach i {0 24} edge [list [expr {$xr + 0.09}] [expr {$res_x1 - 0.09}]] {
    set x [seg $i]
    foreach {y1 y2} [list 0.7 2.7 [expr {$head_high - 2.08}] [expr {$head_high - 0.08}]] {
        rect locali [expr {min($x, $edge)}] $y1 [expr {max($x, $edge)}] $y2
    }
}

# MID AND GATE UP THE LEFT EDGE
set mid_x 0.365
set gate_x 0.915
set gate_y [expr {$iso_cy - 2.775}]
wire metal1 [seg 1] $head_high [seg 1] [expr {$head_high + 0.4}] 0.125
wire metal1 $mid_x [expr {$head_high + 0.285}] [seg 1] [expr {$head_high + 0.285}]
wire metal1 $mid_x [expr {$head_high + 0.17}] $mid_x [expr {$iso_cy + 0.115}]
wire metal1 $mid_x $iso_cy [expr {$shift_x0 + 0.77}] $iso_cy
wire metal1 [seg 2] $head_high [seg 2] [expr {$head_high + 0.8}] 0.125
wire metal1 $gate_x [expr {$head_high + 0.685}] [seg 2] [expr {$head_high + 0.685}]
wire metal1 $gate_x [expr {$head_high + 0.57}] $gate_x [expr {$gate_y + 0.115}]

# GATE BAR
# Along the bottom gate contacts of XMshift and XMfol, on to XMdg's drain
set xdg_drain [expr {$xdg_x + 0.3}]
wire metal1 $gate_x $gate_y [expr {$xdg_drain + 0.16}] $gate_y
rect metal1 [expr {$shift_x0 + 2.64}] $gate_y [expr {$shift_x0 + 3.06}] [expr {$iso_cy - 2.4}]

# ISOLATED ROW STRAPS
# Sources go to follower in a lower strap, which a metal2 riser joins to the sink
# row's drains. Drains go up to the vdd bus in an upper strap.
foreach x0 [list $shift_x0 $fol_x0] {
    rect locali [expr {$x0 + 0.09}] [expr {$iso_cy - 1.5}] [expr {$x0 + 0.64}] [expr {$iso_cy + 1.5}]
}
set riser_x 26.1
strap [list [fol_stripe 0] [fol_stripe 2] [fol_stripe 4] [fol_stripe 6] [fol_stripe 8]] \
    [expr {$iso_cy - 2.23}] [expr {$iso_cy - 0.23}]
rect metal2 [fol_stripe 8] [expr {$iso_cy - 2.23}] [expr {$riser_x + 0.15}] [expr {$iso_cy - 0.23}]
set odd [list [fol_stripe 1] [fol_stripe 3] [fol_stripe 5] [fol_stripe 7] [fol_stripe 9]]
strap $odd [expr {$iso_cy + 0.23}] [expr {$iso_cy + 2.23}]
rect metal2 [expr {[fol_stripe 1] - 0.2}] [expr {$iso_cy + 0.23}] [expr {[fol_stripe 9] + 0.2}] [expr {$bus_y + 0.2}]
foreach x $odd { via1 $x $bus_y }

# SINK ROW WIRING
# Odd stripes rise to the top ring's metal, XMfoot's drain meets its gate, and
# the even stripes join follower in a strap.
set sink_gate_y [expr {$sink_cy - 2.775}]
set foot_via_x 25.6
wire metal1 [expr {$xs + 0.82}] $sink_gate_y $foot_via_x $sink_gate_y
rect metal1 [expr {$xs + 0.54}] $sink_gate_y [expr {$xs + 1.04}] [expr {$sink_cy - 2.43}]
wire metal1 [seg 20] $head_high [seg 20] $sink_gate_y 0.125
foreach k {1 3 5 7 9} {
    rect metal1 [expr {[sink_stripe $k] - 0.115}] [expr {$sink_cy + 2.4}] \
        [expr {[sink_stripe $k] + 0.115}] [expr {$sink_cy + 3.0}]
}
strap [list [sink_stripe 2] [sink_stripe 4] [sink_stripe 6] [sink_stripe 8] [sink_stripe 10]] \
    [expr {$sink_cy - 2.3}] [expr {$sink_cy + 2.3}]
rect metal2 [sink_stripe 10] [expr {$sink_cy - 2.3}] [expr {$riser_x + 0.15}] [expr {$sink_cy + 2.3}]
wire metal2 $riser_x [expr {$sink_cy - 2.3}] $riser_x [expr {$iso_cy - 0.23}] 0.15
via1 [seg 21] 24.4
wire metal2 [seg 21] 24.27 [seg 21] [expr {$sink_cy - 2.3}] 0.16

# VSS
# The capacitor's ring and stripes carry vss from the bottom bus up to the
# switches' sources and the sink row's top ring.
rect metal1 [expr {$xr + 0.11}] -0.03 [expr {$cap_x1 - 0.11}] 0.2
rect metal1 [expr {$cap_left - 0.115}] 0.1 [expr {$cap_left + 0.025}] 0.95
rect metal1 [expr {$cap_right - 0.025}] 0.1 [expr {$cap_right + 0.115}] 0.95
rect locali [expr {$cap_x0 + 0.09}] 2.0 $cap_left 19.0
rect locali $cap_right 2.0 [expr {$cap_x1 - 0.09}] 19.0
set strip_y 24.1
set vss_x 26.65
rect metal1 [expr {$cap_left - 0.115}] 20.8 [expr {$cap_left + 0.025}] [expr {$strip_y + 0.15}]
wire metal1 [expr {$cap_left - 0.115}] $strip_y [expr {$xdr_x + 1.0}] $strip_y 0.15
wire metal1 $vss_x $strip_y $vss_x [expr {$sink_cy + 3.09}] 0.15
rect metal1 [expr {$xs + 24.0}] [expr {$sink_cy + 2.86}] [expr {$vss_x + 0.15}] [expr {$sink_cy + 3.09}]

# FOOT TO XMDF
set xdf_drain [expr {$xdf_x + 0.3}]
via1 $foot_via_x $sink_gate_y
wire metal2 $foot_via_x $sink_gate_y $xdf_drain $sink_gate_y 0.13
wire metal2 $xdf_drain [expr {$off_cy - 0.22}] $xdf_drain [expr {$sink_gate_y + 0.13}] 0.16
via1 $xdf_drain [expr {$off_cy - 0.22}]

# VREF FROM THE FILTER TO THE CAPACITOR
# The filter's last segment ends at the bottom, next to the capacitor's lower
# gate bar.
set vref_x [expr {$cap_x0 + 1.4}]
via1 [seg 23] 1.6
wire metal2 [seg 23] 1.6 $vref_x 1.6 0.13
wire metal2 $vref_x 0.595 $vref_x 1.73 0.16
via1 $vref_x 0.595

# SWITCHES
# Sources tied to the ring and up to the vss strip, gates to pd in metal3
foreach x [list $xdf_x $xdg_x $xdr_x] {
    rect locali [expr {$x - 0.3}] [expr {$off_cy + 0.2}] [expr {$x + 0.3}] [expr {$off_cy + 0.8}]
    rect metal1 [expr {$x - 0.2}] [expr {$off_cy + 0.1}] [expr {$x + 0.2}] [expr {$strip_y + 0.1}]
    via1 [expr {$x - 0.775}] $off_cy
    via2 [expr {$x - 0.775}] $off_cy
}
via1 $xdg_drain [expr {$off_cy - 0.22}]
wire metal2 $xdg_drain [expr {$off_cy - 0.22}] $xdg_drain $gate_y 0.16
via1 $xdg_drain $gate_y
set xdr_drain [expr {$xdr_x + 0.2}]
wire metal1 $xdr_drain 21.1 $xdr_drain [expr {$off_cy - 0.2}]

# XMSW
set sw_pad_y [expr {$sw_cy - 2.82}]
wire metal1 [expr {$sw_x0 + 0.82}] $sw_pad_y [expr {$sw_x0 + 2.07}] $sw_pad_y
foreach k {0 2} {
    set x [expr {$sw_x0 + 0.655 + 0.79 * $k}]
    rect metal1 [expr {$x - 0.115}] [expr {$sw_cy + 2.4}] [expr {$x + 0.115}] [expr {$sw_cy + 3.0}]
}
set pd_x [expr {$sw_x0 + 0.98}]
via1 $pd_x $sw_pad_y
via2 $pd_x $sw_pad_y
wire metal3 $pd_x $sw_pad_y $pd_x $off_cy 0.3
wire metal3 [expr {$xdf_x - 0.775}] $off_cy [expr {$xdr_x - 0.775}] $off_cy 0.3

# TOP FROM XRTOP TO XMSW
set top_x [expr {$sw_x0 + 1.445}]
via1 [seg 19] 24.3
via2 [seg 19] 24.3
wire metal3 [seg 19] 24.3 [seg 19] $sw_cy 0.3
wire metal3 [seg 19] $sw_cy $top_x $sw_cy 0.3
via2 $top_x $sw_cy
via1 $top_x $sw_cy

# PORTS
rect metal1 39.5 21.03 40.5 21.26
pin vref metal1 40.0 21.145
pin pd metal1 [expr {$sw_x0 + 1.6}] $sw_pad_y
pin vdd metal1 10.0 $bus_y
pin vss metal1 10.0 0.085
select top cell
gds write nilecho_vref.gds
quit -noprompt
