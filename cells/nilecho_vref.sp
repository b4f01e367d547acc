.subckt nilecho_vref vref pd vdd vss

* DIVIDER
* wide for a small drop, long for a small leak at ff_hot
XMsw top pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 195 kOhm at tt, half the divider, in 0.35 um segments interleaved with XRbottom
XRtop top gate vss sky130_fd_pr__res_high_po w=0.35 l=200
* XMshift and XMfol sit in isolated p-wells (deep n-well) with the body on the source, because
* a substrate body adds 0.15 V of Vgs at mid-supply and leaves no headroom at 1.62 V.
* level shift, matches XMfol at 1/9 of its current
XMshift gate gate mid mid sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* same as XRtop
XRbottom mid foot vss sky130_fd_pr__res_high_po w=0.35 l=200
* same Vgs as XMshift, so mid sits at vdd/2
XMfoot foot foot vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* FOLLOWER
* nine times XMshift
XMfol vdd gate follower follower sky130_fd_pr__nfet_01v8 w=45 l=2 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
* nine times XMfoot
XMsink follower foot vss vss sky130_fd_pr__nfet_01v8 w=45 l=2 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9

* OUTPUT FILTER
* The follower's own noise and that of the divider reach vref through a 0.75 MHz low-pass,
* which leaves 27 uVrms in band at ss_hot. A larger resistor would settle too slowly.
* 59 kOhm, settles to 1 mV in 1.7 us from power-down at ss_hot
XRfilter follower vref vss sky130_fd_pr__res_high_po w=0.35 l=60
* 3.4 pF gate capacitance, in inversion at the lowest vref
XCfilter vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41 ps=41

* POWER-DOWN
* minimum size, no DC current
XMdg gate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdf foot pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* on the pin, so vref and the filter capacitor go to vss
XMdr vref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nilecho_vref
