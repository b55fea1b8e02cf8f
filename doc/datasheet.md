# SUBCIA datasheet

Current-mode biopotential instrumentation amplifier for wearable ECG and EMG sensor chips, SKY130,
1.62-1.98 V, 0-70 C, untrimmed. Gain 40 dB, AC-coupled by an integrator servo (5-50 Hz high-pass),
upper corner above 10 kHz, under 20 uA.

Figures are from the sign-off run `signoff run signoff/subcia.toml` of 2026-12-26 on commit 8d38617
(ngspice 45, the SKY130 kit, Icarus 13, Verilator 5, OpenROAD-flow-scripts on sky130hd) unless a row
names another run. "Extracted" means the
pre-amplifier as its extracted layout (capacitance) with every other analog block as transistors on
its schematic: every whole-amplifier row is taken so. "Model" means `model/subcia.sv` with
parameters from block benches of the same corner. Plots: `make datasheet-plots` (benches/report/datasheet_plots.py)
from that run's folders.

## The design

The signal path holds differential difference current conveyors (DDCC) only. The pre-amplifier is
two DDCCs cross-fed as a gain-of-6 differential stage: the differential input appears across R2
between their X ports, and each Z port copies that current into R1a or R1b to VMID, so its output
VOP - VOM is 6 (R1/R2) Vd and its output common mode is VMID whatever the input common mode. The
second stage is one DDCC (DDCC3) that subtracts VOP - VOM at R3/R4 = 16.8 into OUT, whose 10 pF load
and R3 set the upper pole. A fourth DDCC buffers the half-supply divider as VMID.

The servo is an OTA-C integrator: it senses TAP - VMID (the Z3 current across R3a = R4) and charges
CS (cap_mim_m3_1), whose bottom plate sits on VOM and whose top plate FB drives DDCC3's negative Y2
port. In band FB follows VOM and DDCC3 subtracts VOP - VOM; at DC the servo holds the electrode
offset (up to 6 x 30 mV) on CS and nulls I_Z3, so OUT = VMID + (R3/R4) x (OTA offset). No capacitor
sits in the signal path, and common-mode rejection rests on the DDCCs' input pairs, never on
resistor matching. A cascode mirror bias takes the bench's 50 nA reference and flags RDY when it is
there. The settle logic (`rtl/subcia_ctrl.sv`, sky130_fd_sc_hd cells) speeds the servo 16-fold for
512 CLK cycles after each start.

```
            10k   +-----------------------+  VOP  +---------------------------+
 elec+ --/\/\--INP| DDCC1 Y1=INP Y2=INN   |--R1a--+ VMID          FB          |
                  |       Y3=INP   X1 o---+--R2--+|    +---------+  |           |
 elec- --/\/\--INN| DDCC2 Y1=INN Y2=INP   |  X2 o |    | DDCC3   |<-+ Y2        |     OUT
                  |       Y3=INN          |--R1b--+ VOM| Y1=VOP  |              +--+--> 10 pF
                  +-----------------------+  VOM  |    | Y3=VMID | Z3 o--R3b--TAP--R3a--VMID
                        pre-amplifier             |    |   X3 o--+--R4--VMID     |
                                                  |    +---------+  |            |
                                    CS: VOM --||-- FB   servo OTA: gm (TAP - VMID) -> FB
 IREF 50 nA -> bias (cascode mirrors) -> IB to each DDCC and the servo; RDY when IREF is there
 divider VDD/2 (res_high_po) -> DDCC4 as follower -> VMID
 SHORT = BYP or not RDY or not EN (shortlogic, no clock) shorts CS and stops the OTA
 ctrl (CLK, EN & RDY, BYP) -> FAST: servo x16 for 512 CLK cycles after each start
```

## Modes

