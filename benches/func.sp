* SUBCIA func: the whole amplifier in transient. 5 mVpp at 1 kHz through 10 kOhm leads, +30 mV
* electrode offset, 20 mV (amplitude) of 50 Hz common mode, 10 pF load, vcm from the run (0.3, 0.7 V).
* From the settled operating point (CS holds the offset), 45 ms; the last 20 ms (twenty 1 kHz cycles,
* one 50 Hz cycle) give the 1 kHz gain (gain_db) and its THD to the 9th harmonic (thd_pct).
* Printed beside (design review R1): the Z1 output current at zero signal, from the voltage across
* R1a at its nominal 99.5 kOhm. Post: benches/post/figures.py func.
.option num_threads=1
.param vcm=0.5 voff=0.03 vsig=2.5m fsig=1k vcmamp=0.02 fcm=50 acd=0 accm=0
.include benches/inc/frame.spice
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vbyp byp 0 0
xdut vdd 0 inp inn out iref en byp clk subcia
.include netlist/subcia.spice
.control
* KLU solver (see benches/cmrr.sp): the six runs of a whole sign-off run took 20.5 CPU-minutes
* against 35.8 with the default solver; tt vcm 0.3 V gave the same gain and THD to five digits
option klu
* The first argument 0 sets noopiter: ngspice skips the plain Newton attempt and starts with
* dynamic gmin stepping, then source stepping; no transient-op fallback (zero step): an operating
* point that does not converge fails the run
optran 0 1 1 0 10u 0
op
if $sim_status <> 0
  echo "func: operating point failed"
  quit 1
end
let iz1_na = (v(xdut.xcore.vop) - v(xdut.vmid))/99.5e3*1e9
echo "iz1_na = $&iz1_na"
tran 5u 45m 0 5u
let vout = v(out)
let vdin = v(elp) - v(eln)
set wr_singlescale
set wr_vecnames
wrdata func.dat vout vdin
.endc
.end
