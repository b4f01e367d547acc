Design notes
============

Each entry is a failure met while bringing the LNA up, closing its corners and drawing its
core, with its cause and the fix. Figures name the run that showed them and come from ngspice
on the schematic, unless an entry says that the OTA and the array were extracted.

OTA gain 17.5 dB instead of 24 dB
---------------------------------

A first check of the OTA and feedback array, with ideal cascode gate voltages in a scratch
deck, gave 17.5 dB at 5 MHz. The cascode gates left 0.09 V across M1 and 0.035 V across M4,
so both sat in triode. The cascode gate levels now leave about 0.23 V across M1 and M4, and
M2 and M3 are 0.3 um long, which gives about 48 dB of open-loop gain and 23.7 dB closed loop.

Whole LNA at 10 dB after the budget resized M1
----------------------------------------------

The error budget picked 36 fingers for M1 where the vbn replica line still held 2 fingers, so
M1 asked for 180 uA. The PMOS side could not carry it, vgp ran to 0 V and the ac bench gave
10 dB. The replica now has 3 fingers, which keeps the ratio at 12.

Noise of 40.7 uVrms from the bias lines
---------------------------------------

The first ``noise`` run at tt gave 40.7 uVrms. A breakdown of the .noise contributions showed
the beta multiplier and the cascode bias devices on top. Noise on vcn reaches out through M2
with only M1's output resistance to divide it, about 1/37 of the gate's weight. An RC filter
(100 kOhm of res_high_po and a 3.4 pF MOS capacitor, 160 kHz) now sits at each cascode gate
inside nilecho_ota.

The nfet filter capacitor had 14 fF
-----------------------------------

