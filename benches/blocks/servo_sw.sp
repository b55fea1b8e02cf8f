servo block bench: SHORT switch on-resistance, OTA off with SHORT = 1, switch off-leakage
* SHORT = 1: FB held at VMID + 1 mV, CB at VMID by bench sources; ron_kohm = 1 mV / current through CB's
* source; iota_off_pa = current into FB at 2 mV with CB open (the OTA must be off: only junction leakage and
* the switch); idd_short_ua = supply current with SHORT = 1 (IB included).
* SHORT = 0: FB at VMID + 0.18 V and at VMID - 0.18 V, CB at VMID: isw_off_pa = |current out of CB's source|
* (switch channel plus the CB junction), printed for both signs.
* SENSE 20 mV above REF throughout, so an OTA left on would show its ~25 pA.
.option num_threads=1
.option gmin=1e-18
* With the OTA off every OTA node sits at femtoamp currents: from the zero start ngspice's default 100
* Newton iterations ended, with no stepping reported, on a state where VDD sank 23 uA (ss_cold, split-output
* OTA); 500 iterations reach the physical state at every corner (a count, not a time)
.option itl1=500
.param vmid={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
vsrc vsn 0 {vmid+0.02}
rtap vsn sense 45k
vref vrn 0 {vmid}
rref vrn ref 1k
vfb fb 0 {vmid+0.001}
vcb cb 0 {vmid}
ib ib 0 50n
vshort short 0 {vdd}
vfast fast 0 0
xdut vdd vss sense ref fb cb ib short fast servo
.control
set num_threads=1
op
let vm = v(vdd)/2
set vmv = $&vm
let ron = 0.001/abs(i(vcb))/1e3
echo "ron_kohm = $&ron"
let idds = -i(vdd)*1e6
echo "idd_short_ua = $&idds"
* OTA off: FB and CB held equal, so the switch carries nothing and FB's current is the OTA's and the junctions'
alter vfb dc = $vmv
op
let iof = abs(i(vfb))*1e12
echo "iota_off_pa = $&iof"
alter vshort dc = 0
let vp = $vmv + 0.18
let vn = $vmv - 0.18
set vpv = $&vp
set vnv = $&vn
alter vfb dc = $vpv
op
let iso1 = abs(i(vcb))*1e12
echo "isw_off_pa = $&iso1"
alter vfb dc = $vnv
op
let iso2 = abs(i(vcb))*1e12
echo "isw_off_pa = $&iso2"
.endc
.end
