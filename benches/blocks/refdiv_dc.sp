* refdiv_dc: SUBCIA half-supply divider, ratio error, current and the off state (schematic)
* XD: EN high, VDIV loaded by the DDCC4 Y gate pair (~50 fF). XF: EN low, no current expected.
* Settled by a transient from a 10 us supply ramp; figures are averages over its last 10 us.
* EN reaches each cell through 1 kOhm (a logic driver's impedance).
.option num_threads=1
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18
.param vdd=1.8
vsup vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
ven enh 0 pwl(0 0 10u {vdd})
ren enh end 1k
renf vss enf 1k
vddd vdd vddd 0
XD vddd vss end vdiv refdiv
cl vdiv 0 50f
vddf vdd vddf 0
XF vddf vss enf vdivf refdiv
clf vdivf 0 50f
.control
set num_threads=1
tran 0.1u 60u
let tend = time[length(time)-1]
if tend < 59.9u
  echo "ERROR: transient stopped early"
  quit 1
end
meas tran vd avg v(vdiv) from=50u to=60u
meas tran vs avg v(vdd) from=50u to=60u
meas tran idd avg i(vddd) from=50u to=60u
meas tran iddf avg i(vddf) from=50u to=60u
let off_mv = (vd - 0.5*vs)*1e3
let err_mv = abs(off_mv)
let ratio_err_pct = 100*abs(vd/vs - 0.5)/0.5
let idd_ua = idd*1e6
let idd_off_na = iddf*1e9
echo "vdiv_offset_mv = $&off_mv"
echo "vdiv_err_mv = $&err_mv"
echo "ratio_err_pct = $&ratio_err_pct"
echo "idd_ua = $&idd_ua"
echo "idd_off_na = $&idd_off_na"
.endc
.end
