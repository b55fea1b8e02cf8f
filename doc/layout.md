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
like devices sit at the same height. Sizes are the schematic's: the script reads each device's type,
W, L and nf from `build/cells/ddcc.spice` (`make netlist`), and fails where devices drawn as fingers
of one diffusion differ in the schematic; a size change there (MNZ's L, say) is drawn by `make
layout` with no edit of the script, and LVS checks the result.

| row | devices (each DDCC) | ring |
|---|---|---|
| 0 | R1a, R2, R1b: 30 res_high_po units W=0.69 L=20, two dummies at each end | substrate |
| 1-4 | fold sinks MSA, MSB (W=7 nf=14 L=20) as four 7-finger rows, A B B A | substrate |
| 5 | bias sinks, stacks in shared diffusion (MNCP/MNCPB, MNCT/MNCTB), MNB | substrate |
| 6 | MNCZ/MNCZB and MNAB in one diffusion; diodes MNF, MNZ; MRN (diode) and MRN2 around a shared VSS, the pull-up replica's mirror onto VCPZ | substrate |
| 7 | MNBC, MDN2, MDN1 (two fingers around VSS), fold cascodes M11, M12, MABN; the hold's NMOS: VBN sense copy MHC (three fingers), switches MHN, MHAN around a shared VSS, inverter MHIN | substrate |
| 8 | tracking replica MRNN beside the X/Z pull-downs MXN/MZN; the cascodes MXNC/MZNC | substrate |
| 9 | the hold's pull-up MHU1-MHU6 (gates on VSS): one diffusion of six W=0.42 L=20 fingers | n-well (VDD) |
| 10 | MHU7-MHU12, the same; inverter MHIP; switches MHP, MHAP around a shared VDD | n-well (VDD) |
| 11 | IB mirror: MB1, MB3, MB4, tails MTA and MTB either side of the diode MB0, MB2, MST | n-well (VDD) |
| 12 | tail cascodes MTAC, MTBC, MB1C; bias diodes MPC, MPT, MPZ; MRPP (diode) and MRPP2 around a shared VDD, the pull-down replica's mirror onto VCNZ | n-well (VDD) |
| 13 | MDP1 (two fingers around VDD), M7/M8 (shared VDD), M9, M10, tracking replica MRP beside the X/Z pull-ups MXP/MZP, their cascodes MXPC/MZPC; MDP2 and MABP in wells of their own (bodies net7 and GP) | n-well each |
| 14 | input pair M1/M2 | n-well (VDD) |
| 15 | input pair M3/M4 | n-well (VDD) |
| 16 | gate-tie capacitor CGG 20 x 20, Miller capacitors CCN and CCP 25 x 25 (cap_mim_m3_1); nulling resistors RZN, RZP (W=0.35 L=200) each as 10 straight L=20 units in series, joined head to head on met1 | substrate (resistors) |

The bias-absent hold's pull-up (twelve pfet_01v8 W=0.42 L=20 in series, 12 x 20 um of gate) is too
long for one row of the DDCC's width (145 um, set by the fold sinks), so it is drawn as two
six-finger diffusions in rows 9 and 10; the five inner nodes of each are joined by the diffusion
alone (no wire), and net25 between the halves by a spine. The hold's small NMOS sit in row 7, its
PMOS beside the second half of the pull-up.

The input pairs' n-wells are on VDD now (their bodies in the schematic), like every other PMOS row
but MDP2's and MABP's; each row still has its own well and ring (rows 9-15 are not merged into one
well).

Wiring (drawn by the script, no router): every device terminal (each diffusion column and each
finger's gate contact) drops on met2 to its net's met3 track in the channel above its row (the
resistor array's bottom heads to a channel below it); tracks of one net in different channels are
joined by one met4 spine a net. A net that reaches one DDCC only, its own nets and its ports (X,
XS, Z, IB: X1 XS1 VOP IB1 for DDCC1, X2 XS2 VOM IB2 for DDCC2), has its spine in that DDCC's field
left of its rows, so that no track of DDCC2's runs over DDCC1; the nets of both (VDD VSS INP INN) and
VMID have theirs in the field at the far left. Every port is labelled on its met4 spine in the top
cell: VDD VSS INP INN VOP VOM VMID IB1 IB2 X1 XS1 X2 XS2. X1/XS1 and X2/XS2 stay separate nets,
joined one level up (`preamp`), so `xloop_pm` still breaks the X loops. Every NMOS row and resistor
group has a p+ substrate ring tied to VSS; every PMOS group an n+ ring in its n-well, tied to the
well's net.

A row is a Tcl list of placements (`ddcc_rows` in layout/preamp.tcl): a device added to the DDCC goes
in as one more entry of its row, named as in the schematic, and the ring, the row's width, the
channels and the spines follow from the list.

## Matching

- Input pairs M1/M2 and M3/M4: the schematic's W=60 nf=6 a device is drawn as 12 fingers W=5 L=3 (the
  same 60 um of gate), as six two-finger units that share a drain column, ordered
  A B B A A B B A A B B A around the shared tail: both devices of a pair have one centroid. LVS merges
  the parallel fingers (W=60 against W=60).
- X and Z copies, each pair interdigitated in one row with its tracking replica beside it:
  MXP/MZP (W=20 nf=4 L=2.5) as one diffusion of eight W=5 fingers A B B A A B B A around shared VDD
  columns, MRP (W=2 L=2.5, gate GP) at its left; MXN/MZN (W=40 nf=4 L=5) as eight W=10 fingers
  A B B A A B B A around shared VSS columns, MRNN (W=2 L=5, gate GN) at its left. The cascodes
  MXPC/MZPC (W=32 nf=4 L=2) as four two-finger units X Z Z X of W=8 fingers, each unit's fingers
  around its drain; MXNC/MZNC (W=40 nf=2 L=2) the same with W=10 fingers (four a device where the
  schematic has two of W=20: the same gate, and the row no taller than MXN/MZN's W=10).
- Fold sinks MSA/MSB: four 7-finger rows A B B A.
- R1a, R2, R1b: the units interdigitated A B C C B A five times (one centroid for all three), units of
  one resistor joined in series through the channels; two dummy units at each end with both heads and
  the body on VSS.

## Figures

Runs on this layout (`make layout`, 2-3 s; extracted by signoff's Magic flow, capacitance only),
with the DDCC of `cells/ddcc.sch` at the time (bias-absent hold, tracking replicas, MNZ L=4, CGG
12 x 12, nulling resistors L=400); the last two rows of the table are from the fresh-clone `.ci/run`
of 2026-12-25, after CGG went to 20 x 20 and the nulling resistors to L=200:

| figure | value | run |
|---|---|---|
| area (signoff's `preamp_core.area_um2`) | 90 343 um2 (`make layout` prints 349.5 x 254.5 um) | `signoff run signoff/preamp.toml` |
| DRC (KLayout, kit deck; Magic, full rules) | 0 errors | same run |
| LVS (Magic, netgen) | match: 192 devices, 13 ports | same run |
| wiring capacitance (pex) | 5 391 fF in 1 427 capacitors | same run |
| preamp_gain, extracted | 15.544 dB tt, 15.548 dB ss_cold, 15.364 dB ff_hot (15.06-16.06) | same run: SIGNOFF PASS |
| preamp_gain, schematic (no wire loads) | 15.544 dB tt, 15.546 dB ss_cold, 15.418 dB ff_hot | `signoff sim signoff/preamp.toml preamp --corner C --schematic` |
| planted fault, R2 one unit short | caught by lvs (res_high_po 8 against 7) and by preamp_gain (16.26-16.46 dB, all corners) | same run, `faults` |
| area, current DDCC | 90 468 um2 | `signoff run signoff/preamp.toml` in `.ci/run`: SIGNOFF PASS (DRC, LVS, faults) |
| preamp_gain, extracted, current DDCC | 15.544 dB tt, 15.548 dB ss_cold, 15.364 dB ff_hot | same run |

The area grew from 81 478 um2 with the DDCC before the hold: the hold's pull-up adds two rows, the
X and Z copies and their cascodes doubled in width. At ff_hot the gain is the lowest because the
X followers' ratio falls (x_ratio 2.933 extracted, 2.951 schematic, against 2.995 at tt). MNZ's
move from L=6 to L=4 was drawn by `make layout` with no edit of the script.

The whole amplifier with the extracted pre-amplifier (signoff/subcia.toml lists preamp_core with its
layout), tt, each against `--schematic` (the schematic pre-amplifier, no estimated wire loads); run
times are wall-clock on the shared 8-core machine:

| bench | extracted | schematic | run time (extracted / schematic) |
|---|---|---|---|
| ac: gain_1k | 39.919 dB | 39.919 dB | 17.9 s / 5.7 s |
| ac: bw_upper | 18.35 kHz | 18.39 kHz | |
| ac: hp_corner | 12.38 Hz | 12.38 Hz | |
| xloop_pm: DDCC1 / DDCC2 / DDCC3 / DDCC4 | 48.3 / 100.6 / 67.8 / 73.2 deg | 115.9 / 103.7 / 68.1 / 73.7 deg | 48.7 s / 23.4 s |
| cmrr, 5 mismatch samples, vcm 0.3 V | no value from signoff (the bench's device probes fail, below); by hand: 3 of 5 samples, cmrr_db 80.8-96.5 dB, cmrr_off_db at least 75.0 dB; samples 1 and 5 without an operating point | 5 of 5: cmrr_db 80.7-92.9 dB, cmrr_off_db at least 72.1 dB, vds_margin_mv 53.0-61.8 | 180 s / 125 s (-j 2) |
| cmrr, nominal sample, vcm 0.3 V | by hand: cmrr_db 121.3 dB, cmrr_off_db 78.8 dB | no operating point | 62.9 s / 27.1 s |

Commands: `signoff sim signoff/subcia.toml ac --corner tt [--schematic] --out build/sim3/...`, the
same for `xloop_pm`, `... cmrr --corner tt --samples 5 --at vcm=0.3 -j 2 [--schematic]` and
`... cmrr --corner tt --samples 0 --at vcm=0.3 [--schematic]`.

DDCC1's X-loop margin (48.3 deg extracted against 115.9 deg) is not a layout fault alone: in this
bench (30 mV electrode offset) DDCC1's loop gain has a second lobe at 1.3-1.8 MHz, phase -120 to
-130 deg, that comes within 0.26 dB of 0 dB on the schematic; the wiring lifts it by 0.3 dB to
+0.05 dB, so that the last crossing, which the margin is read at, moves from 376 kHz to 1.36 MHz.
With MNZ L=6 the extracted lobe stayed at -0.17 dB (110.9 deg). The layout cannot give that lobe a
margin it lacks on the schematic: `doc/failures.md`.

The cmrr bench prints vds_margin_mv from the operating points of DDCC1's and DDCC2's X and Z copy
devices by their schematic names, which the flat extracted netlist does not have: every extracted
cmrr run ends in ngspice errors and signoff gives the rows no value (a failed run). Its analyses run
to the end all the same; the extracted figures above are the bench's own post step
(`python3 benches/post/figures.py cmrr RUNFOLDER`) run by hand on those folders, and the
vds_margin_mv that these runs print (1000 mV, the bench's starting value) is no measurement. The
samples do not correspond one to one: the extracted netlist has each finger as its own device, so
each draws its own mismatch. The operating points lost (the schematic's nominal cmrr, 2 of 5
extracted cmrr samples) are in `doc/failures.md`; the locked row cmrr_50hz stays open
(`signoff/pending`).

Not run on the extracted layout: ss_cold and ff_hot of the whole-amplifier benches, every
whole-amplifier bench but ac, xloop_pm and cmrr at tt, and cmrr at vcm 0.7 V.
