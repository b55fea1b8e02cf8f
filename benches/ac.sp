* SUBCIA ac: midband gain at 1 kHz, upper -3 dB and servo high-pass corner (servo closed)
* Whole amplifier on the schematic: 10 kOhm leads, 10 pF load, electrode offset 0, vcm 0.5 V.
* Post (benches/post/figures.py ac) reads the sweep and prints gain_1k_db, bw_hz, hp_hz and
* hp_peak_db (the largest gain at or below 1 kHz over the 1 kHz gain: the servo loop's peaking).
.option num_threads=1
.param vcm=0.5 voff=0 vsig=0 fsig=1k vcmamp=0 fcm=50 acd=1 accm=0
.include benches/inc/frame.spice
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vbyp byp 0 0
xdut vdd 0 inp inn out iref en byp clk subcia
.include netlist/subcia.spice
.control
* The first argument 0 sets noopiter: ngspice skips the plain Newton attempt and starts with
* dynamic gmin stepping, then source stepping; no transient-op fallback (zero step): an operating
* point that does not converge fails the run
optran 0 1 1 0 10u 0
op
if $sim_status <> 0
  echo "ac: operating point failed"
  quit 1
end
let vmid_err_mv = (v(out) - v(vdd)/2)*1000
echo "op_out_err_mv = $&vmid_err_mv"
ac dec 40 0.1 1meg
let vd = v(elp) - v(eln)
let g = v(out)/vd
let gr = real(g)
let gi = imag(g)
set wr_singlescale
set wr_vecnames
wrdata ac_gain.dat gr gi
.endc
.end
