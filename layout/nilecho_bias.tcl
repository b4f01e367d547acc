drc off
snap internal
cellname rename (UNNAMED) nilecho_bias
load nilecho_bias

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# A strip carried on in met1 to a via1 at y_to
proc stub {x y_from y_to} {
    rect metal1 [expr {$x - 0.115}] $y_from [expr {$x + 0.115}] $y_to
    via1 $x $y_to
}

proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via2 $x $y1
    via2 $x $y2
}

# CHANNEL TRACKS
# Met2 tracks run between the PMOS row and the NMOS rows. PMOS strips come down
# to them and NMOS strips go up, and nets shared by both sit in the middle, so no
# strip crosses another one's track level at the same x. Each track is drawn at
# the end over the strips that reach it.
array set track {vss 4.4 rs 4.96 vcp 4.96 pg 5.52 ng 6.08 vbn 6.64 vbaux 7.2 vcn 7.76 vdd 8.32}
array set reach {}
proc reaches {net x} {
    global reach
    lappend reach($net) $x
}

# PMOS MIRROR ROW
# 20 fingers of 2.5/1, half a PMOS unit each, with a shorted dummy at each end.
# Sources sit on the even strips and each drain strip serves two fingers, so the
# odd finger of XMpa is at the left end and that of XMpb at the right end.
#   strips  ng ng vdd vbn vdd vcn vdd vbn vdd ng vdd vbn vdd pg vdd vbn vdd vbaux vdd vbn vdd pg pg
#   fingers  x  a   l   l   n   n   l   l   a  a   l   l   b  b   l   l   x     x   l   l   b  x
set yp 10.2
set pp 1.29
place xmp sky130_fd_pr__pfet_01v8 0 $yp w 2.5 l 1 nf 22 topc 1 botc 0 viagl 100
set p_nets {ng ng vdd vbn vdd vcn vdd vbn vdd ng vdd vbn vdd pg vdd vbn vdd vbaux vdd vbn vdd pg pg}
for {set k 0} {$k <= 22} {incr k} {
    set net [lindex $p_nets $k]
    set x [expr {($k - 11) * $pp}]
    stub $x [expr {$yp - 1.43}] $track($net)
    reaches $net $x
}

# pg bar over the gate contacts, joined by the strips of the diode XMpb. The
# left dummy's gate goes to its own strip, so that it is wholly shorted.
set p_pad_low [expr {$yp + 1.275}]
set p_pad_high [expr {$yp + 1.505}]
rect metal1 -12.705 $p_pad_low [expr {11 * $pp + 0.115}] $p_pad_high
rect metal1 [expr {-11 * $pp - 0.115}] $p_pad_low -13.095 $p_pad_high
foreach k {0 13 21 22} {
    set x [expr {($k - 11) * $pp}]
    rect metal1 [expr {$x - 0.115}] [expr {$yp + 1.0}] [expr {$x + 0.115}] $p_pad_high
}

# BETA MULTIPLIER ROW
# XMnb's eight fingers of 7.5/2 in two islands with XMna's one between them, and
# a shorted dummy at each outer end. XMna's source is vss and XMnb's is rs, so
# the three islands cannot share diffusion.
set pn 2.29
set xl -8.51
set xr 8.51
place xmnl sky130_fd_pr__nfet_01v8 $xl 0 w 7.5 l 2 nf 5 topc 0 botc 1 viagb 100
place xmna sky130_fd_pr__nfet_01v8 0 0 w 7.5 l 2 nf 1 topc 0 botc 1 viagb 100
place xmnr sky130_fd_pr__nfet_01v8 $xr 0 w 7.5 l 2 nf 5 topc 0 botc 1 viagb 100
set n_strips {}
foreach k {0 1 2 3 4 5} net {rs rs pg rs pg rs} {
    lappend n_strips [expr {$xl + ($k - 2.5) * $pn}] $net
}
lappend n_strips -1.145 ng 1.145 vss
foreach k {0 1 2 3 4 5} net {rs pg rs pg rs rs} {
    lappend n_strips [expr {$xr + ($k - 2.5) * $pn}] $net
}
foreach {x net} $n_strips {
    stub $x 3.905 $track($net)
    reaches $net $x
}

