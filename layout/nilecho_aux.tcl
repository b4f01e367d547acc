drc off
snap internal
cellname rename (UNNAMED) nilecho_aux
load nilecho_aux

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# Vertical metal2 from a via at (x, y1) to one at (x, y2)
proc riser2 {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    rect metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

# Centre of a device cell's diffusion, from its own shapes
proc diffusion_centre {cell} {
    load $cell
    box -100um -100um 100um 100um
    select clear
    select area ndiff,ndiffc,nfet,pdiff,pdiffc,pfet
    set bounds [select bbox]
    select clear
    load nilecho_aux
    return [list [expr {([lindex $bounds 0] + [lindex $bounds 2]) * 0.0025}] \
        [expr {([lindex $bounds 1] + [lindex $bounds 3]) * 0.0025}]]
}

# Place a device cell with its diffusion centred on (x, y). Orientation 90 turns it
# clockwise, 270 counter-clockwise.
proc put {cell x y {orient 0}} {
    lassign [diffusion_centre $cell] cx cy
    switch $orient {
        0 { set ox [expr {$x - $cx}]; set oy [expr {$y - $cy}] }
        90 { set ox [expr {$x - $cy}]; set oy [expr {$y + $cx}] }
        270 { set ox [expr {$x + $cy}]; set oy [expr {$y - $cx}] }
    }
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $ox] [um $oy]
    select clear
}

# Diffusion strip k of a device of nf fingers at pitch, centred on x
proc strip {x nf pitch k} { return [expr {$x + ($k - $nf / 2.0) * $pitch}] }

