Nilecho settle_burst: auto-zero after a 0.9 V burst at the input pin
.include cells/nilecho_lna.sp
.include benches/bench_parts.sp

* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en_edge 0 pwl(0 0 1u 0 1.001u {vdd})
Vtx tx_edge 0 pwl(0 0 10u 0 10.001u {vdd})
Vg1 gain1_edge 0 {vdd}
Vg0 gain0_edge 0 {vdd}
Xen en_edge en vdrv 0 bench_drive
Xtx tx_edge tx vdrv 0 bench_drive
Xg1 gain1_edge gain1 vdrv 0 bench_drive
Xg0 gain0_edge gain0 vdrv 0 bench_drive

* SOURCE AND LOAD
* Five whole cycles at 5 MHz, scaled so the pin reaches 0.9 V while the
* motional branch rings up.
.param burst_amplitude = 1.05
Bs src 0 v = (time >= 11u && time < 12u) ? burst_amplitude * sin(2 * pi * 5e6 * (time - 11u)) : 0
Xtd src inp bench_transducer
CL out 0 0.5p

Xdut inp out vref tx en gain1 gain0 vdd 0 nilecho_lna

.control
save out vref inp
tran 1n 16u 0 10n
let error = abs(v(out) - v(vref))
meas tran error_v max error from=15u to=16u
let error_mv = error_v * 1e3
echo "error_mv = $&error_mv"
let pin = abs(v(inp))
meas tran pin_v max pin from=11u to=12.2u
.endc
.end