With the filters in, noise was still 22 uVrms. The nfet MOS capacitor was written with its
gate on the drain terminal (the kit's order is d g s b), so an AC run gave 14 fF in place of
3.4 pF. With the terminals in order, noise at tt is 9.1 uVrms.

Reference current under 2 uA
----------------------------

The startup bench read 2.0 uA at tt and the cell's own run gave 1.6 uA at ss_cold, against at
least 2 uA. The weak-inversion beta multiplier's current rises with temperature, so the cold
corner is lowest. Its four core devices are now 1.5 units wide and its resistor 2/3 as long,
which gives 2.9 uA at tt and 2.3 uA at ss_cold. The core keeps the mirrors' current density,
so the vbn line and the cascode bias currents did not move.

Gain switches unknown in power-down
-----------------------------------

With ga and gb decoded from gain alone, an Icarus run with en low and tx and gain unknown
left four outputs at x, which the reset test of the control would count. Every group is now
in during power-down. This changes nothing in the circuit, because the transmit switches
already close every group then, and the gain switches settle before the first transmit.

Burst source too large at the pin
---------------------------------

A 1.0 V burst source gave 1.08 V at inp, because the input capacitance peaks the transducer
above resonance. The source is now 0.9 V, which gives 0.93 to 0.98 V at the pin over the
corners.

vref low with the follower on the substrate
-------------------------------------------

With the follower and its matching level-shift device on the substrate, body effect left
vref 75 to 90 mV below vdd/2 and no headroom at 1.62 V. Both devices now sit in isolated
p-wells with the body on the source, so the layout needs deep n-well under them.

Droop after a large echo
------------------------

The droop_echo bench (40 mV at the pin, 0.59 V at out) gave 76 mV at ff_hot, 85 C. vgp rose
6.8 mV during the echo, because the dropped group's plate reached 2.0 V and the off PMOS
half of its gain switch conducted. A tee on the vgn side alone did not help (78 mV). With
tees on both sides, middle nodes on vbn and vref, the echo adds nothing, but tees of full
width doubled the junction area on the held nodes and plain droop rose from 41 to 53 mV at
ff_hot. The tee devices now keep the old widths, so the pair has twice the resistance.
Plain droop is back at 41 mV, and the 6 dB loop keeps 57.5 degrees at ss_cold.

Droop after a burst
-------------------

The droop_burst bench, with tx falling 3 us after a burst at 4.5 MHz that ends on a half
cycle, gave 90 mV. inp still held -6 mV when the gates let go, and receive amplified it 16
times. A 20 kOhm res_high_po to vss through an NMOS switch at its vss end, closed in
transmit, now discharges inp in about 0.25 us. The residue at tx falling is under 3 uV and
the droop is 41 mV. The burst source in settle_burst is now 1.0 V again, for 0.95 V at the
pin.

Aux released before the hold gate opened
----------------------------------------

The droop_skew bench gave the reset and hold gates az through one kit delay cell, so the aux
turned off 0.35 to 0.6 ns before the hold gate opened. Droop reached 87 mV. The weak pull-up
was not the cause, because at turn-off the aux's own mirror output pulls azo up for a
moment. The aux now follows tx through two kit delay cells in the control, so the hold gate
opens 0.2 to 0.45 ns before the aux turns off, even with the bench's extra delay, and droop
is 41.5 mV.

Droop rose with the transmit tees
---------------------------------

With the transmit switches made into tees for DR13, ``signoff sim`` of the droop bench on
the schematic at ff_hot, 85 C, 1.98 V gave 55.5 mV, up from 41.1 mV. A run with the old array and the new aux
gave 41.1 mV, and one with the new array and the old aux 51.0 mV, so the array was the main
cause. At tx falling the inner switch of each tee has a node of a few femtofarads on one side
and the held gate on the other, so most of its channel charge goes to the held gate. The
inner switches on vgn and vgp are now half as wide (0.5/0.5), and the same run gives 43.3 mV.

Standby current in the kit's delay cell
---------------------------------------

DR17 found 1.57 uA with en low at ss, 0 C, 1.98 V. A run of one sky130_fd_sc_hd__dlygate4sd3_1
alone in ngspice, with the kit's ss models and the start-up settings that signoff uses,
drew 0.786 uA with its input low and 0.786 uA with it high. In each state one off
pfet_01v8_hvt of W 0.42 um and L 0.5 um (X1 or X6 in the kit's netlist) carries all of it,
with its gate at vdd. With ngspice's model check on, the same run stops, because that bin of
the ss model has negative Dsub and Pclm. signoff's start-up turns the check off, so the bin
runs and gives a current that rises as the die cools. The cause is the kit's model, and two
such cells gave the 1.57 uA. The delay cells left the control with the DR15 fix, and the
standby bench at that crossing now reads 0.00018 uA (``signoff sim`` on the schematic).

Supply rejection of the held gates
----------------------------------

vgp is held by charge against ground, so M4's Vsg follows vdd one to one, and the loop
turns that into 6.5 to 7.0 mV of output per mV of supply (``signoff sim`` of supply_step on
the schematic at the five corners). A capacitor from vgp to vdd moves vgp with vdd by its share k of the
gate's capacitance, and cuts the shift by the same share. Halving the shift needs k of about
0.5, that is about 1.7 pF more on vgp, which divides the signal at the gate by two and roughly
doubles the OTA's input-referred noise. Neither noise nor bandwidth has that margin, so we
kept the topology and publish the figures as rows instead.

Droop of 58.7 mV on the extracted array
---------------------------------------

The first drawing of the feedback array placed every switch as one-finger copies, each with
its own source and drain, and the whole LNA on the extracted netlists gave 58.7 mV of droop
at ff_hot, 85 C, 1.98 V (``signoff sim`` of the droop bench). Runs of that netlist with one
junction scaled at a time showed the cause. n-type diffusion on vgn and vgp leaks to the
substrate and sets the droop, while p-type diffusion on vgp leaks towards vdd and offsets part
of it. Halving the n diffusion on vgn gave 45 mV, and halving the p diffusion on vgp gave
73 mV. The inner gain switches on the held nodes are now narrower multi-finger devices with
the held node on their shared middle drain only, which took the n diffusion on each held node
from 7.8 to 3.1 um2. The outer halves are wider, so the -12 dB loop keeps its margin.

Extraction counts held-node junctions twice
-------------------------------------------

The extracted netlist gives a dummy whose drain and source are both on vgn the whole net's
diffusion on one terminal (``as=3.1336`` on a 0.5 um device), while every other device on vgn
keeps its own share. Every held node carries about twice its junctions, n and p alike, and
because the p junctions on vgp offset the n ones, the droop rows read low. A run of the droop
deck on the extracted netlist with those terminals given back their own share (the
``junctions`` bench) gives 19.1 mV at ff_hot, 85 C, 1.98 V, where the droop row reads
10.1 mV. The droop_junctions row holds that run to the same 50 mV, and the item stands in
``signoff/pending`` as a fault of the tool.

A rail-to-rail echo at the fs and ff corners
--------------------------------------------

The first ``make crossed`` run, which took the cells as they stood while the array was being
drawn, gave 451 mV of droop after the rail-to-rail echo at fs, 85 C, 1.98 V and 531 mV at ff
with high passives. An integration of each device's current over the
echo found 76 fC through the inner pfet of the vgp-side group B tee. The dropped plate rose
0.4 V above vdd, the wide outer pfet conducted into the middle node mpb, and the 1 um holder
could not keep mpb below vdd, so the inner pfet turned on into vgp. The holder on mpb is now
16 um wide and the one on mpa 4 um, and the schematic gives 24 mV at fs and 40 mV at ff with
high passives.

Burst under 0.9 V at the pin
----------------------------

In the first ``make crossed`` run, at ss with low passives, the 1.0 V burst source gave
0.899 V at the pin, just under the burst_pin row. The source is now 1.05 V, which gives
0.949 V there on the schematic.

Crossed corners on the extracted cells
--------------------------------------

The ``make crossed`` run before the input cell and the four other leaves were drawn (136
runs of ``signoff sim``, the OTA and the array from their extracted layouts, the control from
its routed gates, and the model bench among them) met every row at all eight crossings. The logic and flow benches are not run there, because no
corner bears on them. The smallest margins were the aux loop's phase margin, 46.2 degrees at
fs, 0 C, 1.62 V, the noise, 10.3 uVrms at ff, 85 C, 1.62 V, and droop after the rail-to-rail
echo, 33.0 mV at sf, 85 C, 1.62 V. The run before the routed control gave 34.2 mV there. Two settling
rows at fs, 0 C first came back as not measured, because signoff takes an error under 1 mV
printed in mV as a missing prefix. The settling benches now say that error_mv is printed as
it is.

Gain of 23.5 dB at the array's own row
--------------------------------------

The first drawing of the feedback array gave 23.48 dB in its own ratio_24db row, against
24.08 dB on the schematic, from ``signoff run signoff/nilecho_fbarray.toml`` on the extracted
array. The extraction showed 14.7 fF of out-side stray on vgn, because the met5 buses of the
group nodes ran side by side with those of vgn and vgp, and long rails ran next to each
other. The buses now stand 6 um apart and the switch rows are reordered, which leaves about
4 fF of out-to-vgn stray beyond the base unit's own fringe, and the row reads 24.14 to
24.15 dB at its three corners.

Control drivers over their slew and load limits
-----------------------------------------------

The first run of the flow bench (``signoff sim signoff/nilecho.toml flow``, OpenSTA with the
kit's Liberty on the routed block) found that the synthesised o21ai_2 driving gb broke the
slow corner's limits with the estimated switch-gate load (3.2 ns of slew against 1.5 ns, 0.18
pF against 0.08 pF), and that the o21a_2 driving gbb sat on its capacitance limit. The flow
repaired both (o21ai_4 with a buf_16 after it, and o21a_4), so the routed block no longer
matched the netlist that the SPICE benches simulated. A scratch run of the flow with a higher
drive floor in synthesis still left the buf_16 to the flow. ``make ctrl`` now takes the
control through the flow and writes the SPICE netlist and the logic bench's gate-level netlist
from the routed gates. The flow bench runs the flow again and its routed_as_simulated row
counts any cell that differs.

Flow settings that changed the gates
------------------------------------

Left to its defaults, the stock flow put a clkdlybuf4s15_1 delay cell on every port, and
timing-driven global placement removed every buffer first, which turned pdb into a bare wire
from en. Port buffering and timing-driven placement are off, and the delay cells are on the
don't-use list. Without a 20 percent margin on slew and capacitance, gbb left routing exactly
at its slow-corner capacitance limit. The stock power grid could not place its met5 straps in
a 30 um core, so the core is 40 um.

Model gain off by 0.73 dB at 6 dB
---------------------------------

A model with two poles and no zero fitted the 6 dB setting's curve with up to 0.73 dB of
error, because the circuit's 6 dB response peaks before it rolls off. Each setting now has a
pole pair with its own Q and one zero, fitted by least squares from 100 kHz to 100 MHz, and the
largest model error at 5 MHz over the five corners is 0.041 dB, at the -12 dB setting (model
bench, extracted OTA and array). At ff_hot the -12 dB setting shows only one pole in that band,
so the bench places the second at 10 GHz.

Skew of 0.87 ns at ff_hot
-------------------------

The first whole ``signoff run signoff/nilecho.toml`` with the skewed droop_skew bench (150 fF
on one of az and azb, 600 fF on the other, extracted OTA and array) gave 0.87 ns of skew
between az falling and azb rising at ff_hot, 85 C, 1.98 V, against the 1 ns that the
skew_covered row first asked for. The fast corner's stronger drivers give less skew for the
same loads. The skew that the bench covers at every corner and the routed skew that
aux_release_order allows are both 0.5 ns, against 0.032 ns from the flow.
The limiter let go of the pin
-----------------------------

The first limiter pulled its pair's gates down to the pair's common node through short
nfets driven by az and ga, against a pfet pull-up of 0.42 by 5 um. With the pin at -0.5 V
the common node took the pull-downs' sources there too, they turned on against the weak
pull-up, and the limiter switched itself off. The pin reached 1.5 V and droop after the 1 V
echo was 953 mV at ff_hot, 85 C, 1.98 V (``signoff sim`` of droop_large on the schematic).
The pull-downs are now 1 um long and the pull-ups 0.5 um, so the gates stay at vdd.

A clamped echo left charge on the transducer
--------------------------------------------

With the limiter holding, droop after the 1 V echo was still 108 mV at ff_hot (the same run).
Two causes showed in the waveforms of scratch runs of that deck. The two diodes clamped at -0.70 and +0.59 V, because only one of
them had its body on its source, and a clamped burst leaves the transducer charged. Even
with matched diodes the pin kept 208 mV after the echo, because the ring-down is clamped
on one half more than the other, and Rin took 3.6 us a decade to bleed it while out sat at
a rail. The diodes now have their bodies on their gates, in mirror image, which also lowers
their threshold as they turn on, and an always-on channel of about 150 kOhm beside them
brings the pin back within 10 us. Droop after the echo fell to 34 mV at ff_hot and 22 mV at
ss_hot (``signoff sim`` of droop_large on the schematic).

The limiter's turn-on moved out by 150 mV
-----------------------------------------

With the limiter in, plain droop at ff_hot, 85 C, 1.98 V went from 27 mV to 153 mV
(``signoff sim`` of the droop bench on the schematic). At tx falling the limiter's pair and
a switched bleed channel drew about 180 fC of channel charge from inp, and 1 mV at inp is
16 mV at out at 24 dB, which decays only with inp's time constant of about 1 us. The bleed
channel is now always on, the pair is 10 um wide in place of 40 um, and a dummy of one pair
device's size on inp, driven by the complement, gives back the pair's charge. inp then holds
1.0 mV 1 us after tx falls and the droop is back at 27 mV. The dummy's gate follows the pair's through an
inverter, so the cancellation is not complete at the edge. On the six extracted cells out
still moves by up to 76 mV in the first microsecond of receive and is back within 10 mV
3 us after tx falls (the droop waveforms that ``make datasheet`` reruns at 85 C, 1.98 V),
which the datasheet states as a timing rule.

Distortion at -12 dB after the bias cell was drawn
--------------------------------------------------

Drawing the bias cell in matched half-unit fingers lowered vcp by 20 mV at ss_cold, and the
-12 dB echo's distortion there rose from 0.62 to 0.90 % (``signoff sim`` of echo_m12 on the
schematic), because M3 neared triode at the top of the swing. XRcp is now 120 kOhm in
place of 141 kOhm, which gives 0.46 %.

Distortion at -12 dB at ss_hot
------------------------------

The first whole ``signoff run signoff/nilecho.toml`` with the new rows (OTA, array, bias and
vref extracted) gave 1.16 % of distortion at ss_hot, against 1 %. The
pin itself was clean (0.09 %). The -12 dB group's switches on vgp are a transmission gate,
which at 1.62 V and 85 C conducts less than the nfet switch on vgn, so vgp carried three
times the error of vgn (50 against 17 mV), and the inverter's even harmonics no longer
cancelled. Widening the nfet on vgn made it worse (1.25 %) and narrowing it helped at ss_hot
but gave 4.4 % at ss_cold. Doubling both pfets of the vgp-side group B tee gave 0.12 to
0.46 % over the five corners on the schematic, but on the extracted array the inner pfet's
added p diffusion on vgp raised droop at ss_hot, 1.62 V from 24 to 35 mV (scratch runs of
the droop and echo_m12 decks of the CI run). Only the outer pfet is now twice as wide, which
gives 0.73 % at ss_hot on the extracted cells and leaves droop at 24 mV there.

vref filter too slow at ss_hot
------------------------------

The review's vref filter of 100 kOhm and a 20 by 20 um MOS capacitor, with the aux input on
vref, settled to 1 mV in 2.61 us after enable at ss_hot, against the 2.5 us that the
auto-zero budget leaves it. The filter resistor is now 59 kOhm, which settles in 1.70 us and
leaves vref's in-band noise at 23 to 28 uVrms (``signoff run signoff/nilecho_vref.toml`` on
the extracted cell).

