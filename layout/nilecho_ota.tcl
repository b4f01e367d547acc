drc off
snap internal
cellname rename (UNNAMED) nilecho_ota
load nilecho_ota

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# Via1 on stripe x of a device, over y1 to y2, with metal1 widened under it
proc stripe_via {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.1}] [expr {$x + 0.13}] [expr {$y2 + 0.1}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Metal2 strap over every second stripe, from stripe first, with one via per stripe
proc strap {x0 pitch first last y1 y2} {
    for {set i $first} {$i <= $last} {incr i 2} {
        stripe_via [expr {$x0 + $i * $pitch}] [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
    }
    rect metal2 [expr {$x0 + $first * $pitch - 0.2}] $y1 [expr {$x0 + $last * $pitch + 0.2}] $y2
}

proc pad_via {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# CORE STACK
# Gate lengths under 0.26 um get interleaved contacts, so M1 and M4 join their
# fingers with a poly bar on the side that carries the gate strap.
set nf1 36; set p1 0.54; set y1 3.495
set nf2 12; set p2 0.59; set y2 11.485
set nf3 24; set p3 0.59; set y3 21.075
set nf4 36; set p4 0.48; set y4 29.265
place xm1 sky130_fd_pr__nfet_01v8 0 $y1 w 5 l 0.25 nf $nf1 viagb 100
place xm2 sky130_fd_pr__nfet_01v8 0 $y2 w 5 l 0.3 nf $nf2
place xm3 sky130_fd_pr__pfet_01v8 0 $y3 w 5 l 0.3 nf $nf3
place xm4 sky130_fd_pr__pfet_01v8 0 $y4 w 5 l 0.15 nf $nf4 viagt 100
set x1 [expr {-$nf1 / 2.0 * $p1}]
set x2 [expr {-$nf2 / 2.0 * $p2}]
set x3 [expr {-$nf3 / 2.0 * $p3}]
set x4 [expr {-$nf4 / 2.0 * $p4}]

# FILTER CAPACITORS AND RESISTORS
set xc 23.425
set ycn 10.84
set ycp 35.4
place xcfn sky130_fd_pr__nfet_01v8 $xc $ycn w 20 l 20 nf 1 topc 1 botc 0 viagb 100
place xcfp sky130_fd_pr__pfet_01v8 $xc $ycp w 20 l 20 nf 1 topc 0 botc 1 viagt 100
# The resistors lie on their side in the band above M4
set xr -1.5
set yrp 37.41
set yrn 43.63
place_turned xrfp sky130_fd_pr__res_high_po_0p35 $xr $yrp l 20 nx 5
place_turned xrfn sky130_fd_pr__res_high_po_0p35 $xr $yrn l 20 nx 5

# RESET GATE BESIDE VGN
set xmr -15.325; set xmrd -12.675; set yreset 1.7
place xmr sky130_fd_pr__nfet_01v8 $xmr $yreset w 1 l 0.5 nf 1 topc 1 botc 0
place xmrd sky130_fd_pr__nfet_01v8 $xmrd $yreset w 0.5 l 0.5 nf 1 topc 1 botc 0

# HOLD GATE BESIDE VGP
set xmhn -20.82; set xmhnd -18.17; set xmhpd -14.465; set xmhp -11.705; set yhold 30.6
place xmhn sky130_fd_pr__nfet_01v8 $xmhn $yhold w 1 l 0.5 nf 1 topc 0 botc 1
place xmhnd sky130_fd_pr__nfet_01v8 $xmhnd $yhold w 0.5 l 0.5 nf 1 topc 0 botc 1
place xmhpd sky130_fd_pr__pfet_01v8 $xmhpd $yhold w 0.5 l 0.5 nf 1 topc 0 botc 1
place xmhp sky130_fd_pr__pfet_01v8 $xmhp $yhold w 1 l 0.5 nf 1 topc 0 botc 1

# WELLS
rect nwell -9.5 17.48 9.5 32.86
rect nwell 9.0 24.5 12.6 32.86
rect nwell -15.8 28.9 -9.0 32.86

# SUPPLY BUSES
# Only the guard rings of M1, M4 and the capacitors are strapped to the buses. The
# other rings are tied through the substrate to vss and through the shared n-well to vdd.
rect metal1 -24.2 -1.5 34.405 0.2
rect metal1 -9.185 32.48 13.395 34.3
foreach x {13.165 33.455} {
    rect metal1 $x 0.2 [expr {$x + 0.23}] [expr {$ycn - 10.155}]
    rect metal1 $x [expr {$ycp + 10.18}] [expr {$x + 0.23}] [expr {$ycp + 10.77}]
}

# SOURCE AND DRAIN STRAPS
# vss, n1 on M1
strap $x1 $p1 0 $nf1 [expr {$y1 - 2.25}] [expr {$y1 - 0.25}]
rect metal2 [expr {$x1 - 0.2}] -1.3 [expr {-$x1 + 0.2}] [expr {$y1 - 2.25}]
rect via1 [expr {$x1 + 0.02}] -1.2 [expr {-$x1 - 0.02}] -0.2
strap $x1 $p1 1 [expr {$nf1 - 1}] [expr {$y1 + 0.25}] [expr {$y1 + 2.25}]
# n1, out on M2
strap $x2 $p2 0 $nf2 [expr {$y2 - 2.25}] [expr {$y2 - 0.25}]
rect metal2 [expr {$x2 - 0.2}] [expr {$y1 + 2.25}] [expr {-$x2 + 0.2}] [expr {$y2 - 2.25}]
strap $x2 $p2 1 [expr {$nf2 - 1}] [expr {$y2 + 0.25}] [expr {$y2 + 2.25}]
# out, p1 on M3
strap $x3 $p3 1 [expr {$nf3 - 1}] [expr {$y3 - 2.25}] [expr {$y3 - 0.25}]
rect metal2 [expr {$x2 + $p2 - 0.2}] [expr {$y2 + 2.25}] [expr {-$x2 - $p2 + 0.2}] [expr {$y3 - 2.25}]
strap $x3 $p3 0 $nf3 [expr {$y3 + 0.25}] [expr {$y3 + 2.25}]
# p1, vdd on M4
strap $x4 $p4 1 [expr {$nf4 - 1}] [expr {$y4 - 2.25}] [expr {$y4 - 0.25}]
rect metal2 [expr {$x3 - 0.2}] [expr {$y3 + 2.25}] [expr {-$x3 + 0.2}] [expr {$y4 - 2.25}]
strap $x4 $p4 0 $nf4 [expr {$y4 + 0.25}] [expr {$y4 + 2.25}]
rect metal2 [expr {$x4 - 0.2}] [expr {$y4 + 2.25}] [expr {-$x4 + 0.2}] 34.1
rect via1 [expr {$x4 + 0.06}] 32.9 [expr {-$x4 - 0.06}] 33.9

# GATES OF M1 AND M4
rect poly [expr {$x1 + 0.5 * $p1 - 0.165}] [expr {$y1 - 2.94}] [expr {-$x1 - 0.5 * $p1 + 0.165}] [expr {$y1 - 2.61}]
rect metal1 -15.045 [expr {$y1 - 2.89}] [expr {-$x1 - 1.5 * $p1 + 0.145}] [expr {$y1 - 2.66}]
rect poly [expr {$x4 + 0.5 * $p4 - 0.165}] [expr {$y4 + 2.61}] [expr {-$x4 - 0.5 * $p4 + 0.165}] [expr {$y4 + 2.985}]
rect metal1 -20.54 [expr {$y4 + 2.705}] [expr {-$x4 - 0.5 * $p4 + 0.145}] [expr {$y4 + 2.935}]

# Gate contacts left without a strap are too small for met1.6, so each grows outward
proc grow_pads {x0 pitch first last step y1 y2} {
    for {set j $first} {$j <= $last} {incr j $step} {
        set x [expr {$x0 + ($j + 0.5) * $pitch}]
        rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    }
}
grow_pads $x1 $p1 1 [expr {$nf1 - 1}] 2 [expr {$y1 + 2.66}] [expr {$y1 + 2.96}]
grow_pads $x2 $p2 0 [expr {$nf2 - 1}] 1 [expr {$y2 + 2.66}] [expr {$y2 + 2.96}]
grow_pads $x3 $p3 0 [expr {$nf3 - 1}] 1 [expr {$y3 - 3.005}] [expr {$y3 - 2.705}]
grow_pads $x4 $p4 0 [expr {$nf4 - 2}] 2 [expr {$y4 - 3.005}] [expr {$y4 - 2.705}]

# CASCODE GATES
# vcn_f from M2 to Cfn, then up in metal2 past the vdd bus to Rfn
rect metal1 [expr {$x2 + 0.5 * $p2 - 0.145}] [expr {$y2 - 2.89}] 11.3 [expr {$y2 - 2.66}]
rect metal1 11.0 [expr {$y2 - 2.89}] 11.3 [expr {$ycn + 10.235}]
rect metal1 11.0 [expr {$ycn + 10.005}] [expr {$xc - 9.9}] [expr {$ycn + 10.235}]
pad_via 12.0 [expr {$ycn + 10.12}]
rect metal2 11.85 [expr {$ycn + 9.92}] 12.15 [expr {$yrn + 1.86}]
pad_via 12.0 [expr {$yrn + 1.66}]
rect metal1 [expr {$xr + 10.0}] [expr {$yrn + 1.535}] 12.0 [expr {$yrn + 1.785}]
# vcp_f from M3 to Cfp, then up in metal2 to Rfp
rect metal1 [expr {$x3 + 0.5 * $p3 - 0.145}] [expr {$y3 + 2.705}] 11.3 [expr {$y3 + 2.935}]
rect metal1 11.0 [expr {$y3 + 2.705}] 11.3 [expr {$ycp - 10.025}]
rect metal1 11.0 [expr {$ycp - 10.255}] [expr {$xc - 9.9}] [expr {$ycp - 10.025}]
pad_via 11.15 [expr {$ycp - 10.14}]
rect metal2 11.0 [expr {$ycp - 10.34}] 11.3 [expr {$yrp + 1.86}]
pad_via 11.15 [expr {$yrp + 1.66}]
rect metal1 [expr {$xr + 10.0}] [expr {$yrp + 1.535}] 11.15 [expr {$yrp + 1.785}]

# FILTER RESISTOR SEGMENTS IN SERIES
# Five segments from the right end of the top one, alternating ends, to the left
# end of the bottom one.
foreach yr "$yrp $yrn" {
    foreach {k side} {0 -1 1 1 2 -1 3 1} {
        set ya [expr {$yr + 1.66 - ($k + 1) * 0.83 - 0.125}]
        set yb [expr {$yr + 1.66 - $k * 0.83 + 0.125}]
        if {$side > 0} {
            rect metal1 [expr {$xr + 9.945}] $ya [expr {$xr + 12.05}] $yb
        } else {
            rect metal1 [expr {$xr - 12.05}] $ya [expr {$xr - 9.945}] $yb
        }
    }
    rect metal1 -24.2 [expr {$yr - 1.785}] [expr {$xr - 10.0}] [expr {$yr - 1.535}]
}

# RESET GATE WIRING
foreach x "[expr {$xmr + 0.395}] [expr {$xmrd - 0.395}] [expr {$xmrd + 0.395}]" {
    rect metal1 [expr {$x - 0.115}] [expr {$y1 - 2.89}] [expr {$x + 0.115}] [expr {$yreset}]
}
rect metal1 [expr {$xmrd - 0.51}] [expr {$y1 - 2.89}] [expr {$xmrd + 0.51}] [expr {$y1 - 2.66}]
rect metal1 -24.2 [expr {$yreset - 0.27}] [expr {$xmr - 0.28}] [expr {$yreset - 0.04}]
rect metal1 [expr {$xmr - 0.23}] [expr {$yreset + 0.505}] [expr {$xmr + 0.23}] 4.7
pad_via $xmr 4.5
rect metal1 [expr {$xmrd - 0.23}] [expr {$yreset + 0.255}] [expr {$xmrd + 0.23}] 5.4
pad_via $xmrd 5.2

# HOLD GATE WIRING
foreach x "[expr {$xmhn + 0.395}] [expr {$xmhnd - 0.395}] [expr {$xmhnd + 0.395}] [expr {$xmhpd - 0.395}] [expr {$xmhpd + 0.395}] [expr {$xmhp - 0.395}]" {
    rect metal1 [expr {$x - 0.115}] [expr {$yhold}] [expr {$x + 0.115}] [expr {$y4 + 2.935}]
}
rect metal1 -22.5 [expr {$yhold - 0.05}] [expr {$xmhn - 0.28}] [expr {$yhold + 0.35}]
pad_via -22.3 [expr {$yhold + 0.15}]
rect metal1 [expr {$xmhp + 0.28}] [expr {$yhold - 0.05}] -10.0 [expr {$yhold + 0.35}]
pad_via -10.2 [expr {$yhold + 0.15}]
rect metal2 -22.5 28.0 -22.1 [expr {$yhold + 0.35}]
rect metal2 -10.4 28.0 -10.0 [expr {$yhold + 0.35}]
rect metal2 -22.5 28.0 -10.0 28.4
foreach {x top bus} "$xmhn -0.505 27.0 $xmhnd -0.255 26.3 $xmhpd -0.275 27.0 $xmhp -0.525 26.3" {
    rect metal1 [expr {$x - 0.23}] [expr {$bus - 0.2}] [expr {$x + 0.23}] [expr {$yhold + $top}]
    pad_via $x $bus
}

# AZ AND AZB TRUNKS
rect metal2 -24.2 4.3 -23.8 27.2
rect metal2 -24.2 26.8 [expr {$xmhpd + 0.2}] 27.2
rect metal2 -24.2 4.3 [expr {$xmr + 0.2}] 4.7
rect metal2 -23.4 5.0 -23.0 26.5
rect metal2 -23.4 26.1 [expr {$xmhp + 0.2}] 26.5
rect metal2 -23.4 5.0 [expr {$xmrd + 0.2}] 5.4

# PORTS
pin vgn metal1 -11.5 [expr {$y1 - 2.775}]
pin vgp metal1 -10.0 [expr {$y4 + 2.82}]
pin out metal2 0 16.0
pin vcn metal1 -23.9 [expr {$yrn - 1.66}]
pin vcp metal1 -23.9 [expr {$yrp - 1.66}]
pin vbn metal1 -23.9 [expr {$yreset - 0.155}]
pin azo metal2 -16.0 28.2
pin az metal2 -24.0 15.0
pin azb metal2 -23.2 15.0
pin vdd metal1 11.5 33.6
pin vss metal1 -20.0 -0.8
select top cell
gds write nilecho_ota.gds
quit -noprompt
