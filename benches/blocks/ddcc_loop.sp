* DDCC1/DDCC2 use: X-loop gain broken between X and XS by a series AC source (XS is a gate, so
* T = -v(X)/v(XS) is exact). Loads as in the pre-amplifier: 10 kOhm leads, R2 = 100 kOhm res_high_po to a
* low-impedance source at the other X's voltage, R1 = 100 kOhm res_high_po from Z to VMID, 50 fF on X and Z.
* Printed at X current 0, +0.9 uA (sourcing) and -0.9 uA (sinking), at X = 0.5 V and at the ends 0.23/0.77 V.
.option num_threads=1
.param vdd=1.8 ix=0 vxt=0.5
vdd vdd 0 {vdd}
vss vss 0 0
ib ib 0 250n
vy1 y1s 0 {0.285 + 0.7963*(vxt-0.23)}
vy2 y2s 0 {2*(0.285 + 0.7963*(vxt-0.23)) - vxt}
ry1 y1s y1 10k
ry3 y1s y3 10k
ry2 y2s y2 10k
vxo xo 0 {vxt - ix*1e5}
xr2 x xo vss sky130_fd_pr__res_high_po w=0.69 l=212
xr1 z vm vss sky130_fd_pr__res_high_po w=0.69 l=212
vmid vm 0 {vdd/2}
cx x 0 50f
cz z 0 50f
vbrk xs x dc 0 ac 1
xdut vdd vss y1 y2 y3 x xs z ib ddcc
.control
set num_threads=1
set lvx = ( 0.5 0.5 0.5 0.23 0.23 0.77 0.77 )
set lix = ( 0 0.9e-6 -0.9e-6 -0.9e-6 0.9e-6 0.9e-6 -0.9e-6 )
let k = 1
while k <= 7
  set va = $lvx[$&k]
  set vb = $lix[$&k]
  alterparam vxt = $va
  alterparam ix = $vb
  reset
  op
  let ix_ua = 1e6*(v(x) - v(xo))/1e5
  print v(x) ix_ua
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