Drawing the aux, bias, vref and input cells
-------------------------------------------

These failures came up while drawing the four cells, each caught by ``signoff run`` on the
cell's own configuration.

- LVS counted dummies whose gates sat on a mirror's gate bar, or on vss, as real devices,
  because only a dummy whose gate, drain and source share one net is dropped. Each dummy's
  gate now goes to its own strips.
- Labels on metal inside a generator's subcell were not seen as ports. Each port has a pad
  of its own in the top cell.
- Guard rings of separate generator cells that touched gave contact and tap spacing errors.
  Devices now stand at least 0.3 um apart, ring to ring.
- In the vref cell, Magic joined the two isolated p-wells, and so mid, the follower and both
  bodies, until the two rings stood 1.2 um apart.
- Bent resistors drawn in 10 um segments came out at half the length that LVS expected. The
  segments now carry the schematic's length, and bent resistors keep the PCell's l.
- In the input cell the far end of the 18 um bleed channel lay more than 15 um from a tap of
  its p-well (LU.2.1). The p-well's tap now also runs along the top of the clamp row.
- The 20 um azo pull-up of the aux is drawn as two 10 um halves in series, which moves its
  current by at most 3 % (0.933 against 0.907 uA at ff_hot).

The new startup reading
-----------------------

The startup bench read the beta multiplier's current through the named resistor XRbeta,
which the extracted bias cell no longer has. Each copy of the block now puts the voltage
across the drawn resistor onto a bench resistor of the same size, and the bench reads the
current there. A test holds the bench's copy to the cell's size.

