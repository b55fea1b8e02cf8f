* SUBCIA outdc: |OUT - VDD/2| after the servo settles, with +30 mV and with -30 mV of electrode
* offset, one mismatch sample a run. The settled state is the operating point: the servo is an
* integrator, so at DC it holds CS at the offset and nulls its own input; the operating point is
* that state, checked to converge (one that does not fails the run, below).
* Printed beside err_mv (design review R2, R3): the OTA's input error (TAP - VMID), the voltage held
* on CS (FB - VOM), VMID's own error against VDD/2, and ijfb_pa, the net junction current into FB
* (FB's p+ cascode drain brings current in; its n+ cascode drain and the SHORT switch's take it out;
* a reverse-biased junction's ibd reads negative for both device types). gmin (1e-18 S) and rshunt
* come from signoff/subcia.toml.
* ngspice's last-resort 'transient op' (10 us of transient, reported as if it were a DC point) is
* switched off by 'optran' with a zero step, so an operating point that does not converge fails
* the run instead of printing the unsettled state. A run whose operating point is not the working
* state (VMID more than 50 mV from VDD/2) fails too, as in the cmrr bench.
.option num_threads=1
.param vcm=0.5 voff=0.03 vsig=0 fsig=1k vcmamp=0 fcm=50 acd=0 accm=0
.include benches/inc/frame.spice
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vbyp byp 0 0
xdut vdd 0 inp inn out iref en byp clk subcia
.include netlist/subcia.spice
.control
* KLU solver (see benches/cmrr.sp): 8.6 CPU-minutes for the 60 runs against 15.7 with the default
* solver, the same count of runs without an operating point (10 of 60)
option klu
* The first argument 0 sets noopiter: ngspice skips the plain Newton attempt and starts with
* dynamic gmin stepping, then source stepping; no transient-op fallback (zero step): an operating
* point that does not converge fails the run
optran 0 1 1 0 10u 0
foreach vo 0.03 -0.03
  alter voffs dc = $vo
  op
  if $sim_status <> 0
    echo "outdc: operating point failed"
    quit 1
  end
  * the amplifier's working state, not the latched one (VMID pulled far from VDD/2, servo railed)
  let vmid_off = abs(v(xdut.vmid) - v(vdd)/2)
  if vmid_off > 0.05
    echo "outdc: operating point is not the working state: VMID $&vmid_off V from VDD/2"
    quit 1
  end
  let err = abs(v(out) - v(vdd)/2)*1000
  let ota_in = (v(xdut.tap) - v(xdut.vmid))*1e6
  let vcs = (v(xdut.xcore.fb) - v(xdut.xcore.vom))*1000
  let vmid_err = (v(xdut.vmid) - v(vdd)/2)*1000
  echo "err_mv = $&err"
  echo "ota_in_uv = $&ota_in"
  echo "vcs_mv = $&vcs"
  echo "vmid_err_mv = $&vmid_err"
  let jfb = -@m.xdut.xcore.xservo.xmpoc.msky130_fd_pr__pfet_01v8[ibd] + @m.xdut.xcore.xservo.xmnsc.msky130_fd_pr__nfet_01v8[ibd] + @m.xdut.xcore.xservo.xmsw.msky130_fd_pr__nfet_01v8[ibd]
  let jfb_pa = jfb*1e12
  echo "ijfb_pa = $&jfb_pa"
end
.endc
.end
