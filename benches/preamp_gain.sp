* SUBCIA preamp_gain: the pre-amplifier alone (preamp_core, drawn), differential gain at 1 kHz.
* gain_1k_db = 20 log10 |(VOP - VOM) / (elp - eln)|, the electrode difference before the 10 kOhm leads.
* Around it, as in the whole amplifier (netlist/subcia.spice):
*   electrodes: common mode VDD/2 - 0.4 V, differential ac 1, each through 10 kOhm
*   IB1, IB2: 250 nA sinks (the bias block's five L=20 units a DDCC, each a copy of the 50 nA
*     reference unit), with 1 GOhm beside each, as the bench reference has
*   VMID: a source at VDD/2 (DDCC4's follower in the amplifier)
*   VOP: DDCC3's Y1 gate (pfet_01v8_lvt W=60 L=3 nf=6 in saturation, tail fed by its 0.69 uA
*     (11/4 of IB3), drain on a 0.2 V fold node); VOM: the servo's CS (cap_mim_m3_1 30.5 x 30.5,
*     m=8, bottom plate on VOM), whose top plate FB carries DDCC3's Y2 gate (the same pair device)
*     and is held at DC by 10 GOhm to VMID in place of the servo OTA's output
*   X1/XS1 and X2/XS2 tied (the loops closed), as preamp does
.option num_threads=1
.param vcmi={vdd/2 - 0.4}
vdd   vdd  0 {vdd}
vmid  vmid 0 {vdd/2}
vcm   ecm  0 {vcmi}
vdif  edif 0 dc 0 ac 1
eelp  elp  ecm edif 0 0.5
eeln  eln  ecm edif 0 -0.5
rlp   elp  inp 10k
rln   eln  inn 10k
ib1   ib1  0 250n
rb1   ib1  0 1g
ib2   ib2  0 250n
rb2   ib2  0 1g
xdut  vdd 0 inp inn vop vom vmid ib1 ib2 x1 x1 x2 x2 preamp_core
* second stage's input pair (DDCC3 M1 on VOP, M2 on FB) and its tail
itail vdd  tail 687.5n
vfold fold 0 0.2
xl1   fold vop tail tail sky130_fd_pr__pfet_01v8_lvt L=3 W=60 nf=6 ad=5.22 as=6.96 pd=43.48 ps=57.97
xl2   fold fb  tail tail sky130_fd_pr__pfet_01v8_lvt L=3 W=60 nf=6 ad=5.22 as=6.96 pd=43.48 ps=57.97
* servo's CS and the OTA's output resistance
xcs   fb vom sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5 MF=8 m=8
rfb   fb vmid 10g
.control
optran 0 1 1 0 10u 0
op
if $sim_status <> 0
  echo "preamp_gain: operating point failed"
  quit 1
end
ac lin 1 1k 1k
let g = (v(vop) - v(vom)) / (v(elp) - v(eln))
let gain_1k_db = db(g)
echo "gain_1k_db = $&gain_1k_db"
let xd = v(x1) - v(x2)
let vxratio = abs(xd / (v(elp) - v(eln)))
echo "x_ratio = $&vxratio"
.endc
.end