Gate oxide stress in the input cell
-----------------------------------

The ties that held the discharge and limiter gates on their common nodes in receive (XMdt,
XMlt1, XMlt2) had their gates on azb, az or ga, while their sources follow the negative
peaks of inp on a 1 V echo at -12 dB, and the limiter pair's gate sat on vdd while the clamp
held the pin 0.55 V below vss. The review's scan found 15 devices above 2.1 V (DR25). A
second input cell was designed around it (commit d4832de), as the next notes say. It is not
in this revision.

Distortion at -12 dB at the fs, 0 C crossing
--------------------------------------------

``make crossed`` on the six extracted cells met every row at its eight crossings except the
-12 dB echo's distortion at fs, 0 C, 1.62 V, which read 2.26 % against 1 %. A rerun of that
case wrote vgn and vgp out, and vgp carried 53 mV of error against 10 mV on vgn. At that
crossing the slow pfets and the low supply leave the vgp-side group B transmission gate much
weaker than the nfet switch on vgn. On the schematic a 20 um inner nfet on vgp gave 2.07 %
and a 40 um one 1.69 %, so a resize does not reach 1 %. The case stands in
``signoff/pending``. The five locked corners hold it to 0.73 % at worst.

No well diodes in the vref cell
-------------------------------

DR28 gives every isolated p-well its junction to the deep n-well in both netlists. In the vref
cell these are XMshift's well on mid (26.9 um2, 21.5 um of edge) and XMfol's well on follower
(151.3 um2, 58.1 um), measured on the GDS as deep n-well less n-well. The deep n-well and its
ring are tied to vdd by the n-well tap under the vdd bus. Neither netlist carries the two
junctions yet, for two reasons.

