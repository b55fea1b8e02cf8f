* SUBCIA outdc: |OUT - VDD/2| after the servo settles, with +30 mV and with -30 mV of electrode
* offset, one mismatch sample a run. The settled state is the operating point: the servo is an
* integrator, so at DC it holds CS at the offset and nulls its own input; the operating point is
* that state, checked to converge (a failed operating point would fall back to a transient).
* Printed beside err_mv (design review R2, R3): the OTA's input error (TAP - VMID), the voltage held
* on CS (FB - VOM), and VMID's own error against VDD/2.
.option num_threads=1
.param vcm=0.5 voff=0.03 vsig=0 fsig=1k vcmamp=0 fcm=50 acd=0 accm=0
.include benches/inc/frame.spice
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vbyp byp 0 0
xdut vdd 0 inp inn out iref en byp clk subcia
.include netlist/subcia.spice
.control
foreach vo 0.03 -0.03
  alter voffs dc = $vo
  op
  if $#plots = 0
    echo "outdc: operating point failed"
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
end
.endc
.end
