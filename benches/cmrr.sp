* SUBCIA cmrr: CMRR at 50 Hz with 20 mV of common mode, servo closed, one mismatch sample a run.
.option num_threads=1
.param vcm=0.5 voff=0 vsig=0 fsig=1k vcmamp=0 fcm=50 acd=0 accm=0 probe=0
.include benches/inc/frame.spice
vdd  vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven  en  0 dc {vdd} pwl(0 0 1u {vdd})
vbyp byp 0 0
xdut vdd 0 inp inn out iref en byp clk subcia
.include netlist/subcia.spice
* probe=1 asks for the device margins (a bench switch, read in .control from this source)
vprobe prb 0 dc {probe}
.control
* KLU, ngspice's sparse solver: on one run (tt, vcm 0.3 V, sample 1, pre-amplifier extracted) 57 s
* against 79 s with the default solver, every printed figure the same to five digits
option klu
if $?pu_pass2 = 0
.include benches/inc/powerup.spice
end
* The second pass: every operating point below starts from the power-up's end state (.nodeset).
* Plain Newton first; gmin and source stepping stay as fallbacks; no transient op (zero step).
optran 1 1 1 0 10u 0
option keepopinfo
* the bench's vectors in the constants plot, where the first pass's tran1 would otherwise hold them
setplot const
set wr_singlescale
set wr_vecnames
let offs = vector(3)
let offs[1] = 0.03
let offs[2] = -0.03
let dvs = vector(3)
let dvs[1] = 0.02
let dvs[2] = -0.02
let vcm0 = @vcmsrc[dc]
let vdsm = 1e3
let probe_on = @vprobe[dc]
let pu_dev = 0
let k = 0
foreach tag 0 p n
  let vo = offs[k]
  alter voffs dc = $&vo
  let j = 0
  foreach sw 0 p n
    let vc = vcm0 + dvs[j]
    alter vcmsrc dc = $&vc
    * one operating point a setting: keepopinfo keeps the op of each .ac as its own plot
    alter vdif acmag = 0
    alter vcmsrc acmag = 1
    ac lin 1 50 50
    if $sim_status <> 0
      echo "cmrr: operating point failed"
      quit 1
    end
    setplot previous
    * the amplifier's working state, not the latched one (VMID pulled far from VDD/2, servo railed)
    let vmid_off = abs(v(xdut.vmid) - v(vdd)/2)
    let out_dev = abs(v(out) - $pu_out_end)*1e3
    if out_dev > pu_dev
      let pu_dev = out_dev
    end
    if vmid_off > 0.05 or out_dev > 20
      echo "cmrr: operating point is not the power-up's state: VMID $&vmid_off V from VDD/2, OUT $&out_dev mV from the power-up's end"
      quit 1
    end
    if j = 0
      let iz1_na = (v(xdut.xcore.vop) - v(xdut.vmid))/99.5e3*1e9
      echo "iz1_{$tag}_na = $&iz1_na"
    end
    if probe_on > 0.5
      * Vds - Vdsat of every X and Z copy device of DDCC1 and DDCC2 (their pull-ups, pull-downs and cascodes)
      foreach dd xd1 xd2
        foreach dv xmxp.msky130_fd_pr__pfet_01v8_lvt xmzp.msky130_fd_pr__pfet_01v8_lvt xmxpc.msky130_fd_pr__pfet_01v8_lvt xmzpc.msky130_fd_pr__pfet_01v8_lvt xmxn.msky130_fd_pr__nfet_01v8 xmzn.msky130_fd_pr__nfet_01v8 xmxnc.msky130_fd_pr__nfet_01v8_lvt xmznc.msky130_fd_pr__nfet_01v8_lvt
          let mg = (abs(@m.xdut.xcore.xpre.{$dd}.{$dv}[vds]) - abs(@m.xdut.xcore.xpre.{$dd}.{$dv}[vdsat]))*1e3
          if mg < vdsm
            let vdsm = mg
            set vdsm_at = "$dd $dv offset $tag swing $sw"
          end
        end
      end
    end
    setplot next
    let acm = v(out)/((v(elp) + v(eln))/2)
    let acmr = real(acm)
    let acmi = imag(acm)
    * the common-mode error's terms: X1 - X2 (the input pairs), VOP - VOM (adds the Z copies)
    let xdc = (v(xdut.x1) - v(xdut.x2))/((v(elp) + v(eln))/2)
    let xdr = real(xdc)
    let xdi = imag(xdc)
    let pdc = (v(xdut.xcore.vop) - v(xdut.xcore.vom))/((v(elp) + v(eln))/2)
    let pdr = real(pdc)
    let pdi = imag(pdc)
    wrdata acm_{$tag}_{$sw}.dat acmr acmi xdr xdi pdr pdi
    if j = 0
      alter vdif acmag = 1
      alter vcmsrc acmag = 0
      ac lin 1 50 50
      if $sim_status <> 0
        echo "cmrr: operating point failed"
        quit 1
      end
      let ad = v(out)/(v(elp) - v(eln))
      let adr = real(ad)
      let adi = imag(ad)
      * the stages' differential gains: Z over X (VOP - VOM over X1 - X2) and the second stage's
      let gxz = (v(xdut.xcore.vop) - v(xdut.xcore.vom))/(v(xdut.x1) - v(xdut.x2))
      let gxr = real(gxz)
      let gxi = imag(gxz)
      let a2 = v(out)/(v(xdut.xcore.vop) - v(xdut.xcore.vom))
      let a2r = real(a2)
      let a2i = imag(a2)
      wrdata ad_{$tag}.dat adr adi gxr gxi a2r a2i
    end
    let j = j + 1
  end
  let k = k + 1
end
if probe_on > 0.5
  echo "vds_margin_mv = $&vdsm"
  echo "least margin at: $vdsm_at"
end
echo "pu_op_dev_mv = $&pu_dev"
quit 0
.endc
.end
