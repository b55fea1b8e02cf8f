* SUBCIA enlow: supply current and the output's state with EN held low (the amplifier off).
.option num_threads=1
.param vcm=0.5 voff=0.03 vsig=0 fsig=1k vcmamp=0 fcm=50 acd=0 accm=0
.include benches/inc/frame.spice
vdd  vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven  en  0 0
vbyp byp 0 0
xdut vdd 0 inp inn out iref en byp clk subcia
.include netlist/subcia.spice
.control
* The off state's operating point, by plain Newton, then gmin and source stepping; no transient op
optran 1 1 1 0 10u 0
op
if $sim_status <> 0
  echo "enlow: operating point failed"
  quit 1
end
* the bench supply's current carries the 50 nA reference too (its source hangs from vdd)
let idd = -i(vdd)*1e6
let iref_ua = @iref[current]*1e6
echo "idd_enlow_ua = $&idd"
echo "iref_enlow_ua = $&iref_ua"
echo "out_enlow_v = $&v(out)"
echo "vmid_enlow_v = $&v(xdut.vmid)"
* After power-up OUT is left to leakage: the supply ramps from nothing (uic) with CLK held low (the
* ctrl is in reset), and OUT's rate of rise is read over 150-200 ms
alter @vclk[pulse] = [ 0 0 1 10n 10n 15.25u 30.52u ]
tran 100u 200m 0 1m uic
if $sim_status <> 0
  echo "enlow: transient failed"
  quit 1
end
meas tran v150 find v(out) at=150m
meas tran v200 find v(out) at=200m
meas tran itr avg i(vdd) from=150m to=200m
let rate = (v200 - v150)/0.05
let idd_tr = -itr*1e6
echo "out_enlow_rate_v_s = $&rate"
echo "out_enlow_200ms_v = $&v200"
echo "idd_enlow_tran_ua = $&idd_tr"
.endc
.end
