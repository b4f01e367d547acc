Nilecho bias_ripple: bias lines and start-up node after a supply ramp
.include benches/bench_parts.sp

* The bias cell with the control and vref, wired as in nilecho_lna and loaded as in the
* block. en follows the supply, tx is high and the gain pins set 24 dB.

* SUPPLY AND PINS
Vdd vdd 0 pwl(0 0 1u {vdd})
Xen vdd en vdd 0 bench_drive
Xtx vdd tx vdd 0 bench_drive
Xg1 vdd gain1 vdd 0 bench_drive
Xg0 0 gain0 vdd 0 bench_drive

* BIAS WITH ITS CONTROL AND REFERENCE
Xctrl en tx gain1 gain0 az azb ga gab gb gbb pd pdb vdd 0 nilecho_ctrl
Xbias vbn vcn vcp vbaux pd pdb vdd 0 nilecho_bias
Xvref vref pd vdd 0 nilecho_vref
Xload vbn vcn vcp vbaux vdd bias_load
Cvref vref 0 0.5p

* REFERENCE CURRENT
* A bias that never started would hold its lines still too, so the bench also reads
* the current through XRbeta, copied onto a bench resistor of its size as in startup.
Ebeta beta 0 xbias.rs 0 1
Vbeta beta rbeta 0
Xrbeta rbeta 0 0 sky130_fd_pr__res_high_po w=0.35 l=25.53

.control
save v(vbn) v(vcn) v(vcp) v(vbaux) v(xbias.st) vbeta#branch
tran 1n 20u 0 2n
meas tran vbn_pp pp v(vbn) from=10u to=20u
meas tran vcn_pp pp v(vcn) from=10u to=20u
meas tran vcp_pp pp v(vcp) from=10u to=20u
meas tran vbaux_pp pp v(vbaux) from=10u to=20u
meas tran st_v avg v(xbias.st) from=10u to=20u
meas tran iref avg vbeta#branch from=10u to=20u
let ripple_mv = max(max(vbn_pp, vcn_pp), max(vcp_pp, vbaux_pp)) * 1e3
let iref_ua = abs(iref) * 1e6
echo "ripple_mv = $&ripple_mv"
echo "iref_ua = $&iref_ua"
.endc
.end
