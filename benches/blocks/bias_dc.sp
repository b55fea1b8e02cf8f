* bias_dc: SUBCIA bias cell, static figures (schematic)
* XL: outputs into PMOS diode loads like the DDCC and servo IB pins (VDD-0.5..0.8 V at 250 nA,
*     VDD-0.4..0.7 V at 50 nA); settled by a transient from a supply ramp, figures at its end.
* XC: outputs forced to 0.35 V and 1.2 V by a DC sweep: compliance and output resistance.
* IREF: 50 nA bench source with 1 GOhm in parallel, from VDD, with ~50 mV of compliance.
.option num_threads=1
* nA currents: tight tolerances, or the transient's charge error shows as 10 % of the supply current
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18
.param vdd=1.8
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven en 0 dc {vdd} pwl(0 0 10u {vdd})
vss vss 0 0

* --- XL: the block in its real loads ---
vddl vdd vddl 0
bref1 vdd ir1 i = 50n*tanh(max(v(vdd)-v(ir1),0)/0.05)
rref1 vdd ir1 1g
vmr1 ir1 irp1 0
XL vddl vss irp1 en rdy1 o1 o2 o3 o4 os bias
crdy1 rdy1 0 5f
vm1 l1 o1 0
vm2 l2 o2 0
vm3 l3 o3 0
vm4 l4 o4 0
vms ls os 0
* DDCC IB pin stand-in: PMOS lvt diode, VDD-0.5..0.8 V at 250 nA; servo IB stand-in: the same at 50 nA
xp1 l1 l1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xp2 l2 l2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xp3 l3 l3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xp4 l4 l4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xps ls ls vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

* --- XC: outputs forced (compliance and output resistance) ---
vddc vdd vddc 0
bref2 vdd ir2 i = 50n*tanh(max(v(vdd)-v(ir2),0)/0.05)
rref2 vdd ir2 1g
vmr2 ir2 irp2 0
XC vddc vss irp2 en rdy2 c1 c2 c3 c4 cs bias
crdy2 rdy2 0 5f
vf f 0 1.2
vc1 f c1 0
vc2 f c2 0
vc3 f c3 0
vc4 f c4 0
vcs f cs 0

.control
set num_threads=1
tran 0.2u 300u
* every figure is taken at the end of the run, after a check that the run reached it
let tend = time[length(time)-1]
if tend < 299u
  echo "ERROR: transient stopped early"
  quit 1
end
* figures are averages over the last 50 us (a failed measure voids the run)
meas tran iref_a avg i(vmr1) from=250u to=300u
meas tran ib1_a avg i(vm1) from=250u to=300u
meas tran ib2_a avg i(vm2) from=250u to=300u
meas tran ib3_a avg i(vm3) from=250u to=300u
meas tran ib4_a avg i(vm4) from=250u to=300u
meas tran ibs_a avg i(vms) from=250u to=300u
meas tran idd_a avg i(vddl) from=250u to=300u
let n = length(time)-1
let iref_na = iref_a*1e9
let ib1_na = ib1_a*1e9
let ib2_na = ib2_a*1e9
let ib3_na = ib3_a*1e9
let ib4_na = ib4_a*1e9
let ibs_na = ibs_a*1e9
let ratio1_pct = 100*(ib1_na/(5*iref_na)-1)
let ratio2_pct = 100*(ib2_na/(5*iref_na)-1)
let ratio3_pct = 100*(ib3_na/(5*iref_na)-1)
let ratio4_pct = 100*(ib4_na/(5*iref_na)-1)
let ratios_pct = 100*(ibs_na/iref_na-1)
let idd_bias_ua = (idd_a + iref_a)*1e6
let viref_v = v(irp1)[n]
let vc_v = v(xl.vc)[n]
let vds_ref_v = v(xl.nc0)[n]
let vload1_v = v(vdd)[n]-v(l1)[n]
let vloads_v = v(vdd)[n]-v(ls)[n]
let rdy_v = v(rdy1)[n]
echo "iref_na = $&iref_na"
echo "ib1_na = $&ib1_na"
echo "ib2_na = $&ib2_na"
echo "ib3_na = $&ib3_na"
echo "ib4_na = $&ib4_na"
echo "ibs_na = $&ibs_na"
echo "copy_err1_pct = $&ratio1_pct"
echo "copy_err2_pct = $&ratio2_pct"
echo "copy_err3_pct = $&ratio3_pct"
echo "copy_err4_pct = $&ratio4_pct"
echo "copy_errs_pct = $&ratios_pct"
echo "idd_bias_ua = $&idd_bias_ua"
echo "viref_v = $&viref_v"
echo "vc_v = $&vc_v"
echo "vds_ref_v = $&vds_ref_v"
echo "vload1_v = $&vload1_v"
echo "vloads_v = $&vloads_v"
echo "rdy_v = $&rdy_v"
* compliance: forced output voltage swept; currents at 0.35 V and 1.2 V, chord resistance between them
dc vf 0.35 1.2 0.85
let ib1_035_na = i(vc1)[0]*1e9
let ib1_120_na = i(vc1)[1]*1e9
let ib1_rout_gohm = 0.85/((ib1_120_na-ib1_035_na)*1e-9)/1e9
echo "ib1_035_na = $&ib1_035_na"
echo "ib1_120_na = $&ib1_120_na"
echo "ib1_rout_gohm = $&ib1_rout_gohm"
let ib2_035_na = i(vc2)[0]*1e9
let ib2_120_na = i(vc2)[1]*1e9
let ib2_rout_gohm = 0.85/((ib2_120_na-ib2_035_na)*1e-9)/1e9
echo "ib2_035_na = $&ib2_035_na"
echo "ib2_120_na = $&ib2_120_na"
echo "ib2_rout_gohm = $&ib2_rout_gohm"
let ib3_035_na = i(vc3)[0]*1e9
let ib3_120_na = i(vc3)[1]*1e9
let ib3_rout_gohm = 0.85/((ib3_120_na-ib3_035_na)*1e-9)/1e9
echo "ib3_035_na = $&ib3_035_na"
echo "ib3_120_na = $&ib3_120_na"
echo "ib3_rout_gohm = $&ib3_rout_gohm"
let ib4_035_na = i(vc4)[0]*1e9
let ib4_120_na = i(vc4)[1]*1e9
let ib4_rout_gohm = 0.85/((ib4_120_na-ib4_035_na)*1e-9)/1e9
echo "ib4_035_na = $&ib4_035_na"
echo "ib4_120_na = $&ib4_120_na"
echo "ib4_rout_gohm = $&ib4_rout_gohm"
let ibs_035_na = i(vcs)[0]*1e9
let ibs_120_na = i(vcs)[1]*1e9
let ibs_rout_gohm = 0.85/((ibs_120_na-ibs_035_na)*1e-9)/1e9
echo "ibs_035_na = $&ibs_035_na"
echo "ibs_120_na = $&ibs_120_na"
echo "ibs_rout_gohm = $&ibs_rout_gohm"
.endc
.end