- sky130_fd_pr__diode_pw2nd_05v5 is the junction of n+ diffusion to p-well. The kit models the
  p-well to deep n-well junction as sky130_fd_pr__model__parasitic__diode_pw2dn, with about a
  third of the area capacitance (0.38 against 1.35 fF/um2 at tt) and 1/190 of the saturation
  current per area. Magic's sky130A tech extracts neither from a p-well over deep n-well. It
  writes a pw2nd diode only for n+ diffusion drawn as a diode. With the two pw2dn diodes in the
  schematic alone, ``signoff extract`` fails LVS (0 in the layout, 2 in the schematic).
- In the combined models that signoff simulates with, both diodes have a series resistance of
  900e-12 ohm (981e-12 for pw2nd) divided by the area in um2, 6e-12 to 3e-11 ohm here. ngspice
  then misses the current at the diode's node by microamps. A deck of 100 kOhm from 1 V into a
  reverse-biased 26.9 um2 diode on 2 V gives 0.655 V at the node with either model, and 1.000 V
  once the series resistance is 33 ohm. With the two pw2dn diodes in the vref schematic, vref
  read 195 mV low at ff_hot and the noise analysis gave NaN.

The junctions themselves are harmless here. A copy of the pw2dn model without its series
resistance, on the schematic, moved vref_noise by 0.12 uV at ff_hot and 0.17 uV at ss_cold and
vref_settle by under 4 ns.