# ng bar under the gate contacts, joined by the drain of the diode XMna. The
# dummies' gates go to their outer strips.
rect metal1 -11.78 -3.985 11.78 -3.755
rect metal1 -1.26 -3.755 -1.03 -3.5
foreach side {-1 1} {
    set x_strip [expr {$side * 14.235}]
    rect metal1 [expr {$side * 12.11}] -3.985 [expr {$x_strip + $side * 0.115}] -3.755
    rect metal1 [expr {$x_strip - 0.115}] -3.985 [expr {$x_strip + 0.115}] -3.5
}

# REPLICA, CASCODE AND AUX BIAS ROW
# Strips go up to the channel, gate contacts are below.
set ya 1.25
set a_top [expr {$ya + 2.655}]
place xmr1 sky130_fd_pr__nfet_01v8 16.685 1.095 w 5 l 0.25 nf 3 topc 0 botc 1 viagate 0
place xmr2 sky130_fd_pr__nfet_01v8 19.43 $ya w 5 l 0.3 nf 1 topc 0 botc 1
place xmcn sky130_fd_pr__nfet_01v8 21.66 $ya w 5 l 0.3 nf 1 topc 0 botc 1
place xmax sky130_fd_pr__nfet_01v8 24.74 $ya w 5 l 2 nf 1 topc 0 botc 1
place xmnp sky130_fd_pr__nfet_01v8 28.67 $ya w 5 l 2 nf 1 topc 0 botc 1

# XMr1 and XMr2, vbx strapped in met2
foreach x {15.875 16.955} {
    stub $x 3.595 $track(vss)
    reaches vss $x
}
stub 19.725 $a_top $track(vbn)
reaches vbn 19.725
foreach x {16.415 17.495 19.135} { via1 $x 0.6 }
rect metal2 16.255 0.47 19.295 0.73
# At l = 0.25 the kit alternates XMr1's gate contacts top and bottom and leaves
# their metal off, so a poly bar joins the fingers below and met1 covers the
# two bottom contacts.
rect poly 15.98 -1.845 17.39 -1.515
foreach x {16.145 17.225} { rect viali [expr {$x - 0.085}] -1.765 [expr {$x + 0.085}] -1.595 }
rect metal1 15.76 -1.9 17.45 -1.56

# vcn bar over the gates of XMr2 and XMcn, joined by XMcn's drain
stub 21.365 $a_top $track(vcn)
reaches vcn 21.365
rect metal1 19.285 -1.485 21.805 -1.255
rect metal1 21.25 -1.255 21.48 -1.095

# XMax diode and XMnp
stub 23.595 $a_top $track(vbaux)
reaches vbaux 23.595
rect metal1 23.48 -1.485 23.79 -1.095
stub 27.525 $a_top $track(vcp)
reaches vcp 27.525
foreach x {25.885 29.815} {
    stub $x $a_top $track(vss)
    reaches vss $x
}

# POWER-DOWN AND START-UP ROW
# Drains reach the row above in met2 and sources go down to the vss rail.
set yb -3.82
set b_bottom [expr {$yb - 0.655}]
set b_mid [expr {$yb - 0.155}]
set rail -4.95
place xmdbn sky130_fd_pr__nfet_01v8 16.095 $yb w 1 l 0.15 topc 1 botc 0 viagb 100
place xmdst sky130_fd_pr__nfet_01v8 18.175 $yb w 1 l 0.15 topc 1 botc 0 viagb 100
place xmdcn sky130_fd_pr__nfet_01v8 20.255 $yb w 1 l 0.15 topc 1 botc 0 viagb 100
place xmsk sky130_fd_pr__nfet_01v8 22.51 $yb w 1 l 0.5 topc 1 botc 0 viagb 100
place xmdax sky130_fd_pr__nfet_01v8 24.765 $yb w 1 l 0.15 topc 1 botc 0 viagb 100
place xmdng sky130_fd_pr__nfet_01v8 28.2 $yb w 1 l 0.15 topc 1 botc 0 viagb 100
foreach {x y_to} {16.315 -1.74  20.035 -1.42  24.985 -1.42  27.98 -1.42} {
    via1 $x $b_mid
    rect metal2 [expr {$x - 0.13}] $b_mid [expr {$x + 0.13}] $y_to
    via1 $x $y_to
}
foreach x {15.875 17.955 20.475 22.115 24.545 28.42} {
    rect metal1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] $b_bottom
}
rect metal1 14.8 -5.035 29.8 -4.865
rect metal1 14.8 -5.035 15.05 -4.295

