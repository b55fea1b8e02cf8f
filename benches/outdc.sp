* SUBCIA outdc: |OUT - VDD/2| once the servo has settled, at +30 mV and -30 mV of electrode offset.
.option num_threads=1
.param vcm=0.5 voff=0.03 vsig=0 fsig=1k vcmamp=0 fcm=50 acd=0 accm=0
.include benches/inc/frame.spice
vdd  vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven  en  0 dc {vdd} pwl(0 0 1u {vdd})
vbyp byp 0 0
xdut vdd 0 inp inn out iref en byp clk subcia
.include netlist/subcia.spice
.control
* KLU solver (see benches/cmrr.sp)
option klu
if $?pu_pass2 = 0
.include benches/inc/powerup.spice
end
* The second pass: the operating points start from the power-up's end state (.nodeset), taken at
* +30 mV. Plain Newton first; gmin and source stepping stay as fallbacks; no transient op (zero step).
optran 1 1 1 0 10u 0
* the bench's vectors in the constants plot, where the first pass's tran1 would otherwise hold them
setplot const
let pu_dev = 0
foreach vo 0.03 -0.03
  alter voffs dc = $vo
  op
  if $sim_status <> 0
    echo "outdc: operating point failed"
    quit 1
  end
  let vmid_off = abs(v(xdut.vmid) - v(vdd)/2)
  let out_dev = abs(v(out) - $pu_out_end)*1e3
  if out_dev > pu_dev
    let pu_dev = out_dev
  end
  if vmid_off > 0.05 or out_dev > 20
    echo "outdc: operating point is not the power-up's state: VMID $&vmid_off V from VDD/2, OUT $&out_dev mV from the power-up's end"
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
  * net junction current into FB: a reverse-biased junction's ibd reads negative for both device types
  let jfb = -@m.xdut.xcore.xservo.xmpoc.msky130_fd_pr__pfet_01v8[ibd] + @m.xdut.xcore.xservo.xmnsc.msky130_fd_pr__nfet_01v8[ibd] + @m.xdut.xcore.xservo.xmsw.msky130_fd_pr__nfet_01v8[ibd]
  let jfb_pa = jfb*1e12
  echo "ijfb_pa = $&jfb_pa"
end
echo "pu_op_dev_mv = $&pu_dev"
quit 0
.endc
.end
