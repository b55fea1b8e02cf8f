# SUBCIA design failures

Each failure met while building the circuit: symptom, cause, fix. Figures are from the schematic
(ngspice, `signoff sim`), at the corner named.

## Whole amplifier

**Pre-amplifier oscillated in common mode (X1, X2, VMID swinging 0.05-1.7 V at 0.3-2 MHz after a 1 mV
input step, tt).** Cause: the DDCC's X stage is a cascoded common-source pair after a folded-cascode
first stage, two high-impedance nodes; its only compensation was a capacitor between the two class-AB
gates, which held in the block bench because R2 there went to a stiff source and loaded X with
100 kOhm. In the pre-amplifier the common mode puts no current in R2, X is unloaded, and the loop had
two poles below 2 kHz: -35 deg of margin with X carrying only 1 pF. An Ahuja capacitor into the fold
node did not help (the feedback reaches X mostly through the pull-up's mirror). Fix: Miller
compensation from X to each class-AB gate (25 x 25 um cap_mim_m3_1, ~1.3 pF) through a 0.4 MOhm
res_high_po nulling resistor, in both DDCC cells (DDCC4's Ahuja capacitor removed): 64 deg with X
unloaded, 68-102 deg for all four loops in the amplifier at tt, ss_cold and ff_hot.

**The amplifier did not start: after a supply ramp with EN high, VMID stayed at 0.06 V and X1, X2 at
0.13 V (tt).** Cause: in each DDCC the VBN reference branch is cascoded by VCT, and VCT's branch is
sunk by devices gated by VBN, a loop with a stable zero-current state (VBN 0.04 V, VCT at VDD). The
operating point found the right state, so only the start-up bench showed it. Fix: a weak leaker
(pfet_01v8_lvt 0.42/20, gate on the IB mirror, ~3 nA) feeds VBN directly. Start-up then takes
306 us at tt, 477 us at ss_cold, 146 us at ff_hot.

**Loop gains of the X loops read with negative margins at 1-2 MHz.** Cause: series voltage injection
is exact only while the XS gates' impedance is far above X's; at MHz X's open-loop output impedance is
~100 kOhm and the pair's gate ~20 kOhm. Fix: Middlebrook's double injection (a series source and a
shunt current source at each break, two .ac runs, combined in the post step).

**Integrated noise read 5 % low.** Cause: ngspice's `.noise` stops at the last sweep point at or below
the stop frequency (4467 Hz for 10 Hz - 5 kHz at 20 points a decade) and integrates from there. Fix:
sweep 5 Hz - 10 kHz and integrate the input-referred density over exactly 10 Hz - 5 kHz in the post
step.

## DDCC cells

- **Fold sinks in triode, X offset -11 mV.** Cause: the VCNF diode too low, fold nodes at 0.07 V.
  Fix: a longer nfet diode, fold nodes at ~0.2 V.
- **Bias ratios 20-50 % off.** Cause: L=2 lvt PMOS copies at different Vsd, and narrow-width effects
  between finger widths. Fix: unit fingers (W=1 L=2) for every VBP copy, a cascoded VBN source and a
  replica fold cascode under the VBN diode.
- **r_X 246 Ohm.** Cause: sink ro 4.4 MOhm near saturation's edge, L=1 cascodes. Fix: L=20 sinks,
  L=2 cascodes, pairs at L=3: 62 Ohm.
- **No convergence at all at ss.** Cause: nfet_01v8 at W=0.42 with L >= 19 um stops the ss model
  ("Pclm is not positive"). Fix: W=0.5 for every L=20 nfet.
- **18 deg of margin while sourcing.** Cause: the floating PMOS turns off, splitting GP and GN into
  two poles. Fix: a capacitor between GP and GN (before the Miller compensation above).
- **Quiescent current moved against the fold current.** Cause: the translinear loop keeps
  Iq x I_float constant. Fix: trim the tails, not the sinks.

## Servo

- **VCP collapsed (0.12 V), the top of FB's range lost.** Cause: two stacked standard-threshold PMOS
  diodes need ~1.7 V. Fix: a low-voltage cascode bias whose long top device is gated by VCP.
- **Tail ratio 1:84 for 1:120.** Cause: series stacks do not scale in the kit's BSIM4 models. Fix:
  every ratio is a count of equal fingers.
- **A 0.42/20 bias device gave 5.8 nA for 0.875 nA.** Cause: narrow-width effect. Fix: 2/10 fingers.
- **-0.66 pA into FB at tt.** Cause: ngspice's default gmin (1e-12 S) across every junction, ~0.9 pA
  a junction at 0.9 V. Fix: gmin = 1e-18 S in every simulation ([spice] options of the sign-off
  configuration).
- **1.5 pA into FB at ff_hot.** Cause: an odd finger count left an outer PMOS drain whose trench edge
  leaks 1.8 pA (PMOS leakage here follows perimeter), unmatched on the opposite node. Fix: even finger
  counts, and four copies of each FB cascode plus a dummy junction on PD: -0.026 pA.
- **FAST ratio 10-13.6.** Cause: VCM at 0.14 V at ff_hot (copies in triode at 16x) and the pair in
  moderate inversion. Fix: VCM diode W/L 2 (~0.3 V), pair 800/5: 14.3-15.1 (still short of 16).

- **Mirror nodes leak 2.7-2.8 % of their branch current at 70 C (budget 1 %, design review R3).**
  Symptom: `servo_leak` at ff_hot (`signoff sim benches/blocks/servo.toml servo_leak --corner ff_hot
  --schematic`) and at both 70 C crossings (`make crossings`): NS 2.67 %, NR 2.67 %, NSC 2.83 %,
  NRC 2.83 %; FB itself -0.077 pA, inside its 0.1 pA. Cause: the NMOS mirrors' drain junctions
  (8-finger L=20 devices) against branches of only 52-208 pA. Not fixed: the high-pass peaking's
  attempt 2 below (4x the OTA's currents) brought them to 0.55-0.79 % at ff_hot, but was not kept.
  With the split output (attempt 3 below) NS/NR read 0.24 % and the copies' nodes <= 0.48 %, but the split
  units' common sources NSC/POC 10.3 / 12.9 % and NSF/NSD 2.8 %: still open.

### High-pass peaking (project's row `hp_peak`, at most 0.5 dB)

**The whole amplifier's gain rises 2.10 dB above its 1 kHz value at 33 Hz (tt), 1.90 dB at ss_cold,
2.23 dB at ff_hot** (`signoff sim signoff/subcia.toml ac --corner tt`, figure `hp_peak_db`). Cause,
read from `servo_pm` at tt: past the 16.3 Hz crossover the loop's phase keeps falling (-112 deg at
crossover, -129 deg at 30 Hz, -146 deg at 50 Hz), as one pole at ~35 Hz would: the OTA's weak-inversion
mirrors (NS 5000 um2, NR 8000 um2, PD 10000 um2 of gate at 208 pA). A weak-inversion copy's pole over
the crossover is about CS / (the copy's gate capacitance x (1 + ratio)), whatever the branch current,
so with the copies' area held for offset only CS raises it. Measured from the tt loop gain: 0.5 dB needs
that pole about 6x higher (one pole at 12x the crossover gives 0.5 dB on its own). Options weighed:

- A zero: a resistor in series with CS would need 1/(2 pi 40 Hz x 15 pF) = 270 MOhm (840 000 squares
  of res_high_po), or 33 MOhm at 120 pF; a lead network at SENSE needs 2.7 MOhm with 100 pF. Not tried.
- A lower crossover alone: the pole-to-crossover ratio does not change when gm falls with the tail
  current (the mirror poles fall with it), and the high-pass row (5 Hz) leaves at most a factor 2.5.
- Smaller mirror gate area (tt, `signoff sim benches/blocks/servo.toml servo_dc --samples 20`, input
  offset sigma 0.215 mV): each group's share of that sigma, read by halving its area with the same
  seeds, is PD/PO 0.137 mV, NS 0.117 mV, pair 0.114 mV, NR 0.072 mV. Halving NS's area took the peaking
  to 1.60 dB, NR's or PD's to 1.89 dB (tt); halving all of them would cost ~40 % more offset for a
  factor 2, against the factor 6 needed, and the offset is already over its 0.15 mV allocation.
- CS and the OTA's currents together, mirror areas kept (hp corner and offset unchanged), tt:
  CS x2, x3, x4, x6, x8 gave 1.25, 0.91, 0.71, 0.50, 0.38 dB; at x8 (120 pF: 32 cap_mim_m3_1 and 32
  cap_mim_m3_2 stacked, 29 800 um2, over the OTA's devices) with the REF-side mirror at W/L 10 on half
  its area (L=14.4) 0.31 dB tt, 0.27 ss_cold, 0.36 ff_hot; servo_pm 86-87 deg; input offset sigma
  0.206 mV; junction leakage 0.05-0.4 % of each branch at ff_hot (2.8 % before). With FAST's 16x the
  tail then left saturation at ss_cold (34 mV, FAST ratio 10.6), mended by the pair at W/L 640 (same
  area) and 4x the cascode-bias current: ratio 13.4-14.5, FB range -330..+420 mV at ss_cold.
  Not kept: `outdc` lost operating points (tt 2 of 20 samples, ff_hot 4 of 20; `signoff sim
  signoff/subcia.toml outdc`), where every sample had converged. The tail at 8x alone loses them
  (a zero-offset op failed at ff_hot in 5 of 20 samples, 0 of 20 at the old sizes); ngspice's
  itl1 = 1000 with 50 gmin and source steps did not help, gmin = 1e-15 still lost one of 17. The
  tail at 2x and at 4x (all else as built) already loses the zero-offset op of the same sample
  (ff_hot sample 11), so the loss grows with the OTA's current rather than starting at 8x.
Kept then: the first-cut sizes, the row open at 2.10 dB (tt). They were the sizes built until attempt 3
below.

Since then the first-cut servo itself loses operating points at gmin stepping's fold (the section
"Operating points lost at a fold of gmin stepping"), so the variant was measured again against it,
the same commands on both, pre-amplifier extracted (`make layout` first), 20 fixed-seed samples:

| servo | outdc tt lost | outdc ff_hot lost | cmrr tt vcm 0.3 lost | hp_peak tt / ss_cold / ff_hot | hp corner |
|---|---|---|---|---|---|
| first cut (15 pF, tail 417 pA) | 4 (6, 8, 12, 13) | 5 (6, 12, 16, 17, 20) | 7 (4, 6, 8, 12, 16, 17, 20) | 2.10 / 1.90 / 2.20 dB (whole run) | 11.9-12.5 Hz (whole run) |
| attempt 1: 120 pF, OTA currents x8 | 3 (8, 9, 17) | 4 (6, 9, 12, 16) | 9 (1, 4, 5, 6, 8, 9, 16, 17, 20) | 0.32 / 0.29 / 0.36 dB | 15.7-16.9 Hz |
| attempt 2: 120 pF, OTA currents x4 | 3 (6, 8, 12) | 4 (6, 12, 16, 20) | 6 (4, 6, 8, 16, 17, 20) | 0.35 / 0.31 / 0.38 dB | 7.9-8.5 Hz |

Commands: `signoff sim signoff/subcia.toml outdc --corner tt,ff_hot --samples 20 -j 2`, `signoff sim
signoff/subcia.toml cmrr --corner tt --samples 20 --at vcm=0.3 -j 2`, `signoff sim
signoff/subcia.toml ac servo_pm --corner tt,ss_cold,ff_hot -j 2`, each from a tree holding that
servo. The first cut's cmrr losses are the last whole sign-off run's sample for sample, its outdc
losses the same in count. Where every run of a
sample converged, the figures barely move: worst out_dc 12.1 mV (first cut), 11.3 (attempt 1),
11.5 (attempt 2), all at sample 14; worst cmrr at tt vcm 0.3 78.6, 78.7, 78.7 dB (sample 2).

- **Attempt 1**, the 120 pF, 8x-current variant above as a whole (`git show ceebae5^:cells/servo.sch`):
  peaking met at the three corners, servo_pm 86.3-87.3 deg (crossover 15.9-17.7 Hz), gain 39.74-40.06
  dB, upper corner 16.5-20.5 kHz. One lost run fewer than the first cut in each outdc run but two
  more in cmrr (samples 1, 5 and 9 lost, 12 found). Not kept: it loses more on one of the runs.
- **Attempt 2**, the same 120 pF (32 cap_mim_m3_1 and 32 cap_mim_m3_2 stacked) and mirror areas (REF
  side at W/L 10 on half its area), with half attempt 1's currents: normal tail 4 fingers (1.67 nA),
  FAST tail 64 fingers (16x), cascode bias 4 fingers (1.67 nA, still twice the diode branches' 0.83
  nA). A weak-inversion copy's pole and the loop's crossover both scale with the current, so their
  ratio, and with it the peaking, rests on CS over the copies' gate area alone: the peaking stays
  within 0.03 dB of attempt 1's while the high-pass corner halves to 8 Hz, inside its 5-50 Hz. Every
  run above loses no more operating points than the first cut, and the cmrr run's six are a subset of
  its seven. servo_pm 86.5-87.4 deg (crossover 8.1-9.0 Hz), gain 39.71-40.02 dB, upper corner
  16.7-20.7 kHz. The rest at these sizes (`signoff sim signoff/subcia.toml ...`, pre-amplifier
  extracted): outdc at ss_cold (20 samples) loses sample 17, as the first cut does, worst 11.8 mV
  (12.6 first cut); cmrr at tt vcm 0.7 (20 samples) loses samples 6, 7, 8, 9, 12, 13, 16, 17 and 20,
  the first cut's nine in the last whole run, worst 78.3 dB; noise 8.87 uVrms tt, 8.62 ss_cold (9.61,
  9.24 in the last whole run: the servo's noise reaches the input as f_hp/f); idd 14.83 uA tt; startup
  316 / 500 / 139 us (tt, ss_cold, ff_hot); func 39.79-39.98 dB, THD at most 0.145 % (ff_hot), both
  vcm ends, three corners; xloop_pm worst 53.7 deg (DDCC3, ff_hot), 58.6 tt, 63.2 ss_cold; iref_absent
  0.37 / 0.61 uA (ss_cold, ff_hot; not run at tt). Settle from enable (`settle --corner tt`, FAST tied
  low) 244.3 ms, against 128 ms in the last whole run and the 300 ms limit: the factor of ~2 is what
  the slew rate of CS predicts (the copy's largest current, 0.42 nA into 120 pF, 3.5 V/s, against 104
  pA into 15 pF, 6.9 V/s); the waveform was not probed for it. The servo block (`signoff sim
  benches/blocks/servo.toml servo_leak servo_dc --corner ff_hot --schematic`): gm 5.97 nS, FAST ratio
  14.5, mirror nodes leak 0.55-0.79 % of their branch current (2.7-2.8 % before), FB's junctions
  -0.077 pA as before; input offset sigma 0.215 mV at tt (`servo_dc --samples 20`). The planted
  faults, run alone (`signoff run signoff/subcia.toml --only faults -j 2`), still fail their rows
  (func_gain -64 dB tt, -82 dB ss_cold with the servo's inputs swapped; iref_absent_peak 29 uA with
  the hold's pull-up gates on VDD; the swapped fault's ff_hot runs had not ended), but the check
  itself ended in ERROR: run alone it starts a clean run of every row on one core, which was stopped
  (exit 143) after 1410 s, before it ended. The check is left to the whole sign-off run. Not kept,
  though it meets `hp_peak` at the three corners: the specification describes the servo as an OTA
  whose transconductance is near 1 nS, on cap_mim_m3_1, and attempt 2 runs at 6 nS on a capacitor
  that stacks cap_mim_m3_2 over cap_mim_m3_1 (120 pF on cap_mim_m3_1 alone is ~60 000 um2, two thirds
  of the drawn pre-amplifier); it also takes the settle row's margin from 172 ms to 56 ms, with FAST
  still tied low. A change of the servo's place in the specification is not the project's to make;
  the row stays open with attempt 2's figures as the best.
- **With the KLU solver** (`option klu`, as the long benches now select it; the same three commands, each
  servo): first cut outdc tt 4 lost (6, 8, 12, 13), ff_hot 5 (6, 9, 12, 16, 20), cmrr tt vcm 0.3 8
  (4, 6, 7, 8, 12, 16, 17, 20); attempt 2 outdc tt 3 (6, 8, 12), ff_hot 6 (6, 9, 12, 16, 17, 20), cmrr
  6 (4, 6, 8, 16, 17, 20). Attempt 2 loses 15 of these 60 runs against 17, but one more than the
  first cut in the outdc ff_hot run (sample 17), so under these options it does not lose fewer in
  every run; worst figures where every run converged as above (11.5 mV, 78.7 dB).
- **Attempt 3 (built): the mirrors at 16x the current, each side's output divided by current-splitting
  units.** The pole-to-crossover ratio of a weak-inversion mirror node is its current over the crossover's
  output current, times CS over the node's gate capacitance; the ratio only rises if the mirrors carry many
  times the current that reaches FB. Tail 16 fingers (6.7 nA; FAST 280 fingers, 17.5x), mirror areas as the
  first cut, so the diodes carry 3.3 nA and their poles sit near 1 kHz (NS) and 0.8 kHz (PD, NR). Each
  side's 1/4 copy (0.83 nA into NSC, POC) is split by 22 equal common-gate units with one gate bias (VSN,
  VSP): one unit feeds FB through the minimum cascode (MNSC, MPOC), 21 go to the rail through 21 copies of
  that cascode, so every unit sees one Vds and FB gets 38 pA a side (gm 1.05-1.2 nS). The units' gate-source
  capacitance loads NSC and POC (~0.6 fF per um2 of NMOS unit, ~0.23 of PMOS): that node's pole is a unit's
  current over its own capacitance, so the unit's area (its offset) and CS set it, not the split count. Pair
  4000/2.5 (W/L 1600, 10000 um2) for the tail's headroom at FAST; CS 10 units (18.6 pF). Split gates from
  low-voltage (Sooch) references: a diode at the units' density over a long triode device gated by it (VSNM
  ~0.2 V, VSPM ~0.2 V below VDD); the cascode gates VCN/VCP from dense diodes on those nodes; MNRC and MPDC
  at the units' density on VSN/VSP, so NRC = NSC and PDC = POC. The VSN and VSP branches run at 6.7 nA (16
  and 8 fingers) so the units' gates settle ~2-3 ms after IB. Figures, schematic (`signoff sim
  signoff/subcia.toml ac servo_pm --corner tt,ss_cold,ff_hot -j 1`): hp_peak 0.370 / 0.339 / 0.386 dB (tt /
  ss_cold / ff_hot), hp_corner 9.32 / 8.73 / 9.52 Hz, servo_pm 87.3 / 87.6 / 86.9 deg (crossover 8.9-10.0
  Hz), gain 39.93 / 39.94 / 39.62 dB, upper corner 18.5 / 16.7 / 20.8 kHz. The servo block (`signoff sim
  benches/blocks/servo.toml servo_dc servo_leak servo_ac servo_sw servo_tran --corner tt,ss_cold,ff_hot
  --schematic`): gm 1.148 / 1.205 / 1.052 nS, FAST ratio 15.4 / 14.5 / 15.8, systematic offset 0.021 /
  -0.010 / -0.003 mV, A0 >= 81.4 dB over FB = VMID +/- 0.27 V, FB range -340..+290 mV at ss_cold, supply
  0.080 uA (tt, IB included); closed-loop settling of a 0.18 V step 91 / 99 / 85 ms with FAST = 0 (60 / 64 /
  55 ms before: slew 76 pA into 18.6 pF against 104 pA into 15 pF) and 5.6 / 6.4 / 5.1 ms with FAST = 1 (4.1
  / 4.4 / 4.0). At the crossings (`signoff sim benches/blocks/crossings.toml servo_leak servo_dc --corner C
  --schematic`, doc/crossings.md) every servo row holds but the leakage rows below; the tightest, FB range
  -280..+280 mV (budget +/-270) and A0 81.4 dB (>= 80), at ff_hot_lv_rchigh and ss_cold_rclow. Settle from
  enable (`signoff sim signoff/subcia.toml settle --corner tt`, the settle logic's FAST): 27.6 ms (54.1 ms
  before); OUT's mean is at VDD/2 12 ms after EN and dips 17 mV when FAST ends (~0.5 V before). Output DC
  (`signoff sim signoff/subcia.toml outdc --corner tt --samples 20 -j 1`, pre-amplifier extracted): worst
  11.8 mV where runs converged; 2 of the 40 runs lost at gmin stepping (sample 6 at -30 mV, sample 13 at +30
  mV; the first cut lost 4 samples there), and the samples' random draws moved with the servo's netlist, so
  they do not compare one for one.
  The rest of the amplifier at these sizes (`signoff sim signoff/subcia.toml ...`, pre-amplifier extracted):
  noise 9.01 / 8.74 uVrms (tt / ss_cold; the servo's share 2.80 uV at tt), idd 14.85 uA (tt), startup 372 /
  500 / 329 us (tt / ss_cold / ff_hot; 316 / 500 / 139 with attempt 2), iref_absent 0.373 / 0.607 uA
  (ss_cold / ff_hot), xloop_pm worst 51.2 deg (DDCC3, ff_hot; 56.4 tt, 60.8 ss_cold, against 53.7 / 58.6 /
  63.2 with the 4000 um2 pair: the larger pair's gates on TAP and VMID); `make model` met its rows (model
  against transistors 0.024 dB at 1 kHz; the model's peaking 0.378 dB against 0.370). Not run at these
  sizes by then: cmrr, func, bypass, outdc at ss_cold and ff_hot, the planted faults (all run since:
  the sign-off run on 8d38617 and `make bypass`, README).
  Costs, not fixed:
  - Input offset sigma 0.295 mV against 0.212 mV for the first cut, 60 fixed-seed samples each at tt
    (`signoff sim benches/blocks/servo.toml servo_dc --corner tt --samples 60 --schematic`; the built cell
    and the same cell with the split gates' branches at 0.83 nA alike). The FB-side unit's threshold counts
    in full (in weak inversion every device whose current sets the output does), so each side's unit adds an
    offset term (~0.12 mV NMOS 720 um2, ~0.13 mV PMOS 1480 um2). Larger units cost peaking: 54/20 and 110/20
    units gave 0.42 / 0.43 dB (tt / ff_hot; the largest of 1/(1+T) with servo_ac's loop gain T, in a copy of
    that deck, which read 2.11 dB for the first cut against the whole amplifier's 2.10) for an estimated
    0.28 mV. A 20-sample run of an earlier bias read 0.168 mV: the netlist's order decides which device
    draws which random number, and 20 samples do not pin sigma. Each side's 21 dumped units are one
    instance with m=21 (MXND, MXPD), and ngspice gives an m= instance one mismatch draw, where 21
    separate units would average 21: the split's simulated offset term is pessimistic by up to ~1.4x.
    No run with 21 separate instances was made.
  - Leakage at ff_hot: NSC 10.3 %, POC 12.9 %, NSF 2.83 %, NSD 2.83 % of their branch currents (budget 1 %),
    every other node <= 0.48 % (NS/NR 0.24 %, 2.7 % before). The kit's junction leakage at 70 C is ~0.06 pA
    per um of diffusion width (NMOS drains and sources, PMOS sources; PMOS drains ~100x less), so a node's
    share is the units' width over their 38 pA each: 1 % needs units narrower than ~6 um (at L = 20, the
    longest the models take, ~120 um2: ~0.25-0.4 mV of offset each). The same bound holds for any output
    device at ~40 pA (the first cut's MNS2, 50 um wide, was at 2.8 %). Net effect at FB: both sides' share
    (one unit's junctions each) balanced by the PMOS units' width (2.05x the NMOS units'); FB's balanced
    current 0.002 pA at ff_hot, 0.013 pA at ff_hot_lv_rchigh (offset 0.012 mV). At 2.7x the width it read
    1.05 pA (offset -0.89 mV).
  - Area: 22 x (720 + 1480) um2 of split units (48 400 um2) and the 10 000 um2 pair devices.
  Failures on the way, each fixed in the built cell:
  - Dumped units' drains on the rails without cascodes: systematic offset -0.41 mV (tt), the FB-side unit at
    ~0.13 V of Vds against ~1.4 V. Fix: the 21 cascode copies, NSD = NSF and POD = POF.
  - MNRC/MPDC left as 4 copies of the FB cascodes at 16x their density: NRC 70 mV above NSC (ss_cold),
    systematic offset +0.30 mV (tt). At the units' density with W/L 64 (80/1.25): +0.10 mV, but once NSC was
    lowered NRC read 0.13 V at ss_cold (0.06 V with FAST): MNR2 in triode, FAST ratio 13.5, offset +0.17 mV.
    Fix: W/L 160 (200/1.25, 8 fingers): NRC 0.18 V at ss_cold, offset within 0.03 mV at every corner.
  - The references' triode parts first as stacks of 8 x 0.6/20 (NMOS) and 2 x 1/10 (PMOS): NSC 0.32-0.36 V,
    NSF 0.45-0.54 V, POF 0.5 V below VDD at ss_cold; FB's range -210..+190 mV and A0 64 dB at VMID -/+ 0.27
    V (ss_cold), short of the crossing rows' +/-270 mV. Fix: single triode devices 4/20 and 10/20 (NSC ~0.2
    V, POC ~0.2 V below VDD); lowering NSF instead (a less dense VCN diode) cost A0 (77.7 dB), the split
    units nearing triode.
  - FAST ratio 13.2-13.5 at ss_cold (tail Vsd 63-69 mV at 17x the current). Fix: pair W/L 1600 and the FAST
    tail at 280 fingers (17.5x): 14.4-15.8. A low-Vt pair gave 15.0 but offset sigma 0.296 mV (20 samples)
    and was not kept.
  - Settle from enable 98 ms (`signoff sim signoff/subcia.toml settle --corner tt`; 54.1 ms before), OUT
    held at 1.77 V until 13 ms after EN and the servo moving only as FAST ended: the units' gates (~50 pF on
    VSN, ~100 pF on VSP) charged from 0.83 nA, 14 / 17 ms after IB to within 10 mV (a scratch transient of
    the cell from an IB step). Fix: VSN and VSP branches at 6.7 nA, their diodes (W/L 256, 512) and triode
    devices (3 x 4/20, 3 x 10/20) scaled to keep the levels: 2.0 / 2.8 ms.
  - servo_sw at ss_cold with the OTA off: the operating point from zero converged, with no stepping and no
    error, on a state where VDD sank 23 uA (idd_short_ua -23.6, iota_off 153 pA); every OTA node sits at
    femtoamp currents there. Fix (bench): `.option itl1=500`; at 500 Newton iterations every corner reaches
    the physical state (idd 0.069 uA, ron 264 kOhm at ss_cold as before). The bench does not check its
    operating point, so a non-physical one still passes: open.

## Bias, divider, SHORT logic

- **Fatal "Pclm not positive" at ss.** Cause: nfet W 0.42-0.55 at L 8-20 um. Fix: W >= 0.6 at L=20.
- **IB copies 37 % high (one W=5 device), +/-6 % over corners (W=5 nf=5).** Cause: narrow-width
  effects against the W=1 reference. Fix: five separate W=1 units: within 0.07 %.
- **Mirror mismatch sigma 3.3 % (5x), 4.8 % (1x) with 1/10 units.** Cause: weak inversion on 10 um2.
  Fix: L=20 units: 1.9-2.1 % and 2.9 %.
- **Supply current from transients jittered +/-15 %.** Cause: default charge tolerance at nA levels.
  Fix: tighter reltol, abstol and chgtol in that block bench, 50 us averages.
- **RDY glitched high during the supply ramp.** Cause: DET starts at 0 V (reads as present) and the
  pull-up is off below |Vtp|. Fix: 100 fF MIM from DET to VDD.
- **23 nA drawn at ff_hot with IREF open.** Cause: minimum-L NOR PMOS leakage at 70 C. Fix: logic at
  L=0.5: 0.03 nA.
- **RDY thresholds at ss_cold next to the 1 GOhm leak, hysteresis collapsing.** Cause: a cascoded
  detection copy of another L drifting 16 to 26 in ratio over corners. Fix: an uncascoded 12-finger
  copy of the unit, an 11-segment pull-up with 4 bypassed.

## CMRR under mismatch and with electrode offset

**CMRR 53.8 dB at ss_cold, vcm 0.3 V (locked row `cmrr_50hz`, at least 66 dB), 58.1 dB at tt,
56.9 dB at ff_hot; with +/-30 mV of electrode offset (the project's row `cmrr_50hz_offset`) 50.5 dB;
and 8 of 120 cmrr runs without an operating point** (`signoff run`, 20 samples a corner, before the
fixes below). Cause, read from the operating points of the worst sample at vcm 0.28, 0.30 and 0.32 V:
DDCC1's pull-up copies MXP/MZP sat at Vsd 17 mV, deep in triode (their cascode gate VCPZ from the L=8
diode MPZ leaves them ~35 mV at best), so the Z1 copy moved 2.7 nA per 20 mV of common mode while
X1 followed the input (DDCC2's moved 0.2 nA); with offset the sinking DDCC's pull-down copies MXN/MZN
sat at Vds ~63 mV as well, and the L=2 pull-up cascodes saw drains ~0.6 V apart (DIBL).

**A second DC state: VMID at 1.21-1.30 V instead of 0.81 V (ss_cold), OUT at the rail.** Found by
reading the operating points of runs whose CMRR came out at 29-39 dB. DDCC3's pull-up was fully on
(GP at 0.02 V) and sourced ~4 uA into VMID through R4 and R3; DDCC4's pull-down was fully on too but
could sink no more than its cascode allowed with its gate at VCNZ (~0.5 V); the servo OTA's inputs at
1.3 V were beyond its input range, and FB sat at 0.06 V, which held DDCC3 saturated. Start-up with
SHORT avoids this state, but a DC solver finds it, and so could a large disturbance. Fix: DDCC4 (the
VMID follower) has no Z to match, so its X devices drive VMID directly with no cascode: its sink is
then its full pull-down. The cmrr bench also fails a run whose operating point has VMID more than
50 mV from VDD/2.

Attempts, each in `cells/ddcc.sch` (DDCC1-3) and run with `signoff sim ... cmrr --corner ss_cold
--samples 20 --at vcm=0.3` (worst of the 20 samples):
1. VCNZ source MB3 W 0.42 -> 1 with MNZ L 8 -> 16 (VCNZ +0.14 V), MPZ L 8 -> 16 (VCPZ -0.09 V),
   MXPC/MZPC L=2 W=8 -> L=4 W=16. Without mismatch the differential change for -20 mV of common mode
   fell from 28.7 to 1.2 uV (tt) and from 64.2 to 0.15 uV (ss_cold); with mismatch the operating point
   failed in 9 of 20 samples, and once the benches tried Newton first (below) 10 of 20 failed and
   three more landed in the latched state above (29-39 dB).
2. As 1 with MPZ L=12: 5 of 20 samples without an operating point (Newton skipped).
3. As 1 with MPZ left at L=8 (Newton first): 1 of 20 without an operating point; CMRR 63.9 dB, with
   offset 64.4 dB.
4. As 3, with DDCC4's X cascodes removed (the latch fix): every sample converges in the working
   state; CMRR 63.9 dB, with offset 64.1 dB. Kept.
5. As 4 with MPZ L=16: 1 of 20 without an operating point; CMRR 64.4 dB, with offset 62.2 dB.
Kept: attempt 4. Both rows stay open at ss_cold with these figures (the whole run's are in the
README). What is left: in the worst sample DDCC1's MXP still sits at ~17 mV, because VCPZ is shared
by the X and Z cascodes and set by one diode at a fixed current, while the pull-up's current moves
with the class-AB quiescent point under mismatch. A next try is a VCPZ that tracks the pull-up's
own current (a replica of MXP with its cascode, in the way VABP's stack replicates MABP), so the
copies keep ~0.1 V at every quiescent point.

**The terms of the common-mode error, and three changes of design.** The cmrr bench splits Acm at the
worst point of the swing into three terms, each printed as the CMRR it alone would give: `cm_pairs`
(X1 - X2, the DDCC input pairs), `cm_copies` (the Z copies: VOP - VOM less twice X1 - X2) and
`cm_stage2` (DDCC3, the servo, VMID), with `vds_margin_mv`, the least Vds - Vdsat of any X or Z copy
device over the run. On the worst sample of the design above (ff_hot, vcm 0.3 V, sample 3; 59.6 dB,
with offset 55.6 dB): pairs 62.5 dB, copies 70.6 dB, second stage 126 dB; with -30 mV of offset,
pairs 56.6 dB. Read from its operating points (`signoff sim` run folders re-run by hand):
- Pairs: DDCC1's own error moved 1.2 mV/V at vcm 0.34 V but 3.5 mV/V at 0.26 V (6.5 mV/V with
  -30 mV of offset). The lvt pair's n-well sat on its tail, so at ff_hot the tail was only ~0.21 V
  above the gates; with the fold nodes at 0.28 V the pair's Vds fell to 0.19 V at the bottom of
  the range and its offset followed the common mode.
- Copies: every pull-up copy was in triode (Vsd 6-110 mV against Vdsat 0.1-1.1 V). VCPZ came from
  a diode at a fixed current, so Vsd(MXP) = Vsg(MPZ) - Vsg(MXPC), and that difference collapsed as the
  pull-up's current rose: with the class-AB quiescent point under mismatch (0.38 to 0.77 uA in the
  two DDCCs of that sample) and with offset (1.1 uA).

Three changes of design, each run on the same probe set (`signoff sim` of the cmrr bench on dev
netlists: samples 1-5 at tt, ss_cold and ff_hot; the mismatch draws follow instance order, so each
change that adds devices draws new samples):
1. The input pairs' n-wells on VDD: the body effect lifts the tails ~0.25 V, and on the worst sample
   the pairs term went from 62.5 to 97 dB. Probe set, vcm 0.3 and 0.7 V: CMRR at least 64.2 dB
   (ss_cold), with offset 60.7 dB; the copies term now set both; 2 of 30 runs found no operating point.
2. As 1, with the pull-up copies widened (MXP/MZP W 5 -> 20) and VCPZ tracking the pull-up's own
   current (MRP, a 1/10 replica of MXP, mirrored by MRN/MRN2 into VCPZ's diode, now L=4), the
   cascodes MXPC/MZPC at W/L 16; the pull-down copies and their cascodes doubled in width; the
   class-AB replicas MDP1/MDN1 scaled to keep the quiescent point; MNZ at 0.6/12. Trials on the way
   (ff_hot, samples 1-3): a 1:20 replica ratio raised the quiescent current and took the offset CMRR
   from 61.7 to 58.0 dB; with a fixed VCNZ the 0.23 V at the sinking X could not be shared (MNZ 0.42/16:
   MXNC 3 mV of margin; 0.84/8: MXN 15 mV). Probe set, both vcm: CMRR at least 69.2 dB (ss_cold,
   vcm 0.7 V), with offset 65.8 dB (ss_cold, vcm 0.3 V: the sinking DDCC's pull-down, 43 mV); 1 of 30
   runs found no operating point.
3. As 2, with VCNZ tracking the pull-down's own current as well (MRNN, a 1/20 replica of MXN, mirrored
   by MRPP/MRPP2 into VCNZ's diode MNZ, lvt 0.42/4; L=6 left MXNC 20-33 mV at ff_hot, L=5 31-42 mV).
   Probe set at vcm 0.3 V: CMRR at least 76.3 dB, with offset 69.7 dB (ff_hot), least margin 43 mV
   (MXNC), every run converged. Kept; the whole run's figures are in the README.

**ngspice's transient operating point gave figures that were not an operating point.** Symptom:
with `optran 0 0 0 100n 10u 0` (or 2u, 100u) the failing samples of attempt 1 "converged", and the Z1
current read 0.06, 3.2, -2.6 or -1.5 nA depending on the transient's length, where the true value is
~900 nA with 30 mV of offset. Cause: the transient op reports the state at the end of its transient;
the servo's integrator and the bias loops are far from settled after microseconds. Fix: none taken;
the benches keep transient op off (a zero step) and a run whose operating point fails, fails.

**Operating points lost with Newton skipped.** Symptom: a mismatch sample's first operating point
failed in dynamic gmin stepping and in source stepping, while plain Newton from the initial guess
converged at once. Taken to be caused by `optran 1 1 1 0 10u 0` setting noopiter, and changed to
`optran 0 1 1 0 10u 0` in every bench. That reading was backwards (see the next note): ngspice's
`optran` sets noopiter when its first argument is 0, so every bench since then skips the plain
Newton attempt and starts with dynamic gmin stepping, then source stepping, never a transient. The
benches' comments now say so.

**Operating points lost at a fold of gmin stepping (cmrr, outdc; whole run: 5 of 120 cmrr runs).**
Symptom: `signoff sim signoff/subcia.toml cmrr --corner tt --samples 20 --at vcm=0.3` lost samples
6, 9, 10 and 15 (mismatch draws since the bias-absent hold); a `dc` sweep of vcmsrc in 0.3 mV steps
needed gmin stepping at every point and failed at one. What was measured (schematic, tt, copies of
those run decks under build/, `set ngdebug` for the gmin trace):
- `optran 0 ...` skips Newton: on a one-transistor deck `optran 0 1 0` starts gmin stepping at once,
  `optran 1 1 0` does not. With the kit's `ngbehavior=hsa`, ngspice also solves each `dc` point, and
  the op of each `.ac`, from scratch (no warm start), so "gmin stepping at every point" is how the
  simulator runs, not a sign of an ill-conditioned solution. Plain Newton from scratch diverges even
  on one DDCC with ideal sources.
- At the solution no node floats: rshunt 1e15 -> 1e14 Ohm moved no node by more than 0.6 mV, all of
  it through FB's intended leakage path (OUT +0.57 mV). Looser vntol, reltol or abstol, 1000
  iterations, other pivot tolerances or KLU did not help.
- The gmin trace of a failing op (sample 10, vcm 0.3) shrinks its step to nothing at a fixed shunt,
  2.6157e-9 S (3.3418e-9 S for sample 9 at vcm 0.32): a turning point. Ops with a fixed rshunt on
  either side of it (sample 9) show the branch that ends there: X1, X2, VOP, VOM, VMID and X3 at ~1.79 V, OUT
  at 1.77 V and FB at 0 V, the whole amplifier latched at the top rail; past the fold VMID is
  0.87 V. The branch exists only with the stepping's large shunts on every node: they pull each
  class-AB gate GP to ground (pull-ups fully on), hold each DDCC's hold node HD near 0 V (its 45 nA
  pull-up loses against the shunt, so the bias-absent hold never acts) and leave the pA servo
  unable to hold FB, so DDCC3 saturates into VMID while DDCC4, its bias partly shunted away, cannot
  sink it: the latch mechanism of the note above, which the final circuit no longer has. Newton must
  jump the whole amplifier from the fold to the working branch; whether it lands depends on the
  sample and even on the last bits of a source (`alter vcmsrc dc = 0.3` failed where 0.2999999 and
  0.3000001 converged). A second steep stretch follows at 1e-10 to 1e-11 S, where the servo wakes and
  FB moves from 0 to 0.9 V.
- Source stepping never rescued a run: it stops at 1.55 % of the supply (28 mV), with Newton
  swinging 16 uV at the servo's POC node (between XMPO and XMPOC, fA currents, Vds near 0), above
  the 3.6 uV that reltol and vntol allow there.
- The hard cases are fixed per sample and offset: of the 9 ops of each sample (offset 0, +30, -30 mV;
  vcm 0, +20, -20 mV) samples 6, 9, 10 and 15 fail at offset 0 and -30 mV, never at +30 mV; the other
  16 samples converged in all 144 ops. Failures out of those 36 hard ops: as the benches run, 8;
  Newton first, 10; gminfactor 3, 4; 30, 9; gmin 1e-15 S, 4; gmin 1e-12 S, 1 (but 0.9 pA into FB,
  over its 0.1 pA budget); the servo tail kept on through SHORT, 6; 1 GOhm or 10 MOhm from FB to VOM
  (test only), 8 and 13; RDY's hysteresis switch held off, 8; SHORT gated by EN and BYP but not RDY
  (test only, not a circuit the product may have), 0.
- A retry inside the deck (Newton first, then gminfactor 3 and 30) gave every one of the four
  samples all nine operating points, but the failed first attempt's ngspice error voids the run in
  `signoff`, as it should, so it was not kept.
Fix so far: `gminfactor=3` in the sign-off's options (after the DDCC's CMRR changes, cmrr at tt,
vcm 0.3 V, samples 1-10 on the schematic: 1 run without an operating point against 2 with the
default 10, same run time); the rows stay open with the operating points that still fail. The cmrr bench now also
checks the status of its second `.ac` (differential gain), and the outdc bench checks the working
state (VMID within 50 mV of VDD/2) as the cmrr bench does. What remains is a circuit whose
gmin-stepping path has no fold: a defined state, under large shunts, for the DDCCs' class-AB gates
and for FB, or a SHORT held until the servo's own bias is present, as the DDCC hold senses its own.

**The fold, read again on the extracted pre-amplifier; the attempts that did not close it.** Run
folders: the 30 cmrr runs without an operating point of the last whole sign-off run (commit 71033c4),
re-run by hand with `SPICE_USERINIT_DIR=<run>/spice ngspice -b run.sp`, their decks edited as said.
- Where it folds (tt, vcm 0.3 V, sample 6, offset +30 mV): ops with a fixed rshunt (each through its
  own gmin stepping) show the latched branch from 1 MOhm to 500 MOhm: VMID 1.79 V, OUT 1.80 V, FB at
  0 V, DDCC3's gate GP at 1-3 mV. At 1 GOhm VMID is back at 0.89 V with OUT and X3 still at the rail
  (FB 10 uV: the pA servo cannot hold FB against the shunt), and at 10 GOhm the op fails. In the
  latched state DDCC4's folding nodes FA and FB both sit at its tail (1.70 V): its sink bias VBN is
  42 mV low under the shunt, the sinks (3.5 IB each, against 2.75 IB tails) no longer carry the
  tails, M11 and M12 are cut off, nothing drives GP, the shunt pulls it low and the pull-up MXP holds
  VMID at the rail. RDY is high and SHORT low along the whole path (RDY 1.56 V already at 1 MOhm).
- Attempt 1, nodesets with Newton first: `.nodeset` on every node from the mismatch-free op at tt,
  vcm 0.3 V, offset 0 (606 nodes, written by ngspice's `wrnodev`) and `optran 1 ...`. The failing op
  above converged by Newton in 2 s, to the working state. Over the 30 failing runs: 5 rescued (all
  tt, vcm 0.3 V); at the other corner and common mode Newton left the nodeset and gmin stepping
  failed as before. Without the pre-amplifier's inner nodes the nodeset did not rescue even the one
  op. Not kept: it rescues only where the nodeset is close, and its values would have to follow each
  corner, common mode and offset.
- Attempt 2, gmin stepping in smaller steps: gminfactor 1.5 rescued 3 of the 30 runs, 1.2 rescued 6.
  Not kept (the other 24-27 still fail, and smaller steps are slower).
- Attempt 3, SHORT held until a pA-level current can lift a node against the stepping shunt (a test
  only: a 300 pA source into a node SOK that gates a pull-up on SHORT, as a copy of the servo tail's
  417 pA would, so that SHORT releases below ~0.4 nS of shunt, past the fold): the 9 failing runs
  (all ff_hot) that finished before the test was stopped still failed, and a sample that converged
  before (tt, vcm 0.3 V, sample 1) failed too. An earlier form of the same test had the gate's sense inverted (SHORT held in the working state):
  every run converged, but that is the DC-coupled amplifier, not the product. Not kept.
- A size trial after these (test only): DDCC4's VBN diode branch (MB1, MB1C, MNBC, MNB) at 4x width, the
  sinks' mirror ratio and every density kept, so that the stepping shunt takes a quarter of the share
  of its current: all 21 runs that finished failed, the two converging samples among them included.
- More Newton iterations a gmin step (`itl2`, default 50; dynamic gmin stepping halves its step when a
  step takes over three quarters of it): itl2 = 1000 found the failing op above (50 s for that one
  op), but over 19 finished runs of the 30 only 3 were rescued, a converging sample (tt, vcm 0.3 V,
  sample 1) failed, and converging runs took ~300 s instead of ~60 s. Not kept.
- Source stepping alone (gmin stepping off, `gminsteps=0`), vntol 1e-4: the supply climbs to 28.9 %
  (0.52 V) and stalls there, about where the bias-absent holds and RDY's hysteresis switch: those
  are deliberate positive-feedback detectors, so the supply path has turning points of its own.
- The fold current's margin (design review D3: it is the difference of 14 NMOS sink units and 11
  PMOS tail units, 0.75 IB): in the run decks, DDCC3's and DDCC4's sinks MSA/MSB at 18 units (fold
  current 1.75 IB) rescued 14 of the 30 runs and lost 1 of 10 that had converged. Built in both DDCC
  schematics (all four DDCCs, the layout's sink rows at 2 x 9 fingers): the pre-amplifier grew from
  90 468 to 111 680 um2 (the L=20 sink rows set its width) and its extracted gain (`signoff run
  signoff/preamp.toml`) fell to 12.98 dB at ff_hot (15.06-16.06 dB). On the schematic (`signoff sim
  signoff/preamp.toml preamp --schematic`, a scratch clone) the gain at ff_hot read 13.52 dB against
  15.42 dB at the old sizes (tt 15.40 dB); with the fold mirror M7-M10 (sized for ~0.1 V of Vdsat
  at the old fold current) at twice its width it came back to 14.56 dB (tt 15.50, ss_cold 15.51),
  still short: the mirror's headroom is part of the cause, not all of it. In that op DDCC1's GP - GN
  was 1.36 V against 1.29 V at the old sizes (the floating class-AB source carries the extra fold
  current), so the output stage idles lower; that this sets the rest of the loss was not shown.
  Reverted; a larger fold current needs the fold branch re-sized with it (the mirror, and what else
  limits at ff_hot), and a sink row of shorter or stacked units to keep the area.
The rows stay open with the figures of the runs that converge.

**The latched state is not a state of the circuit; the operating points from a power-up.** What the
power-up runs show (cmrr and outdc decks, pre-amplifier extracted, KLU, one thread): a transient
from nothing (VDD and EN ramped from 0 V, every node at 0 V, leads at vcm, CLK held low so that
FAST stays 0) ends in the working state in every sample, those that gmin stepping lost included
(first-cut servo, tt vcm 0.3 V samples 4 and 6: all nine operating points found, CMRR 82.98 and
86.39 dB). The latched branch exists only under gmin stepping's shunts, which collapse each DDCC's
nA-level sink bias VBN so that nothing drives GP. Fix: the cmrr and outdc benches power the
amplifier up (`benches/inc/powerup.spice`), write the end state with `wrnodev`, read it back as
`.nodeset` lines of a second pass of the same deck (`benches/inc/nodeset_pass.sh`), and find every
operating point by plain Newton from there. The other benches still find theirs by gmin
stepping: with the first-cut servo ac, noise, servo_pm, xloop_pm, idd, func, startup, iref_absent
and the model's benches found them at the three corners without `gminfactor=3`, so it left the
sign-off options; with the split-output servo the sign-off run on 8d38617 (without it) found every
one, but `make test`'s servo_pm on the schematic (tt) found none, and with `gminfactor=3` it does
(the fresh-clone CI of 844b2bf failed there), so the option is back. With the first-cut servo, runs that had converged before
read the same CMRR to the printed digits (tt vcm 0.3 V samples 1, 2, 3, 5): the second pass draws the
same mismatch (`.option seed` is in the deck). Every run was then measured (first-cut servo, 10 us
ramp, 250 ms, trapezoidal rule; `signoff sim signoff/subcia.toml cmrr --corner tt,ss_cold,ff_hot
--samples 20 --at vcm=0.3,0.7 -j 4`): 120 of 120 cmrr runs, worst 72.57 dB, with offset 68.74 dB;
outdc (`--corner ss_cold,ff_hot --samples 20`) 40 of 40, worst 12.55 mV; another draw of samples
(`--seed 7`, tt, vcm 0.3 V, cmrr and outdc) 40 of 40, worst 80.13 dB, 74.13 dB and 8.94 mV. Figures
with the built servo are in the sign-off run (README); another draw with it (`--seed 7`, tt and
ss_cold, vcm 0.3 V, cmrr and outdc, 1 us ramp, 300 ms) measured 80 of 80 runs: CMRR at least 78.58
dB, with offset 74.14 dB, out_dc at most 8.54 mV.
- First cut of the power-up: CLK's pulse, held at 0 V by its amplitude alone, still set breakpoints at
  each of its 10 ns edges, so the transient took ~0.8 us steps (20 ms in 98 s); fix: the pulse's
  delay past the record's end (20 ms in 13 s).
- The first pass's operating point at t = 0 put the 50 nA bench reference across its 1 GOhm (50 V
  on IREF with VDD at 0 V); fix: `uic`, every node from 0 V, as in the startup bench.
- With the trapezoidal rule OUT rang step to step by 0.4 mV at 1 ms steps (outdc tt sample 2), read
  as drift over the bound; fix: Gear integration for the power-up (drift 0.0009 mV in the same run).
- With the split-output servo the 10 us supply ramp took ~2000 steps at 25 Newton iterations each
  between 0.5 and 1.1 V of supply (ss_cold sample 1: 219 s for the first ms, 1187 steps rejected;
  EN held low through the ramp or a 100 us ramp were no faster); and at ss_cold (servo corner 8.7 Hz)
  OUT drifted 0.28-0.68 mV over the last 50 ms of 250 ms. Fix: a 1 us ramp (28 s for the first ms;
  the whole run 33 s, the same err_mv to 0.2 uV) and a 300 ms record: at ss_cold OUT is within 1 mV of
  its end by 194 ms in all 20 samples and drifts at most 0.052 mV over the last 50 ms
  (`signoff sim signoff/subcia.toml outdc --corner ss_cold --samples 20 -j 7`, worst out_dc 12.32 mV).

**The power-up does not run on the schematic with the split-output servo (`make cmrr-schematic`).**
Symptom: with every block on the schematic, 117 of the 120 cmrr runs stop in the power-up transient
with "timestep too small" (delmin, "cause unrecorded") within its first 25 us; the same runs with
the extracted pre-amplifier all complete (sign-off run on 8d38617), and with the first-cut servo put
back into the schematic netlist the same run (tt vcm 0.7 V sample 1) completes in 21 s. Bisected on
that run by editing the servo in its netlist: the pair at the first cut's 800/5, the 21 dumped units
as one, or a smaller VSN branch changed nothing (stop at 1.47 us, just after the 1 us ramp); the FAST
tail MTF at the first cut's 32/10 (560/10 built, ~47 pF of gate on minimum-size switches) moved the
stop to 24.7 us, where RDY rises (24.9 us at tt) and SHORT releases the tail's gates. A 10 us or
3 us ramp, the trapezoidal rule, and 10 aF or 1 fF from every node to ground (`cshunt`) did not
carry it through either. Supply ramps are slow with the extracted pre-amplifier too: in the sign-off
run on 8d38617 startup (10 us ramp) took 4.8 and 4.1 min at ss_cold and ff_hot (42 s at tt) and
iref_absent 5.3 min at ff_hot (20 s at the other corners); the whole run took 32.5 min.
Not fixed: the tail switches' drive of MTF/MTN (and the pair's source node) is where to look;
`signoff/pending` holds the schematic CMRR as open.

**X-loop lobe at 1.3 MHz after the CMRR changes (DDCC1, 0.0 dB at ss_cold with the extracted
pre-amplifier; a design review measured 20 deg and ringing at 1.6 MHz after a 50 nA step).** Symptom:
`xloop_pm` (`signoff sim ... xloop_pm --corner tt,ss_cold,ff_hot`, extracted) read DDCC1 at 102-112
deg at its main crossing, but the loop gain rose again to -0.01 dB at 1.33 MHz (phase -136 deg).
Cause: above 1/(2 pi Rz Cc) ~ 0.3 MHz the 0.4 MOhm-class nulling resistor lets go of the class-AB gates,
and the output stage, now saturated (higher gain than when its pull-up sat in triode), lifted the
uncompensated response there. Trials (same run, DDCC1 lobe at ss_cold): gate-tie CGG 12 -> 20 um,
-0.01 dB (kept, 0.8 pF); CGG 32 um, -1.45 dB; Miller caps 25 -> 35 um, +0.01 dB (the main crossing
fell to 194 kHz, the lobe stayed). Fix: nulling resistors RZN/RZP L 400 -> 200: no lobe, loop gain
monotone and -5.5 dB or less above 0.6 MHz at all three corners; margins DDCC1-2 87-94 deg, DDCC3
53 deg (ff_hot), DDCC4 unchanged.

**The bias-absent hold's pull-up segments (pfet_01v8 W=0.42 L=20) fail the kit model's parameter
check at ss ("Pclm is not positive"), found by a design review running ngspice without
`ng_nomodcheck`; the sign-off's `.spiceinit` sets it, so no sign-off run showed it.** Cause: the same
narrow-width limit of the ss model that `## DDCC cells` records for NMOS at W=0.42. Fix: the twelve
segments at W=0.6 (both DDCC cells); with IREF open the supply current (0.45/0.37/0.61 uA at tt,
ss_cold, ff_hot) and start-up (317/500/139 us) read as before (`signoff sim signoff/subcia.toml
iref_absent startup`); the pull-up's current is ~1.4x the W=0.42 figures by the width ratio, not
measured.

