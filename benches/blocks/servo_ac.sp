servo block bench: servo loop gain, crossover (f_hp) and phase margin, FAST = 0 and 1
* Loop closed through a bench stand-in for the second stage: TAP = VMID + (VOM_dc + 0.1 V) - FB (gain -1
* from FB to TAP in band, as DDCC3 gives), through the 45 kOhm tap resistance, into SENSE. VOM_dc = VMID + 90 mV
* through 100 kOhm on CB; FB loaded by DDCC3's Y2 gate (20 fF) and an estimated 50 fF of wire.
* The loop is broken at the sense input by a series voltage injection (the OTA input draws no current):
* T = -v(tapr)/v(sense). Figures: f_hp_hz and f_hp_fast_hz (|T| = 1, the integrator's gm/(2 pi CS)),
* pm_deg (printed for FAST = 0 and for FAST = 1), fb_v (FB's DC level, expected VMID + 0.19 V).
.option num_threads=1
.option gmin=1e-18
.param vmid={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
btap tapn 0 V = {2*vmid + 0.19} - v(fb)
rtap tapn tapr 45k
vinj tapr sense dc 0 ac 1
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
let fbv = v(fb)
echo "fb_v = $&fbv"
let vddv = v(vdd)
set vddv = $&vddv
ac dec 40 0.01 1e5
let t = -v(tapr)/v(sense)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fc when tm=1 fall=1
meas ac phc find tp at=fc
let pm = 180 + phc
echo "f_hp_hz = $&fc"
echo "pm_deg = $&pm"
alter vfast dc = $vddv
op
ac dec 40 0.1 1e6
let t = -v(tapr)/v(sense)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fcf when tm=1 fall=1
meas ac phf find tp at=fcf
let pmf = 180 + phf
echo "f_hp_fast_hz = $&fcf"
echo "pm_deg = $&pmf"
.endc
.end
