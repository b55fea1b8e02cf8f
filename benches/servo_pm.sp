* SUBCIA servo_pm: phase margin of the servo loop, broken at the servo's sense input.
* subcia_core with TAP and SNS apart: vinj in series between them (DC 0, so the loop is closed at DC
* and the operating point is the amplifier's own). SNS is the OTA's gate, so Middlebrook's voltage
* injection is exact: T = -v(TAP)/v(SNS). Every other loop (the DDCC X loops) is closed.
* Post: benches/post/figures.py servo_pm. vcm 0.5 V, +30 mV electrode offset (CS holds it).
.option num_threads=1
.param vcm=0.5 voff=0.03 vsig=0 fsig=1k vcmamp=0 fcm=50 acd=0 accm=0
.include benches/inc/frame.spice
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vbyp byp 0 0
vinj sns tap dc 0 ac 1
xdut vdd 0 inp inn out iref en byp clk tap sns x1 x1 x2 x2 x3 x3 vmid vmid subcia_core
.include netlist/subcia.spice
.control
* The first argument 0 sets noopiter: ngspice skips the plain Newton attempt and starts with
* dynamic gmin stepping, then source stepping; no transient-op fallback (zero step): an operating
* point that does not converge fails the run
optran 0 1 1 0 10u 0
op
if $sim_status <> 0
  echo "servo_pm: operating point failed"
  quit 1
end
ac dec 40 0.01 100k
let t = -v(tap)/v(sns)
let tr = real(t)
let ti = imag(t)
set wr_singlescale
set wr_vecnames
wrdata servo_loop.dat tr ti
.endc
.end
