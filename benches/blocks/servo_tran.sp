servo block bench: closed-loop settling from a 0.18 V step of the CS voltage, FAST = 0 and 1
* Loop as in servo_ac: TAP = VMID + (VOM_dc + x) - FB through 45 kOhm into SENSE; the bench stand-in's
* offset x steps from +0.09 V to -0.09 V at 5 ms (FB from VMID + 0.09 V to VMID - 0.09 V, CS by 0.18 V),
* as an electrode-offset step does in the amplifier. The OTA slews first (input step 0.18 V), then settles.
* Figures: settle_ms (FAST = 0) and settle_fast_ms (FAST = 1): from the step until FB stays within 1 %
* of the step (1.8 mV) of its final value; fb_drift_uv: FB's change over the last 10 % of each run (must
* be small for the final value to stand).
.option num_threads=1
.option gmin=1e-18
.param vmid={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
vstp stp 0 pwl(0 0 5m 0 5.001m 0.18)
btap tapn 0 V = {2*vmid + 0.09} - v(fb) - v(stp)
rtap tapn sense 45k
vref vrn 0 {vmid}
rref vrn ref 1k
cy2 fb 0 20f
cfbw fb 0 50f
vcb cbn 0 {vmid+0.09}
rcb cbn cb 100k
ib ib 0 50n
vshort short 0 0
vfast fast 0 0
xdut vdd vss sense ref fb cb ib short fast servo
.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = $&vddv
tran 20u 200m 0 200u
let n = length(v(fb))
let fbf = v(fb)[n-1]
let err = abs(v(fb) - fbf)
meas tran tset when err=0.0018 fall=last
let ts = (tset - 5m)*1e3
echo "settle_ms = $&ts"
meas tran fb90 find v(fb) at=180m
let drift = abs(fbf - fb90)*1e6
echo "fb_drift_uv = $&drift"
alter vfast dc = $vddv
op
tran 2u 20m 0 20u
let n = length(v(fb))
let fbf = v(fb)[n-1]
let err = abs(v(fb) - fbf)
meas tran tsetf when err=0.0018 fall=last
let tsf = (tsetf - 5m)*1e3
echo "settle_fast_ms = $&tsf"
meas tran fbf90 find v(fb) at=18m
let driftf = abs(fbf - fbf90)*1e6
echo "fb_drift_uv = $&driftf"
.endc
.end
