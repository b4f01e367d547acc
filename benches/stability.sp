Nilecho stability: Tian probes on the LNA loop and the auto-zero loop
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
Vs src 0 0
Xtd src inp bench_transducer
CL out 0 0.5p

* LEAVES, WIRED AS IN NILECHO_LNA WITH TWO BREAKS
Xctrl en tx gain1 gain0 az azb ga gab gb gbb pd pdb vdd 0 nilecho_ctrl
Xbias vbn vcn vcp vbaux pd pdb vdd 0 nilecho_bias
Xvref vref pd vdd 0 nilecho_vref
Xin inp az azb ga vdd 0 nilecho_input
Xfb inp vgn vgp out vbn vref az azb ga gab gb gbb vdd 0 nilecho_fbarray
Xota vgn vgp ota_out vcn vcp vbn hold_in az azb vdd 0 nilecho_ota
Xaux out vref aux_out vbaux az azb pdb vdd 0 nilecho_aux
Cwaz az 0 10f
Cwazb azb 0 10f
Cwazo aux_out 0 5f
Cwout out 0 20f

* PROBES
* Each break has a series source from the driving side x to the driven side y
* and a current source into x. Both are zero at DC.
Vpm out ota_out dc 0 ac 0
Ipm 0 ota_out dc 0 ac 0
Vpa hold_in aux_out dc 0 ac 0
Ipa 0 aux_out dc 0 ac 0

* HELD GATES
Lgn vgn held_n 1k
Rgn held_n held_n_src 1e15
Vgn held_n_src 0 0
Lgp vgp held_p 1k
Rgp held_p held_p_src 1e15
Vgp held_p_src 0 0

.control
op

* AUTO-ZERO LOOP IN TRANSMIT
alter @vpa[acmag] = 1
ac dec 20 1k 1g
wrdata tian_aux_v.txt v(aux_out) i(vpa)
alter @vpa[acmag] = 0
alter @ipa[acmag] = 1
ac dec 20 1k 1g
wrdata tian_aux_i.txt v(aux_out) i(vpa)
alter @ipa[acmag] = 0

* RECEIVE ON THE HELD LEVELS
setplot op1
let vgn_held = v(vgn)
let vgp_held = v(vgp)
alter vgn dc = $&vgn_held
alter vgp dc = $&vgp_held
alter rgn = 1
alter rgp = 1
alter vtx dc = 0

* LNA LOOP AT 24 DB
alter @vpm[acmag] = 1
ac dec 20 10k 2g
wrdata tian_main_24db_v.txt v(ota_out) i(vpm)
alter @vpm[acmag] = 0
alter @ipm[acmag] = 1
ac dec 20 10k 2g
wrdata tian_main_24db_i.txt v(ota_out) i(vpm)
alter @ipm[acmag] = 0

* LNA LOOP AT 6 DB
alter vg1 dc = 0
alter @vpm[acmag] = 1
ac dec 20 10k 2g
wrdata tian_main_6db_v.txt v(ota_out) i(vpm)
alter @vpm[acmag] = 0
alter @ipm[acmag] = 1
ac dec 20 10k 2g
wrdata tian_main_6db_i.txt v(ota_out) i(vpm)
alter @ipm[acmag] = 0

* LNA LOOP AT -12 DB
alter vg0 dc = 0
alter @vpm[acmag] = 1
ac dec 20 10k 2g
wrdata tian_main_m12db_v.txt v(ota_out) i(vpm)
alter @vpm[acmag] = 0
alter @ipm[acmag] = 1
ac dec 20 10k 2g
wrdata tian_main_m12db_i.txt v(ota_out) i(vpm)
alter @ipm[acmag] = 0
.endc
.end
