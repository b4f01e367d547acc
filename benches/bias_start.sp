Nilecho bias_start: bias levels and supply current of the bias cell after supply ramps
.include benches/bench_parts.sp

* Two copies of the bias cell, each loaded as in the block. The first sees a 1 us
* supply ramp, the second a 100 us ramp. pd is high for the first 1 us and follows
* the supply, as the control drives it with en low.

* FAST RAMP
Vdd1 vdd1 0 pwl(0 0 1u {vdd})
Ven1 en1 0 pwl(0 0 1u 0 1.001u 1)
Bpd1 pd1 0 v = v(vdd1) * (1 - v(en1))
Bpdb1 pdb1 0 v = v(vdd1) * v(en1)
Xdut1 vbn1 vcn1 vcp1 vbaux1 pd1 pdb1 vdd1 0 nilecho_bias
Xload1 vbn1 vcn1 vcp1 vbaux1 vdd1 bias_load

* SLOW RAMP
Vdd2 vdd2 0 pwl(0 0 100u {vdd})
Ven2 en2 0 pwl(0 0 1u 0 1.001u 1)
Bpd2 pd2 0 v = v(vdd2) * (1 - v(en2))
Bpdb2 pdb2 0 v = v(vdd2) * v(en2)
Xdut2 vbn2 vcn2 vcp2 vbaux2 pd2 pdb2 vdd2 0 nilecho_bias
Xload2 vbn2 vcn2 vcp2 vbaux2 vdd2 bias_load

.control
save i(vdd1) v(vbn2) v(vcn2) v(vcp2) v(vbaux2) i(vdd2)
tran 10n 130u 0 100n
meas tran idd_fast avg i(vdd1) from=120u to=130u
meas tran idd_slow avg i(vdd2) from=120u to=130u
meas tran vbn_v avg v(vbn2) from=120u to=130u
meas tran vcn_v avg v(vcn2) from=120u to=130u
meas tran vcp_v avg v(vcp2) from=120u to=130u
meas tran vbaux_v avg v(vbaux2) from=120u to=130u
let idd_ua = min(abs(idd_fast), abs(idd_slow)) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