# pd bar, bridged over XMsk in met2
rect metal1 15.95 -3.315 20.76 -3.085
rect metal1 24.37 -3.315 28.87 -3.085
via1 20.63 -3.1
via1 24.5 -3.1
rect metal2 20.5 -2.83 24.63 -2.57
rect metal2 20.5 -3.1 20.76 -2.57
rect metal2 24.37 -3.1 24.63 -2.57

# XMsk drain to the pg track
via1 22.905 -3.7
rect metal2 22.775 -4.3 23.035 -3.7
riser 22.905 -4.3 $track(pg)
reaches pg 22.905

# START-UP PULL-DOWN
# XMsn, a copy of XMna's finger, hangs below the row beside XMsp. Its gate bar
# goes up to XMnp's, its source strip to its ring and the ring to the vss rail.
place xmsn sky130_fd_pr__nfet_01v8 31.4 -7.07 w 7.5 l 2 nf 1 topc 1 botc 0 viagl 100
rect metal1 30.7 -3.315 30.93 -1.255
rect metal1 29.6 -1.485 30.93 -1.255
rect metal1 29.57 -8.0 30.37 -7.6

# ng from XMnp's gate and vbn from XMr1's gate up to their tracks
riser 27.98 -2.3 $track(ng)
reaches ng 27.98
riser 16.315 -2.6 $track(vbn)
reaches vbn 16.315

# START-UP PULL-UP
# The 20 um long XMsp stands along the right edge. st runs on a met2 line under
# the row from XMdst and XMsn to XMsp's drain and the gate of XMsk.
set xsp 35.3
place_turned xmsp sky130_fd_pr__pfet_01v8 $xsp 1.7 w 0.42 l 20 viagb 100
set st_y -5.35
rect metal2 18.265 [expr {$st_y - 0.13}] [expr {$xsp + 0.13}] [expr {$st_y + 0.13}]
via1 18.395 $b_mid
rect metal2 18.265 $st_y 18.525 $b_mid
rect metal1 21.2 -3.315 22.68 -3.085
via1 21.33 -3.2
rect metal2 21.2 $st_y 21.46 -3.2
via1 32.545 $st_y
via1 $xsp -8.445
rect metal2 [expr {$xsp - 0.13}] -8.445 [expr {$xsp + 0.13}] $st_y
# pd on to XMsp's gate
via1 28.74 -3.1
rect metal2 28.61 -3.23 [expr {$xsp - 0.4}] -2.97
via1 [expr {$xsp - 0.53}] -3.1
# source to its ring, and the ring to the vdd track
set xsp_ring [expr {$xsp - 0.925}]
via1 $xsp 11.845
rect metal2 [expr {$xsp_ring - 0.13}] 11.715 [expr {$xsp + 0.13}] 11.975
via1 $xsp_ring 11.845
via1 $xsp_ring $track(vdd)
reaches vdd $xsp_ring

# PMOS POWER-DOWN AND CASCODE BIAS
set yu 9.6
place xmdpg sky130_fd_pr__pfet_01v8 16.05 $yu w 1 l 0.15 topc 1 botc 0
place xmdcp sky130_fd_pr__pfet_01v8 18.13 $yu w 1 l 0.15 topc 1 botc 0
place_turned xmcp sky130_fd_pr__pfet_01v8 22.75 $yu w 5 l 0.3
foreach {x net} {15.83 pg 16.27 vdd 17.91 vcp 18.35 vdd} {
    stub $x [expr {$yu - 0.68}] $track($net)
    reaches $net $x
}
rect metal1 15.905 10.125 18.275 10.355
# XMcp lies on its side, both gate contacts tied to its upper strip, the drain
rect metal1 19.815 9.455 20.045 10.01
rect metal1 19.815 9.78 20.3 10.01
rect metal1 25.455 9.455 25.685 10.01
rect metal1 25.2 9.78 25.685 10.01
via1 17.91 9.6
via1 20.6 9.895
rect metal2 17.75 9.47 20.76 10.025
# vps down to XRcp
via1 24.9 9.305
rect metal2 24.77 8.85 25.03 9.305
riser 24.9 -10.5 8.85
rect nwell 14.9 8.47 26.345 11.02

