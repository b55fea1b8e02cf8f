* DDCC4 (VMID follower) use: X-loop gain broken between X and XS by a series AC source, T = -v(X)/v(XS).
* Y1 = Y2 = Y3 = VDIV from a res_high_po divider (two ~2 MOhm halves, ~1 MOhm Thevenin); X = VMID loaded as
* in the amplifier: R4 = 45 kOhm res_high_po to X3 (a low-impedance node, here a source), R1a and R1b =
* 100 kOhm res_high_po to VOP and VOM (Z-driven nodes: 0.7 pF each, no other DC path), R3 = 750 kOhm
* res_high_po to OUT with 10 pF; 50 fF wire load on X. X currents 0 and +/-0.7 uA (X3 at VMID -/+ 31.5 mV).
.option num_threads=1
.param vdd=1.8 vs=0
vdd vdd 0 {vdd}
vss vss 0 0
ib ib 0 250n
xrd1 vdd vdiv vss sky130_fd_pr__res_high_po w=0.35 l=2150
xrd2 vdiv 0 vss sky130_fd_pr__res_high_po w=0.35 l=2150
vx3 x3 0 {vdd/2 - vs}
xr4 x x3 vss sky130_fd_pr__res_high_po w=0.69 l=95
xr1a x vop vss sky130_fd_pr__res_high_po w=0.69 l=212
xr1b x vom vss sky130_fd_pr__res_high_po w=0.69 l=212
cop vop 0 0.7p
com vom 0 0.7p
xr3 x out vss sky130_fd_pr__res_high_po w=0.69 l=1592
cout out 0 10p
cx x 0 50f
vbrk xs x dc 0 ac 1
xdut vdd vss vdiv vdiv vdiv x xs ib ddcc4
.control
set num_threads=1
set lvs = ( 0 0.0315 -0.0315 )
let k = 1
while k <= 3
  set vb = $lvs[$&k]
  alterparam vs = $vb
  reset
  op
  let ix_ua = 1e6*(v(x) - v(x3))/45e3
  let vx_off_mv = 1000*(v(x) - v(vdiv))
  print v(x) ix_ua vx_off_mv
  ac dec 40 10 1e9
  let t = -v(x)/v(xs)
  let tdb = db(t)
  let tph = 180 + 180*cph(t)/pi
  meas ac ugf when tdb=0 fall=1
  meas ac pm find tph at=ugf
  let t0_db = tdb[0]
  let ugf_hz = ugf
  let pm_deg = pm
  print t0_db ugf_hz pm_deg
  let k = k + 1
end
.endc
.end