The input cell, second version
------------------------------

Counted from tx falling, the droop bench gave 75.9 mV at ff_hot, 85 C, 1.98 V on the landed
tree with six extracted cells (DR26). The limiter pair took its channel charge from inp as it
turned on at tx falling, while the held gates were already open. The second version of
nilecho_input (commit d4832de, not in this revision) turned the release into two steps. At tx falling the limiter turns on, at every
gain, with its clamp node shorted to vss, so the pin is held through about 1.4 kOhm. The
control opens the reset and hold gates from txd, which the cell makes from tx by holding
back its falling edge through a 40 um pull-up into a MOS capacitor, 0.1 to 0.4 us over the
corners. At 6 and -12 dB the pair turns off again at txd. Every gate that faces a node
beyond the rails is driven from vref, or sits behind a pfet whose gate is on vss (DR25).
These steps failed on the way, each on the schematic with ``signoff sim``.

- Limiter and discharge gates left floating on their own gate capacitance after being set
  drifted in receive. What the off pull-up leaked reached disg and the isolated well, the pair
  conducted, and out moved 833 mV over 200 us at tt, 85 C, 1.98 V. Every gate now has a static
  driver, and the intermediate node of each protected pull-up is drained to vss while it is off.
- sky130_fd_pr__diode_pw2nd_05v5 on the wells dis and lim (DR28) made every transient of the
  whole LNA drift by tens to hundreds of mV, and .noise gave NaN. The kit's diode carries a
  series resistance of about 1e-11 Ohm, and ngspice then misses the current at a floating
  node by microamps. The diodes are out of the schematic, and DR28 stands in
  ``signoff/pending``.
- A switch from lim to vss, on between tx and txd falling, conducted once a -12 dB echo took
  lim below vss, and the pin's negative half fell to 0.92 V (echo_pin_m12db). lim now returns
  through the limiter pair itself, which is on at every gain in that window.
- The positive clamp, a pfet with its n-well on vdd, clamped at 0.78 V against -0.50 V, and a
  1 V echo at 24 dB left 0.3 V on the transducer. Its n-well now sits on its own gate, the
  mirror image of XMcn, and both halves clamp at about 0.52 V.
- Capacitors from inp to the wells, meant to make dis and lim follow the echo, forward-biased
  the wells to vss on the positive peaks (input_blocking 3.1 uA at ff_hot). They are out.
- Without the always-on bleed (DR29) an echo still leaves about 0.2 V on the transducer,
  which Rin bleeds off with a time constant of 3.6 us, and droop_large_24db read 133 mV. A
  linear bleed fast enough breaks the 0.3 pA/rtHz budget at any size, because the time
  constant of the pin's 12 pF is at least 4kT*C/i^2, 2.6 us. The recovery switch XMrec now
  shorts the clamp node for a few microseconds after the last clamped peak, and is off at
  small signals. Its first sense device left busyb at 0.57 V at tt, 1.98 V, which did not trip
  the inverter, so the sense is 2.5 times wider and the pull-up twice as long.