# RESISTORS
# They lie along the cell in long segments, so that few bends add contact
# heads. Links join the heads of neighbouring segments at alternate ends.
proc link {x1 x2 y_a y_b} {
    rect metal1 $x1 [expr {$y_b - 0.125}] $x2 [expr {$y_a + 0.125}]
}
place_turned xrb sky130_fd_pr__res_high_po_0p35 0.425 -5.9 l 25.53 guard 0
place_turned xrcn sky130_fd_pr__res_high_po_0p35 2.18 -8.39 l 29.2 nx 5 guard 0
place_turned xrcp sky130_fd_pr__res_high_po_0p35 8.38 -12.125 l 30 nx 4 guard 0

# XRbeta, rs at the right end and vss at the left
set rb_y -5.9
riser 14.0 -5.45 $track(rs)
reaches rs 14.0
rect metal2 13.87 $rb_y 14.13 -5.45
via1 14.0 $rb_y

# XRcn, from vcs at the top right to vss at the bottom left
set cn_y {-6.73 -7.56 -8.39 -9.22 -10.05}
set cn_left {-14.47 -12.365}
set cn_right {16.725 18.83}
link {*}$cn_left [lindex $cn_y 0] [lindex $cn_y 1]
link {*}$cn_right [lindex $cn_y 1] [lindex $cn_y 2]
link {*}$cn_left [lindex $cn_y 2] [lindex $cn_y 3]
link {*}$cn_right [lindex $cn_y 3] [lindex $cn_y 4]
via1 21.955 0.6
rect metal2 21.825 0.6 22.085 1.2
riser 21.955 [lindex $cn_y 0] 1.2
rect metal2 18.37 [expr {[lindex $cn_y 0] - 0.13}] 21.955 [expr {[lindex $cn_y 0] + 0.13}]
via1 18.5 [lindex $cn_y 0]

# XRcp, from vps at the top right to vdd at the bottom right
set cp_y {-10.88 -11.71 -12.54 -13.37}
set cp_left {-8.67 -6.565}
set cp_right {23.325 25.43}
link {*}$cp_left [lindex $cp_y 0] [lindex $cp_y 1]
link {*}$cp_right [lindex $cp_y 1] [lindex $cp_y 2]
link {*}$cp_left [lindex $cp_y 2] [lindex $cp_y 3]
rect metal2 24.715 [expr {[lindex $cp_y 0] - 0.13}] 25.085 -10.5
via1 24.9 [lindex $cp_y 0]
rect metal1 25.2 -13.495 [expr {$xsp - 0.81}] -13.245
rect metal1 [expr {$xsp - 1.04}] -13.495 [expr {$xsp - 0.81}] -8.9

# vss spine at the left edge, from XRbeta and XRcn up to the vss track
rect metal1 -14.85 [lindex $cn_y 4] -14.62 $track(vss)
rect metal1 -14.85 [expr {$rb_y - 0.125}] -14.39 [expr {$rb_y + 0.125}]
rect metal1 -14.85 [expr {[lindex $cn_y 4] - 0.125}] -14.47 [expr {[lindex $cn_y 4] + 0.125}]
via1 -14.735 $track(vss)
reaches vss -14.735

# RINGS
# The beta multiplier's rings are joined under the row to the vss spine. The
# PMOS row's ring goes to the vdd track.
rect metal1 -14.8 -4.52 15.05 -4.26
via1 -14.76 $track(vdd)
reaches vdd -14.76

# TRACKS
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    set y $track($net)
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
}

# PORTS
pin vbn metal2 -9.0 $track(vbn)
pin vcn metal2 -3.0 $track(vcn)
pin vcp metal2 26.0 $track(vcp)
pin vbaux metal2 15.0 $track(vbaux)
pin pd metal1 17.0 -3.2
pin pdb metal1 17.0 10.24
pin vdd metal2 -13.0 $track(vdd)
pin vss metal2 -13.0 $track(vss)
select top cell
gds write nilecho_bias.gds
quit -noprompt
