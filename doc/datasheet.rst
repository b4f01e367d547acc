Nilecho receive LNA
===================

Nilecho is a receive low-noise amplifier for one element of a 3-D ultrasound matrix probe,
delivered as a hard block on SKY130 (sky130A). It amplifies the charge of a PZT element by
24 dB at 5 MHz, with at most 12 uVrms of input noise from 2.5 to 7.5 MHz, and draws under
0.5 mW in receive. An inverter OTA with split-capacitor feedback runs on charge held on its
two gates, and an auxiliary OTA auto-zeroes it during every transmit, so the block needs no
bias or offset trim from the system. Two lower gains, 6 dB and -12 dB, serve near-field echoes.

Block diagram
-------------

::

    inp ──┬── Ci/2 ──► vgn ◄── Cf/2 (base, A, B) ──┐   nilecho_fbarray
          ├── Ci/2 ──► vgp ◄── Cf/2 (base, A, B) ──┤
         nilecho_input                             │
         (Rin, discharge, limiter)                 │
                  vgn, vgp ──► nilecho_ota ──► out ┴──► out (0.5 pF)
                  reset gate: vgn ◄─► vbn      hold gate: vgp ◄─► azo

    nilecho_aux    NMOS-pair OTA, (out - vref) ► azo, runs while the hold gate is closed
    nilecho_bias   beta multiplier with start-up ► vbn replica line, vcn, vcp, vbaux
    nilecho_vref   res_high_po divider ► source follower ► RC filter ► vref
    nilecho_ctrl   en, tx, gain[1:0] ► switch phases, sky130_fd_sc_hd cells

The input capacitor Ci and the feedback capacitor Cf are each split into two halves, one on
the NMOS gate (vgn) and one on the PMOS gate (vgp) of the OTA, so both transconductances act
on the signal and the mid-band gain is Ci/Cf. In transmit, vgn is reset to a replica line that
sets the OTA current, and the aux drives vgp through the hold gate until out equals vref. In
receive both gates float on the charge left by the auto-zero.

The input cell holds inp at vss through Rin (300 kOhm), discharges it through 20 kOhm in
transmit, and limits it in receive at 24 dB, where out saturates first. Without the limiter,
an echo that saturates out moves vgn and vgp with the pin, and a near-field echo of 1 V
would throw the held bias to a rail for the rest of the receive. The limiter holds the pin
near 0.55 V and is silent for echoes in the linear range. Every device that inp or the
discharge node reaches sits in an isolated p-well, so a 1 V echo of either polarity at
-12 dB or a 0.9 V burst in transmit forward-biases no junction and reaches the pin whole.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp
     - input
     - transducer electrode, whose other electrode is at vss
   * - out
     - output
     - LNA output, at vref when auto-zeroed, for a load of up to 0.5 pF
   * - vref
     - output
     - mid-supply reference, for the next stage's input, filtered in band (see the vref
       rows below)
   * - tx
     - input
     - high while the system transmits, runs the auto-zero loop
   * - en
     - input
     - low powers the block down
   * - gain1, gain0
     - input
     - 00 selects -12 dB, 01 selects 6 dB, 10 and 11 select 24 dB
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, junction temperature 0 to 85 C

The digital inputs are CMOS levels on vdd. The benches drive them through two kit inverters
with 1 ns edges.

Modes
-----

.. list-table::
   :header-rows: 1

   * - en
     - tx
     - Mode
     - Behaviour
   * - 1
     - 1
     - transmit
     - vgn is reset to the vbn replica line, the aux drives vgp until out equals vref, every
       capacitor group is in, inp is discharged through 20 kOhm, and the limiter is off
   * - 1
     - 0
     - receive
     - the reset and hold gates open, the OTA runs on the held charge at the selected gain,
       and the aux turns off once both halves of the hold gate are open, with azo pulled to
       vdd. At 24 dB the limiter holds inp within about 0.55 V, and at 6 and -12 dB it is
       off
   * - 0
     - x
     - power-down
     - bias and vref are off, vgn is held at vss and vgp at vdd, inp is discharged, the
       limiter is off, and no output of the control depends on tx or the gain pins

Timing rules
------------

- After en rises, the first transmit must last at least 5 us before out is within 20 mV of
  vref.
- tx must stay high for at least 3 us after the last cycle of a transmit burst at inp.
- The gain pins must only change while tx is high or en is low.
- Counted from tx falling, as the specification words droop, out moves by up to 75.9 mV in
  the first microsecond of receive at 24 dB (droop bench at ff_hot, 85 C, 1.98 V, make test
  on commit 9bad98b, six extracted cells), because the limiter's turn-on at tx falling takes
  charge from inp.
- Receive may last up to 200 us after tx falls.
- The aux reads az and azb at the hold gate itself and runs while either half can conduct,
  so its release follows the hold gate by structure. The routed control keeps az falling and
  azb rising within 0.5 ns of each other at its slow and fast corners (aux_release_order),
  and the circuit benches hold the order with at least 0.5 ns of skew in either direction
  (skew_covered, release_order).

Supply requirement
------------------

The held gates give almost no supply rejection, because vgp is held by charge against
ground while the PMOS source sits on vdd. The system supply must meet both rules below for
every electrical characteristic in this datasheet to hold.

- From tx falling to the end of receive, vdd must not step or drift by more than 1 mV. At the
  worst output shift of 7.5 mV per mV, that adds at most 7.5 mV to the droop.
- Supply ripple from 2.5 to 7.5 MHz must stay under 12 uVrms. Referred to the input at -6 dB
  it then adds at most 6 uVrms, which keeps the total input noise under 12 uVrms.

Electrical characteristics
--------------------------

