Nilecho droop_echo: held output after a large and a rail-to-rail echo in receive at 24 dB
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
* A 40 mV echo at the pin swings out by about 0.64 V and takes the floating plates of
* the dropped groups past vss and vdd. The second run's 250 mV echo drives out into
* both rails for 10 us.
.param echo_amplitude = 41m
Bs src 0 v = (time >= 20u && time < 30u) ? echo_amplitude * sin(2 * pi * 5e6 * (time - 20u)) : 0
Xtd src inp bench_transducer
CL out 0 0.5p

Xdut inp out vref tx en gain1 gain0 vdd 0 nilecho_lna

.control
save out inp

* LARGE ECHO
tran 2n 212u 0 50n
meas tran out_hold find v(out) at=11.9u
let shift = abs(v(out) - out_hold)
meas tran droop_v max shift from=32u to=212u
let pin = abs(v(inp))
meas tran pin_peak max pin from=20u to=30u
let pin_mv = pin_peak * 1e3
echo "pin_mv = $&pin_mv"
let droop_mv = droop_v * 1e3
echo "droop_mv = $&droop_mv"

* RAIL-TO-RAIL ECHO
alterparam echo_amplitude = 260m
reset
tran 2n 212u 0 50n
meas tran rail_hold find v(out) at=11.9u
let rail_shift = abs(v(out) - rail_hold)
meas tran rail_droop_v max rail_shift from=32u to=212u
meas tran rail_low min out from=20u to=30u
meas tran rail_high max out from=20u to=30u
let rail_pin = abs(v(inp))
meas tran rail_pin_peak max rail_pin from=20u to=30u
let rail_pin_mv = rail_pin_peak * 1e3
echo "rail_pin_mv = $&rail_pin_mv"
let rail_droop_mv = rail_droop_v * 1e3
echo "rail_droop_mv = $&rail_droop_mv"
.endc
.end
