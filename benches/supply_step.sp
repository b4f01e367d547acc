Nilecho supply_step: output shift for a 10 mV supply step in receive at 24 dB
.include cells/nilecho_lna.sp
.include benches/bench_parts.sp
.param supply_step = 10m

* SUPPLIES AND PINS
* The step comes 100 us into receive. A second run without it takes the droop out.
Vdd vdd 0 pwl(0 {vdd} 112u {vdd} 112.1u {vdd + supply_step})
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

* WITH THE STEP
tran 2n 132u 0 50n
meas tran stepped find v(out) at=130u
set stepped = $&stepped

* WITHOUT IT
alterparam supply_step = 0
reset
tran 2n 132u 0 50n
meas tran steady find v(out) at=130u
let shift_mv_per_mv = abs($stepped - steady) * 1e3 / 10
echo "shift_mv_per_mv = $&shift_mv_per_mv"
.endc
.end
