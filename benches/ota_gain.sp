Nilecho ota_gain: open-loop gain of the OTA at 5 MHz, out at vdd/2
.include cells/nilecho_bias.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Xbias vbn vcn vcp vbaux pd pdb vdd 0 nilecho_bias

* RECEIVE
Vaz az 0 0
Vazb azb 0 {vdd}
Vazo azo 0 {vdd}

* GATES DRIVEN TOGETHER
Vgn vgn 0 dc 0 ac 1
Vgp vgp 0 dc 0 ac 1

* LOAD
* 0.5 pF of the next stage and 0.2 pF of the feedback array's output-side plates
CL out 0 0.7p

Xdut vgn vgp out vcn vcp vbn azo az azb vdd 0 nilecho_ota

.control
op
let vbn_level = v(vbn)
alter vgn dc = $&vbn_level
let supply = v(vdd)
let half_level = supply / 2
set half = "$&half_level"

* VGP BISECTION
* A higher vgp turns M4 down and lowers out, so out above vdd/2 moves the lower
* bound up. The bounds are whole 10 uV steps in string variables, since vectors
* do not outlive the plot of each op and $& keeps six digits.
set low = 0
let steps = supply * 1e5
set high = "$&steps"
repeat 18
  let middle = floor(($low + $high) / 2)
  set mid = "$&middle"
  let level = middle * 1e-5
  alter vgp dc = $&level
  op
  let error = v(out) - $half
  if error > 0
    set low = "$mid"
  else
    set high = "$mid"
  end
end
let level = $low * 1e-5
alter vgp dc = $&level
op
let vgp_v = v(vgp)
let out_v = v(out)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vbn_v = v(vbn)
echo "vgp_v = $&vgp_v"
echo "out_v = $&out_v"
echo "vbn_v = $&vbn_v"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"

* GAIN
ac dec 50 1k 100meg
let gain = vdb(out)
let phase = 180 / pi * cph(out)
meas ac gain_db find gain at=5e6
meas ac phase_deg find phase at=5e6
meas ac a0_db find gain at=1e3
.endc
.end
