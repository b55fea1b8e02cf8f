* DDCC3 (second stage) use: X-loop gain broken between X and XS by a series AC source, T = -v(X)/v(XS).
* Loads as in the second stage: Y1 = VOP through R1a (100 kOhm res_high_po from the pre-amplifier's Z node),
* Y2 = FB through 100 kOhm (servo node), Y3 = VMID; R4 = 45 kOhm res_high_po from X to VMID, R3 = 750 kOhm
* res_high_po from Z to VMID with the 10 pF load from Z (OUT) to VSS; 50 fF wire load on X; IB drawn by 250 nA.
* Cases: Y1 = Y2 = VMID + vy (vy = -0.09, 0, +0.09 V), X current 0 and +/-0.33 uA (X at VMID +/- 15 mV, set
* by Y2 = Y1 -/+ 15 mV).
.option num_threads=1
.param vdd=1.8 vy=0 vs=0
vdd vdd 0 {vdd}
vss vss 0 0
ib ib 0 250n
vy1 y1s 0 {vdd/2 + vy}
vy2 y2s 0 {vdd/2 + vy - vs}
vy3 y3 0 {vdd/2}
xry1 y1s y1 vss sky130_fd_pr__res_high_po w=0.69 l=212
xry2 y2s y2 vss sky130_fd_pr__res_high_po w=0.69 l=212
vmid vm 0 {vdd/2}
xr4 x vm vss sky130_fd_pr__res_high_po w=0.69 l=95
xr3 z vm vss sky130_fd_pr__res_high_po w=0.69 l=1592
cout z 0 10p
cx x 0 50f
vbrk xs x dc 0 ac 1
xdut vdd vss y1 y2 y3 x xs z ib ddcc
.control
set num_threads=1
set lvy = ( 0 0 0 -0.09 -0.09 0.09 0.09 )
set lvs = ( 0 0.015 -0.015 0.015 -0.015 0.015 -0.015 )
let k = 1
while k <= 7
  set va = $lvy[$&k]
  set vb = $lvs[$&k]
  alterparam vy = $va
  alterparam vs = $vb
  reset
  op
  let ix_ua = 1e6*(v(x) - v(vm))/45e3
  print v(x) v(z) ix_ua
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
