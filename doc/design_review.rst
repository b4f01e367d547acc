Design review
=============

The plan was reviewed before any design work, by hand calculation from the kit's model
cards, and then fixed. This table keeps each finding with the run that covers it. Rows named
in the last column are rows of ``signoff/nilecho.toml`` and are run at every corner that the
row lists.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Dropped gain groups moved their output-side plates from out to vref at tx falling. Any
       overlap with a node-side switch still closed put 63 times the aux offset on the output
       (0.38 V for 6 mV).
     - serious
     - Output-side plates stay on out. Groups switch on the node side only, and join in transmit
       through small transmit switches beside the static gain switches.
     - droop, droop_mismatch
   * - DR2
     - The aux loop's probe sat in the LNA loop, so aux_pm_deg printed the LNA loop's margin.
     - serious
     - A second Tian probe between azo and the hold gate, in transmit with the LNA loop closed.
     - stability_aux
   * - DR3
     - OTA thermal noise was budgeted with a textbook factor, where the kit's model gives 1.5 to
       2.6. At 1.5 mS the OTA alone gave 13.6 uVrms at ss_hot.
     - serious
     - The error budget takes gm/Id, the thermal factor and flicker from one-transistor runs at
       ss_hot. The OTA runs near weak inversion at about 120 uA.
     - noise, ``make budget``
   * - DR4
     - Flicker noise at 2.5 MHz with the first gate area gave about 17 uVrms in all, and the area
       that cures it loads the gate nodes.
     - serious
     - Noise, gate-node load and feedback factor are closed together in the budget.
     - noise, bandwidth
   * - DR5
     - Injection at tx falling. The hold gate's PMOS half has no channel at the held levels, long
       switches inject more, and switching the -12 dB group at every transmit adds about -85 mV.
     - serious
     - Only small switches (L 0.5 um, half-size dummies) toggle at tx falling. Gain switches are
       static.
     - droop at 85 C on every process and supply corner
   * - DR6
     - An aux mirror at M1's current density has 7 to 11 mV of offset sigma.
     - serious
     - Aux pair and mirror of at least 20 um2 each. The aux is off in receive with azo at vdd.
     - settle_mismatch
   * - DR7
     - A PMOS aux pair has no tail headroom at ss_cold, and an NMOS pair cannot pull azo to the
       vgn level at ff_hot.
     - serious
     - The aux drives vgp with an NMOS pair, and vgn is reset to the vbn replica line.
     - settle_steady, settle_ramp, settle_burst at ss_cold and ff_hot
   * - DR8
     - After power-down the reset node must move about 1 V. The beta multiplier's own line
       collapses and takes 1.1 to 3 us.
     - serious
     - A separate vbn replica line of 10 uA resets vgn. The startup bench runs the whole block
       with tx high.
     - settle_ramp, startup
   * - DR9
     - Switches at mid-supply were near threshold at 1.62 V, ss_cold, and no row watched the 6 dB
       and -12 dB settings.
     - moderate
     - No switch sits at mid-supply. Own rows hold the 6 dB and -12 dB gains at every corner.
     - gain_6db, gain_m12db
   * - DR10
     - The power bench measured receive before any transmit, with the OTA still off.
     - moderate
     - Power is averaged in receive after a 10 us transmit.
     - rx_power
   * - DR11
     - Benches that started in receive left the held nodes to the operating point.
     - moderate
     - Every transient starts with en low for 1 us, then raises en, then tx.
     - settle_steady, power, droop
   * - DR12
     - A 0.9 V burst source gave 0.88 V at the pin, less while the motional branch rings up.
     - moderate
     - The burst source is scaled for 0.9 V at inp, and the bench prints the pin amplitude.
     - settle_burst, burst_pin

Second review
-------------

A second reading of the plan and the specification found three more cases. Each was first
run as it was described, with ``signoff sim`` on the first-cut schematic, and failed. The
figures below are from those runs. They are kept as the project's
own rows at the droop row's conditions (85 C, every process and supply corner).

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - At tx falling the aux turned off and released azo on the same edge as the hold gate
       opened. With the hold gate 0.35 to 0.6 ns late, droop reached 87 mV at ff_hot.
     - serious
     - The aux follows tx through two kit delay cells kept by synthesis, so the hold gate is
       open before the aux lets go. The azo pull-up stays under 1 uA.
     - droop_skew, whose hold and reset gates get az through one more kit delay cell
   * - R2-2
     - A 40 mV echo at 24 dB swings the dropped groups' floating plates past both rails, and
       the off gain switches leaked into vgn and vgp. Droop reached 76 mV at ff_hot.
     - serious
     - Every gain switch is a tee whose middle node sits on vbn (vgn side) or vref (vgp side)
       while the group is dropped.
     - droop_echo
   * - R2-3
     - Charge left on the transducer by a burst decays through Rin in 3.6 us. With tx falling
       3 us after a burst that ends on a half cycle, the residue at inp moved out by 90 mV.
     - serious
     - inp also sees 20 kOhm to vss in transmit, and tx must stay high 3 us after a burst.
     - droop_burst

