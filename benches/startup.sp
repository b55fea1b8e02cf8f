* SUBCIA startup: supply ramp 0 -> vdd in 10 us with EN tied to the supply through 1 kOhm, the
* 50 nA reference on from the bench, vcm 0.5 V, no electrode offset, BYP low.
* ready_us: time from the start of the ramp until every bias branch is within 5 % of its final
* current and every DDCC X node tracks its Y inputs within 5 mV (X1 = 2 INP - INN, X2 = 2 INN - INP,
* X3 = VOP - FB + VMID, VMID = VDIV), all held to the end of the 1.5 ms record.
* Post: benches/post/figures.py startup.
.option num_threads=1
.param vcm=0.5 voff=0 vsig=0 fsig=1k vcmamp=0 fcm=50 acd=0 accm=0
.include benches/inc/frame.spice
vdd  vdd 0 pwl(0 0 10u {vdd})
ven  en_s 0 pwl(0 0 10u {vdd})
ren  en_s en 1k
vbyp byp 0 0
xdut vdd 0 inp inn out iref en byp clk subcia
.include netlist/subcia.spice
.control
tran 1u 1.5m 0 2u uic
let d1 = v(xdut.x1) - (2*v(inp) - v(inn))
let d2 = v(xdut.x2) - (2*v(inn) - v(inp))
let d3 = v(xdut.x3) - (v(xdut.xcore.vop) - v(xdut.xcore.fb) + v(xdut.vmid))
let d4 = v(xdut.vmid) - v(xdut.xcore.vdiv)
let ib1 = v(xdut.xcore.ib1)
let ib2 = v(xdut.xcore.ib2)
let ib3 = v(xdut.xcore.ib3)
let ib4 = v(xdut.xcore.ib4)
let ibs = v(xdut.xcore.ibs)
let rdy = v(xdut.xcore.rdy)
let short = v(xdut.xcore.short)
set wr_singlescale
set wr_vecnames
wrdata startup.dat d1 d2 d3 d4 ib1 ib2 ib3 ib4 ibs rdy short
.endc
.end
