* SUBCIA power-up, a part of the cmrr and outdc decks' .control (a bench part, not IP): the first pass
* of the deck. The amplifier is powered up from nothing and left to settle; its end state becomes the
* .nodeset lines of a second pass of the same deck, whose operating points then start from it.
* The deck's VDD and EN ramp from 0 in 1 us (their dc values serve the .ac and .op); every node starts
* at 0 V (uic), the bench reference current on from the start, as in the startup bench. (A 10 us ramp
* is as good a power-up but costs ~200 s of Newton steps between 0.5 and 1.1 V of supply, against
* ~30 s for the whole run with 1 us.)
* CLK is held low for the whole record (pulse delayed past its end): FAST stays 0, which is the
* chip's rule for a CLK stopped through all of EN, so the servo settles at its normal rate.
alter @vclk[pulse] = [ 0 0 1 10n 10n 15.25u 30.52u ]
save v(out) v(xdut.vmid) v(vdd)
* Gear integration: the trapezoidal rule's step-to-step ringing on OUT (0.4 mV at 1 ms steps, outdc
* tt sample 2) would read as drift
option method=gear
tran 1m 300m uic
if $sim_status <> 0
  echo "powerup: the transient failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
let pu_out = v(out)
let pu_vmid = v(xdut.vmid)
let pu_vdd = v(vdd)
wrdata powerup.dat pu_out pu_vmid pu_vdd
* the power-up's end, kept as shell variables for the second pass's checks
let pu_end = length(time) - 1
let pu_o = v(out)[pu_end]
set pu_out_end = "$&pu_o"
* node voltages at the record's end (.ic lines); signoff runs each deck as run.sp in its run folder
wrnodev powerup.ic
shell sh $ROOT/benches/inc/nodeset_pass.sh run.sp powerup.ic pass2.sp
set pu_pass2
source pass2.sp
* pass2.sp's .control ends the run; back here only when it could not be read
echo "powerup: the second pass (pass2.sp) did not run"
quit 1
