
* TRANSDUCER
* Butterworth-Van Dyke model between its source side and the electrode. Rm is
* noiseless, so .noise refers the LNA's own noise to the open-circuit voltage.
.subckt bench_transducer src electrode
C0 src electrode 1.5p
Cm src m1 7.958p
Lm m1 m2 127.3u
Rm m2 electrode 2k noisy=0
.ends bench_transducer

* DIGITAL DRIVE
* Two kit inverters between an ideal edge and the pin, so the pin sees a real
* driver and the edge keeps its polarity.
.subckt bench_drive a y vdrv vss
Xinv1 a vss vss vdrv vdrv ab sky130_fd_sc_hd__inv_1
Xinv2 ab vss vss vdrv vdrv y sky130_fd_sc_hd__inv_2
.ends bench_drive

* BLOCK LOADS
* vbn reaches vgn through the closed reset gate in transmit (Ci/2, M1's gate and the
* array's tee nodes). vcn and vcp feed the OTA's cascode gate filters, vbaux the aux tail.
.subckt bias_load vbn vcn vcp vbaux vdd
Cvgn vbn 0 1.6p
XRfn vcn vcn_f 0 sky130_fd_pr__res_high_po w=0.35 l=100
XCfn 0 vcn_f 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41 ps=41
XRfp vcp vcp_f 0 sky130_fd_pr__res_high_po w=0.35 l=100
XCfp vdd vcp_f vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41 ps=41
XMtail sink vbaux 0 0 sky130_fd_pr__nfet_01v8 w=21 l=2 nf=4 ad=3.045 as=4.567 pd=22.16 ps=33.24
.ends bias_load
