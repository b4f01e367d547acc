* Test input for tests/test_stress.py: a top level over two leaves, not a cell of the design
.subckt leaf_a in out bias vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ ordinary nfet
XM2 out bias vdd
+ vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5
XM3 mid in out well sky130_fd_pr__nfet_01v8_lvt w = 1 l = 0.15
XR1 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=10
XM4 in in in vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends leaf_a

.subckt leaf_b a vdd vss
XM1 vdd a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf_b

.subckt control a y vdd vss
X1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1
.ends control

.subckt top inp out vdd vss
Xc inp en vdd vss control
XA inp out en vdd vss leaf_a
XB out vdd 0 leaf_b
XM9 out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends top

* A second definition, which ngspice ignores
.subckt leaf_b a vdd vss
XM1 a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf_b
