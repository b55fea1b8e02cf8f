# SUBCIA design review: findings R1-R9 and the runs that show them

Each finding of the design review of the architecture (R1-R9), with the run that shows where it
stands and that run's figure. Figures are from the schematic (ngspice 45 on the SKY130 kit, every
analog block as transistors), from the whole sign-off run `signoff run signoff/subcia.toml` (20
fixed-seed mismatch samples on cmrr and outdc) unless another run is named. Corners: tt (1.8 V,
25 C), ss_cold (1.62 V, 0 C), ff_hot (1.98 V, 70 C).

| Rn | finding | run | figure | stands |
|---|---|---|---|---|
| R1 | X and Z devices at different Vds | `cmrr` and `func` at vcm 0.3 and 0.7 V; Z1 current printed (`iz1_*_na`) | CMRR (no offset) worst 59.6 dB ff_hot vcm 0.3, 63.9 dB ss_cold vcm 0.3, 66.1 dB tt vcm 0.3 (limit 66); func gain 39.69-39.80 dB at both vcm; Z1 quiescent -51 to +101 nA over samples, 820-1040 nA with 30 mV of offset | open: X cascodes in, but the pull-up copies still reach triode under mismatch (`docs/failures.md`); rows pending |
| R2 | output DC budget | `outdc`, +/-30 mV, every corner; OTA input error and CS voltage printed | err 8.9 mV worst (limit 20), OTA input -392 to +383 uV, CS -191 to +209 mV, VMID error within +/-5.9 mV | met |
| R3 | leakage into FB at ff_hot | `outdc` at ff_hot, `ijfb_pa` | net junction current into FB -0.077 pA at ff_hot (-0.0007 pA tt) against the 0.1 pA budget | met |
| R4 | X-loop phase margin measurable | `xloop_pm`, broken at XS by double injection, one value a DDCC | 75.9-98.7 deg over DDCC1-4 and the three corners (limit 45) | met |
| R5 | noise budget with servo and NMOS flicker | `noise` at tt and ss_cold, largest contributors printed | 9.99 uVrms tt, 9.51 ss_cold (limit 20, stretch 10); largest: DDCC1/2 fold sinks MSA/MSB 4.4 uV each, servo MNS2 3.9 uV, DDCC3 sinks 2.3 uV, leads 1.8 uV, res_high_po 1.7 uV | met |
| R6 | power-up with EN high; IREF missing | `startup` (row); `make iref-absent` | ready 298 us tt, 474 us ss_cold, 137 us ff_hot (limit 1 ms); IREF absent: RDY 0, SHORT high, supply 15.2 uA tt, 5.6 uA ss_cold, 24.3 uA ff_hot (29.4 uA peak) | start-up met; IREF-absent current bounded but not low (below); the Icarus reset test waits for ctrl |
| R7 | servo bypass with electrode offset | `make bypass` (tt) | 2 mV: DC gain 39.6 dB; +/-30 mV: X3 current -3.6 to +1.6 uA, VMID current -4.7 to +2.6 uA, supply 13.1-18.3 uA; recovery after BYP falls 155.5 ms (FAST tied low) | shown; recovery with FAST waits for ctrl |
| R8 | one-sided gain losses, C_FB | `ac` and `func` at every corner; R3/R4 = 84/5 units in `netlist/subcia.spice` | ac gain 39.85 tt, 39.87 ss_cold, 39.77 ff_hot dB; func 39.69-39.80 dB (limit 40 +/- 1) | met |
| R9 | sheet resistance and areas | the datasheet's area table | - | pending: no datasheet yet |

## Notes on the open items

- **R1.** The X pull-up and pull-down copies were cascoded with the Z mirror's bias, and that bias was
  moved (VCNZ up, longer P cascodes) so that the sinking side stays saturated. Under mismatch the
  pull-up copies of one DDCC can still sit at ~17 mV, where the Z copy follows X's voltage. Five
  attempts are recorded in `docs/failures.md`; the next step named there is a VCPZ that tracks the
  pull-up's own current.
- **R6, IREF absent.** With no IREF every DDCC's bias is off, its floating class-AB source pulls both
  output gates low, and the pull-up copies conduct into VMID, which DDCC4 sinks. The current is
  bounded (no runaway) but is at or above the working supply current. A switch that holds the
  class-AB gates off while the DDCC's bias is absent is the fix to try; it is listed in
  `signoff/pending`.
- **R7.** The bypass run is at tt only, with FAST tied low (the settle logic is not built).

What was not run: the Icarus reset test (R6) and the FAST recovery (R7), which need the settle logic;
the datasheet's area table (R9); any extracted layout.
