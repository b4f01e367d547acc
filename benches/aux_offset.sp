Nilecho aux_offset: systematic input offset of the aux OTA with azo at a held vgp level
.include cells/nilecho_bias.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Xbias vbn vcn vcp vbaux pd pdb vdd 0 nilecho_bias

* TRANSMIT, AUX ON
Vaz az 0 {vdd}
Vazb azb 0 0

* INPUTS
* out sits on vref plus the swept difference
Vref vref 0 {vdd / 2}
Vdiff out vref 0

* HOLD GATE AND VGP
* The OTA's hold gate, closed, into vgp with its 80 array units in transmit and M4's gates
XMhn vgp az azo 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhp vgp azb azo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cvgp vgp 0 6.5p

Xdut out vref azo vbaux az azb pdb vdd 0 nilecho_aux

.control
* BISECTION ON OUT - VREF
* azo rises with out, so azo above the held level moves the upper bound down.
* The bounds are whole 1 uV steps in string variables, since vectors do not
* outlive the plot of each op. A dc sweep needed gmin stepping at every point.
set low = -40000
set high = 40000
repeat 17
  let middle = floor(($low + $high) / 2)
  set mid = "$&middle"
  let level = middle * 1e-6
  alter Vdiff dc = $&level
  op
  if v(azo) > 0.9
    set high = "$mid"
  else
    set low = "$mid"
  end
end

* OFFSET AT THE HELD LEVEL
let level = ($low + $high) * 0.5e-6
alter Vdiff dc = $&level
op
let offset_mv = 1e3 * abs(level)
let azo_v = v(azo)
let mirror_v = v(xdut.mirror)
echo "offset_mv = $&offset_mv"
echo "azo_v = $&azo_v"
echo "mirror_v = $&mirror_v"
.endc
.end
