# Nilecho

Nilecho is a receive LNA hard block for one element of a 3-D ultrasound matrix probe, on
SKY130. It gives 24 dB at 5 MHz from the transducer electrode, with at most 12 uVrms of
input noise from 2.5 to 7.5 MHz, in under 0.5 mW (the figures measured so far are in the
results below). An inverter OTA with split-capacitor feedback
runs on charge held on its two gates, and an auxiliary OTA auto-zeroes it during every
transmit. The gain steps are 24, 6 and -12 dB.

```
 inp ──┬─ Ci/2 ─► vgn ◄─ Cf/2 (base, A, B) ─┐     nilecho_fbarray
       ├─ Ci/2 ─► vgp ◄─ Cf/2 (base, A, B) ─┤
      Rin                                   │
      vss    vgn, vgp ──► nilecho_ota ──► out ┴──► out (0.5 pF)
             reset gate:  vgn ◄─► vbn     hold gate: vgp ◄─► azo
 nilecho_aux   NMOS-pair OTA, (out - vref) ► azo, on while the hold gate is closed
 nilecho_bias  beta multiplier with start-up ► vbn replica line, vcn, vcp, vbaux
 nilecho_vref  res_high_po divider ► source follower ► vref
 nilecho_ctrl  en, tx, gain[1:0] ► switch phases (sky130_fd_sc_hd cells)
```

## Results

These figures come from `signoff run signoff/nilecho.toml` as run by `make test` on this
revision, in ngspice over the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot. The OTA
and the feedback array are simulated from their extracted layouts (capacitance only), and
the other cells from their schematics with estimated wire loads. signoff labels every row
"on the schematic" because not every cell is drawn.

| Row | Limit | Worst | Where |
|---|---|---|---|
ROWS

Rows marked not built stand in `signoff/pending`. Each row's bench, corners and wording are
in `signoff/nilecho.limits.toml` and `signoff/nilecho.toml`. Noise is from .noise on the
receive operating point, held by the bench's inductors, because ngspice has no periodic noise
analysis. The extraction counts the junctions on vgn and vgp twice where a dummy's drain and
source share the node, which makes the droop rows read low, so droop_junctions reruns droop
with each junction counted once. That item stands in `signoff/pending`.

The drawn cells pass their own configurations (`signoff run signoff/nilecho_ota.toml` and
`signoff/nilecho_fbarray.toml`) with zero DRC errors, an LVS match and one row each.

| Cell | Row | Limit | Worst | Area |
|---|---|---|---|---|
CELLROWS

Every bench also ran once at eight crossed corners with `make crossed`, and its generated
table is in `doc/crossed_corners.md`.

## Use

Two commands set up and check everything on a fresh machine, from the repository root:

```
make sim     # the whole LNA at typical: cycle, ac and noise at tt
make test    # unit tests, the error budget, then signoff run on each configuration
```

`make layout` draws the OTA and the feedback array into `build/layout/` with Magic, and
`make test` runs it first. `make crossed` runs every bench once at the crossed corners, which
takes about 40 minutes with its four parallel jobs and is not part of CI.

`make test` needs `signoff`, the project's sign-off command, on the PATH with ngspice, Yosys,
Magic and the sky130A kit. Its last line is the verdict, and only SIGNOFF PASS means signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists
every row and part not built or not met yet. `make budget` prints the error budget alone.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp | input | transducer electrode (the other electrode is at vss) |
| out | output | LNA output, at vref when auto-zeroed, for a 0.5 pF load |
| vref | output | mid-supply reference |
| tx | input | high while transmitting, runs the auto-zero loop |
| en | input | low powers the block down |
| gain1, gain0 | input | 00 is -12 dB, 01 is 6 dB, 10 and 11 are 24 dB |
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 85 C |

## Modes

| en | tx | Mode | What happens |
|---|---|---|---|
| 1 | 1 | transmit | vgn is reset to the vbn replica line, the aux drives vgp until out equals vref, every capacitor group is in, and inp is discharged through 20 kOhm |
| 1 | 0 | receive | the reset and hold gates open, the OTA runs on the held charge at the gain that gain1 and gain0 select, and the aux turns off once both halves of the hold gate are open, with azo pulled to vdd |
| 0 | x | power-down | bias and vref are off, vgn is held at vss and vgp at vdd through the closed gates |

## Timing rules

- After en rises, the first transmit must last at least 5 us before the output is settled
  within 20 mV of vref.
- tx must stay high for at least 3 us after the last cycle of a transmit burst at inp. In
  transmit, inp is discharged through 20 kOhm, and the droop_burst row checks this minimum
  with a burst that ends on a half cycle.
- The gain pins are static and must only change while tx is high or en is low.

## Supply

The held gates give almost no supply rejection, because vgp is held by charge against ground
while M4's source sits on vdd. The supply_in_band and supply_step rows hold the two figures
below at every corner, and every other row assumes a supply that meets these rules.

| Figure | Limit held by its row |
|---|---|
| vdd to out at 5 MHz, referred to the input | at most -6 dB |
| Output shift per mV of vdd step in receive | at most 7.5 mV/mV |

- From tx falling to the end of receive, vdd must not step or drift by more than 1 mV. At
  7.5 mV/mV that adds at most 7.5 mV to the worst droop figure of any run, 34 mV after the
  rail-to-rail echo at the crossed corners, which stays under 50 mV.
- Supply ripple from 2.5 to 7.5 MHz must stay under 12 uVrms. Referred to the input at -6 dB
  it then adds at most 6 uVrms, which keeps the worst noise figure under 12 uVrms.

## Layout of the repository

| Folder | Contents |
|---|---|
| budget/ | error budget, with one-transistor calibration runs at ss_hot |
| cells/ | one subcircuit per file, and the top level nilecho_lna |
| rtl/ | the control in SystemVerilog and its synthesis to kit cells |
| layout/ | one Magic script per drawn cell, and the script that renders a layout to PNG |
| crossed/ | the crossed-corner configuration and the script behind `make crossed` |
| benches/ | ngspice testbenches and the two scripts that read their output |
| signoff/ | configurations (the whole LNA and each drawn cell), the locked limits and the pending list |
| tests/ | unit tests and the planted faults |
| doc/ | design review table, design notes, crossed-corner table and layout pictures |
