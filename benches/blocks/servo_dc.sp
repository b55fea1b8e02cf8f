servo block bench: transconductance, FAST ratio, offset, DC gain over the output range, FB current, supply
* The servo in its place: SENSE from the 45 kOhm tap at VMID + vd, REF = VMID through 1 kOhm (the VMID
* follower), IB sunk by a 50 nA bench source (stand-in for the bias block's cascode sink), FB held by a
* bench source (the current into it is the OTA's output current), CB at VMID through 100 kOhm (VOM).
* Figures: gm_ns (FAST=0), gm_fast_ns, fast_ratio, vos_mv (input offset: systematic at 0 samples, with
* mismatch under --samples), ifb_bal_pa (net current into FB, OTA balanced: leakage plus systematic),
* a0_db at FB = VMID - 0.27, VMID, VMID + 0.27, fb_lo_mv / fb_hi_mv (FB range about VMID with A0 >= 80 dB,
* searched to +/-450 mV), idd_ua (VDD current, IB included), vtail_sat_mv (tail Vsd with FAST=1).
.option num_threads=1
* gmin defaults to 1e-12 S across every junction: ~1 pA per junction at 1 V, ten times FB's budget
.option gmin=1e-18
.param vmid={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
vsrc vsn 0 {vmid}
rtap vsn sense 45k
vref vrn 0 {vmid}
rref vrn ref 1k
vfb fb 0 {vmid}
cfbw fb 0 50f
vcb cbn 0 {vmid}
rcb cbn cb 100k
ib ib 0 50n
vshort short 0 0
vfast fast 0 0
xdut vdd vss sense ref fb cb ib short fast servo
.control
set num_threads=1
op
let vm = v(vdd)/2
set vmv = $&vm
let vddv = v(vdd)
set vddv = $&vddv
let idd = -i(vdd)*1e6
echo "idd_ua = $&idd"
let ib0 = i(vfb)*1e12
echo "ifb_bal_pa = $&ib0"
print v(xdut.t) v(xdut.ns) v(xdut.nr) v(xdut.pd) v(xdut.nsc) v(xdut.poc) v(xdut.vcn) v(xdut.vcp) v(xdut.vcm) v(xdut.pdc) v(xdut.nrc) v(ib)
* ---- gm and offset, FAST = 0: sweep the sense source +/-4 mV about VMID, FB at VMID ----
let lo = vm - 0.004
let hi = vm + 0.004
set lov = $&lo
set hiv = $&hi
dc vsrc $lov $hiv 0.0005
let vdm = v(vsn) - $vmv
let iout = i(vfb)
let gmv = deriv(iout)/deriv(vdm)
let gm0 = gmv[8]
set gm0v = $&gm0
let gmns = gm0*1e9
echo "gm_ns = $&gmns"
* offset: one Newton step from vd = 0 (the sweep is linear over +/-4 mV)
let vos = (vdm[8] - iout[8]/gm0)*1e3
echo "vos_mv = $&vos"
* ---- FAST = 1 ----
alter vfast dc = $vddv
op
let vts = (v(vdd) - v(xdut.t))*1e3
echo "vtail_sat_mv = $&vts"
dc vsrc $lov $hiv 0.0005
let vdmf = v(vsn) - $vmv
let ioutf = i(vfb)
let gmf = deriv(ioutf)/deriv(vdmf)
let gmf0 = gmf[8]
let gmfns = gmf0*1e9
echo "gm_fast_ns = $&gmfns"
let ratio = gmf0/$gm0v
echo "fast_ratio = $&ratio"
alter vfast dc = 0
* ---- DC gain over the FB range, FAST = 0, SENSE = REF ----
let lo2 = $vmv - 0.45
let hi2 = $vmv + 0.45
dc vfb $&lo2 $&hi2 0.01
let ifb = i(vfb)
let gout = abs(deriv(ifb)/deriv(v(fb)))
let a0 = $gm0v/gout
let a0db = 20*log10(a0)
* index 18 = VMID - 0.27, 45 = VMID, 72 = VMID + 0.27
let a1 = a0db[18]
let a2 = a0db[45]
let a3 = a0db[72]
echo "a0_db = $&a1"
echo "a0_db = $&a2"
echo "a0_db = $&a3"
* range with A0 >= 80 dB, walking out from VMID
let k = 45
while k > 1
  if a0db[k-1] < 80
    break
  end
  let k = k - 1
end
let flo = (v(fb)[k] - $vmv)*1e3
let k = 45
while k < 89
  if a0db[k+1] < 80
    break
  end
  let k = k + 1
end
let fhi = (v(fb)[k] - $vmv)*1e3
echo "fb_lo_mv = $&flo"
echo "fb_hi_mv = $&fhi"
.endc
.end