# Tap strip with its metal1 rail, centred on y
proc tap_strip {type x1 x2 y} {
    rect $type $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect ${type}c [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# DEVICES
set pair_cell [device nfet_01v8 w 5 l 4 nf 6 guard 0]
set tail_cell [device nfet_01v8 w 5.25 l 2 nf 4 guard 0 topc 1 botc 0]
set switch_cell [device nfet_01v8 w 5 l 0.15 nf 1 guard 0 topc 1 botc 0]
set nmos_inv_cell [device nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 1 botc 0]
set nmos_stack_cell [device nfet_01v8 w 0.42 l 1 nf 2 guard 0 topc 1 botc 0]
set load_cell [device pfet_01v8 w 5 l 2 nf 10 guard 0 topc 1 botc 0]
set pmos_wide_cell [device pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1]
set pmos_small_cell [device pfet_01v8 w 0.42 l 1 nf 2 guard 0 topc 0 botc 1]
set pullup_cell [device pfet_01v8 w 0.42 l 10 nf 1 guard 0 topc 1 botc 0]

# INPUT PAIR
# Fingers D A B B A D, A = XMinp and B = XMinn, so the pair shares its centroid.
# The dummies sit between two strips on mirror, and their gates are on mirror too.
#   strips  mirror mirror tail azo tail mirror mirror
set xp 13.3; set yp 3.26; set pp 4.29
put $pair_cell $xp $yp
foreach k {0 1 2 3 4 5 6} { set sp($k) [strip $xp 6 $pp $k] }
foreach k {1 2 3 4 5 6} { set fp($k) [expr {$sp([expr {$k - 1}]) + $pp / 2}] }
set pad_low [expr {$yp - 2.89}]
set pad_high [expr {$yp + 2.89}]

# out on the bottom gate contacts of A, vref on the top ones of B, and each
# dummy's gate on its outer strip
rect metal1 0 0 [expr {$fp(5) + 0.3}] 0.23
foreach k {2 5} { rect metal1 [expr {$fp($k) - 0.3}] 0 [expr {$fp($k) + 0.3}] [expr {$pad_low + 0.23}] }
rect metal1 [expr {$fp(3) - 1.98}] [expr {$pad_high - 0.23}] [expr {$fp(4) + 1.98}] [expr {$pad_high + 0.37}]
via1 [expr {$fp(3) - 1.7}] [expr {$pad_high + 0.07}]
rect metal2 0 [expr {$pad_high - 0.08}] [expr {$fp(3) - 1.54}] [expr {$pad_high + 0.22}]
rect metal1 [expr {$sp(0) - 0.115}] [expr {$yp + 2.5}] [expr {$fp(1) - 1.5}] $pad_high
rect metal1 [expr {$fp(6) + 1.5}] [expr {$yp + 2.5}] [expr {$sp(6) + 0.115}] $pad_high

# strips: mirror across the row, tail between the B fingers, azo up from the middle
set y_mirror_pair $yp
set y_tail_pair [expr {$yp + 1.8}]
set y_azo_pair [expr {$yp - 1.8}]
rect metal2 [expr {$sp(0) - 0.2}] [expr {$y_mirror_pair - 0.2}] [expr {$sp(6) + 0.2}] [expr {$y_mirror_pair + 0.2}]
foreach k {0 1 5 6} { via1 $sp($k) $y_mirror_pair }
rect metal2 [expr {$sp(2) - 0.2}] [expr {$y_tail_pair - 0.2}] [expr {$sp(4) + 0.2}] [expr {$y_tail_pair + 0.2}]
foreach k {2 4} { via1 $sp($k) $y_tail_pair }

# SUBSTRATE TAP
set y_vss 6.8
tap_strip psubdiff 0.125 26.3 $y_vss

# TAIL AND ITS SWITCH
# Both stand on the tap's row, so their source strips drop straight to it.
set diff_low 7.275
set xt 5.01; set pt 2.29
put $tail_cell $xt [expr {$diff_low + 2.625}]
foreach k {0 1 2 3 4} { set st($k) [strip $xt 4 $pt $k] }
foreach k {0 2 4} { rect metal1 [expr {$st($k) - 0.115}] $y_vss [expr {$st($k) + 0.115}] $diff_low }
set tail_top [expr {$diff_low + 5.25}]
rect metal1 0 [expr {$tail_top + 0.16}] [expr {$st(4) - 0.165}] [expr {$tail_top + 0.7}]

set xon 10.4
put $switch_cell $xon [expr {$diff_low + 2.5}]
set on_sink [expr {$xon - 0.24}]
set on_tail [expr {$xon + 0.24}]
set y_sink 10.5
rect metal2 [expr {$st(1) - 0.2}] [expr {$y_sink - 0.2}] [expr {$on_sink + 0.2}] [expr {$y_sink + 0.2}]
foreach x "$st(1) $st(3) $on_sink" { via1 $x $y_sink }
riser2 $on_tail [expr {$diff_low + 0.45}] $y_tail_pair

# HOLD GATE SENSE, NMOS
# XMsin, then the stack XMsnb (azb) and XMsna (azn) from vss to closed
set xsin 11.9
put $nmos_inv_cell $xsin [expr {$diff_low + 1.0}]
set sin_vss [expr {$xsin - 0.24}]
set sin_azn [expr {$xsin + 0.24}]
set xstack 14.3
put $nmos_stack_cell $xstack [expr {$diff_low + 0.21}]
set stack_vss [expr {$xstack - 1.29}]
set stack_closed [expr {$xstack + 1.29}]
foreach x "$sin_vss $stack_vss" { rect metal1 [expr {$x - 0.115}] $y_vss [expr {$x + 0.115}] $diff_low }

# HOLD GATE SENSE, PMOS
# Gate contacts face the NMOS across five metal1 tracks, and the vdd strips rise to the n-tap.
set pmos_low 12.855
set xsmall 12.9
put $pmos_small_cell $xsmall [expr {$pmos_low + 1.79}]
set small_azn [expr {$xsmall - 1.29}]
set small_vdd $xsmall
set small_azo [expr {$xsmall + 1.29}]
set xspa 16.2
set xspb 17.4
put $pmos_wide_cell $xspa [expr {$pmos_low + 1.0}]
put $pmos_wide_cell $xspb [expr {$pmos_low + 1.0}]

# AZO PULL-UP
# The two 10 um halves stand on their side at the right edge, gate contacts facing,
# joined at the top. The left half ends on vdd at the bottom, the right one on azo.
set ypu 15.3
set xpua 23.955
set xpub 25.645
put $pullup_cell $xpua $ypu 90
put $pullup_cell $xpub $ypu 270
set pu_low [expr {$ypu - 5.145}]
set pu_high [expr {$ypu + 5.145}]
rect metal1 24.37 [expr {$ypu - 4.98}] 25.23 [expr {$ypu + 4.98}]
via1 $xpua $pu_high
via1 $xpub $pu_high
rect metal2 [expr {$xpua - 0.16}] [expr {$pu_high - 0.13}] [expr {$xpub + 0.16}] [expr {$pu_high + 0.13}]

# MIRROR LOAD
# Fingers D L O O L L O O L D, L = XMld and O = XMlo, so the load shares its centroid.
#   strips  mirror mirror vdd azo vdd mirror vdd azo vdd mirror mirror
# Every gate is on mirror, the dummies' too, since they sit between mirror strips.
set y_ntap 15.33
set load_low 15.805
set xl 11.88; set pl 2.29
put $load_cell $xl [expr {$load_low + 2.5}]
foreach k {0 1 2 3 4 5 6 7 8 9 10} { set sl($k) [strip $xl 10 $pl $k] }
set load_top [expr {$load_low + 5.0}]
foreach k {2 4 6 8} { rect metal1 [expr {$sl($k) - 0.115}] $y_ntap [expr {$sl($k) + 0.115}] $load_low }
rect metal1 [expr {$sl(0) - 0.115}] [expr {$load_top + 0.205}] [expr {$sl(10) + 0.115}] [expr {$load_top + 0.6}]
foreach k {0 10} { rect metal1 [expr {$sl($k) - 0.115}] $load_top [expr {$sl($k) + 0.115}] [expr {$load_top + 0.3}] }
set y_mirror_load [expr {$load_low + 3.7}]
set y_azo_load [expr {$load_low + 1.7}]
rect metal2 [expr {$sl(0) - 0.2}] [expr {$y_mirror_load - 0.2}] [expr {$sl(10) + 0.2}] [expr {$y_mirror_load + 0.2}]
foreach k {0 1 5 9 10} { via1 $sl($k) $y_mirror_load }
rect metal2 [expr {$sl(3) - 0.2}] [expr {$y_azo_load - 0.2}] [expr {$sl(7) + 0.2}] [expr {$y_azo_load + 0.2}]
foreach k {3 7} { via1 $sl($k) $y_azo_load }

# WELL AND ITS TAP
rect nwell 11.2 9.62 26.1 [expr {$load_top + 0.4}]
rect nwell 0 [expr {$y_ntap - 0.385}] 26.1 [expr {$load_top + 0.4}]
tap_strip nsubdiff 0.18 23.3 $y_ntap
rect metal1 23.3 [expr {$y_ntap - 0.115}] 24.155 [expr {$y_ntap + 0.115}]
foreach x "$small_vdd [expr {$xspa - 0.24}] [expr {$xspb + 0.24}]" {
    rect metal1 [expr {$x - 0.115}] [expr {$pmos_low + 1.6}] [expr {$x + 0.115}] $y_ntap
}
riser2 $xpua $pu_low $y_ntap

# SENSE TRACKS
# az, azn, azb, pdb and closed on metal1 between the NMOS and PMOS gate contacts,
# reached from above and below on metal2
set y_az 9.98; set y_azn 10.44; set y_azb 10.9; set y_pdb 11.36; set y_closed 11.82
proc track {y x1 x2} { rect metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}] }
set nmos_pad [expr {$diff_low + 0.42 + 0.16}]
set small_pad [expr {$pmos_low + 1.58 - 0.205 - 0.23}]
set wide_pad [expr {$pmos_low - 0.205 - 0.23}]

