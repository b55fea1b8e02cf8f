* SUBCIA idd: whole supply current at rest, from a settled transient: the bench supply's current,
* which carries the 50 nA reference too (its source hangs from vdd). Electrode offset +30 mV,
* vcm 0.5 V, EN high, BYP low, CLK running; 4 ms from the operating point, averaged over the last 2 ms.
.option num_threads=1
.param vcm=0.5 voff=0.03 vsig=0 fsig=1k vcmamp=0 fcm=50 acd=0 accm=0
.include benches/inc/frame.spice
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vbyp byp 0 0
xdut vdd 0 inp inn out iref en byp clk subcia
.include netlist/subcia.spice
.control
tran 10u 4m
meas tran iavg avg i(vdd) from=2m to=4m
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
