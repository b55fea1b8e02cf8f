* SUBCIA pre-amplifier: DDCC1 and DDCC2 cross-fed as a gain-of-6 differential stage.
*   V_X1 = INP - INN + INP,  V_X2 = INN - INP + INN   ->  V_X1 - V_X2 = 3 (INP - INN)
*   R2 between X1 and X2 carries 3 Vd / R2 and no common mode; Z1, Z2 copy it into R1a, R1b to VMID:
*   VOP - VOM = 6 (R1/R2) Vd, output common mode = VMID whatever the input common mode.
* R1a = R2 = R1b = 10 units of runit (99.5 kOhm at tt): equal unit counts, one resistor type, so the
* stage gain is the count ratio 6 x 10/10 and its drift cancels; 100 kOhm keeps the offset current
* (3 x 30 mV / 100 kOhm = 0.9 uA) within the X stage's class-AB drive and the R1 term of the CMRR small.
.include netlist/runit.spice

* preamp_core is drawn (layout/preamp.tcl); its extracted netlist carries the wiring's capacitance,
* so it holds no estimated wire loads. It brings out each DDCC's X and XS (the X-side gate of its
* Y3/X pair) so that a bench can break the X-follower loop between them; preamp ties them, as every
* level above does.
.subckt preamp_core VDD VSS INP INN VOP VOM VMID IB1 IB2 X1 XS1 X2 XS2
*      VDD VSS Y1  Y2  Y3  X  XS  Z   IB
xd1   VDD VSS INP INN INP X1 XS1 VOP IB1 ddcc
xd2   VDD VSS INN INP INN X2 XS2 VOM IB2 ddcc
xr2   X1  X2   VSS runit10
xr1a  VOP VMID VSS runit10
xr1b  VOM VMID VSS runit10
.ends preamp_core

.subckt preamp VDD VSS INP INN VOP VOM VMID IB1 IB2
xcore VDD VSS INP INN VOP VOM VMID IB1 IB2 X1 X1 X2 X2 preamp_core
.ends preamp
