* SUBCIA xloop_pm: phase margin of each DDCC's X-follower loop, in its own load in the whole amplifier,
* broken between X and XS (design review R4). Four series sources, DC 0 (every loop closed at DC);
* in run k only vinjk carries the AC excitation. XS is a gate, so voltage injection is exact:
* T = -v(Xk)/v(XSk). DDCC4's X is VMID. Post: benches/post/figures.py xloop_pm prints pm_deg for each
* loop (every value is judged), and ddccK_pm_deg, ddccK_ugf_hz.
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
xdut vdd 0 inp inn out iref en byp clk tap tap x1 xs1 x2 xs2 x3 xs3 vmid xs4 subcia_core
.include netlist/subcia.spice
.control
set wr_singlescale
set wr_vecnames
op
alter vinj1 acmag = 1
ac dec 40 100 1g
let t = -v(x1)/v(xs1)
let tr = real(t)
let ti = imag(t)
wrdata xloop1.dat tr ti
alter vinj1 acmag = 0
alter vinj2 acmag = 1
ac dec 40 100 1g
let t = -v(x2)/v(xs2)
let tr = real(t)
let ti = imag(t)
wrdata xloop2.dat tr ti
alter vinj2 acmag = 0
alter vinj3 acmag = 1
ac dec 40 100 1g
let t = -v(x3)/v(xs3)
let tr = real(t)
let ti = imag(t)
wrdata xloop3.dat tr ti
alter vinj3 acmag = 0
alter vinj4 acmag = 1
ac dec 40 100 1g
let t = -v(vmid)/v(xs4)
let tr = real(t)
let ti = imag(t)
wrdata xloop4.dat tr ti
.endc
.end
