Nilecho droop: held output through 200 us of receive at 24 dB
.include cells/nilecho_lna.sp
.include benches/bench_parts.sp

* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en_edge 0 pwl(0 0 1u 0 1.001u {vdd})
Vtx tx_edge 0 pwl(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0)
Vg1 gain1_edge 0 {vdd}
Vg0 gain0_edge 0 {vdd}
Xen en_edge en vdrv 0 bench_drive
Xtx tx_edge tx vdrv 0 bench_drive
Xg1 gain1_edge gain1 vdrv 0 bench_drive
Xg0 gain0_edge gain0 vdrv 0 bench_drive

* SOURCE AND LOAD
Vs src 0 0
Xtd src inp bench_transducer
CL out 0 0.5p

Xdut inp out vref tx en gain1 gain0 vdd 0 nilecho_lna

.control
save out
tran 2n 212u 0 50n
meas tran out_hold find v(out) at=11.9u
let shift = abs(v(out) - out_hold)
meas tran droop_v max shift from=12u to=212u
let droop_mv = droop_v * 1e3
echo "droop_mv = $&droop_mv"
.endc
.end
