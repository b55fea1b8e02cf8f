# SUBCIA

SUBCIA is a current-mode biopotential instrumentation amplifier for wearable ECG and EMG, in SKY130
at 1.62-1.98 V and 0-70 C, untrimmed. Its signal path is made of differential difference current
conveyors (DDCCs) only: a pre-amplifier of two DDCCs with a gain of 6, a second stage of one DDCC
with a gain of 16.7, and a fourth DDCC that buffers the half-supply reference VMID. An integrator
servo removes the electrode offset by driving the second stage's negative Y2 port, so no capacitor
sits in the signal path and common-mode rejection rests on the DDCCs' input pairs, never on resistor
matching. Specified: gain 40 dB, a high-pass corner of 5-50 Hz, an upper corner above 10 kHz, supply
current under 20 uA.

Built: every analog block as transistors on the schematic (xschem leaf cells, hand-written SPICE
above them), measured at three corners under mismatch; the pre-amplifier drawn in Magic, DRC and
LVS clean, whose extracted netlist every whole-amplifier deck simulates (`doc/layout.md`); the
settle logic (`rtl/subcia_ctrl.sv`), which acts in the transistor runs through ngspice's d_cosim
and is routed by the stock OpenROAD flow (`doc/ctrl.md`); a real-number SystemVerilog model whose
parameters come from block benches at each corner (`doc/model.md`); and the datasheet
(`doc/datasheet.md`). Open (`signoff/pending`): two block budgets at the crossings (DDCC4's X-loop
bandwidth and the servo's leakage at 70 C).

## Block diagram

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
 ctrl (rtl/subcia_ctrl.sv; CLK, EN & RDY, BYP) -> FAST: the servo x16 for 512 CLK cycles after each start
```

Ideal DDCC: V_X = V_Y1 - V_Y2 + V_Y3, and Z copies the current out of X.
OUT - VMID = 6 (R1/R2) (R3/R4) (V_INP - V_INN) in band; f_hp = gm/(2 pi CS) of the servo.

## Results

Every figure below is from the whole sign-off run `signoff run signoff/subcia.toml` of 2026-12-26
on commit 8d38617 (ngspice 45, the SKY130 kit; SIGNOFF PASS, four of four planted faults caught):
the pre-amplifier as its extracted layout, every other block as transistors on the schematic, the
settle logic acting through d_cosim; three corners (tt 1.8 V 27 C, ss_cold 1.62 V 0 C, ff_hot
1.98 V 70 C), 20 fixed-seed mismatch samples on cmrr and outdc, whose every operating point is found
from a power-up. "Worst" is over every corner, sample and common-mode level that the row names.
The datasheet (`doc/datasheet.md`) gives each row's worst sample, its source and the error budgets.

| row | limit | figure (worst; corner) | run | stands |
|---|---|---|---|---|
| gain_1k | 40 +/- 1 dB | 39.62 dB ff_hot; 39.93 tt; 39.94 ss_cold | `ac` | met |
| bw_upper | >= 10 kHz | 16.7 kHz ss_cold; 18.5 kHz tt; 20.8 kHz ff_hot | `ac` | met |
| hp_corner | 5-50 Hz | 8.73 Hz ss_cold; 9.32 tt; 9.52 ff_hot | `ac` | met |
| hp_peak (project's own) | <= 0.5 dB | 0.386 dB ff_hot; 0.370 tt; 0.339 ss_cold | `ac` | met |
| cmrr_50hz | >= 66 dB | 72.58 dB ss_cold vcm 0.7 V; 78.28 dB tt; 82.70 dB ff_hot; 120 of 120 runs | `cmrr` | met |
| cmrr_50hz_stretch | >= 80 dB | as above | `cmrr` | not met (stretch) |
| cmrr_50hz_offset (project's own) | >= 66 dB | 68.74 dB ss_cold vcm 0.7 V; 70.35 dB ff_hot; 72.56 dB tt; the same 120 runs | `cmrr` | met |
| out_dc | <= 20 mV | 12.84 mV ff_hot; 12.32 ss_cold; 11.78 tt; 60 of 60 runs | `outdc` | met |
| noise | <= 20 uVrms | 9.01 uVrms tt; 8.74 ss_cold | `noise` | met |
| noise_stretch | <= 10 uVrms | 9.01 uVrms tt | `noise` | met (stretch) |
| idd | <= 20 uA | 14.85 uA tt | `idd` | met |
| servo_pm | >= 60 deg | 86.9 deg ff_hot; 87.3 tt; 87.6 ss_cold | `servo_pm` | met |
| xloop_pm | >= 45 deg | 51.2 deg (DDCC3, ff_hot); DDCC1-2 87-93, DDCC4 53-65 over the corners | `xloop_pm` | met |
| startup | <= 1 ms | 500 us ss_cold; 372 tt; 329 ff_hot | `startup` | met |
| func_gain | 40 +/- 1 dB | 39.71-39.89 dB, vcm 0.3 and 0.7 V | `func` | met |
| func_thd | <= 1 % | 0.15 % ff_hot; 0.06 % tt | `func` | met |
| settle | <= 300 ms | 27.6 ms tt, the settle logic acting | `settle` | met |
| iref_absent (project's own) | <= 2 uA, IREF pin open | 0.61 uA ff_hot; 0.45 tt; 0.37 ss_cold; peak (row iref_absent_peak) 0.61 uA ff_hot | `iref_absent` | met |
| model_gain | <= 0.3 dB | 0.024 dB tt and ff_hot; 0.019 ss_cold (the model against the transistors' 1 kHz gain at each corner) | `model` | met |
| model_ecg_length, model_ecg_hum | >= 60 s; <= 10 uV | 60 s; 0.011 uV (tt, nominal parameters: the model's CM gain is the systematic part only) | `model_ecg` | met |
| logic_bench, logic_reset | 0; 0 | 0 failures of 42 checks; 0 unknown outputs (Icarus, RTL around the model) | `logic` | met |
| flow_setup, flow_hold, flow_derate, flow_violations | >= 0 ns; >= 0 ns; >= 5 %; 0 | 24 410 ns (slow); 0.104 ns (fast); 5.00 %; 0 (stock OpenROAD flow, sky130hd) | `flow` | met |
| preamp_gain (extracted) | 15.06-16.06 dB | `signoff run signoff/preamp.toml`: SIGNOFF PASS (DRC, LVS, the row at three corners; figures in `doc/layout.md`) | `preamp` | met |

Open (`signoff/pending`): CMRR on the schematic, whose power-up transient stops with ngspice's
"timestep too small" (`make cmrr-schematic`; the extracted runs above all complete), and two block
budgets at the crossings.

**Operating points.** The cmrr and outdc runs that gmin stepping used to lose (31 of 120 and 12 of
60 in the run on 692deff) were never a state of the circuit: a power-up transient from nothing ends
in the working state in every sample, and the latched branch exists only under gmin stepping's
shunts. Each cmrr and outdc run now powers the amplifier up for 300 ms (`benches/inc/powerup.spice`),
reads the end state back as `.nodeset` lines and finds its operating points by plain Newton; it
fails when OUT or VMID still drifts (over 0.2 mV in the last 50 ms) or when a later operating point
leaves the power-up's state. Another draw of samples (`--seed 7`, tt and ss_cold, vcm 0.3 V, cmrr
and outdc; `doc/failures.md`) measured every one of its 80 runs: CMRR at least 78.6 dB, with offset
74.1 dB, out_dc at most 8.5 mV.

**The servo's high-pass.** The servo OTA's mirrors now run at 16 times the first cut's current, and
each side's copy is split by 22 equal common-gate units so that FB still gets 38 pA a side: the mirror poles moved from ~35 Hz to ~1 kHz, the
peaking fell from 2.20 to 0.39 dB, and FAST's end no longer disturbs OUT (a 17 mV dip where it was
~0.5 V), so settle is 27.6 ms. Its costs (OTA offset sigma 0.295 mV against 0.212, the split units'
leakage at 70 C, area) are in `doc/failures.md`.

![pre-amplifier layout (GDS from layout/preamp.tcl; make layout-png)](doc/preamp_layout.png)

The drawn pre-amplifier (DDCC1, DDCC2, R1a, R2, R1b): 90 468 um2 (signoff's `preamp_core.area_um2`
in the same run), DRC and LVS clean (`doc/layout.md`).

Design-review runs (R1-R9) and their figures: `doc/design_review.rst`. Design failures met so far,
with what was tried: `doc/failures.md`.

## Set-up and the two commands

The machine needs the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`), xschem, ngspice (45, with
its XSPICE code models and the vlnggen script), Verilator and a C++ compiler (the settle logic in
ngspice), Icarus Verilog (the model and the logic benches), Yosys, OpenROAD and OpenROAD-flow-scripts
(`FLOW_HOME`, default `/opt/orfs/flow`: the logic's flow), Magic and tclsh (the layout), python3 with
numpy (matplotlib for the plots), GNU make, patch and rsync, and `signoff`, the
project's sign-off command (`signoff help`). `signoff` judges every row; only a run whose last line is `SIGNOFF PASS` is
signed off (`SIGNOFF OPEN` means that all that failed stands in `signoff/pending`).

    make typical    # the main job: the whole amplifier at tt, every bench once (nominal sample)
    make test       # netlists, the layout, the measurement code's tests, and the servo loop on the transistors
    make crossings  # outside CI: each block's shortest bench at the crossings (doc/crossings.md)

`make typical` runs every bench in one `signoff sim` call, `JOBS` at a time (default: every core;
one ngspice thread each), and ends with one table of each row against its limit and signoff's
verdict (`benches/report/spec_table.py`; a row missed and not pending, or not measured, fails the
target). The rows with mismatch samples (cmrr, out_dc) are left out at the nominal sample; their
figures are in the log above the table. It took 12 min 26 s wall (18 CPU-minutes) with `JOBS=8`
on the 8-core machine with nothing else running (2026-12-25, commit 977a93f, the pre-amplifier
extracted, before the settle logic, the model and the flow were built): the one `settle` transient
(12.3 min then, 10-12 min with the settle logic; one ngspice thread) is the critical path, so more
cores do not shorten it. The four benches added since (model, model_ecg, logic, flow) took 1 min 3 s
wall and 2.7 CPU-minutes together at tt (`signoff sim ... model model_ecg logic flow -j 4`,
2026-12-26). Since the split-output servo the settle transient is shorter (settle 27.6 ms, 7.9 min
of run) and the supply-ramp benches longer (startup 4-5 min at ss_cold and ff_hot;
`doc/failures.md`); `make typical` as a whole was not rerun.

`make crossings` runs each block's shortest bench (and the DDCC's and the servo's DC benches) once
at tt and at three crossings of the specification's ranges (ss 1.62 V 0 C with res/cap low; ff
1.62 V 70 C with res/cap high; ff 1.98 V 70 C with res/cap high), from
`benches/blocks/crossings.toml`, and writes `doc/crossings.md` from the runs
(`benches/report/crossings_table.py`); 2 min 19 s with `JOBS=2`.