| EN | RDY (inside) | BYP | mode | behaviour |
|---|---|---|---|---|
| 0 | x | x | off | bias off, ctrl in reset, SHORT = 1, FAST = 0 |
| 1 | 0 | x | waiting | bias starting or IREF missing: SHORT = 1, FAST = 0; each DDCC's hold keeps its class-AB gates off |
| 1 | 1 | 0 | settle, then run | FAST = 1 for 512 CLK cycles (none without CLK), then the servo at its normal rate |
| 1 | 1 | 1 | DC-coupled | SHORT = 1, OTA off: gain 100 down to DC, linear for a DC input within +/-3 mV; FAST again for 512 cycles when BYP falls |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | |
| INP, INN | analog in | 0.3-0.7 V common mode, +/-30 mV electrode offset, 5 mVpp signal | electrodes, each through its 10 kOhm lead |
| OUT | analog out | VDD/2 +/- 0.25 V | single-ended, centred on VDD/2; drives 10 pF |
| IREF | analog in | 50 nA into the pin | bias reference from the bench; open: the amplifier stays off and safe (row iref_absent) |
| EN | digital in | 1.8 V CMOS | enable; 0 = off |
| BYP | digital in | 1.8 V CMOS | servo bypass: 1 = DC-coupled |
| CLK | digital in | 1.8 V CMOS, 32.768 kHz | the sensor chip's clock, read by the settle logic only |

**CLK rule.** CLK runs for the whole time that EN is 1, or stays stopped for all of it. If CLK stops
during a FAST count, the count freezes with FAST = 1 and the servo stays 16 times too fast: the
high-pass corner then sits at about 16 x 12 Hz = 200 Hz, outside the specification's 5-50 Hz, until
EN is cycled or CLK returns. A chip that gates CLK does so only while EN is 0. With CLK stopped for
all of EN, FAST stays 0 and the servo settles at its normal rate (row settle). The logic bench holds
this case (CLK stopped after 100 of the 512 cycles: FAST stays 1).

## Test conditions

