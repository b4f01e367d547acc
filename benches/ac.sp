Nilecho ac: receive gain and bandwidth at each setting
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
let supply = v(vdd)
set supply = $&supply
alter vgn dc = $&vgn_held
alter vgp dc = $&vgp_held
alter rgn = 1
alter rgp = 1
alter vtx dc = 0

* 24 DB
ac dec 50 100k 500meg
let gain = vdb(out) - vdb(inp)
meas ac gain_db find gain at=5e6
let f3_level = gain_db - 3
meas ac f3db when gain = f3_level fall=1 from=5e6
let f3db_mhz = f3db / 1e6
echo "f3db_mhz = $&f3db_mhz"

* 6 DB
alter vg1 dc = 0
alter vg0 dc = $supply
ac dec 50 100k 500meg
let gain = vdb(out) - vdb(inp)
meas ac gain6_db find gain at=5e6

* -12 DB
alter vg0 dc = 0
ac dec 50 100k 500meg
let gain = vdb(out) - vdb(inp)
meas ac gainm12_db find gain at=5e6

* SUPPLY TO OUT AT 24 DB
* Referred to the input by the signal gain from the source, the same path that noise
* is referred through.
alter vg1 dc = $supply
alter vg0 dc = $supply
ac lin 3 4.9meg 5.1meg
meas ac signal_at find vm(out) at=5e6
set signal_at = $&signal_at
alter @vs[acmag] = 0
alter @vdd[acmag] = 1
ac lin 3 4.9meg 5.1meg
meas ac supply_at find vm(out) at=5e6
let supply_out_db = db(supply_at)
let supply_in_db = db(supply_at / $signal_at)
echo "supply_out_db = $&supply_out_db"
echo "supply_in_db = $&supply_in_db"
.endc
.end
