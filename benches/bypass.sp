* SUBCIA bypass (design review R7): BYP = 1 shorts CS and stops the servo: DC-coupled gain of 100.
* Operating points at 2 mV of electrode offset (linear: dc_gain_db) and at +30 mV and -30 mV (the
* output clips; the X3 and VMID currents and the supply current must stay bounded), each printed with
* the X3 current (across R4 at its nominal 49.8 kOhm) and the current VMID takes from R1a, R1b, R4
* and R3a (nominal values). Then, at +30 mV, BYP falls at 1 ms and the servo recovers (FAST is tied
* low, so at its normal rate): recover_ms is the time until OUT's 20 ms mean stays within 20 mV of
* VDD/2. vcm 0.5 V, no tone. Post: benches/post/figures.py bypass.
.option num_threads=1
.param vcm=0.5 voff=0.03 vsig=0 fsig=1k vcmamp=0 fcm=50 acd=0 accm=0
.include benches/inc/frame.spice
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vbyp byp_s 0 pwl(0 {vdd} 1m {vdd} 1.00001m 0)
rbyp byp_s byp 1k
xdut vdd 0 inp inn out iref en byp clk subcia
.include netlist/subcia.spice
.control
* The first argument 0 sets noopiter: ngspice skips the plain Newton attempt and starts with
* dynamic gmin stepping, then source stepping; no transient-op fallback (zero step): an operating
* point that does not converge fails the run
optran 0 1 1 0 10u 0
foreach vo 0.002 0.03 -0.03
  alter voffs dc = $vo
  op
  if $sim_status <> 0
    echo "bypass: operating point failed"
    quit 1
  end
  let gain = (v(out) - v(xdut.vmid))/$vo
  let ix3_ua = (v(xdut.x3) - v(xdut.vmid))/49.8e3*1e6
  let imid_ua = ((v(xdut.xcore.vop) - v(xdut.vmid))/99.5e3 + (v(xdut.xcore.vom) - v(xdut.vmid))/99.5e3 + (v(xdut.x3) - v(xdut.vmid))/49.8e3 + (v(xdut.tap) - v(xdut.vmid))/49.8e3)*1e6
  let idd_ua = -i(vdd)*1e6
  let out_v = v(out)
  echo "offset $vo V: out = $&out_v V, dc gain = $&gain, X3 current = $&ix3_ua uA, VMID current = $&imid_ua uA, supply = $&idd_ua uA"
  if $vo = 0.002
    let g_db = 20*log10(abs(gain))
    echo "dc_gain_db = $&g_db"
  end
  echo "ix3_ua = $&ix3_ua"
  echo "imid_ua = $&imid_ua"
  echo "idd_byp_ua = $&idd_ua"
end
alter voffs dc = 0.03
tran 20u 300m 0 20u
let vout = v(out)
let ven = v(byp)
let vsup = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata bypass.dat vout ven vsup
.endc
.end
