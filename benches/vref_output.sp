Nilecho vref_output: vref level, in-band noise, output impedance and settling from power-down
.include cells/nilecho_aux.sp

* SUPPLY AND POWER-DOWN
* DC values set the receive point for op, noise and ac. ngspice takes the DC
* value for the transient's operating point too, so the control block moves it
* to power-down before the transient, which enables at 1 us.
Vdd vdd 0 {vdd}
Vcell vdd vdd_cell 0
Vpd pd 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vpdb pdb 0 dc {vdd} pwl(0 0 1u 0 1.002u {vdd})

* LOAD
* 0.5 pF of the next stage and the aux input at its receive bias. The aux tail
* is switched off in receive, so vbaux only needs a plausible level.
CL vref 0 0.5p
Vout out 0 {vdd/2}
Vbaux vbaux 0 0.6
Vaz az 0 0
Vazb azb 0 {vdd}
Vazo azo 0 {vdd}
Xaux out vref azo vbaux az azb pdb vdd 0 nilecho_aux

* OUTPUT IMPEDANCE PROBE
Iprobe 0 vref dc 0 ac 1

Xdut vref pd vdd_cell 0 nilecho_vref

.control
op
let vref_v = v(vref)
let error = 1e3 * (v(vref) - v(vdd) / 2)
let vref_error_mv = abs(error)
echo "vref_v = $&vref_v"
set vref_level = "$&vref_v"
echo "vref_signed_error_mv = $&error"
echo "vref_error_mv = $&vref_error_mv"
let supply_ua = i(vcell) * 1e6
echo "supply_ua = $&supply_ua"

* IN-BAND NOISE
noise v(vref) iprobe lin 201 2.5meg 7.5meg
setplot noise2
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
setplot const

* OUTPUT IMPEDANCE AT 5 MHZ
* The 0.5 pF load is taken off, so this is the cell with the aux input alone.
alter CL 1e-18
ac lin 1 5meg 5meg
let zout_kohm = mag(v(vref)) / 1e3
let zout_real_kohm = real(v(vref)) / 1e3
echo "zout_kohm = $&zout_kohm"
echo "zout_real_kohm = $&zout_real_kohm"
alter CL 0.5p

* SETTLING FROM POWER-DOWN
* Time from pd falling until vref stays within 1 mV of its receive level.
let supply = v(vdd)
alter vpd dc = $&supply
alter vpdb dc = 0
save vref vcell#branch
tran 5n 8u 0 5n
let settle_error = abs(v(vref) - $vref_level)
meas tran last_out when settle_error=1e-3 fall=last
let settle_us = (last_out - 1e-6) * 1e6
echo "settle_us = $&settle_us"
meas tran standby_avg avg vcell#branch from=0.5u to=0.95u
let standby_na = standby_avg * 1e9
echo "standby_na = $&standby_na"
.endc
.end