## Measurement code

**The noise bench listed only resistors among its largest contributors.** Cause: ngspice 45 names a
BSIM4 device's input-referred total `inoise_total.m.NAME` (with `.1overf`, `.id` sub-generators),
and the ranking read only the resistors' `inoise_total_NAME` layout, which the first test case had
assumed for every device. Fix: both layouts read, and a test case in ngspice 45's MOS layout
(`tests/cases/noise_totals_ngspice45.txt`). The noise figure itself (integrated from the spectrum)
was not affected.

## Settling from enable (locked row `settle`)

**After EN rises with +30 mV of electrode offset, OUT stays at the rail (1.73 V) for ~340 ms and is
still 1.24 V (mean) at the end of the 350 ms record (limit: within 20 mV of VDD/2 by 300 ms),
tt.** First reading, from a 6 ms run with the servo's branch currents saved: SHORT turns the OTA's
normal tail off, so its mirror diodes sit at zero current when SHORT falls and must be charged by the
425 pA tail. Attempt on that reading: the normal tail kept on through SHORT (ENN = not FAST); the
transient then stalled just after EN rose (3 ms of record not done in 500 s), so it was not kept.
Cause, read from a 60 ms run with the OTA's internal nodes saved (`signoff sim`, tt): the input
pair's n-well was tied to the tail node T. Before EN every unbiased node floats near VDD (VMID,
TAP at 1.79 V) and T sits at 0.18 V; when EN rises VMID falls to 0.9 V, and the pair's gate-to-body
capacitance (2 x 4000 um2 in accumulation, ~60 pF) drags the floating well, and T with it, to
-0.6 V. The 417 pA tail then needs ~300 ms to lift ~60 pF back to the pair's working point
(T rose 7 mV/ms), while FB did not move. Fix: the pair's n-well on VDD (its gm in weak inversion is
kappa I/UT either way). T then sits at 1.52 V 0.5 ms after EN; FB starts to slew ~18 ms after EN,
once the PMOS mirror's gate (PD) has come down, at ~4.6 mV/ms, and `settle` reads 129 ms at tt
(`signoff sim signoff/subcia.toml settle --corner tt`, FAST still tied low). What remains slow:
SHORT falls within 0.1 ms of EN (RDY at ~25 us), before VOM has settled, so CS starts ~0.23 V away from where it was
shorted and the servo slews ~0.4 V rather than 0.18 V; FAST from the settle logic is the planned
cure.

