* bias_rdyth: SUBCIA bias cell, RDY turn-on and turn-off thresholds (schematic)
* IREF (bench source with 1 GOhm in parallel and ~50 mV of compliance, from VDD) ramps 0 -> 16 nA in 80 ms,
* holds 2 ms and falls back to 0 in 80 ms: 0.2 nA/ms, slow against the start of the bias at 1-2 nA
* (VC charges in ~1-2 ms there), so the pin current at each RDY edge is the quasi-static threshold within ~0.3 nA.
* Figures: pin currents at RDY's rising and falling edges, their difference, and extra edges (chatter).
.option num_threads=1
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18
.param vdd=1.8
vsup vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0

vdda vdd vdda 0
bra vdd ira i = 16n*pwl(time, 0, 0, 100u, 0, 80.1m, 1, 82.1m, 1, 162.1m, 0, 164m, 0)*tanh(max(v(vdd)-v(ira),0)/0.05)
rra vdd ira 1g
vmra ira irpa 0
XA vdda vss irpa vdd rdya oa oa oa oa oa bias
vmoa vdd oa 0
cra rdya 0 5f


.control
set num_threads=1
tran 10u 164m
let tend = time[length(time)-1]
if tend < 163.99m
  echo "ERROR: transient stopped early"
  quit 1
end
let vhalf = 0.5*v(vdd)[length(time)-1]
* RDY thresholds of XA, as pin currents (bench source plus its 1 GOhm)
meas tran ton when v(rdya)=$&vhalf rise=1
meas tran toff when v(rdya)=$&vhalf fall=1
meas tran ion find i(vmra) at=ton
meas tran ioff find i(vmra) at=toff
let ion_na = ion*1e9
let ioff_na = ioff*1e9
let hyst_na = ion_na - ioff_na
echo "rdy_on_na = $&ion_na"
echo "rdy_off_na = $&ioff_na"
echo "rdy_hyst_na = $&hyst_na"
* RDY must rise once and fall once: count its crossings
meas tran nrise_last when v(rdya)=$&vhalf rise=last
meas tran nfall_last when v(rdya)=$&vhalf fall=last
let chatter = (nrise_last gt ton + 1e-9) + (nfall_last gt toff + 1e-9)
echo "rdy_extra_edges = $&chatter"
.endc
.end