Review of the first whole circuit
---------------------------------

A review of the landed schematic ran each case below with ``signoff sim`` and found five
more faults. Each case was run again here on the landed circuit before its fix, and the
figures in the second column are from those runs (schematic, ngspice).

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - An echo of 282 mV at the pin drives out from rail to rail at 24 dB. The dropped plates
       go past the rails, and the plain transmit switches conduct out of the held gates. Droop
       was 167 mV at ff_hot, 85 C, 1.98 V.
     - serious
     - The transmit switches are tees like the gain switches, with their middle nodes on vbn
       and vref in receive. The inner switch on each held gate is half as wide, because the
       small middle node sends most of its channel charge to the held side.
     - droop_rail, with rail_pin holding the echo above 200 mV at the pin
   * - DR14
     - The held gates give almost no supply rejection. vdd to out is 6.4 V/V at 5 MHz at tt
       (-6.9 dB referred to the input), and a 10 mV vdd step in receive moves out by 68 mV.
     - serious
     - No fix inside this topology (see the design notes). The figures are rows, and the
       README and the datasheet state the supply that keeps every row met.
     - supply_in_band, supply_step
   * - DR15
     - The aux was released after the hold gate only through two kit delay cells, which a
       placer may remove. Without them and with 150 fF on az, droop was 52.8 mV at ff_hot,
       85 C, 1.98 V.
     - serious
     - The aux reads az and azb at the hold gate and runs while either half of the hold gate
       can conduct. The control has no delay cells left.
     - droop_skew, release_order and skew_covered, with 150 fF on one of az and azb and
       600 fF on the other, both ways, and aux_release_order and routed_as_simulated on the
       routed control
   * - DR16
     - The MIM units faced the held gates with their met3 plates. With 20 fF from out to each
       held node, the 24 dB gain was 21.5 dB at ff_hot.
     - serious
     - Top plates on vgn, vgp and the group nodes, met3 on inp and out, in the schematic and
       the drawing. The schematic carried 2 fF from out to each held node until extraction.
     - gain and gain_mismatch on the extracted array, and the array's own ratio row
   * - DR17
     - Standby current was 1.57 uA at ss, 0 C, 1.98 V and 0.0018 uA at ff_hot.
     - moderate
     - A one-cell run traced it to the kit's ss model of pfet_01v8_hvt inside the delay cells
       (see the design notes). The delay cells left the control with DR15, and standby at that
       crossing is now 0.00018 uA on the schematic.
     - standby_corners, and the crossed-corner table

Review of the drawn core
------------------------

A review of the circuit with the OTA and the array drawn, and a review of the repair plan,
found seven more cases. The failing cases of DR20 and DR22 were run here on the landed tree
(OTA and array extracted, ``signoff sim`` of the new echo_m12 and droop_large benches) before
any repair, with the figures given below. DR18 was run with the noise bench's new
vref-referred figure on the schematic at tt, and vref's own noise on the vref cell alone
(schematic, at the five corners). DR21 was not run as a separate case, because its fix was drawn in from the
start. DR19 and DR24 belong to the whole-block layout, which is the next piece of work and
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18
     - vref carried 132 to 209 uVrms from 2.5 to 7.5 MHz, so a next stage that reads out
       against vref saw 13.9 uVrms of input noise at tt, against 12.
     - serious
     - A low-pass of 59 kOhm (res_high_po, 0.35 um) and a 3.4 pF MOS capacitor between the
       follower and the pin. 100 kOhm settled too slowly at ss_hot (see the design notes).
     - noise_vref at every corner, and the vref cell's own rows (vref_error, vref_noise)
   * - DR19
     - The drawn parts alone take more than the 22,500 um2 of one 150 um element.
     - serious
     - Each new cell is drawn to its area budget here. The compact array, the top level and
       its area row come next.
     - each cell's area_um2, and the pending items of the whole-block layout
   * - DR20
     - At -12 dB a 1 V source put +1.22 and -0.71 V on the pin at tt, because the discharge
       switch's n+ drain followed inp below vss. Distortion was 1.42 %.
     - serious
     - Rin and the transmit discharge move into the new leaf nilecho_input. The discharge is
       an anti-series nfet pair in an isolated p-well.
     - echo_pin_m12db, distortion_m12db, droop_large_m12db
   * - DR21
     - An anti-series pair with both gates at vss still conducts once its common node
       follows inp to -1 V.
     - serious
     - In receive both gates sit on the pair's common node through an nfet driven by azb, and
       a long pfet pulls them up in transmit. The p-well is its own net, with deep n-well on
       vdd.
     - the DR20 rows, and input_blocking on the input cell alone
   * - DR22
     - A 1 V source at 24 dB put 1.31 V on the pin, took vgp to 2.16 V and vgn to -0.10 V,
       and shifted out by 913 mV for the rest of the receive at ff_hot, 85 C, 1.98 V.
     - serious
     - An input limiter in nilecho_input, on in receive at 24 dB only. See the notes below
       the table.
     - droop_large_24db, droop_large_6db, droop_large_m12db, and noise, gain and droop with
       the limiter in place
   * - DR23
     - Resistors 1 um wide did not fit the bias and vref budgets.
     - moderate
     - Every resistor of bias, vref and input is res_high_po at 0.35 um, bent.
     - the area_um2 of nilecho_bias, nilecho_vref and nilecho_input
   * - DR24
     - The control's stock power grid needs a 50 by 50 um die.
     - moderate
     - Not done here. The control's own grid and small die come with the whole-block layout.
     - a pending item until then

