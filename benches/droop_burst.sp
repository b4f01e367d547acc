Nilecho droop_burst: held output when tx falls soon after a burst at 24 dB
.include cells/nilecho_lna.sp
.include benches/bench_parts.sp

* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en_edge 0 pwl(0 0 1u 0 1.001u {vdd})
Vtx tx_edge 0 pwl(0 0 2u 0 2.001u {vdd} {tx_fall} {vdd} {tx_fall + 1n} 0)
Vg1 gain1_edge 0 {vdd}
Vg0 gain0_edge 0 {vdd}
Xen en_edge en vdrv 0 bench_drive
Xtx tx_edge tx vdrv 0 bench_drive
Xg1 gain1_edge gain1 vdrv 0 bench_drive
Xg0 gain0_edge gain0 vdrv 0 bench_drive

* SOURCE AND LOAD
* Four and a half cycles at 4.5 MHz end on a half cycle, which leaves the most
* charge on the transducer. tx falls tx_hold after the burst ends.
.param burst_amplitude = 0.9
.param tx_hold = 3u
.param tx_fall = {12u + tx_hold}
Bs src 0 v = (time >= 11u && time < 12u) ? burst_amplitude * sin(2 * pi * 4.5e6 * (time - 11u)) : 0
Xtd src inp bench_transducer
CL out 0 0.5p

Xdut inp out vref tx en gain1 gain0 vdd 0 nilecho_lna

.control
save out inp
tran 2n 216u 0 50n
meas tran out_hold find v(out) at=14.9u
let shift = abs(v(out) - out_hold)
meas tran droop_v max shift from=15u to=215u
meas tran inp_at_fall find v(inp) at=14.9u
let inp_mv = inp_at_fall * 1e3
echo "inp_mv = $&inp_mv"
let droop_mv = droop_v * 1e3
echo "droop_mv = $&droop_mv"
.endc
.end
