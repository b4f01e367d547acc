Nilecho echo_m12: a 1 V echo at the pin at the -12 dB setting, and the output's distortion
.include cells/nilecho_lna.sp
.include benches/bench_parts.sp

* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en_edge 0 pwl(0 0 1u 0 1.001u {vdd})
Vtx tx_edge 0 pwl(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0)
Vg1 gain1_edge 0 0
Vg0 gain0_edge 0 0
Xen en_edge en vdrv 0 bench_drive
Xtx tx_edge tx vdrv 0 bench_drive
Xg1 gain1_edge gain1 vdrv 0 bench_drive
Xg0 gain0_edge gain0 vdrv 0 bench_drive

* SOURCE AND LOAD
* A near-field echo from 15 us, scaled so that each half reaches 1 V at the pin
.param echo_amplitude = 1.1
Vs src 0 sin(0 {echo_amplitude} 5meg 15u)
Xtd src inp bench_transducer
CL out 0 0.5p

Xdut inp out vref tx en gain1 gain0 vdd 0 nilecho_lna

.control
save out inp
tran 1n 24u 0 5n
linearize out inp
wrdata echo_tone.txt v(inp) v(out)
.endc
.end
