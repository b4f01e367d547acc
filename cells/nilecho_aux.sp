.subckt nilecho_aux out vref azo vbaux az azb pdb vdd vss

* INPUT PAIR
* 40 um2 each, long because the pair's output conductance sets the gain
XMinp mirror out tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMinn azo vref tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* MIRROR LOAD
* 40 um2 each for offset, wide so Vsg stays low at 1.62 V
XMld mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMlo azo mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* TAIL
* 8 uA, four vbaux diodes and 5% for its lower Vds
XMtail sink vbaux vss vss sky130_fd_pr__nfet_01v8 w=21 l=2 nf=4 ad=3.045 as=4.567 pd=22.16 ps=33.24
* The tail is switched at its drain, so its gate stays on vbaux and turns on without charge sharing.
* about 1 mV of drop at 8 uA
XMon tail closed sink vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* HOLD GATE SENSE
* The aux runs while either half of the hold gate can still conduct, read from the
* hold gate's own az and azb, so no cell delay sets the order at tx falling.
* closed = az | ~azb. The az inverter switches low and the nand's azb input high, each
* beyond the level at which its half of the hold gate is already off.
XMsin azn az vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, trips near 0.5 V
XMsip azn az vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsna closed azn nand vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak stack, trips high
XMsnb nand azb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMspa closed azn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMspb closed azb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AZO PULL-UP
* at most 0.94 uA, parks azo at vdd in receive
* 20 um long in all, drawn as two 10 um halves in series so that it folds beside the mirror
XMpua pullup closed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpub azo closed pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* In power-down the hold gate is closed, so this one takes azo and vgp to vdd.
XMpd azo pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nilecho_aux
