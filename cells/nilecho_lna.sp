.subckt nilecho_lna inp out vref tx en gain1 gain0 vdd vss

* CONTROL
Xctrl en tx gain1 gain0 az azb ga gab gb gbb pd pdb vdd vss nilecho_ctrl

* BIAS AND REFERENCE
Xbias vbn vcn vcp vbaux pd pdb vdd vss nilecho_bias
Xvref vref pd vdd vss nilecho_vref

* SIGNAL PATH
Xin inp az azb ga vdd vss nilecho_input
Xfb inp vgn vgp out vbn vref az azb ga gab gb gbb vdd vss nilecho_fbarray
Xota vgn vgp out vcn vcp vbn azo az azb vdd vss nilecho_ota
Xaux out vref azo vbaux az azb pdb vdd vss nilecho_aux

* WIRE LOADS
Cwaz az vss 10f $ estimated wire load
Cwazb azb vss 10f $ estimated wire load
Cwazo azo vss 5f $ estimated wire load
Cwout out vss 20f $ estimated wire load, top-level route to the pin

.ends nilecho_lna
