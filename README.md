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
| gain | at least 22.5, at most 25.5 dB | 23.7 dB | ff_hot |
| bandwidth | at least 10 MHz | 23.8 MHz | ss_hot |
| noise | at most 12 uV | 10.2 uV | ff_hot |
| settle_steady | at most 20 mV | 7.52 mV | ss_cold |
| settle_ramp | at most 20 mV | 4.83 mV | ss_cold |
| settle_burst | at most 20 mV | 2.96 mV | ss_cold |
| droop | at most 50 mV | 10.1 mV | ff_hot temp=85 vdd=1.98 |
| rx_power | at most 0.5 mW | 0.303 mW | tt |
| model_gain | at most 0.5 dB | not built | |
| standby (stretch) | at most 2 uA | 0.0034 uA | ff_hot |
| function_tt | at least 22.5, at most 25.5 dB | 23.7 dB | tt |
| function | at least 22.5, at most 25.5 dB | 23.7 dB | ff_hot |
| stability_main | at least 45 deg | 60.0 deg | ss_cold |
| stability_aux | at least 45 deg | 85.3 deg | tt |
| startup | at least 2 uA | 2.28 uA | ss_cold |
| gain_mismatch | at least 22.5, at most 25.5 dB | 23.7 dB | tt sample 2 |
| settle_mismatch | at most 20 mV | 3.81 mV | tt sample 11 |
| droop_mismatch | at most 50 mV | 4.65 mV | tt temp=85 sample 12 |
| logic_bench | at most 0 count | not built | |
| logic_reset | at most 0 count | not built | |
| flow_violations | at most 0 count | not built | |
| flow_setup | at least 0 ns | not built | |
| flow_hold | at least 0 ns | not built | |
| gain_6db | at least 4.5, at most 7.5 dB | 6.28 dB | ss_cold |
| gain_m12db | at least -13.5, at most -10.5 dB | -11.5 dB | ff_hot |
| burst_pin | at least 0.9 V | 0.941 V | ss_hot |
| droop_echo | at most 50 mV | 10.9 mV | ff_hot temp=85 vdd=1.98 |
| droop_burst | at most 50 mV | 10.0 mV | ff_hot temp=85 vdd=1.98 |
| droop_rail | at most 50 mV | 24.3 mV | ff_hot temp=85 vdd=1.62 |
| rail_pin | at least 200 mV | 298 mV | tt temp=85 vdd=1.98 |
| droop_skew | at most 50 mV | 12.0 mV | ff_hot azload=600f temp=85 vdd=1.98 |
| release_order | at least 0 ns | 1.92 ns | ff_hot azload=150f temp=85 vdd=1.98 |
| droop_junctions | at most 50 mV | 19.1 mV | ff_hot temp=85 vdd=1.98 |
| supply_in_band | at most -6 dB | -6.92 dB | ss_cold |
| supply_step | at most 7.5 mV/mV | 7.05 mV/mV | ss_cold |
| rx_power_corners (stretch) | at most 0.5 mW | 0.469 mW | ff_hot |
| standby_corners (stretch) | at most 2 uA | 0.0034 uA | ff_hot |
| droop_corners (stretch) | at most 50 mV | 16.4 mV | ff_cold |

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
| nilecho_ota | ota_gain, open-loop gain at 5 MHz | at least 40 dB | 43.6 dB (ss_cold) | 2,803 um2 |
| nilecho_fbarray | ratio_24db, Ci over Cf at 24 dB | at least 23.8, at most 24.4 dB | 24.15 dB (ff_hot) | 30,750 um2 |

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
