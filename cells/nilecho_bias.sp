.subckt nilecho_bias vbn vcn vcp vbaux pd pdb vdd vss

* BETA MULTIPLIER
* 1.5 units at 3 uA, the mirrors' current density, so the startup row keeps 2 uA at ss_cold
XMna ng ng vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
* eight times XMna in its own 7.5 um fingers, so 3 uA puts about 80 mV on XRbeta
XMnb pg ng rs vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=8 ad=8.7 as=13.05 pd=62.32 ps=93.48
* 26.4 kOhm as at w=1 l=80, one straight segment
XRbeta rs vss vss sky130_fd_pr__res_high_po w=0.35 l=25.53
* 1.5 PMOS units at 3 uA, L of 1 um keeps Vsg low at 1.62 V, drawn in half-unit fingers
XMpb pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=3 ad=1.45 as=1.09 pd=11.16 ps=8.37
XMpa ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=3 ad=1.45 as=1.09 pd=11.16 ps=8.37

* START-UP
* weak pull-up, 0.3 to 0.9 uA
XMsp st pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a copy of XMna, so it can sink the reference current, over three times the pull-up at
* 0 C and 1.98 V; st sits near vss and XMsk is off once the multiplier runs
XMsn st ng vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
XMsk pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN REPLICA LINE
* 10 uA, five PMOS units
XMpl vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 nf=10 ad=3.63 as=3.63 pd=27.9 ps=27.9
* one finger of M2 at its own 10 uA
XMr2 vbx vcn vbn vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* three fingers of M1, 1/12 of M1
XMr1 vbx vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.25 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* NMOS CASCODE BIAS
* 2 uA, one PMOS unit
XMpn vcn pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=2 ad=0.73 as=0.73 pd=5.58 ps=5.58
* M2 finger at 2 uA instead of 10 uA, so XRcn also covers about 55 mV of Vgs
XMcn vcn vcn vcs vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 146 kOhm as at w=1 l=449, five segments of 29.2 um
XRcn vcs vss vss sky130_fd_pr__res_high_po w=0.35 l=146

* PMOS CASCODE BIAS
* 2 uA, one unit at the density of XMna
XMnp vcp ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* M3 finger at 2 uA instead of 5 uA, so XRcp also covers about 30 mV of Vsg
XMcp vcp vcp vps vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 120 kOhm, four segments of 30 um. At ss_cold the top of a -12 dB echo takes out to
* 1.08 V, and 141 kOhm left M3 so near triode that out's distortion reached 0.9 %.
XRcp vdd vps vss sky130_fd_pr__res_high_po w=0.35 l=120

* AUX TAIL BIAS
* 2 uA, one PMOS unit
XMpx vbaux pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=2 ad=0.73 as=0.73 pd=5.58 ps=5.58
* 1/4 of the aux tail
XMax vbaux vbaux vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* POWER-DOWN
* minimum size, no DC current
XMdpg pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdng ng pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdst st pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdcn vcn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdcp vcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdax vbaux pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nilecho_bias
