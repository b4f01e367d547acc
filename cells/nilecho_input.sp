.subckt nilecho_input inp az azb ga vdd vss

* INPUT BIAS
XRin1 inp rin1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ three segments of 100 kOhm, Rin at least 300 kOhm
XRin2 rin1 rin2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRin3 rin2 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* TRANSMIT DISCHARGE
* In transmit inp also sees 20 kOhm, so the charge a burst leaves on the transducer
* decays in 0.25 us and not in the 3.6 us of Rin, before the held gates let go.
XRtx inp rtx vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm, 10 % of the burst at the pin
* The pair stands anti-series in an isolated p-well, which is its common node dis. In
* receive both gates sit on dis, so whichever way rtx swings one device has Vgs = 0
* and every junction stays reverse-biased.
XMda rtx disg dis dis sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kOhm on, small against XRtx
XMdb dis disg vss dis sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdt disg azb dis dis sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ties the gates to dis in receive
* A short pull-up leaks through the p-well into inp at ff_hot, so this one is long.
XMdu disg azb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ under 2 uA, 60 ns into the pair's gates

* LIMITER
* On in receive at 24 dB only, where out saturates first. An anti-series pair like the
* discharge one joins inp to two diode-connected nfets. Each diode has its body on its
* gate, which lowers its threshold as it turns on, and the two stand in mirror image, so
* both halves clamp alike and a long echo leaves little charge on the transducer.
XMla inp limg lim lim sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 100 Ohm on; wider draws more channel charge from inp at tx falling
XMlb lim limg clamp lim sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMcp clamp clamp vss lim sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=14.5 pd=94 ps=112 $ 0.55 V at 0.3 mA and 85 C, 0.78 V at ss_cold
* in an isolated p-well of its own on vss
XMcn vss vss clamp vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=14.5 pd=94 ps=112
* After a long echo the transducer keeps up to 0.2 V, which Rin alone would take 40 us to
* bleed off while out sits at a rail. This channel of about 150 kOhm does it in 10 us.
* It is always on, so that it injects nothing.
XMbl clamp vdd vss lim sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LIMITER GATES
* limg is a nor of az and ga, pulled down to lim rather than vss. While the limiter
* holds the pin near -0.5 V, lim takes the pull-downs' sources there too, so they are
* long and the pull-ups strong enough to keep limg at vdd.
XMlt1 limg az lim lim sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlt2 limg ga lim lim sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlu1 limu az vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 50 uA against the pull-downs' 0.1 uA
XMlu2 limg ga limu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The pair takes its channel charge from inp when it turns on at tx falling, and 1 mV
* at inp is 16 mV at out. A dummy of one device's size, driven by the complement,
* gives that charge back.
XMld inp limb inp lim sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMli limb limg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlj limb limg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.4 ps=2.4
.ends nilecho_input
