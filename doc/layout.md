# Pre-amplifier layout

`preamp_core` (netlist/preamp.spice: DDCC1, DDCC2 and R1a, R2, R1b) is drawn by Magic from
`layout/preamp.tcl`, which sources the helpers in `layout/draw.tcl`. `make layout` runs it in batch
(`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/preamp.tcl`)
and writes `build/layout/preamp_core.gds` with the device cells' `.mag` beside it, and
`build/layout/preamp_core.spice`, the schematic that LVS compares it with (preamp_core with the DDCC
and resistor-unit cells below it). Nothing under build/ is committed.

![preamp_core, drawn (make layout-png; GDS of layout/preamp.tcl, not extracted)](preamp_layout.png)

## Floorplan

Bottom to top: the resistor array (row 0), then for each DDCC, side by side (DDCC1 left, DDCC2
right), its NMOS rows, its PMOS rows and its compensation row; the two DDCCs share rows, so their
like devices sit at the same height.

| row | devices (each DDCC) | ring |
|---|---|---|
| 0 | R1a, R2, R1b: 30 res_high_po units W=0.69 L=20, two dummies at each end | substrate |
| 1-4 | fold sinks MSA, MSB (W=7 nf=14 L=20) as four 7-finger rows, A B B A | substrate |
| 5, 6 | bias sinks, stacks in shared diffusion (MNCP/MNCPB, MNCT/MNCTB, MNCZ/MNCZB), MNB, MNAB, diodes MNF, MNZ | substrate |
| 7 | MNBC, MDN2, MDN1, fold cascodes M11, M12, MABN | substrate |
| 8 | X/Z pull-downs MXN/MZN and their cascodes MXNC/MZNC | substrate |
| 9 | IB mirror: MB1, MB3, MB4, tails MTA and MTB either side of the diode MB0, MB2, MST | n-well (VDD) |
| 10 | tail cascodes MTAC, MTBC, MB1C; bias diodes MPC, MPT, MPZ | n-well (VDD) |
| 11 | MDP1, M7/M8 (shared VDD), M9, M10, X/Z pull-ups MXP/MZP and cascodes MXPC/MZPC; MDP2 and MABP in wells of their own (bodies net7 and GP) | n-well each |
| 12 | input pair M1/M2, its well on its tail net9 | n-well (net9) |
| 13 | input pair M3/M4, its well on its tail net11 | n-well (net11) |
| 14 | Miller capacitors CGG 12 x 12, CCN and CCP 25 x 25 (cap_mim_m3_1); nulling resistors RZN, RZP (W=0.35 L=400) each as 20 straight L=20 units in series, joined head to head on met1 | substrate (resistors) |