The limiter is an anti-series pair like the discharge one, which joins inp to two
diode-connected nfets whose bodies sit on their gates, in mirror image. At 85 C it holds the
pin between 0.55 and 0.6 V, which keeps vgn above 0.2 V and vgp at least 0.17 V under vdd
(``signoff sim`` of droop_large on the schematic). The discharge, the limiter and
its gate drive all sit in three isolated p-wells, so no junction that follows inp can
forward-bias to the substrate. The design notes give the three steps it took to get there.

Review of the six drawn leaves
------------------------------

A review of the landed input cell, limiter and filtered vref found DR25 to DR29. DR26's
failing case was run here first, with the droop bench counted from tx falling on the landed
tree (six extracted cells), and gave 75.9 mV at ff_hot, 85 C, 1.98 V. DR25, DR27, DR28 and
DR29 were taken from the review's own runs. A second input cell answered DR25, DR26 and
DR29 on its extracted layout (commit d4832de) but broke three rows that the first one meets,
so this revision keeps the first input cell and the rows stand in ``signoff/pending``. The
design notes give the attempts and what each broke.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25
     - A 1 V echo at 6 or -12 dB held 3.0 V across the limiter dummy's oxide and 2.6 to 2.8 V
       across the ties, pull-ups and bleed of the input cell, and the limiter pair held 2.5 V
       at 24 dB. The vgp-side outer nfets of the array held 2.2 V while a dropped plate rode
       above vdd. 15 devices were above 2.1 V for 20 ns.
     - serious
     - Not in this revision. The second input cell drove every gate that faces inp or a well
       from vref or from behind a pfet with its gate on vss, and protective nfets stood on the
       array's vgp-side plates. It gave 2.097 V at ff_hot and 2.136 V at ff_cold.
     - oxide_stress at every corner, from the stress bench; a pending item
   * - DR26
     - The droop rows started 1 us (droop_burst 4 us) after tx falling. Counted from tx
       falling, out moved 75.9 mV, because the limiter's turn-on drew charge from the pin
       after the held gates had opened.
     - serious
     - The droop, droop_burst and droop_skew benches now count from tx falling, as does the
       junctions bench through the droop deck. The second input cell opened the held
       gates from a delayed txd while the limiter held the pin, and met droop, but it is not
       in this revision.
     - droop, droop_skew, droop_mismatch and droop_junctions, pending items, and droop_burst,
       which the first input cell meets from tx falling (9.4 to 14.5 mV)
   * - DR27
     - -12 dB distortion of 2.26 % at the crossed corner fs, 0 C, 1.62 V. The cause is the
       series resistance of both halves' group B tees, not the vgp switch alone.
     - moderate
     - Not done here. The fix, switches of lower resistance on both halves without more
       diffusion on the held nodes, belongs to the array's redraw.
     - the pending item crossed_distortion_fs_cold
   * - DR28
     - The isolated p-wells carry no junction to their deep n-well in either netlist.
     - moderate
     - Not done. Magic writes no device for a p-well over deep n-well, and both kit diodes for
       that junction carry a series resistance of about 1e-11 Ohm, with which ngspice misses
       the current of a floating well by microamps. See the design notes.
     - the pending item well_junctions
   * - DR29
     - The always-on bleed of about 150 kOhm doubled the input cell's noise current at inp.
     - moderate
     - Not in this revision. The second input cell replaced the bleed by a recovery switch that
       an echo below vss turns on, and gave 0.293 pA/rtHz at ff_hot.
     - input_noise on the input cell alone, at most 0.3 pA/rtHz at each of its corners, and
       recovery_24db printed; a pending item
   * - DR30
     - At 0 C and 1.98 V the start-up pull-up outran XMsn, so XMsk stayed half on, and with
       mismatch the bias rang.
     - serious
     - XMsn is a copy of XMna's finger.
     - bias_ripple and bias_ripple_1v98
