* SUBCIA iref_absent (design review R6; the project's row iref_absent): the supply ramps 0 -> vdd in
* 10 us with EN high and the IREF pin open (the bench reference and its 1 GOhm removed). RDY must stay
* low and SHORT high, and the supply current stays below 2 uA: each DDCC's bias-absent hold (MHU/MHC,
* cells/ddcc.sch and ddcc4.sch) holds its class-AB gates off, so what is left is the divider
* (~0.45 uA at tt) and leakage. Printed at 1 ms: rdy_v, short_v, idd_noref_ua, and idd_noref_max_ua,
* the largest supply current from 20 us (10 us after the ramp) to 1 ms.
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
