* bias_startup: SUBCIA bias cell, supply ramp 0 -> VDD in 10 us with EN tied high (schematic)
* Each output into its next stage's stand-in (PMOS lvt diode); IREF: 50 nA bench source with 1 GOhm
* in parallel and ~50 mV of compliance, from the ramping supply. RDY loaded with 5 fF.
* Figure: ready_us = the latest of (each output's last exit from +/-5 % of its final current,
* RDY's last rising crossing of VDD/2); final = average over the last 20 us of a 400 us run.
.option num_threads=1
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18
.param vdd=1.8
vsup vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vddl vdd vddl 0
bref1 vdd ir1 i = 50n*tanh(max(v(vdd)-v(ir1),0)/0.05)
rref1 vdd ir1 1g
vmr1 ir1 irp1 0
XL vddl vss irp1 vdd rdy o1 o2 o3 o4 os bias
crdy rdy 0 5f
vm1 l1 o1 0
vm2 l2 o2 0
vm3 l3 o3 0
vm4 l4 o4 0
vms ls os 0
xp1 l1 l1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xp2 l2 l2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xp3 l3 l3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xp4 l4 l4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xps ls ls vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
.control
set num_threads=1
tran 0.1u 400u
let tend = time[length(time)-1]
let vhalf = 0.5*v(vdd)[length(time)-1]
if tend < 399.9u
  echo "ERROR: transient stopped early"
  quit 1
end
let ready = 0
foreach br vm1 vm2 vm3 vm4 vms
  meas tran fin avg i($br) from=380u to=400u
  let tol = 0.05*abs(fin)
  let k = length(time)-1
  while k > 0
    if abs(i($br)[k]-fin) > tol
      break
    end
    let k = k - 1
  end
  if k = 0
    echo "ERROR: $br never settled nor started outside the band"
    quit 1
  end
  let tset = time[k+1]*1e6
  echo "t_us_$br = $&tset"
  if tset > ready
    let ready = tset
  end
end
meas tran trdy when v(rdy)=$&vhalf rise=last
let trdy_us = trdy*1e6
echo "t_rdy_us = $&trdy_us"
if trdy_us > ready
  let ready = trdy_us
end
let rdy_end = v(rdy)[length(time)-1]
echo "rdy_end_v = $&rdy_end"
echo "ready_us = $&ready"
.endc
.end
