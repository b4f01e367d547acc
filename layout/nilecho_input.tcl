drc off
snap internal
cellname rename (UNNAMED) nilecho_input
load nilecho_input

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# Via1 with its metal1 stretched sideways, for pads just above a stripe end
proc via1_flat {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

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

# Placement by body centre, upright, turned clockwise (90) or mirrored (h)
proc put {cell x y {orient 0}} {
    lassign [body_centre $cell] cx cy
    switch $orient {
        0 { set tx $cx; set ty $cy }
        h { set tx [expr {-$cx}]; set ty $cy }
        90 { set tx $cy; set ty [expr {-$cx}] }
    }
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um [expr {$x - $tx}]] [um [expr {$y - $ty}]]
    select clear
}

# Via1 down each listed stripe, its metal1 widened
proc strap {xs y1 y2} {
    foreach x $xs {
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    }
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
proc stripe {x nf k} { return [expr {$x - (0.29 + 0.48 * $nf) / 2.0 + 0.145 + 0.48 * $k}] }
proc finger {x nf k} { return [expr {[stripe $x $nf $k] + 0.24}] }

# DEVICES
set wide_cell [device nfet_01v8 w 5 l 0.15 nf 16 guard 0]
set pair_cell [device nfet_01v8 w 5 l 0.15 nf 2 guard 0]
set bleed_cell [device nfet_01v8 w 0.42 l 18 nf 1 guard 0 topc 1 botc 0]
set gate_cell [device nfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 1 botc 0]
set discharge_cell [device nfet_01v8 w 2 l 0.5 nf 2 guard 0 topc 1 botc 0]
set small_cell [device nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
set long_up_cell [device pfet_01v8 w 0.42 l 10 nf 1 guard 0 topc 1 botc 0]
set az_up_cell [device pfet_01v8 w 1 l 0.5 nf 1 guard 0 topc 1 botc 0]
set ga_up_cell [device pfet_01v8 w 1 l 0.5 nf 1 guard 0 topc 0 botc 1]
set inverter_up_cell [device pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1]
set rin_cell [device res_high_po_0p35 l 25 nx 12 guard 0]
set rtx_cell [device res_high_po_0p35 l 10 nx 2 guard 0]

# RESISTORS
# Rin in twelve 25 um rows from inp at the top left to vss at the bottom left,
# XRtx in two 10 um rows above them
set pitch 0.83
set res_left 0.2
put $rin_cell [expr {$res_left + 14.58}] [expr {0.175 + 5.5 * $pitch}] 90
put $rtx_cell [expr {$res_left + 7.08}] [expr {0.175 + 12.5 * $pitch}] 90
proc row {k} { return [expr {0.175 + (12 - $k) * 0.83}] }
set rtx_top [row -1]
set rtx_bottom [row 0]
proc link {x1 x2 y_a y_b} {
    rect metal1 $x1 [expr {$y_b - 0.125}] $x2 [expr {$y_a + 0.125}]
}
set left_head [list [expr {$res_left + 0.03}] [expr {$res_left + 2.135}]]
set right_head [list [expr {$res_left + 27.025}] [expr {$res_left + 29.13}]]
for {set k 1} {$k < 12} {incr k} {
    set ends [expr {$k % 2 ? $right_head : $left_head}]
    link {*}$ends [row $k] [row [expr {$k + 1}]]
}
link [expr {$res_left + 12.025}] [expr {$res_left + 14.13}] $rtx_top $rtx_bottom

# WELLS
# Diffusions of different p-wells keep 1.2 um apart, or Magic joins the wells
# when it reads the GDS back. The p-well holes are at least 1.27 um across,
# which nwell.2a asks of the gaps between the ring and its strips.
set width 30.27
set ring_low 11.14
set ring_high 22.01
set hole_low 12.57
set row_high 18.47
set strip_high 19.31
set hole_high 20.58
rect dnwell 0.4 [expr {$ring_low + 0.4}] [expr {$width - 0.4}] [expr {$ring_high - 0.4}]
rect nwell 0 $ring_low $width $ring_high
foreach {x1 y1 x2 y2} [list \
    1.43 $hole_low 3.98 $row_high \
    4.82 $hole_low 13.99 $row_high \
    14.83 $hole_low 28.56 $hole_high \
    1.43 $strip_high 14.83 $hole_high] {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase nwell
}

# CLAMP ROW
# XMcn and XMcp in mirror image across the strip, then XMlb, XMla and XMld
set yt 15.52
set xcn 9.665
set xcp 19.155
set xlb 24.035
set xla 25.555
set xld 27.075
put $wide_cell $xcn $yt h
put $wide_cell $xcp $yt
put $pair_cell $xlb $yt
put $pair_cell $xla $yt
put $pair_cell $xld $yt
set top_bar [expr {$yt + 2.775}]
set bottom_bar [expr {$yt - 2.775}]
foreach x [list $xcn $xcp] {
    # gate bars, tied to the odd stripes
    foreach y [list $top_bar $bottom_bar] {
        wire metal1 [expr {[finger $x 16 0] - 0.145}] $y [expr {[finger $x 16 15] + 0.145}] $y
    }
    for {set k 1} {$k < 16} {incr k 2} {
        wire metal1 [stripe $x 16 $k] [expr {$yt - 2.66}] [stripe $x 16 $k] [expr {$yt + 2.66}]
    }
}

# Clamp and inp bands above, vss and lim below
set upper_low [expr {$yt + 0.25}]
set upper_high [expr {$yt + 2.25}]
set lower_low [expr {$yt - 2.25}]
set lower_high [expr {$yt - 0.25}]
set clamp_xs {}
set vss_xs {}
for {set k 0} {$k <= 16} {incr k} {
    if {$k % 2} {
        lappend vss_xs [stripe $xcn 16 $k]
        lappend clamp_xs [stripe $xcp 16 $k]
    } else {
        lappend clamp_xs [stripe $xcn 16 $k]
        lappend vss_xs [stripe $xcp 16 $k]
    }
}
lappend clamp_xs [stripe $xlb 2 0] [stripe $xlb 2 2]
set lim_xs [list [stripe $xlb 2 1] [stripe $xla 2 0] [stripe $xla 2 2]]
set inp_xs [list [stripe $xla 2 1] [stripe $xld 2 0] [stripe $xld 2 1] [stripe $xld 2 2]]
strap $clamp_xs $upper_low $upper_high
strap $inp_xs $upper_low $upper_high
strap $vss_xs $lower_low $lower_high
strap $lim_xs $lower_low $lower_high
rect metal2 [expr {[stripe $xcn 16 0] - 0.2}] $upper_low [expr {[stripe $xlb 2 2] + 0.2}] $upper_high
rect metal2 [expr {[stripe $xla 2 1] - 0.2}] $upper_low [expr {[stripe $xld 2 2] + 0.2}] $upper_high
rect metal2 5.05 $lower_low [expr {[stripe $xcp 16 16] + 0.2}] $lower_high
rect metal2 [expr {[stripe $xlb 2 1] - 0.2}] $lower_low 28.38 $lower_high

# At l = 0.15 um the gate pads alternate top and bottom, so a poly bar over
# the top joins the fingers of XMlb with XMla, and those of XMld.
rect poly [expr {[finger $xlb 2 0] - 0.075}] [expr {$yt + 2.61}] [expr {[finger $xla 2 1] + 0.165}] [expr {$yt + 2.94}]
wire metal1 [expr {[finger $xlb 2 1] - 0.145}] $top_bar [expr {[finger $xla 2 1] + 0.145}] $top_bar
wire metal1 [expr {[finger $xlb 2 0] - 0.145}] $bottom_bar [expr {[finger $xla 2 0] + 0.145}] $bottom_bar
rect poly [expr {[finger $xld 2 0] - 0.075}] [expr {$yt + 2.61}] [expr {[finger $xld 2 1] + 0.165}] [expr {$yt + 2.94}]
rect metal1 [expr {[finger $xld 2 1] - 0.16}] [expr {$yt + 2.66}] [expr {[finger $xld 2 1] + 0.16}] [expr {$yt + 2.93}]

# TAPS OF THE CLAMP ROW
# lim's tap also runs along the row's top, under XMbl, so that XMbl shares its
# p-well piece and stays within 15 um of a tap.
tap psd 5.0 [expr {$yt - 2.5}] 5.41 [expr {$yt + 2.5}]
rect metal1 5.09 $bottom_bar 5.32 [expr {$yt - 2.5}]
wire metal1 5.09 $bottom_bar [finger $xcn 16 0] $bottom_bar
via1 5.205 [expr {$yt - 1.25}]
tap psd 27.97 [expr {$yt - 2.5}] 28.38 18.8
tap psd 15.2 18.8 28.38 19.21
rect locali 28.09 18.6 28.26 19.0
rect metal1 28.06 18.6 28.29 19.0
via1 28.175 [expr {$yt - 1.25}]

# BLEED ROW
# XMbl with vss on the left, clamp on the right and its gate on vdd
set ybl 19.86
set xbl 11.45
put $bleed_cell $xbl $ybl
set bl_left [expr {$xbl - 9.145}]
set bl_right [expr {$xbl + 9.145}]
via1 $bl_left $ybl
rect metal2 [expr {$bl_left - 0.13}] [expr {$ybl - 0.13}] 6.53 [expr {$ybl + 0.13}]
rect metal2 6.27 $top_bar 6.53 [expr {$ybl + 0.13}]
via1_flat 6.4 $top_bar
via1 $bl_right $ybl
via1_flat $bl_right $top_bar
rect metal2 [expr {$bl_right - 0.13}] $top_bar [expr {$bl_right + 0.13}] $ybl
wire metal1 15.0 20.3 15.0 21.0

# Pull-downs XMlt2 (ga) and XMlt1 (az), limg over the clamp row
set xlt2 24.79
set xlt1 26.64
put $gate_cell $xlt2 $ybl
put $gate_cell $xlt1 $ybl
rect metal2 [expr {[finger $xlb 2 1] - 0.13}] $top_bar [expr {[finger $xlb 2 1] + 0.13}] 19.05
rect metal2 [expr {[finger $xlb 2 1] - 0.13}] 18.75 29.805 19.05
via1_flat [finger $xlb 2 1] $top_bar
foreach x [list $xlt2 $xlt1] {
    wire metal1 [expr {$x - 0.645}] 19.0 [expr {$x - 0.645}] 19.7
    via1 [expr {$x + 0.645}] $ybl
    rect metal2 [expr {$x + 0.515}] 18.75 [expr {$x + 0.775}] $ybl
}

# DISCHARGE PAIR
# XMda and XMdb with rtx on the left, dis in the middle and vss on the right
set xd 2.705
set yd 14.43
put $discharge_cell $xd $yd
tap psd 1.77 12.75 3.64 13.16
wire metal1 $xd 13.0 $xd 13.5
rect metal1 2.08 15.59 3.33 15.82
set xdt 2.135
set ydt 16.46
put $small_cell $xdt $ydt

# disg to the pair's gates and XMdu
rect metal1 [expr {$xdt + 0.105}] 15.7 [expr {$xdt + 0.335}] [expr {$ydt - 0.1}]
rect metal1 0.68 15.59 2.2 15.82
rect metal1 0.68 15.59 0.91 21.0

# dis from XMdt
via1 [expr {$xdt - 0.22}] $ydt
rect metal2 [expr {$xdt - 0.38}] [expr {$ydt - 0.13}] [expr {$xd + 0.13}] [expr {$ydt + 0.13}]
rect metal2 [expr {$xd - 0.13}] 14.9 [expr {$xd + 0.13}] [expr {$ydt + 0.13}]
via1 $xd 14.9

# XMDU AND THE VDD TAP
set xdu 5.94
set ydu 21.1
put $long_up_cell $xdu $ydu
tap nsd 11.6 20.82 29.9 21.23
rect metal1 10.97 20.91 30.18 21.14

# azb from XMdu's gate bar to XMdt
via1 $xdt [expr {$ydu + 0.53}]
via2 $xdt [expr {$ydu + 0.53}]
rect metal3 [expr {$xdt - 0.15}] [expr {$ydt + 0.485}] [expr {$xdt + 0.15}] [expr {$ydu + 0.53}]
via2 $xdt [expr {$ydt + 0.485}]
via1_flat $xdt [expr {$ydt + 0.485}]

# PULL-UPS AND THE GATE INVERTER
# XMlu1, XMlu2 and XMlj in the ring's right side, XMli below the ring
set xup 29.28
set xinv 29.145
set xli 29.1
put $az_up_cell $xup 19.525
put $ga_up_cell $xup 18.055
put $inverter_up_cell $xinv 12.82
put $small_cell $xli 10.51
tap psd 29.735 10.3 30.145 10.71

# vdd trunk down the right edge
rect metal1 29.95 12.7 30.18 21.14
rect metal1 [expr {$xup + 0.28}] 19.4 30.18 19.63
rect metal1 [expr {$xinv + 0.105}] 12.7 30.18 12.93

# az in metal1, ga in metal3
rect metal1 [expr {$xlt1 - 0.48}] 20.23 [expr {$xup + 0.23}] 20.46
via1 $xlt2 20.345
via2 $xlt2 20.345
rect metal3 $xlt2 20.195 28.77 20.495
rect metal3 28.47 17.235 28.77 20.495
via2 28.62 17.235
via1 28.62 17.235
rect metal1 28.49 17.12 [expr {$xup + 0.23}] 17.35

# limu and limg
rect metal1 [expr {$xup - 0.51}] 18.555 [expr {$xup - 0.28}] 19.025
via1 [expr {$xup + 0.395}] 18.1
rect metal1 [expr {$xinv - 0.115}] 11.1 [expr {$xinv + 0.115}] 12.0
rect metal1 [expr {$xinv - 0.115}] 11.4 [expr {$xup + 0.525}] 11.63
via1 [expr {$xup + 0.395}] 11.515
rect metal2 [expr {$xup + 0.265}] 11.515 [expr {$xup + 0.525}] 19.05

# limb to the inverter
via1_flat [finger $xld 2 0] $bottom_bar
rect metal2 [expr {[finger $xld 2 0] - 0.16}] 12.6 [expr {$xinv - 0.09}] 12.89
via1 [expr {$xinv - 0.22}] 12.82
via1 [expr {$xli - 0.22}] 10.51
rect metal2 [expr {$xinv - 0.35}] 10.51 [expr {$xinv - 0.09}] 12.89

# Substrate tap to the vss band
rect metal1 [expr {$xli + 0.105}] 10.39 29.82 10.62
rect metal1 29.825 9.6 30.055 10.62
rect metal1 22.85 9.6 30.055 9.83
via1 23.0 9.715
rect metal2 22.87 9.715 23.13 $lower_low

# INP, RTX AND VSS UP THE LEFT EDGE
set x_inp [expr {$res_left + 1.75}]
via1 $x_inp [row 1]
via1 $x_inp $rtx_top
rect metal2 [expr {$x_inp - 0.15}] [row 1] [expr {$x_inp + 0.15}] $rtx_top
via2 $x_inp $rtx_top
rect metal3 [expr {$x_inp - 0.15}] $rtx_top [expr {$x_inp + 0.15}] [expr {$yt + 0.63}]
rect metal3 [expr {$x_inp - 0.15}] [expr {$yt + 0.33}] 26.8 [expr {$yt + 0.63}]
via2 26.5 [expr {$yt + 0.48}]
via1 0.7 $rtx_bottom
rect metal2 0.55 $rtx_bottom 0.85 14.73
rect metal2 0.55 14.47 [expr {$xd - 0.66}] 14.73
via1 [expr {$xd - 0.79}] 14.6
via1 [expr {$res_left + 1.05}] [row 12]
rect metal2 1.1 [row 12] 1.4 11.95
rect metal2 1.1 11.65 5.335 11.95
rect metal2 5.075 11.65 5.335 13.3
via1 5.205 13.3
via1 [expr {$xd + 0.79}] 13.9
rect metal2 [expr {$xd + 0.66}] 11.65 [expr {$xd + 0.92}] 13.9

# PORTS
pin inp metal3 $x_inp 12.0
pin az metal1 28.0 20.345
pin azb metal1 $xdt [expr {$ydt + 0.485}]
pin ga metal1 29.0 17.235
pin vdd metal1 20.0 21.025
pin vss metal2 1.25 5.0
select top cell
gds write nilecho_input.gds
quit -noprompt
