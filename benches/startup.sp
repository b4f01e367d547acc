Nilecho startup: reference current after supply ramps and an enable toggle
.include cells/nilecho_lna.sp
.include benches/bench_parts.sp

* Three copies of the whole block with tx high. The first sees a 1 us supply
* ramp, the second a 100 us ramp, the third a settled supply and en toggled.
* Each starts with en low for 1 us.

* FAST RAMP
Vdd1 vdd1 0 pwl(0 0 1u {vdd})
Ven1 en1_edge 0 pwl(0 0 1u 0 1.001u {vdd})
Xen1 en1_edge en1 vdd1 0 bench_drive
Xtx1 vdd1 tx1 vdd1 0 bench_drive
Xtd1 0 inp1 bench_transducer
CL1 out1 0 0.5p
Xdut1 inp1 out1 vref1 tx1 en1 tx1 tx1 vdd1 0 nilecho_lna

* SLOW RAMP
Vdd2 vdd2 0 pwl(0 0 100u {vdd})
Ven2 en2_edge 0 pwl(0 0 1u 0 1.001u {vdd})
Xen2 en2_edge en2 vdd2 0 bench_drive
Xtx2 vdd2 tx2 vdd2 0 bench_drive
Xtd2 0 inp2 bench_transducer
CL2 out2 0 0.5p
Xdut2 inp2 out2 vref2 tx2 en2 tx2 tx2 vdd2 0 nilecho_lna

* ENABLE TOGGLE
Vdd3 vdd3 0 {vdd}
Ven3 en3_edge 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd})
Xen3 en3_edge en3 vdd3 0 bench_drive
Xtx3 vdd3 tx3 vdd3 0 bench_drive
Xtd3 0 inp3 bench_transducer
CL3 out3 0 0.5p
Xdut3 inp3 out3 vref3 tx3 en3 tx3 tx3 vdd3 0 nilecho_lna

* REFERENCE CURRENT
* The extracted bias cell has no named XRbeta, so each copy of the block puts the
* voltage across it onto a bench resistor of the same size and the current is read there.
Ebeta1 beta1 0 xdut1.xbias.rs 0 1
Vbeta1 beta1 rbeta1 0
Xrbeta1 rbeta1 0 0 sky130_fd_pr__res_high_po w=0.35 l=25.53
Ebeta2 beta2 0 xdut2.xbias.rs 0 1
Vbeta2 beta2 rbeta2 0
Xrbeta2 rbeta2 0 0 sky130_fd_pr__res_high_po w=0.35 l=25.53
Ebeta3 beta3 0 xdut3.xbias.rs 0 1
Vbeta3 beta3 rbeta3 0
Xrbeta3 rbeta3 0 0 sky130_fd_pr__res_high_po w=0.35 l=25.53

.control
save vbeta1#branch vbeta2#branch vbeta3#branch
tran 10n 130u 0 100n
meas tran iref_fast avg vbeta1#branch from=120u to=130u
meas tran iref_slow avg vbeta2#branch from=120u to=130u
meas tran iref_toggle avg vbeta3#branch from=120u to=130u
let iref_ua = min(abs(iref_fast), min(abs(iref_slow), abs(iref_toggle))) * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