- XMlp's gate and well (about 150 fF) falling at tx falling kicked inp by 12 mV before the
  pair held it, and out moved 51 mV in transmit. lpg's pull-down is now starved to 50 to
  200 ns.
- With its gate on vref while off, XMlp held 2.21 V of oxide at 6 dB, ff_hot (stress bench),
  because the pin swings 1.22 V either way there and in the burst. A single device on the pin
  with a fixed off-gate would need that gate between 0.85 and 0.88 V at 1.98 V, which no
  level of the block guarantees. A limiter gate bootstrapped on lim (charged to vref between
  tx and txd falling, then floating) kept every oxide under 2.1 V, but its tie lost the
  charge on the first clamped peak below vss and the pin reached 1.21 V at ss_hot, 1.62 V.
  XMlp now has its gate on vss for good, and the switch XMlq in its drain opens it while the
  limiter is off. The stress bench then gave 2.08 V at ff_hot on the schematic.

Drawing the input cell's second version
---------------------------------------

These failures came up while drawing the cell, each caught by Magic's full DRC or by
``signoff extract``.

- Every p-tap of the isolated p-wells came out as an n-tap (diff/tap.10). The deep n-well's
  ring was painted as one n-well rectangle after the taps, which turns p-tap under it into
  n-tap, and erasing the n-well over the p-wells does not turn it back. The wells are now
  drawn before any tap.
- XMlq and XCslow, in the gap between XMlp's well and the deep n-well, lay more than 15 um
  from a substrate tap (LU.2). A p-tap strip between XCslow and XCb now ties the gap to vss.
- LVS found tx shorted to slow at XMrp, where the track of one ran over the other's riser,
  and disg shorted to dtg, where the discharge pair's two gate drops crossed on metal2. The
  slow track now ends before the tx riser, and dtg rises right of disg.

Plate guards and the -12 dB distortion at ss_cold
-------------------------------------------------

DR25 puts an nfet with its gate on vdd between each vgp-side plate and its outer nfet. With
each guard the size of the nfet behind it, ``signoff sim`` of echo_m12 on the extracted
array, with the other leaves as committed, gave 1.30 % of distortion at ss_cold against
0.44 % before. At ss_cold vgp sits at 0.74 V, where the pfets of the group B tee barely
conduct and its nfets carry most of the -12 dB current, so a guard in series doubled the
resistance of the half that mattered. A wider guard is no cure either. At ss_hot vgp sits at
0.94 V, the guard runs near its threshold, and the charge in its channel moves with the
signal on nbp. The same deck on drawn guards, and on copies of the extracted netlist with the
group B guard scaled, gave these figures, with group A's guard at 4 um.

.. list-table::
   :header-rows: 1

   * - Group B guard
     - ss_cold
     - ss_hot
   * - none
     - 0.44 %
     - 0.73 %
   * - 40 um
     - 1.30 %
     - 0.74 %
   * - 80 um
     - 0.73 %
     - 0.75 %
   * - 160 um
     - 0.58 %
     - 0.76 %
   * - 80 um, with XMGBPN1 also at 80 um
     - 0.32 %
     - 0.74 %

The guards are now twice the nfets they protect, 80 um on nbp and 8 um on nap, which gives
0.70 % at ss_cold and 0.75 % at ss_hot. A wider XMGBPN1 would do better, but gb would then
drive 140 um of gate against the 100 um that flow/constraint.sdc loads it with. Note that a
guard is on while its plate is dropped, so its channel loads out through the plate. At ss_hot
the 24 dB bandwidth fell from 22.6 to 19.5 MHz.

Guard nodes above their plate in a coarse transient
---------------------------------------------------

A copy of the droop_large deck that writes every node of the array, run at ff_hot with a
maximum step of 5 ns, gave 2.27 V from gate to drain on XMGBPN1 for microseconds after the
1 V echo at 24 dB, more than without the guard. spb had risen 0.2 V above nbp on an edge of
out of about 0.2 V/ns, and once the guard is off nothing pulls it back. The same deck with
0.5 ns steps keeps spb at 1.57 V, and no outer nfet holds more than 1.71 V. Stress figures on
the nodes between a guard and its outer nfet need steps well under a nanosecond.

