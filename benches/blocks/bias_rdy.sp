* bias_rdy: SUBCIA bias cell, RDY levels and the off states (schematic); thresholds: bias_rdyth
* Every instance starts from a 10 us supply ramp. IREF sources: bench current with 1 GOhm in parallel
* and ~50 mV of compliance, from VDD. RDY loaded with 5 fF. Outputs (tied per instance) go to VDD
* through one ammeter, their worst-case leakage bias.
* XB, XC: IREF 25 nA and 75 nA: RDY level. XO: IREF pin open. XZ: 0 A source (only its 1 GOhm).
* XE: EN = 0 with 50 nA: RDY, block current and output currents.
.option num_threads=1
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18
.param vdd=1.8
vsup vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
ven0 enlo 0 0

vddb vdd vddb 0
brb vdd irb i = 25n*tanh(max(v(vdd)-v(irb),0)/0.05)
rrb vdd irb 1g
vmrb irb irpb 0
XB vddb vss irpb vdd rdyb ob ob ob ob ob bias
vmob vdd ob 0
crb rdyb 0 5f

vddc vdd vddc 0
brc vdd irc i = 75n*tanh(max(v(vdd)-v(irc),0)/0.05)
rrc vdd irc 1g
vmrc irc irpc 0
XC vddc vss irpc vdd rdyc oc oc oc oc oc bias
vmoc vdd oc 0
crc rdyc 0 5f

vddo vdd vddo 0
XO vddo vss iro vdd rdyo oo oo oo oo oo bias
vmoo vdd oo 0
cro rdyo 0 5f

vddz vdd vddz 0
rrz vdd irz 1g
vmrz irz irpz 0
XZ vddz vss irpz vdd rdyz oz oz oz oz oz bias
vmoz vdd oz 0
crz rdyz 0 5f

vdde vdd vdde 0
bre vdd ire i = 50n*tanh(max(v(vdd)-v(ire),0)/0.05)
rre vdd ire 1g
vmre ire irpe 0
XE vdde vss irpe enlo rdye oe oe oe oe oe bias
vmoe vdd oe 0
cre rdye 0 5f

.control
set num_threads=1
tran 0.5u 5m
let tend = time[length(time)-1]
let vhalf = 0.5*v(vdd)[length(time)-1]
if tend < 4.99m
  echo "ERROR: transient stopped early"
  quit 1
end
* levels and currents at the end (averages over the last 0.5 ms)
foreach nm b c o z e
  meas tran rdy avg v(rdy$nm) from=4.5m to=5m
  meas tran idd avg i(vdd$nm) from=4.5m to=5m
  meas tran iout avg i(vmo$nm) from=4.5m to=5m
  let idd_na = idd*1e9
  let iout_na = iout*1e9
  set nmr = "rdy_v_$nm"
  set nmi = "idd_na_$nm"
  set nmo = "iout_na_$nm"
  echo "$nmr = $&rdy"
  echo "$nmi = $&idd_na"
  echo "$nmo = $&iout_na"
end
meas tran irefe avg i(vmre) from=4.5m to=5m
let irefe_na = irefe*1e9
echo "iref_pin_na_e = $&irefe_na"
meas tran vpino avg v(iro) from=4.5m to=5m
echo "vpin_open_v = $&vpino"
.endc
.end
