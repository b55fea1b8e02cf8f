* SUBCIA iref_absent (design review R6): the supply ramps 0 -> vdd in 10 us with EN high and the IREF
* pin open (the bench reference and its 1 GOhm removed). RDY must stay low, SHORT high, and the supply
* current bounded; printed at 1 ms: rdy_v, short_v, idd_noref_ua (and the maximum over the record).
.option num_threads=1
.param vcm=0.5 voff=0.03 vsig=0 fsig=1k vcmamp=0 fcm=50 acd=0 accm=0
.include benches/inc/frame.spice
vdd  vdd 0 pwl(0 0 10u {vdd})
ven  en_s 0 pwl(0 0 10u {vdd})
ren  en_s en 1k
vbyp byp 0 0
xdut vdd 0 inp inn out iref en byp clk subcia
.include netlist/subcia.spice
.control
alter iref dc = 0
alter rref 1e15
tran 1u 1m 0 2u uic
meas tran rdy_v find v(xdut.xcore.rdy) at=1m
meas tran short_v find v(xdut.xcore.short) at=1m
meas tran imin min i(vdd) from=20u to=1m
meas tran iend find i(vdd) at=1m
let idd_noref_ua = -iend*1e6
let idd_noref_max_ua = -imin*1e6
echo "idd_noref_ua = $&idd_noref_ua"
echo "idd_noref_max_ua = $&idd_noref_max_ua"
.endc
.end
