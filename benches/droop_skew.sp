Nilecho droop_skew: held output when the hold gate's drive is slowed by a heavy az load
.include cells/nilecho_lna.sp
.include benches/bench_parts.sp
.param azload = 150f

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

* ROUTING LOAD ON THE HOLD GATE'S DRIVE
* With a separate aux enable, a load like this opened the hold gate after the aux let go.
* The two halves get 150 fF and 600 fF, one way round and then the other, so the run also
* skews their release in both orders.
Cskew xdut.az 0 {azload}
Cskewb xdut.azb 0 {750f - azload}

.control
save out vdd tx xdut.az xdut.azb xdut.vgp xdut.xaux.closed
tran 2n 212u 0 50n
meas tran out_hold find v(out) at=11.9u
let shift = abs(v(out) - out_hold)
meas tran droop_v max shift from=12u to=212u
let droop_mv = droop_v * 1e3
echo "droop_mv = $&droop_mv"

* ORDER AT TX FALLING
* Each half of the hold gate counts as open once its gate is 0.3 V past vgp, and the
* aux as released once its tail switch gate is down to vdd/2.
let half = v(vdd)[0] / 2
meas tran tx_fall when v(tx) = half fall=1 from=11.9u
let n_drive = v(xdut.az) - v(xdut.vgp)
let p_drive = v(xdut.vgp) - v(xdut.azb)
meas tran n_open when n_drive = 0.3 fall=1 from=11.9u
meas tran p_open when p_drive = 0.3 fall=1 from=11.9u
meas tran aux_off when v(xdut.xaux.closed) = half fall=1 from=11.9u
let hold_open = max(n_open, p_open)
let hold_delay_ns = (hold_open - tx_fall) * 1e9
let margin_ns = (aux_off - hold_open) * 1e9
echo "hold_delay_ns = $&hold_delay_ns"

* SKEW BETWEEN THE HALVES
meas tran az_fall when v(xdut.az) = half fall=1 from=11.9u
meas tran azb_rise when v(xdut.azb) = half rise=1 from=11.9u
let skew_ns = abs(azb_rise - az_fall) * 1e9
echo "skew_ns = $&skew_ns"
echo "margin_ns = $&margin_ns"
.endc
.end
