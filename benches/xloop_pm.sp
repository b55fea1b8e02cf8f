* SUBCIA xloop_pm: phase margin of each DDCC's X-follower loop, in its own load in the whole amplifier,
* broken between X and XS (design review R4). Each break holds a series source vinjK (XS = X + vinjK)
* and a shunt current source iinjK into XS, all DC 0, so every loop is closed at DC and the operating
* point is the amplifier's own. Middlebrook's double injection, two .ac runs a loop: with vinjK
* excited, Tv = -v(XK)/v(XSK); with iinjK excited, Ti = -i_x/i_y, where i_x = -i(vinjK) is the current
* from X into XS through the source and i_y = 1 + i_x the current into XS's gates. The post step
* combines them, T = (Tv Ti - 1)/(Tv + Ti + 2), which is exact whatever X's output impedance against
* the XS gates' (at MHz the voltage injection alone is not). DDCC4's X is VMID.
* Post: benches/post/figures.py xloop_pm prints pm_deg for each loop (every value is judged), and
* ddccK_pm_deg, ddccK_ugf_hz.
.option num_threads=1
.param vcm=0.5 voff=0.03 vsig=0 fsig=1k vcmamp=0 fcm=50 acd=0 accm=0
.include benches/inc/frame.spice
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vbyp byp 0 0
vinj1 xs1 x1 dc 0 ac 0
vinj2 xs2 x2 dc 0 ac 0
vinj3 xs3 x3 dc 0 ac 0
vinj4 xs4 vmid dc 0 ac 0
iinj1 0 xs1 dc 0 ac 0
iinj2 0 xs2 dc 0 ac 0
iinj3 0 xs3 dc 0 ac 0
iinj4 0 xs4 dc 0 ac 0
xdut vdd 0 inp inn out iref en byp clk tap tap x1 xs1 x2 xs2 x3 xs3 vmid xs4 subcia_core
.include netlist/subcia.spice
.control
* The first argument 0 sets noopiter: ngspice skips the plain Newton attempt and starts with
* dynamic gmin stepping, then source stepping; no transient-op fallback (zero step): an operating
* point that does not converge fails the run
optran 0 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
op
if $sim_status <> 0
  echo "xloop_pm: operating point failed"
  quit 1
end
alter vinj1 acmag = 1
ac dec 40 100 1g
let tv = -v(x1)/v(xs1)
let tvr = real(tv)
let tvi = imag(tv)
wrdata xloop1_v.dat tvr tvi
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 40 100 1g
let ix = -i(vinj1)
let ti = -ix/(1 + ix)
let tir = real(ti)
let tii = imag(ti)
wrdata xloop1_i.dat tir tii
alter iinj1 acmag = 0
alter vinj2 acmag = 1
ac dec 40 100 1g
let tv = -v(x2)/v(xs2)
let tvr = real(tv)
let tvi = imag(tv)
wrdata xloop2_v.dat tvr tvi
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 40 100 1g
let ix = -i(vinj2)
let ti = -ix/(1 + ix)
let tir = real(ti)
let tii = imag(ti)
wrdata xloop2_i.dat tir tii
alter iinj2 acmag = 0
alter vinj3 acmag = 1
ac dec 40 100 1g
let tv = -v(x3)/v(xs3)
let tvr = real(tv)
let tvi = imag(tv)
wrdata xloop3_v.dat tvr tvi
alter vinj3 acmag = 0
alter iinj3 acmag = 1
ac dec 40 100 1g
let ix = -i(vinj3)
let ti = -ix/(1 + ix)
let tir = real(ti)
let tii = imag(ti)
wrdata xloop3_i.dat tir tii
alter iinj3 acmag = 0
alter vinj4 acmag = 1
ac dec 40 100 1g
let tv = -v(vmid)/v(xs4)
let tvr = real(tv)
let tvi = imag(tv)
wrdata xloop4_v.dat tvr tvi
alter vinj4 acmag = 0
alter iinj4 acmag = 1
ac dec 40 100 1g
let ix = -i(vinj4)
let ti = -ix/(1 + ix)
let tir = real(ti)
let tii = imag(ti)
wrdata xloop4_i.dat tir tii
alter iinj4 acmag = 0
.endc
.end