Both first run `.ci/setup` (`make setup`), which installs the missing Debian and Python packages
and fails on a missing tool or kit.

`.ci/run` installs the packages, builds everything from source (netlists and the layout), runs
`make test`, then `signoff run` whole on `signoff/preamp.toml` and on `signoff/subcia.toml` (both
SIGNOFF PASS; `signoff/pending` holds only the project's own open items). On a fresh clone with an
empty HOME it took 34 min 29 s on 8 cores (2026-12-26, commit 2b7f787, nothing else running; the
rows of subcia.toml 28.6 min of it, its four planted faults 307 s), rc 0, with every figure of the
table above the same to the printed digits (the run on 8d38617 quoted above had the same design and
benches but no `gminfactor=3`, which `make test` needed back). That is over the 30 min aim: the
power-up of each cmrr and outdc run costs 25-35 CPU-s (55 s went to gmin stepping before), but the
supply ramps of startup and iref_absent became slow with the split-output servo (4-5 min for a run
at ss_cold and ff_hot, `doc/failures.md`; the IREF-absent fault reruns them), and the one settle
transient (7.9 min) starts about 20 min into the run, once the rows before it have their cores. The
long benches (cmrr, outdc, func, settle, bypass) use ngspice's KLU solver, which gives the same
figures in 0.55-0.72 of the time (`doc/failures.md`). On 2 cores the same work (~205 CPU-minutes in
that CI run) would take about 105 minutes (estimated, not run), within CI's 120 min.

Other targets: `make model` (the model's benches at tt and the 60 s ECG-like record), `make
logic` (the settle logic's bench and reset test), `make flow` (its OpenROAD flow, about a minute),
`make area` and `make datasheet-plots` (the datasheet's area table and plots), `make bypass` (a
design-review run, figures in `doc/design_review.rst`),
`make iref-absent` (the iref_absent rows' bench at the three corners), `make enlow` (supply current
and OUT with EN low at the three corners, for the datasheet), `make cmrr-schematic` (the cmrr rows'
120 runs on the schematic; their power-up stops there, `signoff/pending`), `make cmrr-terms` (the cmrr
bench on the schematic with the copies' Vds margins; its power-up stops there as cmrr-schematic's
does, so its figures in `doc/failures.md` are from the first-cut servo), `make layout` (the pre-amplifier's GDS and
its LVS schematic in build/layout; `make test` runs it) and `make layout-png`.

## Files

| path | what |
|---|---|
| `cells/*.sch` | leaf cells (xschem): `ddcc` (DDCC1-3), `ddcc4` (VMID follower), `servo`, `bias`, `refdiv`, `shortlogic` |
| `netlist/preamp.spice`, `netlist/subcia.spice`, `netlist/runit.spice` | the levels above, hand-written SPICE |
| `layout/preamp.tcl`, `layout/draw.tcl` | the pre-amplifier's layout, drawn by Magic from the kit's device procedures (`doc/layout.md`); `layout/plot.py` its picture |
| `benches/*.sp` | one ngspice deck per row group; `benches/inc/frame.spice` holds the electrodes, leads, load and reference; `benches/inc/powerup.spice` and `nodeset_pass.sh` the cmrr and outdc decks' power-up and second pass (tested by `tests/test_powerup.py`) |
| `benches/post/` | measurement code (figures from what a deck wrote), tested by `tests/test_meas.py` |
| `benches/report/` | tables from signoff's runs: `spec_table.py` (make typical), `crossings_table.py` (doc/crossings.md); tested by `tests/test_report.py`, `tests/test_crossings.py` |
| `benches/blocks/` | block benches of the leaf cells, with their configurations; `crossings.toml` for `make crossings` |
| `signoff/subcia.limits.toml`, `signoff/preamp.limits.toml` | the specification's limits (locked copies); `signoff/subcia.toml` the implementation's configuration; `signoff/preamp.toml` the drawn pre-amplifier's (DRC, LVS, preamp_gain extracted) |
| `signoff/pending` | every row not met and every part not built, with its reason |
| `tests/faults/` | planted faults (deliberate test bugs applied to a copy by the sign-off) |
| `doc/failures.md` | each design failure met: symptom, cause, fix |
| `doc/crossings.md` | each block at the crossings (generated by `make crossings`) |
| `doc/design_review.rst` | the review table: the design review's findings R1-R9 and the second review's cases, each with the run and figure that show it |
| `rtl/subcia_ctrl.sv` | the settle logic (synthesisable SystemVerilog); `netlist/ctrl.spice` and `netlist/subcia_ctrl_cosim.v` carry it into ngspice (d_cosim, Verilator) |
| `benches/logic/` | the settle logic's self-checking bench and reset test around the model (Icarus), and `run_logic.py`, the `logic` bench |
| `flow/ctrl/` | the settle logic through the kit's stock OpenROAD-flow-scripts (sky130hd, slow and fast corners) and its timing read-back, the `flow` bench |
| `model/subcia.sv` | the real-number model (`subcia_model`) for chip-level simulation |
| `benches/model/` | the model's parameter benches (block decks), `model_bench.py` (the `model` and `model_ecg` benches), the model's bench and measurement code |
| `tests/cases/ecg_record.py` | the ECG-like record generator that the `model_ecg` bench runs |
| `benches/report/datasheet_plots.py`, `benches/report/area.py` | the datasheet's plots from a sign-off run's folders (`make datasheet-plots`) and each block's area from the netlists (`make area`) |
| `doc/datasheet.md`, `doc/plots/` | the datasheet: modes, pins, every row with its source and run, the error budget, areas, the CLK rule, what was not run; its plots (made by `make datasheet-plots` from a sign-off run) |
| `doc/ctrl.md`, `doc/model.md` | the settle logic (function, CLK rule, d_cosim, bench, flow) and the model (equations, parameter benches, results) |