Min and max are taken over the five corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C),
ss_hot (1.62 V, 85 C), ff_cold (1.98 V, 0 C) and ff_hot (1.98 V, 85 C), at the conditions
given. Typ is the figure at tt where the row has one run there. Every figure comes from
``make test`` on commit 9bad98b, in ngspice, from the signoff run named in the source
column. Extracted means that the six
analog leaves (OTA, feedback array, input, aux, bias and vref) were simulated from their
extracted layouts (capacitance only), the control from its routed gates, and the top level's
few wires as estimated loads, since the whole block is not drawn yet. A cell's own rows
come from its own configuration, on that cell alone. Model means the Verilog-A
model, fitted at the same corner. Noise is a .noise estimate on the receive operating point,
because ngspice has no periodic noise analysis.

.. include:: electrical.rst

Curves
------

``make datasheet`` draws these from the same signoff run of ``make test`` as the tables. It
reruns the settle_steady and droop decks of that run to write their waveforms.

.. figure:: plots/gain.png

   Gain against frequency at the three settings, tt, from 100 kHz to 100 MHz, the band that
   the model is fitted over. Solid lines are the transistor circuit with the six extracted
   cells, and dashed lines the fitted model.

.. figure:: plots/noise.png

   Input noise density at the 24 dB setting, referred to the transducer's open-circuit
   voltage, tt, .noise estimate, transistor circuit and model.

.. figure:: plots/autozero.png

   Auto-zero after enable at tt, six extracted cells. en rises at 1 us and the first
   transmit starts at 10 us.

.. figure:: plots/receive_85c.png

   Change of out through 200 us of receive at 85 C and 1.98 V, from its level 0.1 us before
   tx falls, six extracted cells.

Model
-----

model/nilecho_lna.va is a Verilog-A model for OpenVAF of the block in receive, with the pins
inp, out and vss. Each gain setting has its own gain, a pole pair with its Q and one zero,
an input capacitance and an output resistance, and the input noise has a white part and a
flicker part with its slope. The setting is the parameter gain_code (the value of gain1 and
gain0), because OpenVAF models are continuous-time only, so the model covers receive at a
fixed gain and not the auto-zero. ``make build`` compiles it to
build/model/nilecho_lna.osdi for ngspice's ``pre_osdi``.

The model bench fits the parameters to the transistor circuit at each corner, over 100 kHz to
100 MHz for the gain and over 2.5 to 7.5 MHz for the noise. The noise is referred to the
transducer's open-circuit voltage and includes the effect of the transducer's impedance, so
it holds with the specified transducer only. ``make model-records`` runs the longer records
on the model at tt (doc/model_records.md).

Layout
------

Each analog leaf is drawn from the kit's device generators by one Magic script, and each
passes DRC and LVS in its own sign-off configuration, where the area below is measured
(area_um2 of ``signoff run signoff/CELL.toml`` in ``make test`` on commit 9bad98b). The
control is placed and routed by the stock OpenROAD flow on sky130hd, and its routed gates
are the ones that every SPICE bench simulates. The whole block is not drawn yet, so the leaves still add up to more than one
150 um element, mostly because of the array.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Budget (um2)
     - Matching and wells
   * - nilecho_fbarray
     - 28,627
     - 12,400
     - 160 MIM units common-centroid with a ring of dummies, top plates on the held and group
       nodes
   * - nilecho_input
     - 680
     - 600
     - clamp diodes in mirror image, three isolated p-wells under one deep n-well
   * - nilecho_ota
     - 2,803
     - 2,500
     - M1 and M4 in fingers, reset and hold gates with dummies beside their gates
   * - nilecho_aux
     - 566
     - 600
     - pair and mirror each common-centroid in one row with dummies
   * - nilecho_bias
     - 1,378
     - 2,000
     - PMOS mirrors in half-unit fingers interdigitated, XMna between the two halves of XMnb
   * - nilecho_vref
     - 1,915
     - 2,500
     - divider resistors interleaved on one centroid, follower and level shift in two
       isolated p-wells
   * - nilecho_ctrl
     - 2,500 (die)
     - 900
     - routed on the stock power grid's 50 by 50 um die

The input cell misses its budget by 80 um2, because the ring and strips of its three
isolated p-wells take about 100 um2. The array, the control's die and the input cell stand in
``signoff/pending`` until the whole block is drawn.

.. figure:: nilecho_ota.png

   nilecho_ota. M1 and M4 are split into fingers, with the reset and hold gates and their
   dummies beside the gates that they hold.

.. figure:: nilecho_fbarray.png

   nilecho_fbarray. 160 MIM units in a common-centroid pattern with a ring of dummy units,
   and the switch rows below.

.. figure:: nilecho_input.png

   nilecho_input. Rin and the discharge resistor at the bottom, and above them the deep
   n-well with the discharge pair, the limiter's pair and dummy, and its two clamp diodes.

.. figure:: nilecho_aux.png

   nilecho_aux. The input pair and the mirror load each in one row, with the azo pull-up
   folded at the right edge.

.. figure:: nilecho_bias.png

   nilecho_bias. The PMOS mirror row on top, the beta multiplier below it, and the bent
   resistors at the bottom. The start-up pull-down XMsn and pull-up XMsp are at the right
   edge.

.. figure:: nilecho_vref.png

   nilecho_vref. The divider and filter resistors, the follower and level shift in their
   isolated p-wells, and the filter capacitor.

.. figure:: nilecho_ctrl.png

   nilecho_ctrl, routed, on a 50 by 50 um die. The flow bench in signoff run
   signoff/nilecho.toml finds no routing, antenna or GDS DRC violation, and positive setup and
   hold slack (OpenSTA with the kit's Liberty) at its slow and fast corners.
