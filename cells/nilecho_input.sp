.subckt nilecho_input inp tx txd ga gab vref vdd vss

* INPUT BIAS
XRin1 inp rin1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ three segments of 100 kOhm, Rin at least 300 kOhm
XRin2 rin1 rin2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRin3 rin2 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* RELEASE DELAY
* txd is tx with its falling edge held back by a weak pull-up into a MOS capacitor, and it
* is what the control opens the held gates from. Between tx falling and txd falling the
* limiter turns on while the pin is still shorted to vss, so its channel charge never
* reaches the held gates. The rising edge is not delayed.
XMtn txb tx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtp txb tx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.4 ps=2.4
XMrn slow tx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrp slow tx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA, 200 ns into XCslow
XCslow vss slow vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 210 fF
XMdn txd slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdp txd slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.4 ps=2.4
XMbn txdb txd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp txdb txd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.4 ps=2.4

* TRANSMIT DISCHARGE
* In transmit inp also sees 20 kOhm, so the charge a burst leaves on the transducer
* decays in 0.25 us and not in the 3.6 us of Rin, before the held gates let go.
XRtx inp rtx vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm, 10 % of the burst at the pin
* The pair stands anti-series in an isolated p-well, which is its common node dis. In
* receive both gates are tied to dis, so whichever way rtx swings one device has Vgs = 0.
XMda rtx disg dis dis sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 kOhm on with vref on its gate, small against XRtx
XMdb dis disg vss dis sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* An echo forward-biases rtx to dis and leaves dis up to 0.65 V below vss, so the tie's
* gate sits on vref and not on vdd, which keeps its oxide under 1.7 V.
XMdt disg dtg dis dis sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdtp dtg tx vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdtn dtg tx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Pull-up to vref in transmit, which leaves less gate charge to fall onto dis at tx
* falling. The second pfet has its gate on vss, so the first never sees dis.
XMdu1 dup txb vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.4 ps=2.4
XMdu2 disg vss dup vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.4 ps=2.4
* In receive dup goes to vss, so what the first pfet leaks never reaches the floating well.
XMdz dup txb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LIMITER
* On in receive at 24 dB only, where out saturates first. Below vss the pin is held by an
* anti-series nfet pair in the isolated p-well lim and the diode-connected XMcn, above vss
* by the pfet XMlp and the switch XMlq.
XMla inp limg lim lim sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 100 Ohm on
XMlb lim limg clamp lim sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMcn vss vss clamp vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=14.5 pd=94 ps=112 $ 0.55 V at 0.3 mA and 85 C
* XMlp has its gate on vss, so its oxide never holds more than the pin's swing, and sits in
* an n-well of its own on lpg, on vss when the limiter is on, the mirror image of XMcn, so
* both halves clamp near 0.5 V. Off, its well goes to vref and XMlq opens its drain, so
* a 1.2 V peak only lifts the node lm.
XMlp lm vss inp lpg sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=14.5 pd=94 ps=112
XMlq lm lb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 $ 50 Ohm with vdd on its gate
* lb is vdd while the limiter is on, a nor of tx and ga
XMbq1 lbm tx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.4 ps=2.4
XMbq2 lb ga lbm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.4 ps=2.4
XMbq3 lb tx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbq4 lb ga vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The pair's gate sits on vref when on, so a pin clamped below vss puts at most 1.8 V on
* its oxide. Off, a tie on vref holds limg to lim, and the pull-up's last pfet has its
* gate on vss. Between tx and txd falling the pair is on at every gain, with the clamp
* node on vss, so the pin is held while the held gates still are and lim returns to vss.
XMlu1 lu1 tx vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlu2 lu2 ga lu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlu4 lu2 txdb lu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlu3 limg vss lu2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlz lu2 ltg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drains the pull-up's leakage while the limiter is off
XMlt limg ltg lim lim sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, it only holds limg against leakage
* ltg is vref while the limiter is off and vss while it is on.
XMtp1 ltg txb vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtp2 ltm gab vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtp3 ltg txd ltm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtn1 ltg txb ltn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.4 ps=2.4
XMtn2 ltn gab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.4 ps=2.4
XMtn3 ltn txd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.4 ps=2.4
* lpg, XMlp's well, is vref while tx or ga is high and vss in receive at 24 dB.
XMgp1 lpg txb vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgp2 lpg gab vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XMlp's well takes about 100 fF from the pin, and a fast edge on it would kick the pin
* before the pair holds it. The pull-down is starved by XMgn3, so lpg falls in 50 to
* 200 ns while the pin is already held through the pair.
XMgn1 lpg txb lgn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.4 ps=2.4
XMgn2 lgn gab lgs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.4 ps=2.4
XMgn3 lgs vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 3 uA

* CLAMP RETURN
XMcs clamp txd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.2 kOhm, holds inp between tx and txd falling

* RECOVERY
* A 1 V echo leaves about 0.2 V on the transducer, which Rin alone takes 15 us to bleed
* off, and a linear bleed fast enough would break the pin's noise budget. XMs conducts
* only while the clamp node is below vss, so a clamped echo pulls busyb down and XMrec
* shorts the clamp node, and through the limiter the pin, for a few microseconds after
* the last clamped peak. At small signals both are off.
XMs busyb vss clamp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ same Vgs as XMcn, far stronger than XMbu at the clamp level
* 40 um long in all, as two 20 um halves, the longest the kit models
XMbu busyb vref bum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 50 nA, sets how long XMrec stays on
XMbv bum vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCb vss busyb vss vss sky130_fd_pr__nfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.4 pF
* The inverter runs from vref in an n-well of its own, so XMrec's gate never exceeds
* vref and busyb may go below vss.
XMin busy busyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so the inverter trips near 0.6 V
XMip busy busyb vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrec clamp busy vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few kOhm at vref on its gate
.ends nilecho_input
