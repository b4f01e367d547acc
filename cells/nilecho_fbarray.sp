.subckt nilecho_fbarray inp vgn vgp out vbn vref az azb ga gab gb gbb vdd vss

* NMOS HALF
XCin vgn inp sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 m=16 $ Ci/2, 16 units of 78 fF, budget ci_pf 2.50 and cu_ff 78.1
XCfn vgn out sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 m=1 $ base Cf/2, ratio 16
XCan nan out sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 m=7 $ group A, ratio 2
XCbn nbn out sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 m=56 $ group B, ratio 1/4
* Each gain switch is a tee. Off, its middle node sits on vbn, the level vgn was
* reset to, so the inner half sees almost no Vds while a large echo drives the
* dropped plates below vss.
XMGAN1 nan ga mida vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ static, two in series before 0.6 pF
XMGAN2 vgn ga mida vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ vgn on the shared middle drain only
XMSAN mida gab vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the middle node only
XMGBN1 nbn gb midb vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=47 ps=56 $ static, 750 Ohm for the pair, the -12 dB loop keeps 60 degrees
* Junction leakage on vgn sets most of the droop at 85 C, so the inner half is narrow and
* vgn sits on its one shared drain.
XMGBN2 vgn gb midb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMSBN midb gbb vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The transmit switches are tees too, with the middle node on vbn in receive, because a
* rail-to-rail echo takes the dropped plates past the rails.
XMTAN1 nan az mtan vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ transmit switch, small for low injection
XMTAN2 mtan az vgn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSTAN mtan azb vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the middle node only
XMTBN1 nbn az mtbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmit switch, 4.4 pF in 60 ns through the pair
XMTBN2 mtbn az vgn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half width, the small middle node sends most of its charge to vgn
XMSTBN mtbn azb vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDAN vgn azb vgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.5 ps=1.5 $ dummy, the minimum width near half of 0.5 x 0.5
XMDBN vgn azb vgn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy, the inner switch's size

* PMOS HALF
XCip vgp inp sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 m=16 $ Ci/2
XCfp vgp out sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 m=1 $ base Cf/2
XCap nap out sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 m=7 $ group A
XCbp nbp out sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 m=56 $ group B
* Tees again. The middle node sits on vref, so neither half of the inner gate
* turns on while the dropped plates swing above vdd.
XMGAPN1 nap ga mpa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ transmission gates, two in series, vgp up to 1.45 V
XMGAPP1 nap gab mpa vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ pfet at twice the width for equal drive
XMGAPN2 vgp ga mpa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMGAPP2 mpa gab vgp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XMSAP mpa gab vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the middle node only
XMGBPN1 nbp gb mpb vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=47 ps=56 $ 750 Ohm for the pair with the pfets
* At ss_hot the vgp half's transmission gate conducted less than the nfet on vgn, the
* two halves' errors at -12 dB differed threefold and the OTA's even harmonics no longer
* cancelled (1.16 % at the pin's 1 V echo). The outer pfet is twice as wide as the nfet.
* The inner one stays at 40 um, because twice its p diffusion on vgp raised droop at
* ss_hot, 1.62 V from 24 to 35 mV.
XMGBPP1 nbp gbb mpb vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=14.5 pd=94 ps=112
* The pfet junctions on vgp leak towards vdd and offset the nfet ones, so only the nfet
* half is narrowed.
XMGBPN2 vgp gb mpb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMGBPP2 mpb gbb vgp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=47 ps=56
* A rail-to-rail echo takes the dropped plate 0.4 V above vdd, and the outer pfet then
* drives mpb. The holder keeps mpb under vdd, or the inner pfet turns on into vgp.
XMSBP mpb gbb vref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XMTAPN1 nap az mtap vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ transmit tee, middle node on vref in receive
XMTAPP1 nap azb mtap vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTAPN2 mtap az vgp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTAPP2 mtap azb vgp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSTAP mtap azb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTBPN1 nbp az mtbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmit tee
XMTBPP1 nbp azb mtbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTBPN2 mtbp az vgp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half width as on vgn
XMTBPP2 mtbp azb vgp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSTBP mtbp azb vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDAPN vgp azb vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.5 ps=1.5 $ dummies, half the channel of each switch
XMDAPP vgp az vgp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.5 ps=1.5
XMDBPN vgp azb vgp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDBPP vgp az vgp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends nilecho_fbarray
