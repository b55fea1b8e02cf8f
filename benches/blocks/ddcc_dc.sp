* DDCC1/DDCC2 use, DC and small-signal figures: offset, Y->X gains, r_X, Z copy, Z output resistance, R1 test
* Loads as in the pre-amplifier: 10 kOhm leads on Y1/Y3 (one electrode) and Y2 (the other), R2 = 100 kOhm
* res_high_po from X to a low-impedance source at the other X's voltage, R1 = 100 kOhm res_high_po from Z
* to VMID = VDD/2, ~50 fF wire load on X and on Z, XS tied to X, IB drawn by a 250 nA sink.
* The X target vxt sets the inputs: Y1 = Y3 = 0.285 + 0.7963 (vxt - 0.23), Y2 = Y1 + Y3 - vxt, so that X spans
* 0.23-0.77 V while the Y inputs stay inside 0.285-0.715 V; the far end of R2 sits at vxt - ix x 100 kOhm.
.option num_threads=1 reltol=1e-6 abstol=1e-15 vntol=1e-9
.param vdd=1.8 ix=0
vdd vdd 0 {vdd}
vss vss 0 0
ib ib 0 250n
vxt xt 0 0.5
by1 y1s 0 v = 0.285 + 0.7963*(v(xt)-0.23)
by2 y2s 0 v = 2*(0.285 + 0.7963*(v(xt)-0.23)) - v(xt)
vac1 y1a y1s dc 0 ac 0
vac2 y2a y2s dc 0 ac 0
ry1 y1a y1 10k
vac3 y3a y1s dc 0 ac 0
ry3 y3a y3 10k
ry2 y2a y2 10k
bxo xo0 0 v = v(xt) - {ix}*1e5
vxo xo xo0 dc 0 ac 0
xr2 x xo vss sky130_fd_pr__res_high_po w=0.69 l=212
xr1 z vm vss sky130_fd_pr__res_high_po w=0.69 l=212
vmid vm 0 dc {vdd/2} ac 0
iac 0 x dc 0 ac 0
cx x 0 50f
cz z 0 50f
xdut vdd vss y1 y2 y3 x x z ib ddcc
.control
set num_threads=1
* ---- operating point at X = 0.5 V, no X current ----
op
let vx_off_mv = 1000*(v(x) - (v(y1) - v(y2) + v(y3)))
let vx_err_mv = abs(vx_off_mv)
let idd_ua = -1e6*i(vdd)
let iz_q_na = 1e9*i(vmid)
let ix_q_na = 1e9*i(vxo)
print vx_off_mv vx_err_mv idd_ua iz_q_na ix_q_na
* ---- small signal at 1 Hz: one source at a time ----
alter vac1 ac = 1
ac lin 1 1 1
let g_y1 = real(v(x)/v(y1))
let icopy = real(i(vmid)/i(vxo))
print g_y1 icopy
alter vac1 ac = 0
alter vac3 ac = 1
ac lin 1 1 1
let g_y3 = real(v(x)/v(y3))
print g_y3
alter vac3 ac = 0
alter vac2 ac = 1
ac lin 1 1 1
let g_y2 = real(v(x)/v(y2))
print g_y2
alter vac2 ac = 0
alter iac ac = 1
ac lin 1 1 1
let rx_ohm = real(v(x)/(1 - i(vxo)))
print rx_ohm
alter iac ac = 0
alter vmid ac = 1
ac lin 1 1 1
let rz_mohm = real(-v(z)/i(vmid))/1e6
print rz_mohm
alter vmid ac = 0
* ---- Z quiescent (net Z current with no X current) at X = 0.3 and 0.7 V ----
alter vxt dc = 0.3
op
let iz_q_x03_na = 1e9*i(vmid)
print iz_q_x03_na
alter vxt dc = 0.7
op
let iz_q_x07_na = 1e9*i(vmid)
print iz_q_x07_na
alter vxt dc = 0.5
* ---- copy I_Z/I_X at X currents of +1 and -1 uA, and R1 test over X = 0.23-0.77 V ----
foreach vb 1e-6 -1e-6
  alterparam ix = $vb
  reset
  op
  let ix_ua = 1e6*i(vxo)
  let copy_ratio = i(vmid)/i(vxo)
  let copy_err_pct = 100*abs(copy_ratio - 1)
  print ix_ua copy_ratio copy_err_pct
end
foreach vb 0 0.9e-6 -0.9e-6
  alterparam ix = $vb
  reset
  dc vxt 0.23 0.77 0.005
  let dz = i(vmid) - i(vxo)
  let sl = 1e9*deriv(dz)/deriv(v(x))
  let r1_na_per_v = vecmax(abs(sl))
  let ixmin_ua = 1e6*vecmin(i(vxo))
  let ixmax_ua = 1e6*vecmax(i(vxo))
  let err_end_lo_mv = 1000*abs(v(x)[0] - (v(y1)[0] - v(y2)[0] + v(y3)[0]))
  let err_end_hi_mv = 1000*abs(v(x)[length(v(x))-1] - (v(y1)[length(v(x))-1] - v(y2)[length(v(x))-1] + v(y3)[length(v(x))-1]))
  print ixmin_ua ixmax_ua r1_na_per_v err_end_lo_mv err_end_hi_mv
end
.endc
.end
