Nilecho fbarray_ratio: input to feedback capacitor ratio of each half at 24 dB
.include cells/nilecho_fbarray.sp

* SUPPLIES AND CONTROLS
* 24 dB in receive: both groups dropped, their tees and transmit tees off
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vbn vbn 0 0.5
Vref vref 0 {vdd/2}

* DRIVE ON INP
* vgn and vgp sit at AC ground on their DC sources, whose AC currents give the
* charge per volt that each plate carries to them.
Vin_a inp_a 0 dc 0 ac 1
Vout_a out_a 0 dc {vdd/2}
Vgn_a vgn_a 0 0.5
Vgp_a vgp_a 0 1.1
Xa inp_a vgn_a vgp_a out_a vbn vref 0 high 0 high 0 high vdd 0 nilecho_fbarray

* DRIVE ON OUT
Vin_b inp_b 0 dc 0
Vout_b out_b 0 dc {vdd/2} ac 1
Vgn_b vgn_b 0 0.5
Vgp_b vgp_b 0 1.1
Xb inp_b vgn_b vgp_b out_b vbn vref 0 high 0 high 0 high vdd 0 nilecho_fbarray

.control
ac lin 1 5meg 5meg
let ratio_n = 20 * log10(abs(i(vgn_a)) / abs(i(vgn_b)))
let ratio_p = 20 * log10(abs(i(vgp_a)) / abs(i(vgp_b)))
echo "ratio_db = $&ratio_n"
echo "ratio_p_db = $&ratio_p"
.endc
.end
