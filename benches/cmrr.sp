* SUBCIA cmrr: CMRR at 50 Hz with 20 mV of common mode, servo closed, one mismatch sample a run.
* Differential gain Ad at 50 Hz and common-mode gain Acm at 50 Hz, both by .ac at the settled
* operating point. The 20 mV swing is taken quasi-statically (50 Hz is far below every inner pole;
* the servo's response at 50 Hz is in the .ac): Acm is the worst of the small-signal gains at vcm,
* vcm + 20 mV and vcm - 20 mV, which bounds the 50 Hz fundamental of the swing from above.
* Done at electrode offset 0 (cmrr_db) and at +30 mV and -30 mV (cmrr_off_db, printed twice): with
* offset, X2 (or X1) sinks 0.9 uA near the bottom of its range, where the Z copy is weakest.
* Also printed: the Z1 output current at each offset (design review R1).
* Post: benches/post/figures.py cmrr.
.option num_threads=1
.param vcm=0.5 voff=0 vsig=0 fsig=1k vcmamp=0 fcm=50 acd=0 accm=0
.include benches/inc/frame.spice
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vbyp byp 0 0
xdut vdd 0 inp inn out iref en byp clk subcia
.include netlist/subcia.spice
.control
* Newton first, then gmin and source stepping; no transient-op fallback (zero step): an operating
* point that does not converge fails the run
optran 0 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
let offs = vector(3)
let offs[1] = 0.03
let offs[2] = -0.03
let dvs = vector(3)
let dvs[1] = 0.02
let dvs[2] = -0.02
let vcm0 = @vcmsrc[dc]
let k = 0
foreach tag 0 p n
  let vo = offs[k]
  alter voffs dc = $&vo
  let j = 0
  foreach sw 0 p n
    let vc = vcm0 + dvs[j]
    alter vcmsrc dc = $&vc
    op
    if $sim_status <> 0
      echo "cmrr: operating point failed"
      quit 1
    end
    * the amplifier's working state, not the latched one (VMID pulled far from VDD/2, servo railed)
    let vmid_off = abs(v(xdut.vmid) - v(vdd)/2)
    if vmid_off > 0.05
      echo "cmrr: operating point is not the working state: VMID $&vmid_off V from VDD/2"
      quit 1
    end
    if j = 0
      let iz1_na = (v(xdut.xcore.vop) - v(xdut.vmid))/99.5e3*1e9
      echo "iz1_{$tag}_na = $&iz1_na"
      alter vdif acmag = 1
      alter vcmsrc acmag = 0
      ac lin 1 50 50
      let ad = v(out)/(v(elp) - v(eln))
      let adr = real(ad)
      let adi = imag(ad)
      wrdata ad_{$tag}.dat adr adi
    end
    alter vdif acmag = 0
    alter vcmsrc acmag = 1
    ac lin 1 50 50
    let acm = v(out)/((v(elp) + v(eln))/2)
    let acmr = real(acm)
    let acmi = imag(acm)
    wrdata acm_{$tag}_{$sw}.dat acmr acmi
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
