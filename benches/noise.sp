* SUBCIA noise: input-referred noise 10 Hz - 5 kHz by .noise (an estimate: ngspice devices are silent
* in transient), 10 kOhm leads included, servo closed, vcm 0.5 V, no electrode offset.
* The sweep runs 5 Hz - 10 kHz; the post step integrates the input-referred density over exactly
* 10 Hz - 5 kHz (log-log between points) and ranks the largest contributors by device (design
* review R5), and prints the poly resistors' share to show that res_high_po is noisy here.
* Post: benches/post/figures.py noise.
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
  echo "noise: operating point failed"
  quit 1
end
noise v(out) vdif dec 40 5 10k 1
print all > noise_totals.txt
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spec.dat inoise_spectrum
.endc
.end