**With the pair's well on VDD, DDCC4's X-loop margin fell from 77.9 to 50.3 deg at ff_hot (55.9 at
tt) and DDCC3's from 85.8 to 72.0** (`xloop_pm`, whole `signoff run`; limit 45). Cause: each pair
gate's gate-to-body capacitance (~8 pF in weak inversion), which the well on T had bootstrapped, now
goes to AC ground on REF = VMID, DDCC4's X, and on SENSE = TAP, which R3a ties to VMID. Trials at
ff_hot (`signoff sim ... xloop_pm`): 200 kOhm in series with REF alone, 62.3 deg; 500 kOhm or
1 MOhm on REF alone, 65.1 and 65.0 deg (TAP's capacitance left); 500 kOhm on both inputs, 78.2 deg.
That last one was built (2 x 250 kOhm res_high_po in series with each OTA input) and the whole
`signoff run` then lost operating points: `outdc` at tt sample 8 (-30 mV) failed in Newton, gmin
and source stepping, where every `outdc` run had converged without the resistors, and `cmrr` lost
10 of 120 runs instead of 5; a walk from +30 mV in 2 mV steps (`dc`) failed as well at its third
step. The resistors were taken out again. Fix kept: DDCC4's Miller capacitors CCN/CCP from
25 x 25 to 35 x 35 um (~2.5 pF), which change no DC state: worst X-loop margin 62.8 deg (DDCC3,
ff_hot), DDCC4 69.8 deg; 30 x 30 gave 61.3 deg (DDCC4), and 45 x 45 slowed VMID enough to take
DDCC3 down to 59.3 deg.

**`.ci/run` takes 36 min on 8 cores (the spec check 32 min), over its 30 min aim.** Cause: the
settle run is one ngspice thread for a 350 ms record (~410 000 time points while the output is
railed) and sets the critical path; cmrr's 120 runs take most of the rest. With the servo's well
on VDD the output leaves the rail after ~100 ms and the settle run takes ~13 min; the fresh-clone
`.ci/run` of 2026-12-25 took 32 min 22 s (147 CPU-minutes), still over the aim: the cmrr runs
(nine operating points each, through gmin stepping) are most of it. Done since: each cmrr setting
takes its operating point from its own `.ac` (`option keepopinfo`; 12 solves a run instead of 21,
the same figures, 89 against 142 CPU-seconds for three ff_hot runs); the settle record ends once the
20 ms mean has held within 20 mV for 50 ms (180 ms instead of 350 ms at tt); the settle bench is
listed first (which, it turned out, does not change the order of the runs). With the pre-amplifier extracted the next fresh-clone `.ci/run` took 52 min 35 s
(257 CPU-minutes): extraction makes each run 1.5-2.5 times slower, and `signoff run` schedules the
runs in the order of the locked rows, not of the benches, so settle (20 min) starts after the cmrr
runs, 22 minutes in. Still over the aim.

**KLU for time; `.noise` does not run under it.** ngspice's KLU solver gave every cmrr figure of a
run to five digits (most to the last) in 57 s against 79 s. Set in the sign-off's options for every bench, it took
the fresh-clone `.ci/run` to 24 min 24 s, but both noise runs failed ("Noise simulation is not
(yet) supported with 'option KLU'"), which fails the noise row. Fix: `option klu` in the .control of
the four long benches only (cmrr, outdc, func, settle). Same-design whole runs, default solver
against KLU: settle 20.3 against 12.3 min, func 35.8 against 20.5 CPU-minutes, outdc 15.7 against
8.6, cmrr 146.6 against 75.1 (that run lost 35 cmrr runs to the fold instead of 30, and a lost run
ends in seconds). The planted servo fault is now read by gain_1k (three short ac runs) instead of
the six func transients: the faults check took 19 s instead of 10 min. With both, the fresh-clone
`.ci/run` (commit a10447d) took 25 min 30 s, within the 30 min aim.

## Schematics

**Every leaf cell was drawn as a grid of devices joined by net labels alone, with no wires: a netlist
in xschem's format, not a schematic.** Fix: each cell redrawn with its stacks from VDD down to VSS,
wires where devices meet, labels only on ports, rails and long bias runs, and each size note beside
its device; netgen compared each new netlist with the old one (match, no property errors) and the
block benches gave identical figures before and after.

## Bias absent (IREF open), planted fault

**With IREF absent the supply current was 16.4 uA at tt, 6.0 uA at ss_cold and 27.6 uA at ff_hot
(31.6 uA peak), as much as in operation** (`signoff sim signoff/subcia.toml iref_absent --corner C`,
1 ms after the supply ramp with EN high; RDY stayed 0 and SHORT 1 as planned). Cause, read from
every device's current and the class-AB nodes at 1 ms (ngspice `show`, each corner): 15.9 uA at tt
(5.6 uA ss_cold, 27 uA ff_hot) ran straight through DDCC4's X stage, pull-up MXP and pull-down MXN
both on, because with no IB its class-AB gates GP and GN were left floating mid-rail (0.78 and
0.71 V at tt): MABP's gate VABP rose to VDD and MABN's gate VABN fell, so the floating source was
off and nothing defined either gate. DDCC4 drives VMID with no X cascode (the latch fix above), so
nothing stopped the shoot-through. DDCC1-3's gates floated too (DDCC1's at 0.26-0.29 V at ff_hot),
but their X and Z cascodes (VCPZ, VCNZ) lose their bias too, so they drew only ~0.3 uA at ff_hot; the divider drew
0.45 uA at tt as designed. An earlier reading (VABP falling, the pull-ups sourcing into VMID) was
not borne out by the device currents. Fix: a bias-absent hold in every DDCC cell, sensed from the
cell's own bias: a copy of the VBN branch (MHC, 3 unit fingers, ~190 nA) against a fixed pull-up
of 12 long PMOS segments (~45 nA at tt, 25 nA ss_cold, 69 nA ff_hot) gives HD, high only while the
cell's bias is absent; HD and its inverse hold GP at VDD, GN at VSS, VABP at VDD and VABN at VSS
through four L=2 switches. Supply current with IREF open is now 0.45 uA tt, 0.37 uA ss_cold,
0.60 uA ff_hot (peaks 0.52, 0.49, 0.68 uA; the project's rows `iref_absent` and
`iref_absent_peak`, 2 uA), the divider and leakage. In operation HD sits at 34 mV at ff_hot; there
the switches leak 2-3 pA (NMOS, into GN and VABN) and under 1 fA (PMOS, into GP and VABP), beside
the ~110-240 nA that the class-AB branch carries (device currents 1 ms into a supply ramp with
IREF present, ff_hot). The nominal working figures moved by no more than their last digit except the supply current (+0.18 uA at tt, the
four pull-ups) and start-up (300 -> 318 us tt, 475 -> 507 us ss_cold, 137 us ff_hot unchanged; the
hold lets go of the gates only once MHC's copy beats the pull-up, at ~1/4 of VBN's final current;
the delay was not analysed further). A first try with L=1 switches read a 1.14 uA peak at ff_hot
and 2.6-3.3 pA of NMOS switch leakage; L=2 was kept. Mismatch samples are drawn afresh: each DDCC
gained 19 devices, which moves the draws of the instances after them (VMID's error, set mostly by
DDCC4's offset, changed sample by sample in `outdc --samples 5` at tt while every nominal figure
stayed), so sample-by-sample figures before and after are not comparable.

**The planted fault (servo sense inputs swapped) was not caught when aimed at servo_pm.** Cause: with
the wrong sign the servo rails and its loop gain is ~1e-7, so the bench gives no figure, and a run
with no figure is not a catch. Fix: the fault aims at func_gain, which it moves to -86 to -101 dB
in all six runs (aimed at out_dc, one of 60 runs found no operating point).

## Pre-amplifier layout

**Magic's DRC found 264 tap faults (licon.7) in the guard rings**, at the ends of each ring's top
contact row (`make layout`, then Magic's `drc check` on preamp_core). Cause: the kit's ring and device
procedures draw around the corner of Magic's cursor box, which the script had left at the last via
it drew, and under the rc file's lambda snap some 0.085 um steps rounded; the top corners of every
ring lost their tap diffusion. Fix: `snap internal` for the whole script and the box set to the
origin before each kit procedure: 0 errors, and the kit's KLayout deck agrees.

**LVS: 83 nets in the layout against 77** (`signoff extract signoff/preamp.toml`): in each DDCC the
VBN cascode MNBC (W=2.67) was joined to nothing. Cause: Magic wrote that one device cell at lambda
scale (0.01 um, no `magscale` line; 2.67/2 is off the 0.005 um grid) and the script read every
cell's rectangles at 0.005 um, so MNBC's pins were drawn at half their place. Fix: read each cell's
scale from its file: LVS matches.

**MIM to unrelated met3 (capm.11, 20 places) and met3/met4 minimum area (35 places).** Cause:
capacitors 1 um apart and 1 um below the channel's tracks (1.34 um needed); a port's spine or a
net's track with one via only. Fix: each MIM placed in a box 1.2 um larger all round; tracks and
spines at least 1 um and 0.8 um long.

**More mismatch samples without an operating point with the extracted pre-amplifier: 5 of 20 at tt,
vcm 0.3 V, against 2 of 20 on the schematic** (`signoff sim signoff/subcia.toml cmrr --corner tt
--samples 20 --at vcm=0.3 -j 2`, with and without `--schematic`). Cause not established: the
extracted netlist holds every finger as its own device, so the same seed gives other draws, and the
two sets of failing samples do not overlap; the operating-point failures under mismatch are the
open CMRR fault of the whole amplifier (above), which the layout does not touch. Not fixed.

### Pre-amplifier layout against the current DDCC

**LVS of the drawn pre-amplifier failed after the DDCC changed** (the layout script as it stood,
drawn and matched against the current `build/cells/ddcc.spice` with `signoff run ... --only lvs` on a
copy of signoff/preamp.toml): nfet_01v8 28 in the layout against 42, pfet_01v8 0 against 30,
pfet_01v8_lvt 58 against 64, 77 nets against 107. Cause: the DDCC gained the bias-absent hold (19
devices) and the tracking replicas (6), its X and Z copies and several bias devices were resized, and
the input pairs' bodies moved to VDD; the script held every size as a typed number. Fix: the new
devices drawn (the hold's twelve-device pull-up as two six-finger rows), the sizes read from the
schematic's netlist by the script, the pairs' wells on VDD: LVS matches (192 devices, 13 ports).

**X-loop margin of DDCC1 40.8 deg with the extracted pre-amplifier, against 115.8 deg on the
schematic** (`signoff sim signoff/subcia.toml xloop_pm --corner tt`, with and without `--schematic`,
DDCC with MNZ L=6; the last unity-gain crossing at 1.42 MHz against 361 kHz). Cause, first part:
every port's met4 spine stood in the field at the far left, so the met3 tracks of DDCC2's ports ran
over the whole width of DDCC1 in its channels; the extracted netlist held 22 fF from X2 to DDCC1's
class-AB gate GN, 8.3 fF from XS2 and 4.4 fF from X2 to DDCC1's fold node FA, and 52 fF from X1 to
X2. Fix: a net that reaches one DDCC only (its own nets and its ports) has its spine in that DDCC's
field; no coupling from one DDCC's ports to the other's nets above 0.7 fF is left, and DDCC1's
margin came back to 110.9 deg (DDCC2 101.2 deg; area 92 282 to 90 343 um2). Cause, second part,
not fixed: DDCC1's loop gain in this bench (30 mV electrode offset) has a second lobe at 1.3-1.8 MHz,
phase -120 to -130 deg, within 0.45 dB (MNZ L=6) and 0.26 dB (MNZ L=4) of 0 dB on the schematic
itself. With MNZ L=4 the extracted lobe reaches +0.05 dB and the margin read at the last crossing is
48.3 deg at 1.36 MHz (the row's 45 deg met, by 3 deg). The lobe, a gain margin under 0.5 dB, is the
DDCC's (cells/ddcc.sch), not the layout's; the wiring moves it by about 0.3 dB.

**The cmrr bench cannot run on the extracted pre-amplifier** (`signoff sim signoff/subcia.toml cmrr
--corner tt --samples 0 --at vcm=0.3`: "no such device or model name
m.xdut.xcore.xpre.xd1.xmxp.msky130_fd_pr__pfet_01v8_lvt" and 286 more, the run failed). Cause: the
bench prints vds_margin_mv from the operating points of DDCC1's and DDCC2's X and Z copy devices,
named by their schematic hierarchy; the extracted netlist is flat (devices X0, X1, ..., one a
finger), so none of these names exist once signoff/subcia.toml lists the layout. The analyses
themselves ran to the end. Not fixed here (benches/cmrr.sp is the bench's, not the layout's): the
whole sign-off's cmrr rows stay unmeasured with the layout until the bench reads its margins in a way
that holds for both netlists.

**Operating points lost at tt, with and without the layout** (the runs of `doc/layout.md`'s
figures): `cmrr --corner tt --samples 0 --at vcm=0.3 --schematic` (nominal sample) fails an
operating point at the +30 mV offset's swings, where the extracted pre-amplifier converges; `cmrr
--samples 5 --at vcm=0.3 -j 2` loses samples 1 and 5 of 5 with the extracted pre-amplifier and none
on the schematic (MNZ L=4; with MNZ L=6 the schematic's `ac` run failed its operating point and so
did its cmrr sample 1, and all 5 extracted samples failed with this layout's first cut). Where it
fails at the first operating point, gmin stepping fails, then source stepping stalls with VDD at
0.03 V. Cause not established: the same circuit fails or converges by netlist alone (the extracted
netlist draws each finger's mismatch on its own and holds the wiring's capacitance). Not fixed: the
fragility lies in the DDCC and the benches' convergence settings, not in the layout.

## Settle logic (ctrl)

**FAST read X from power-up until the first CLK edge, and for good with CLK stopped (reset test,
Icarus: 3 of 21 outputs unknown: EN low at power-up with CLK running or stopped, and EN pulsed with
CLK stopped).** Cause: `assign rst_n = en & rdy` settled to 0 at time zero before the `always_ff`
blocks were waiting on its falling edge, so registers that start X never saw the reset while it was
held; with CLK running the first edge cleared them through the reset branch. The model's output then
went wrong as well: a servo rate chosen by an X FAST gives no recovery at all. Fix: `always_comb
rst_n = en & rdy` (the language runs it once at time zero after every always procedure has started);
the same gate in hardware, and the reset test reads 0 unknown outputs.

**The flow stopped in synthesis's first OpenSTA step with STA-0110, "only one of -early and -late can
be specified".** Cause: OpenSTA takes `set_timing_derate -early 0.95 -late 1.05` as two commands
only. Fix: one command for each in flow/ctrl/constraint.sdc; the read-back session measures both
(5.00 % each).

**The routed ctrl had 4 max-slew violations (5 ns against the library's 1.5 ns) at the inputs.**
Cause: `set_input_transition 5` on CLK and the asynchronous pins, a slow off-chip edge; the pins are
driven by the sensor chip's own logic. Fix: `set_driving_cell` buf_2 on every input; 0 electrical
violators since.

**The read-back session crashed (SIGSEGV in OpenSTA's CheckFanouts::check) when it asked for the
max-fanout violator count.** Cause: the count alone, in a session where no check report had run yet,
in this OpenSTA build. Worked round in flow/ctrl/readback.tcl: `report_check_types -max_slew
-max_capacitance -max_fanout -violators` first, then the counts.

## Real-number model (model/subcia.sv)

**The model's servo corner read 17.4 Hz with no peaking, where the transistors read 12.4 Hz and
2.1 dB** (the model bench at tt, `signoff sim signoff/subcia.toml model --corner tt`, against the
`ac` row's figures in README). Cause: the first model took the OTA as a pure transconductance, so its
high-pass was GM/(2 pi (CS + CFB)) exactly; the servo OTA's own mirror poles sit about 2x above the
loop's crossover (the servo bench reads the transconductance's -45 deg point at 36 Hz at tt) and
both lower the -3 dB corner and lift the gain above it. Fix: the servo bench of benches/model
measures that point (FAST = 0 and 1) and the model carries it as one pole on the OTA's output
current, discretised exactly: the model's response then reads about 12 Hz at -3 dB and 2.0 dB of
peaking at 30 Hz (`make model-plots`, doc/model_response.png).

**With an offset that the servo cannot null, the model's CS voltage grew without bound** (found
while planting tests/faults/servo_ref_pair_narrow.patch: 92 mV of OTA offset asks for 1.5 V at OUT,
which clips, so the tap never reaches the offset and the integrator never stops). Cause: the
integrator had no bound, where FB on the transistors stops at the OTA's output swing. Fix: FB is held
within the rails; CS then holds what the rails allow and OUT stays at its rail, as the transistors'
OUT does.

**The 62 s ECG record cost 2.4 s a simulated second in Icarus** (10 us step, the record looked up by
a binary search over a queue on every step). Cause: the search, and a step a hundred times shorter
than the record needs. Fix: the record is walked by a cursor, and the long record runs at a 50 us
step (its poles are discretised exactly, so the step does not move them): 0.27 s a simulated
second; the model_ecg bench takes ~35 s at tt.

## Settle logic in the transistor runs (d_cosim)

**Under Icarus (`simulation="ivlng"`) the logic acts in a deck's first analysis only.** A deck with
netlist/ctrl.spice, an `op` and then a `tran` (EN rising at 100 us, CLK at 32.768 kHz; plain ngspice
45, tt) printed "This VVP simulation has already run and can not be reused" at the `tran`, then
"mismatched XSPICE/co-simulator input counts: 4/0"; FAST never rose. Cause: ngspice sets every code
model up again for each analysis, and Icarus's libvvp runs one simulation per process. Every
whole-amplifier deck runs an operating point before its `.ac`, `.noise` or `tran`, so the logic
would have been dead wherever it matters (bypass: three `op`, then the recovery). Fix: the RTL
compiled by Verilator through ngspice's vlnggen (`make netlist`, build/ctrl/subcia_ctrl_cosim.so),
which builds a new model at each set-up: the same deck gave FAST high from the third CLK edge after
EN (188 us) for 512.0 cycles, and again for 512.0 cycles after BYP fell.

**A kit buffer on each of ctrl's input pins made the 4 ms `idd` run 4.4 times slower** (`signoff sim
signoff/subcia.toml idd --corner tt`: 148 s with ctrl against 34 s with FAST tied low). Cause: the
buffer on CLK turns each 10 ns clock edge into a far sharper transistor edge that ngspice must
resolve, 262 of them in 4 ms (the other three pins switch once or twice a run); ngspice's own cut of trtol from 7 to 1 for XSPICE devices costs less (the same
run with `set xtrtol=7`: 98 s; without the input buffers, 40 s at trtol 1 and 37 s at 7). Fix: the
bridges read the pins directly at one threshold, VDD/2; only FAST's output keeps its kit buffer
(buf_2), which switches twice a count. The input bridges' 1 ns delay stands for the gates' delay.

**With FAST acting, settle reads 54.1 ms at tt, where OUT first reaches VDD/2 ~10 ms after EN**
(`signoff sim signoff/subcia.toml settle --corner tt --samples 0 --at vcm=0.5`, pre-amplifier
extracted; 128.2 ms with FAST tied low). Read from the record's 1 ms means (EN at 1 ms): OUT leaves
the rail at 8 ms and holds VDD/2 (0.8995 V) from 11 ms to the end of the FAST count (~16.7 ms);
within 5 ms of it OUT's mean falls to 0.397 V, and the servo, back at its normal rate, brings it to
0.90 V at 45 ms, overshooting to 0.919 V at 51 ms. Read from a one-off 24 ms run of the same start
with the servo's nodes saved (0.2 ms means; FAST high from 1.10 to 16.73 ms): when FAST falls, FB
climbs from 0.994 V to 1.023 V within ~5 ms (with R3/R4 = 16.8, ~0.5 V at OUT), while the OTA's
mirror nodes move to the normal tail's currents on their own time: NS and NR fall ~0.09 V in ~3 ms,
and the PMOS mirror's gate PD rises only from 1.091 to 1.192 V by 24 ms. The reading, not proved:
the mirror paths into FB leave their 16x currents at different rates, and the difference charges CS.
Not fixed here: a cure belongs to the servo cell (cells/servo.sch), or to how FAST ends.

**The bypass run did not end within its 30 minutes once ctrl was in** (`make bypass`, tt: "ngspice
had not finished after 30 minutes"). Cause, not timed against FAST tied low: the bench ran its
whole 300 ms record with the default solver, and ctrl adds to a run's time (the 4 ms idd run: 40 s
against 34 s). Fix: KLU in the bench's own control, as
the other long benches have, and the record ends once the recovery's hold is shown, by settle's
checkpoints: recover_ms 54 (76.2 with FAST tied low), 110 ms of record in 11 min 18 s.

**func's THD 2.16 % at tt with ctrl in (row 1 %; 0.052 % with FAST tied low), gain 39.63 dB against
39.88** (`signoff sim signoff/subcia.toml func --corner tt --samples 0 --at vcm=0.3`). Cause: the
cosimulated logic started in its reset state (every register 0), so a deck that starts from an
operating point with EN and RDY high showed it a reset release at time 0: FAST rose at the third CLK
edge (66 us) and, when it fell at 15.7 ms, the step above took OUT's mean to 0.39 V; in func's
window (25-45 ms) the mean was still climbing, from 0.48 to 0.91 V (read from func.dat's 1 ms
means), and gain and THD were taken on that moving output. Fix: the d_cosim wrapper starts the logic idle with the release through its synchroniser (the state of a chip enabled
long before); decks that start with EN or RDY low reset it at the first CLK edge as before.

## Benches after the settle logic joined the top level

**The model bench gave no value at any corner in the first whole run with ctrl in the top level**
(`.ci/run` on 1c5f52d: "model_bench: amp_ac: ngspice exited 1", "unknown subckt ...
sky130_fd_sc_hd__buf_2"). Cause: the bench's whole-amplifier deck is run by the bench itself, not by
signoff, so nothing supplied the kit's buf_2 (signoff adds it to its own decks) and `$ROOT` in
netlist/ctrl.spice reached ngspice unexpanded: with buf_2 given, the deck still ran but printed
"d_cosim failed to load simulation binary $ROOT/...", a message ngspice does not stop on. Fix: buf_2
in the bench's `cell` list; benches/model/model_bench.py writes each deck with the project's
includes inlined and `$ROOT` put in (tested), and fails on any load, netlist or "Error:" message in
ngspice's log. The run on 692deff gave model_gain 0.0036-0.0071 dB.

**The planted fault servo_sense_swapped no longer applied** (same run: "1 out of 1 hunk FAILED" on
netlist/subcia.spice, the fault check's error). Cause: the patch's context still held xservo's last
port tied to VSS, which ctrl's FAST now drives. Fix: the patch made again on the current netlist;
caught (gain_1k) in the runs on 692deff and 243cacf.
