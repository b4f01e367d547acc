Nilecho droop_large: held output after a 1 V echo at the transducer, at each gain setting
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
* A near-field echo of 1 V open-circuit amplitude, 10 cycles early in the receive
.param echo_amplitude = 1
Bs src 0 v = (time >= 20u && time < 22u) ? echo_amplitude * sin(2 * pi * 5e6 * (time - 20u)) : 0
Xtd src inp bench_transducer
CL out 0 0.5p

Xdut inp out vref tx en gain1 gain0 vdd 0 nilecho_lna

.control
save out inp xdut.vgn xdut.vgp

* 24 DB
tran 2n 212u 0 50n
meas tran hold24 find v(out) at=11.9u
let shift = abs(v(out) - hold24)
meas tran droop24_v max shift from=32u to=212u
let pin = abs(v(inp))
meas tran pin24_v max pin from=20u to=23u
meas tran vgn24_low min xdut.vgn from=20u to=23u
meas tran vgp24_high max xdut.vgp from=20u to=23u
let droop24_mv = droop24_v * 1e3
echo "droop24_mv = $&droop24_mv"

* RECOVERY AT 24 DB
* From the echo's end at 22 us to the last time out is outside a 20 mV band around its
* held level. The echo saturates out, so a band never left after 22 us gives a negative
* figure, which fails.
let outside = time * (shift gt 0.02)
let recovery24_us = (vecmax(outside) - 22e-6) * 1e6
echo "recovery24_us = $&recovery24_us"

* 6 DB
alter vg1 dc = 0
tran 2n 212u 0 50n
meas tran hold6 find v(out) at=11.9u
let shift = abs(v(out) - hold6)
meas tran droop6_v max shift from=32u to=212u
let pin = abs(v(inp))
meas tran pin6_v max pin from=20u to=23u
meas tran vgn6_low min xdut.vgn from=20u to=23u
meas tran vgp6_high max xdut.vgp from=20u to=23u
let droop6_mv = droop6_v * 1e3
echo "droop6_mv = $&droop6_mv"

* -12 DB
alter vg0 dc = 0
tran 2n 212u 0 50n
meas tran holdm12 find v(out) at=11.9u
let shift = abs(v(out) - holdm12)
meas tran droopm12_v max shift from=32u to=212u
let pin = abs(v(inp))
meas tran pinm12_v max pin from=20u to=23u
meas tran vgnm12_low min xdut.vgn from=20u to=23u
meas tran vgpm12_high max xdut.vgp from=20u to=23u
let droopm12_mv = droopm12_v * 1e3
echo "droopm12_mv = $&droopm12_mv"
.endc
.end
