* SUBCIA enlow: supply current and the output's state with EN held low (the amplifier off).
.option num_threads=1
.param vcm=0.5 voff=0.03 vsig=0 fsig=1k vcmamp=0 fcm=50 acd=0 accm=0
.include benches/inc/frame.spice
vdd  vdd 0 pwl(0 0 1u {vdd})
ven  en  0 0
vbyp byp 0 0
xdut vdd 0 inp inn out iref en byp clk subcia
.include netlist/subcia.spice
.control
* From nothing (uic), the supply ramped in 1 us as in the cmrr and outdc decks' power-up, CLK held
* low (pulse delayed past the record; the ctrl is in reset). No operating point: with EN low OUT is
* driven by leakage alone, and at ss_cold neither Newton, gmin nor source stepping finds that state.
alter @vclk[pulse] = [ 0 0 1 10n 10n 15.25u 30.52u ]
option method=gear
tran 1m 250m 0 1m uic
if $sim_status <> 0
  echo "enlow: transient failed"
  quit 1
end
* the bench supply's current carries the 50 nA reference too (its source hangs from vdd)
meas tran iavg avg i(vdd) from=200m to=250m
meas tran v200 find v(out) at=200m
meas tran v250 find v(out) at=250m
meas tran m250 find v(xdut.vmid) at=250m
let idd = -iavg*1e6
let rate = (v250 - v200)/0.05
echo "idd_enlow_ua = $&idd"
echo "out_enlow_250ms_v = $&v250"
echo "vmid_enlow_250ms_v = $&m250"
echo "out_enlow_rate_v_s = $&rate"
.endc
.end
