.subckt nilecho_ota vgn vgp out vcn vcp vbn azo az azb vdd vss

* INVERTER CORE
XM1 n1 vgn vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.25 nf=36 ad=26.1 as=26.8 pd=201 ps=207 $ budget point, 36 fingers for flicker, 12 x the vbn replica
XM2 out vcn_f n1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=12 ad=8.7 as=9.4 pd=69 ps=75 $ cascode, 12 x the replica's upper device
XM3 out vcp_f p1 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.3 nf=24 ad=17.4 as=18.1 pd=138 ps=145 $ cascode, long enough for 48 dB of open-loop gain
XM4 p1 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=36 ad=26.1 as=26.8 pd=201 ps=207 $ budget point, short for a small Cp on vgp

* CASCODE GATE FILTERS
* The bias lines carry the beta multiplier's noise, which reaches out through the
* cascodes. A 160 kHz filter at each gate keeps it out of the echo band.
XRfn vcn vcn_f vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, settles in 1 us with the cap
XCfn vss vcn_f vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41 ps=41 $ 3.4 pF gate capacitance
XRfp vcp vcp_f vss sky130_fd_pr__res_high_po w=0.35 l=100
XCfp vdd vcp_f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41 ps=41 $ 3.4 pF gate capacitance

* RESET GATE ON VGN
XMR vgn az vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short channel to keep the injected charge small
XMRD vgn azb vgn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy

* HOLD GATE ON VGP
XMHN vgp az azo vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the held level near 0.5 V
XMHP vgp azb azo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the held level near 1.2 V
XMHND vgp azb vgp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy
XMHPD vgp az vgp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy

.ends nilecho_ota
