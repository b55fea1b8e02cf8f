* DDCC1 use: V_X noise by .noise, 10 Hz - 5 kHz. One 10 kOhm lead feeds Y1 and Y3 (electrode INP), one
* feeds Y2 (INN); X drives R2 = 100 kOhm res_high_po to a source at the other X, Z drives R1 to VMID.
* vn_x_uvrms: output noise at X referred to Y1 alone (gain 1, the strict figure); vn_inp_uvrms: referred
* to the INP electrode (gain Y1 + Y3 = 2) as it is used. Both include the leads' own noise.
.option num_threads=1
.param vdd=1.8
vdd vdd 0 {vdd}
vss vss 0 0
ib ib 0 250n
vinp inp 0 dc 0.5 ac 1
vinn inn 0 dc 0.5
ry13 inp y13 10k
ry2 inn y2 10k
vxo xo 0 0.5
xr2 x xo vss sky130_fd_pr__res_high_po w=0.69 l=212
xr1 z vm vss sky130_fd_pr__res_high_po w=0.69 l=212
vmid vm 0 {vdd/2}
cx x 0 50f
cz z 0 50f
xdut vdd vss y13 y2 y13 x x z ib ddcc
.control
set num_threads=1
noise v(x) vinp dec 20 10 5k
setplot noise2
let vn_x_uvrms = 1e6*onoise_total
let vn_inp_uvrms = 1e6*inoise_total
print vn_x_uvrms vn_inp_uvrms
setplot noise1
let g = onoise_spectrum/inoise_spectrum
let g10 = g[0]
let sp = onoise_spectrum
let n10_nv = 1e9*sp[0]
let n1k_nv = 1e9*sp[40]
let n5k_nv = 1e9*sp[length(sp)-1]
print n10_nv n1k_nv n5k_nv
print g10
.endc
.end
