Nilecho noise: input noise at 24 dB, referred to the open-circuit source
.include cells/nilecho_lna.sp
.include benches/bench_parts.sp

* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en_edge 0 {vdd}
Vtx tx_edge 0 {vdd}
Vg1 gain1_edge 0 {vdd}
Vg0 gain0_edge 0 {vdd}
Xen en_edge en vdrv 0 bench_drive
Xtx tx_edge tx vdrv 0 bench_drive
Xg1 gain1_edge gain1 vdrv 0 bench_drive
Xg0 gain0_edge gain0 vdrv 0 bench_drive

* SOURCE AND LOAD
Vs src 0 dc 0 ac 1
Xtd src inp bench_transducer
CL out 0 0.5p
* the next stage's input on vref too, since it may read out against vref
CLref vref 0 0.5p

Xdut inp out vref tx en gain1 gain0 vdd 0 nilecho_lna

* HELD GATES
* Open while the transmit point is solved, then 1 Ohm, so the inductors hold
* the solved gate levels at DC and are open in band.
Lgn xdut.vgn held_n 1k
Rgn held_n held_n_src 1e15
Vgn held_n_src 0 0
Lgp xdut.vgp held_p 1k
Rgp held_p held_p_src 1e15
Vgp held_p_src 0 0

.control
op
let vgn_held = v(xdut.vgn)
let vgp_held = v(xdut.vgp)
alter vgn dc = $&vgn_held
alter vgp dc = $&vgp_held
alter rgn = 1
alter rgp = 1
alter vtx dc = 0
noise v(out) vs lin 201 2.5meg 7.5meg
setplot noise2
let vn_uvrms = inoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"

* OUT READ AGAINST VREF
setplot const
noise v(out, vref) vs lin 201 2.5meg 7.5meg
setplot noise4
let vn_ref_uvrms = inoise_total * 1e6
echo "vn_ref_uvrms = $&vn_ref_uvrms"
.endc
.end
