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