Wiring (drawn by the script, no router): every device terminal (each diffusion column and each
finger's gate contact) drops on met2 to its net's met3 track in the channel above its row (the
resistor array's bottom heads to a channel below it); tracks of one net in different channels are
joined by one met4 spine a net, in a field left of each DDCC (the DDCC's own nets) or at the far left
(ports and shared nets). Every port is labelled on its met4 spine in the top cell: VDD VSS INP INN
VOP VOM VMID IB1 IB2 X1 XS1 X2 XS2. X1/XS1 and X2/XS2 stay separate nets, joined one level up
(`preamp`), so `xloop_pm` still breaks the X loops. Every NMOS row and resistor group has a p+
substrate ring tied to VSS; every PMOS group an n+ ring in its n-well, tied to the well's net.

A row is a Tcl list of placements (`ddcc_rows` in layout/preamp.tcl): a device added to the DDCC goes
in as one more entry of its row, and the ring, the row's width, the channels and the spines follow
from the list.

## Matching

- Input pairs M1/M2 and M3/M4: the schematic's W=60 nf=6 a device is drawn as 12 fingers W=5 L=3 (the
  same 60 um of gate), as six two-finger units that share a drain column, ordered
  A B B A A B B A A B B A around the shared tail: both devices of a pair have one centroid. LVS merges
  the parallel fingers (W=60 against W=60).
- X and Z copies: MXP/MZP as one diffusion of four W=2.5 fingers A B B A around the shared VDD,
  MXN/MZN as four W=10 fingers A B B A around the shared VSS; the cascodes MXPC/MZPC (W=8 fingers) and
  MXNC/MZNC (W=10 fingers) as four single fingers X Z Z X.
- Fold sinks MSA/MSB: four 7-finger rows A B B A.
- R1a, R2, R1b: the units interdigitated A B C C B A five times (one centroid for all three), units of
  one resistor joined in series through the channels; two dummy units at each end with both heads and
  the body on VSS.

## Figures

Runs on this layout (`make layout`, extracted by signoff's Magic flow, capacitance only):

| figure | value | run |
|---|---|---|
| area (signoff's `preamp_core.area_um2`) | 81 478 um2 (~338 x 241 um) | `signoff run signoff/preamp.toml` |
| DRC (KLayout, kit deck; Magic, full rules) | 0 errors | same run |
| LVS (Magic, netgen) | match | same run |
| preamp_gain, extracted | 15.519 dB tt, 15.525 dB ss_cold, 15.482 dB ff_hot (15.06-16.06) | same run: SIGNOFF PASS |
| preamp_gain, schematic (no wire loads) | 15.516 dB tt | `signoff sim signoff/preamp.toml preamp --corner tt --schematic` |
| planted fault, R2 one unit short | caught by lvs (res_high_po 8 against 7) and by preamp_gain (16.39-16.44 dB, all corners) | same run, `faults` |

The whole amplifier with the extracted pre-amplifier (signoff/subcia.toml lists preamp_core with its
layout), tt, each against `--schematic` (schematic pre-amplifier without estimated wire loads):

| bench | extracted | schematic | run time (extracted / schematic) |
|---|---|---|---|
| ac: gain_1k | 39.855 dB | 39.852 dB | 15.3 s / 8.7 s |
| ac: bw_upper | 18.32 kHz | 18.35 kHz | |
| ac: hp_corner | 12.42 Hz | 12.42 Hz | |
| xloop_pm: DDCC1 / DDCC2 / DDCC3 / DDCC4 | 78.2 / 84.6 / 70.7 / 75.8 deg | 78.4 / 102.6 / 70.8 / 76.1 deg | 50.2 s / 20.2 s |
| cmrr, nominal sample, vcm 0.3 V: cmrr_db / cmrr_off_db | 129.5 / 69.9 dB | 134.5 / 69.3 dB | 87.4 s / 39.8 s |

Commands: `signoff sim signoff/subcia.toml ac --corner tt [--schematic] --out build/sim/...`, the
same for `xloop_pm`, and `... cmrr --corner tt --samples 0 --at vcm=0.3 [--schematic]` (the nominal
sample only: with no mismatch both CMRR figures say little of the row). The extracted netlist
(1 221 wiring capacitors) makes these benches 1.8 to 2.5 times slower; DDCC2's X-loop margin falls from 102.6 to 84.6 deg, the others move by under 0.5 deg.

CMRR under mismatch, tt, vcm 0.3 V, 20 fixed-seed samples (`signoff sim signoff/subcia.toml cmrr
--corner tt --samples 20 --at vcm=0.3 -j 2 [--schematic]`): extracted, 5 of 20 samples give no
operating point (samples 4, 10, 11, 12, 17) and the other 15 give cmrr_db 73.4-91.9 dB and
cmrr_off_db at least 64.7 dB (13 min 44 s); schematic (no wire loads), 2 of 20 give no operating point
(samples 7, 8), the rest cmrr_db at least 66.1 dB and cmrr_off_db at least 64.9 dB (7 min 36 s). The
samples do not correspond one to one: the extracted netlist has each finger as its own device, so
each draws its own mismatch. The locked row cmrr_50hz stays open either way (`signoff/pending`).

Not run on the extracted layout: mismatch beyond the cmrr run above (`preamp_gain` has no samples;
outdc, and cmrr at vcm 0.7 V and at the other corners, were not rerun), ss_cold and ff_hot of the whole-amplifier
benches, and every whole-amplifier bench but ac, xloop_pm and the nominal cmrr run above.