Every whole-amplifier bench (`benches/*.sp`) shares one frame (`benches/inc/frame.spice`): the two
electrodes at the common mode vcm, each through a 10 kOhm lead (res as a plain bench resistor), a
differential source split half onto each; the 50 nA reference from a bench current source with
1 GOhm across it; OUT loaded with 10 pF; CLK the 32.768 kHz clock with 10 ns edges through 1 kOhm.
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high), ff_hot (ff,
1.98 V, 70 C, low). Mismatch: the kit's `_mm` sections with 20 fixed seeds (cmrr, outdc). Options:
gmin 1e-18 S (the default 1e-12 S would put ~1 pA on the servo's FB node), rshunt 1e15 Ohm, one
ngspice thread a run; the long benches use the KLU solver.

| bench | what it does | rows |
|---|---|---|
| ac | .ac 0.1 Hz-1 MHz of OUT / (INP - INN), servo closed, no offset, vcm 0.5 V | gain_1k, bw_upper, hp_corner, hp_peak |
| cmrr | power-up, then .ac at 50 Hz: Ad and the worst Acm of vcm and vcm +/- 20 mV, at offset 0 and +/-30 mV; one sample a run; vcm 0.3 and 0.7 V | cmrr_50hz, cmrr_50hz_offset |
| outdc | power-up, then the operating point with +30 mV and -30 mV of offset (the servo settled), one sample a run | out_dc |
| enlow | EN held low: the operating point, then a 200 ms transient from nothing (`make enlow`) | none (this sheet's EN-low figures) |
| noise | .noise 5 Hz-10 kHz, input-referred density integrated over 10 Hz-5 kHz, leads included | noise |
| idd | supply current averaged over 2 ms of a settled transient, +30 mV offset, CLK running | idd |
| servo_pm | servo loop broken at the OTA's gate (exact voltage injection), +30 mV offset | servo_pm |
| xloop_pm | each DDCC's X loop in its own load, Middlebrook's double injection | xloop_pm |
| startup | supply 0 to VDD in 10 us, EN tied to the supply: every bias branch within 5 % and every X node tracking within 5 mV | startup |
| func | transient: 5 mVpp at 1 kHz, +30 mV offset, 20 mV of 50 Hz common mode; gain and THD of the last 20 ms; vcm 0.3 and 0.7 V | func_gain, func_thd |
| settle | EN rises at 1 ms with +30 mV offset, 20 mV of 50 Hz common mode and a 1 kHz tone; the settle logic acting (d_cosim) | settle |
| iref_absent | supply ramp with EN high and the IREF pin open | iref_absent, iref_absent_peak |
| model, model_ecg | the model's block benches and the model (Icarus) against the transistors | model_gain, model_ecg_length, model_ecg_hum |
| logic, flow | the settle logic's self-checking bench and reset test (Icarus); its OpenROAD flow | logic_bench, logic_reset, flow_* |

**Operating points from a power-up (cmrr, outdc).** Each run of these benches first powers the
amplifier up from nothing (`benches/inc/powerup.spice`): VDD and EN ramp from 0 V in 1 us with every
node at 0 V, the leads at vcm and the offset applied, CLK held low for the whole record (so FAST
stays 0, the chip's rule for a CLK stopped through all of EN), for 300 ms. The node voltages at the
end are written by ngspice's `wrnodev` and read back as `.nodeset` lines of a second pass of the
same deck, whose operating points are then found by plain Newton (gmin and source stepping only as
fallbacks, no transient operating point). The post step prints the drift of OUT and of VMID over the
record's last 50 ms (`pu_out_drift_mv`, `pu_vmid_drift_mv`) and fails the run above 0.2 mV (1 % of
out_dc's 20 mV): at ss_cold, the slowest corner, OUT comes within 1 mV of its end value by 194 ms in
each of 20 samples (`signoff sim signoff/subcia.toml outdc --corner ss_cold --samples 20`), so the
window starts 56 ms (three servo time constants) later. Every later operating point (each offset
and common-mode step) must stay in the power-up's state: VMID within 50 mV of VDD/2 and OUT within
20 mV of the power-up's end value, else the run fails; the deck prints the largest such OUT move as
`pu_op_dev_mv`.

**cmrr.** Ad at 50 Hz and Acm at 50 Hz, both by .ac at the power-up's operating point. The 20 mV
swing is taken quasi-statically (50 Hz is far below every inner pole; the servo's response at 50 Hz
is in the .ac): Acm is the worst of the small-signal gains at vcm, vcm + 20 mV and vcm - 20 mV,
which bounds the 50 Hz fundamental of the swing from above. Done at electrode offset 0 (cmrr_db)
and at +30 mV and -30 mV (cmrr_off_db, printed twice): with offset, X2 (or X1) sinks 0.9 uA near the
bottom of its range, where the Z copy is weakest. Also written for the post step's split of Acm
into its terms: X1 - X2 and VOP - VOM over the common mode, and the stage gains VOP - VOM over
X1 - X2 and OUT over VOP - VOM (the budget below). Printed: the Z1 output current at each offset
(`iz1_*_na`, design review R1) and, with probe=1 on the schematic only (`make cmrr-terms`; the
extracted netlist's devices carry other names), `vds_margin_mv`, the least Vds - Vdsat of DDCC1's and
DDCC2's X and Z copy devices (pull-ups, pull-downs and their cascodes) over all nine operating points.

**outdc.** |OUT - VDD/2| at the operating point with +30 mV and with -30 mV of electrode offset (the
power-up runs at +30 mV): the servo is an integrator, so at DC it holds CS at the offset and nulls
its own input. Printed beside err_mv (design review R2, R3): the OTA's input error TAP - VMID
(`ota_in_uv`), the voltage held on CS, FB - VOM (`vcs_mv`), VMID's own error against VDD/2
(`vmid_err_mv`), and `ijfb_pa`, the net junction current into FB (FB's p+ cascode drain brings
current in; its n+ cascode drain and the SHORT switch's take it out).

## Results

From the whole sign-off run `signoff run signoff/subcia.toml` on commit 8d38617 (2026-12-26, 8
cores, 32 min 33 s; SIGNOFF PASS, all four planted faults caught): the pre-amplifier as its
extracted layout, every other block on the schematic, the settle logic acting through d_cosim.
Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ff_hot (1.98 V, 70 C). Worst is over every
corner, sample and common-mode level that the row names; every cmrr and outdc run finds its
operating points from a power-up (test conditions above).

| row | limit | figure (worst) | worst at | source | bench | stands |
|---|---|---|---|---|---|---|
| gain_1k | 40 +/- 1 dB | 39.62 dB (tt 39.93, ss_cold 39.94) | ff_hot | extracted | ac | met |
| bw_upper | >= 10 kHz | 16.7 kHz (tt 18.5, ff_hot 20.8) | ss_cold | extracted | ac | met |
| hp_corner | 5-50 Hz | 8.73-9.52 Hz (tt 9.32) | ss_cold (low end) | extracted | ac | met |
| hp_peak (project's) | <= 0.5 dB | 0.386 dB (tt 0.370, ss_cold 0.339) | ff_hot | extracted | ac | met |
| cmrr_50hz | >= 66 dB | 72.58 dB over 120 of 120 runs (tt 78.28, ff_hot 82.70) | ss_cold vcm 0.7 V sample 2 | extracted, 20 samples | cmrr | met |
| cmrr_50hz_stretch | >= 80 dB | as above | | extracted | cmrr | not met (stretch) |
| cmrr_50hz_offset (project's) | >= 66 dB | 68.74 dB, the same 120 runs (tt 72.56, ff_hot 70.35) | ss_cold vcm 0.7 V sample 16 | extracted, 20 samples | cmrr | met |
| out_dc | <= 20 mV | 12.84 mV over 60 of 60 runs (tt 11.78, ss_cold 12.32) | ff_hot sample 8 | extracted, 20 samples | outdc | met |
| noise | <= 20 uVrms | 9.01 uVrms (ss_cold 8.74) | tt | extracted | noise | met |
| noise_stretch | <= 10 uVrms | 9.01 uVrms | tt | extracted | noise | met (stretch) |
| idd | <= 20 uA | 14.85 uA | tt | extracted | idd | met |
| servo_pm | >= 60 deg | 86.9 deg (tt 87.3, ss_cold 87.6) | ff_hot | extracted | servo_pm | met |
| xloop_pm | >= 45 deg | 51.2 deg (DDCC3; DDCC1-2 87-93, DDCC4 53-65) | ff_hot | extracted | xloop_pm | met |
| startup | <= 1 ms | 500 us (tt 372, ff_hot 329) | ss_cold | extracted | startup | met |
| func_gain | 40 +/- 1 dB | 39.71-39.89 dB | ss_cold vcm 0.7 V | extracted | func | met |
| func_thd | <= 1 % | 0.152 % (tt 0.059) | ff_hot vcm 0.3 V | extracted | func | met |
| settle | <= 300 ms | 27.6 ms, the settle logic acting | tt | extracted | settle | met |
| iref_absent (project's) | <= 2 uA | 0.61 uA (tt 0.45, ss_cold 0.37) | ff_hot | extracted | iref_absent | met |
| iref_absent_peak (project's) | <= 2 uA | 0.61 uA | ff_hot | extracted | iref_absent | met |
| model_gain | <= 0.3 dB | 0.024 dB (ss_cold 0.019) | tt, ff_hot | model against extracted | model | met |
| model_ecg_length | >= 60 s | 60 s | tt | model | model_ecg | met |
| model_ecg_hum | <= 10 uV | 0.011 uV | tt | model | model_ecg | met |
| logic_bench | 0 failures | 0 of 42 checks | | RTL (Icarus) | logic | met |
| logic_reset | 0 unknown outputs | 0 | | RTL (Icarus) | logic | met |
| flow_setup | >= 0 ns | 24 410 ns (period 30 518 ns) | slow (ss -40 C 1.60 V) | routed cells | flow | met |
| flow_hold | >= 0 ns | 0.104 ns | fast (ff -40 C 1.95 V) | routed cells | flow | met |
| flow_derate | >= 5 % | 5.00 % (late and early, read back) | | routed cells | flow | met |
| flow_violations | 0 | 0 | | routed cells | flow | met |
| preamp_gain (signoff/preamp.toml) | 15.06-16.06 dB | SIGNOFF PASS: DRC and LVS clean, the row at three corners (`doc/layout.md`) | | extracted | preamp_gain | met |

Power-up figures of the same run: OUT's drift over the power-up's last 50 ms at most 0.052 mV
(outdc, ss_cold sample 12; 0.00055 mV in the cmrr runs, whose power-up has no offset to hold), VMID's
at most 0.00001 mV; every later operating point within 0.25 mV of the power-up's OUT (`pu_op_dev_mv`).
Another draw of samples (`signoff sim signoff/subcia.toml cmrr outdc --corner tt,ss_cold --samples 20
--seed 7 --at vcm=0.3`, the same design, 2026-12-26): 80 of 80 runs measured, CMRR at least 78.58 dB,
with offset 74.14 dB, out_dc at most 8.54 mV.

**CMRR on the schematic** (`make cmrr-schematic`: the same 120 runs with every block on the
schematic, outside CI, 2026-12-26 on commit 8d38617): not measured. 117 of the 120 power-up
transients stop with ngspice's "timestep too small" within their first 25 us; the extracted
pre-amplifier's wiring capacitance carries the same power-up through in all 120 sign-off runs. On
one of the runs (tt, vcm 0.7 V, sample 1) the first-cut servo completes it, and the built servo's
FAST tail (560/10 PMOS, ~47 pF of gate on minimum-size switches) is where the stop starts; a slower
ramp, the trapezoidal rule or a small capacitance on every node did not carry it through
(`doc/failures.md`). The item is open in `signoff/pending`; the schematic's CMRR stands as last
measured with the first-cut servo and gmin stepping (`make cmrr-terms`, `doc/failures.md`).

![gain and phase](plots/gain_phase.png)

![CMRR over the mismatch samples](plots/cmrr_samples.png)

![input-referred noise density](plots/noise_density.png)

![settle from EN](plots/settle.png)

The settle transient: with CLK running from EN, OUT's mean reaches VDD/2 about 12 ms after EN; when
FAST ends (15.6 ms after its start) it dips 17 mV before the normal-rate servo holds it; settle
27.6 ms. The servo's split output (mirrors at 16 times the first cut's current, FB fed by one of 22
splitting units a side) moved its nodes' poles to ~1 kHz, which took FAST's end step from ~0.5 V to 17 mV and the peaking from 2.2 dB to 0.39 dB
(`doc/failures.md`). The model does not carry this step (`doc/model.md`).

**Enable low** (`make enlow`: benches/enlow.sp at the three corners, 2026-12-26 on the design of
commit 8d38617, the pre-amplifier extracted). With EN held low from power-up (supply ramped from 0 V
in 1 us, CLK held low) the bench supply draws 52.4 nA at tt, 51.6 nA at ss_cold and 124 nA at ff_hot
over 200-250 ms, of which 50 nA is the bench reference current into IREF: the amplifier's own
current is 2.4 nA (tt), 1.6 nA (ss_cold) and 74 nA (ff_hot, leakage at 70 C). OUT is not driven: it
and VMID float together through R3 and R4, moved by leakage alone. 250 ms after power-up OUT reads
1.18 V and rises at 1.3 V/s at tt (towards VDD), sits at VDD (1.98 V) at ff_hot, and reads 0.70 V,
falling at 5 mV/s, at ss_cold. A load on OUT sets its level while EN is low.


## Error budget

Each budget of `architecture.md` against the terms that the sign-off run's benches print (same run).

**CMRR at 50 Hz** (limit 66 dB). The cmrr bench splits the common-mode gain into its terms, each
printed as the CMRR it alone would give; worst over the 120 runs:

| term | allocation | offset 0 | +/-30 mV offset |
|---|---|---|---|
| pre-amplifier input pairs (pair offsets, tail impedance; body-effect mismatch is not in the kit's model, review D4) | >= 72 dB | 74.0 dB (ss_cold) | 68.7 dB (ss_cold) |
| pre-amplifier X/Z copies (the copy ratio moving with the common mode) | (in the 72 dB) | 79.9 dB (ss_cold) | 71.8 dB (ff_hot) |
| second stage (DDCC3's pairs on the residual output common mode) | >= 90 dB | 112.6 dB | 110.3 dB |
| whole (measured; the terms are complex gains and add as such) | >= 66 dB | 72.6 dB | 68.7 dB |

The pre-amplifier's pairs take the budget; its copies, allotted nothing apart, cost up to 3 dB with
offset. The second stage keeps 20 dB of margin.

**Output DC** (limit 20 mV, +/-30 mV of electrode offset, 60 runs):

| term | allocation | measured worst |
|---|---|---|
| servo OTA's input error x R3/R3a (16.8) | random, with VMID's: <= 10 mV (3 sigma) | 0.475 mV x 16.8 = 8.0 mV (ff_hot) |
| VMID's error against VDD/2 (DDCC4 follower, divider) | (in the 10 mV) | 5.9 mV (ff_hot) |
| systematic (servo DC gain, leakage into FB) | <= 5 mV | FB's net junction current 0.077 pA at ff_hot (budget 0.1 pA) |
| whole | <= 20 mV | 12.8 mV (ff_hot sample 8) |

The OTA term takes 80 % of the random allocation; with the VMID term, not budgeted apart, the
worst sample reads 12.8 mV, inside the limit with 7.2 mV to spare.

**Noise** (limit 20 uVrms, 10 Hz-5 kHz). The noise bench splits its input-referred total by block
over its .noise sweep, 5 Hz-10 kHz (wider than the row's band, so the blocks add to 11.3 uVrms at
tt where the row's band reads 9.01):

| block | allocation (architecture.md) | tt | ss_cold |
|---|---|---|---|
| pre-amplifier (pairs, sinks, R1, R2) | 1.5 + 5 + 6 + 6 uV in RSS, 9.9 uV | 10.2 uV | 9.9 uV |
| second stage (DDCC3, R3, R4), by /6 | <= 2 uV | 3.7 uV | 3.5 uV |
| servo | 5 uV at 10 pF | 2.8 uV | 2.5 uV |
| VMID (DDCC4, divider) and bias | - | 0.3 + 0.07 uV | 0.3 + 0.06 uV |
| 10 kOhm leads | 1.3 uV | 1.8 uV | 1.7 uV |
| total in the row's band | <= 20 uV (10 stretch) | 9.01 uV | 8.74 uV |

The second stage sits above its allocation in the wider band (its sinks MSA/MSB lead the list); the
total meets the row and the stretch.


## Area

`make area` (benches/report/area.py, from the netlists of this commit): each block's device area
(gates, resistor bodies, MIM plates), its footprint (each device grown by 1 um a side), and its area:
drawn for the pre-amplifier (`preamp_core.area_um2` of `signoff run signoff/preamp.toml`, same run),
estimated for the others as their footprint times the pre-amplifier's drawn-to-footprint ratio, 4.41;
the settle logic's standard cells from its flow (`make flow`, doc/ctrl.md).

| block | device area (um2) | footprint (um2) | area (um2) |
|---|---|---|---|
| pre-amplifier (DDCC1, DDCC2, R1a, R2, R1b) | 8 725 | 20 502 | 90 468 drawn |
| DDCC3 | 4 155 | 9 363 | ~41 300 estimate |
| DDCC4 (VMID) | 4 796 | 10 141 | ~44 700 estimate |
| R3a, R3b, R4 | 1 228 | 5 267 | ~23 200 estimate |
| servo (OTA, CS, switch) | 112 162 | 141 888 | ~626 100 estimate |
| bias | 1 097 | 3 776 | ~16 700 estimate |
| divider | 1 402 | 9 531 | ~42 100 estimate |
| SHORT logic | 2 | 64 | ~300 estimate |
| settle logic (16 flip-flops, 986 um2 of cells on a 53.3 x 53.3 um routed block) | | | 986 cells |
| whole | 134 553 | 201 518 | ~885 900 estimate |

The servo is over two thirds of it: its split output (22 current-splitting units a side, 48 400 um2
of L=20 gate, sized for their offset), the input pair (2 x 10 000 um2), the mirrors (4 000-8 000
um2 of gate each) and CS (9 300 um2 of MIM). The estimate is coarse: the pre-amplifier's ratio
carries its common-centroid pairs, dummies and guard rings, which the servo's large devices need
less of.


## What was not run

- CMRR on the schematic: `make cmrr-schematic` ran and measured none of its 120 runs (above; open in
  `signoff/pending`); the row runs with the pre-amplifier extracted at every corner.
- An operating point with EN low at ss_cold (ngspice finds none; the EN-low figures above are from
  a transient).
- The kit's skew corners (sf, fs) and the crossings of every block beyond its shortest bench
  (`doc/crossings.md` lists what ran there).
- Noise in transient (ngspice's devices are silent there): every noise figure is .noise's estimate.
- The bypass and settle runs at ss_cold and ff_hot; the bypass run is a make target at tt (recovery
  after BYP falls 24.4 ms, `doc/design_review.rst` R7).
- The settle logic's gate-level netlist beside the transistors (d_cosim runs the RTL), and KLayout
  DRC of its routed block (the router's own check only).
- The layout of every block but the pre-amplifier: their areas above are estimates.