The oxide stress bench
----------------------

benches/stress.py reads the netlist that signoff simulates, walks it from nilecho_lna down
to every 1.8 V device of the six analog leaves, and saves each terminal's node through a
0.9 V burst in transmit, a 1 V open-circuit echo in receive and a second transmit, once at
each gain. A voltage counts as far as it is held for 20 ns. Its first version ran 52 us at a
2 ns step and took up to 30 minutes a corner on the schematic. It now runs 27 us at a 4 ns
step, about 7 minutes at ff_hot on the extracted cells, with the same figure, 2.097 V against
2.1 V (``signoff sim`` of the stress bench at ff_hot, second input cell). That worst case is
the second input cell's txd inverter at the second tx falling: the 20 um pull-up's gate edge takes the capacitor node slow about
0.1 V below vss while txd is still high. Driving that pull-up's gate from vss, with the
pull-down sized to win in transmit, would remove it, but needs its gate rerouted in the
layout, which was not done here. On a half-edited tree one run at tt also saw the aux's
nand node, between two series nfets that are both off in transmit, rise to 2.85 V at the
second tx rising. The same aux netlist did not repeat it, and it stands in
``signoff/pending``.

Why the second input cell is not in this revision
-------------------------------------------------

``bash .ci/run`` on a clean clone of commit d4832de, with the second input cell and the
array's protective nfets drawn and extracted, met droop (counted from tx falling), oxide
stress at three corners and the input cell's noise current, and failed four rows.

- droop_rail read 241.8 mV at tt, 85 C, 1.62 V (four of six runs over 50 mV). With its well
  on vss, XMlp clamps near 0.3 V at 85 C against 0.55 V below vss, so a 0.3 V echo is
  rectified, and the recovery switch, which only an excursion below vss triggers, stays off.
- distortion_m12db read 1.34 % at ff_hot. The drawn XMlp has its drain node lm on its outer
  stripes, and at -12 dB lm swings with every positive half, a non-linear load on the pin.
- release_order read -0.71 ns at tt with 150 fF on az. txd's falling edge comes from an
  inverter whose input ramps over some 100 ns, and the routed control turns it into az and
  azb with up to 2.4 ns between them.
- oxide_stress read 2.136 V at ff_cold, on XMTBPP1 at the first tx rising.

Each needs a change in the drawn input cell or the array, which a further CI run could not
follow within this work, so the first input cell and array stay, and droop, oxide stress
and the noise current stand in ``signoff/pending``. The cells of commit d4832de remain in
the history for the next attempt.

The bias rang at 0 C and 1.98 V
-------------------------------

With mismatch, the bias cell rang at about 16 MHz at ss, 0 C, 1.98 V: 3 of 16 samples moved
the bias lines by up to 33.5 mV peak to peak (``signoff sim`` of bias_ripple on the extracted
bias cell, with the control and vref). In the same runs st rose to 0.56 to 0.66 V at tt, ss
and ff, 0 C, 1.98 V, where it should sit near vss. The pull-up XMsp gives up to 0.9 uA there
(ngspice on the schematic decks of ``signoff sim``, with XMsp's drain current saved), more
than XMsn, then 2/0.5 um on ng, could sink, so st held XMsk half on and the start-up path
became part of the multiplier's loop. The startup row averages the reference current and
bias_current reads a final current, so neither could see it.

XMsn is now a copy of XMna's 7.5/2 um finger, which can sink the reference current, 3.5 to
10 times the pull-up at the five corners and at 0 C, 1.98 V (the same schematic decks,
without mismatch). In ``bash .ci/run`` on a clean clone of commit 0229862 (extracted bias
cell, 16 samples at each of those corners) st sits at 5 to 16 mV, the bias lines move by at
most 0.06 mV, and the startup row reads 2.47 uA at ss_cold. XMsn hangs below the power-down
row, and XMsp moved 0.5 um out to make room, which adds 14 um2 to the cell.

The bias_ripple bench first stepped at up to 5 ns, and read 28 mV on the ringing sample
that a 2 ns step read at 33.5 mV (ngspice on that sample's extracted deck). It steps at 2 ns.