# az
rect metal1 [expr {$xsin - 0.145}] [expr {$diff_low + 2.16}] [expr {$xsin + 0.145}] $y_az
track $y_az [expr {$xsin - 0.145}] 12.85
riser2 12.65 $y_az [expr {$small_pad + 0.1}]
# azn
track $y_azn 11.45 16.36
riser2 $sin_azn [expr {$diff_low + 1.3}] $y_azn
riser2 [expr {$xstack + 0.645}] [expr {$nmos_pad + 0.2}] $y_azn
riser2 $small_azn [expr {$pmos_low + 1.79}] $y_azn
riser2 $xspa $y_azn [expr {$wide_pad + 0.1}]
# azb
track $y_azb [expr {$xstack - 0.645 - 0.16}] [expr {$xspb + 0.16}]
riser2 [expr {$xstack - 0.645}] [expr {$nmos_pad + 0.2}] $y_azb
riser2 $xspb $y_azb [expr {$wide_pad + 0.1}]
# pdb
riser2 13.3 $y_pdb [expr {$small_pad + 0.1}]
# closed
track $y_closed 10.9 25.23
riser2 $stack_closed [expr {$diff_low + 0.21}] $y_closed
rect metal1 [expr {$xspa + 0.24}] 13.65 [expr {$xspb - 0.24}] 14.05
riser2 16.8 $y_closed 13.85
via1 $xon [expr {$diff_low + 5.0 + 0.45}]
rect metal2 [expr {$xon - 0.16}] [expr {$diff_low + 5.0 + 0.32}] 11.26 [expr {$diff_low + 5.0 + 0.58}]
riser2 11.1 $y_closed [expr {$diff_low + 5.0 + 0.45}]

# AZO AND MIRROR RISERS
# azo climbs on metal3 beside the pair's middle strip, mirror on metal3 over the left end.
set x_azo $small_azo
via1 $sp(3) $y_azo_pair
rect metal2 $sp(3) [expr {$y_azo_pair - 0.13}] $x_azo [expr {$y_azo_pair + 0.13}]
via2 $x_azo $y_azo_pair
via1 $small_azo [expr {$pmos_low + 1.79}]
via2 $small_azo [expr {$pmos_low + 1.79}]
via2 $x_azo $y_azo_load
rect metal3 [expr {$x_azo - 0.15}] $y_azo_pair [expr {$x_azo + 0.15}] $y_azo_load
via1 $xpub $pu_low
via2 $xpub $pu_low
rect metal3 $x_azo [expr {$pu_low - 0.15}] $xpub [expr {$pu_low + 0.15}]
via2 $sp(1) $y_mirror_pair
via2 $sp(1) $y_mirror_load
rect metal3 [expr {$sp(1) - 0.15}] $y_mirror_pair [expr {$sp(1) + 0.15}] $y_mirror_load

# PORTS
pin out metal1 0.3 0.115
pin vref metal2 0.3 [expr {$pad_high + 0.07}]
pin azo metal3 $x_azo 12.0
pin vbaux metal1 0.3 [expr {$tail_top + 0.45}]
pin az metal1 12.4 $y_az
pin azb metal1 15.0 $y_azb
pin pdb metal2 13.3 12.5
pin vdd metal1 0.3 $y_ntap
pin vss metal1 0.3 $y_vss
select top cell
gds write nilecho_aux.gds
quit -noprompt
