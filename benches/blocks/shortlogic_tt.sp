* shortlogic_tt: SUBCIA SHORT logic, truth table over all 8 input states (schematic)
* SHORT = BYP or not RDY or not EN. Inputs step through states k = 0..7 (EN = bit 2, RDY = bit 1,
* BYP = bit 0), 2 us each, with 1 ns edges through 1 kOhm; SHORT drives the servo's switch driver (~5 fF).
* Each level is read 0.2 us before the state ends and must lie within 10 % of its rail.
.option num_threads=1
.param vdd=1.8
vsup vdd 0 {vdd}
vss vss 0 0
ven en0 0 pwl(0u 0 8.1u 0 8.101u {vdd} 17u {vdd})
vrdy rdy0 0 pwl(0u 0 4.1u 0 4.101u {vdd} 8.1u {vdd} 8.101u 0 12.1u 0 12.101u {vdd} 17u {vdd})
vbyp byp0 0 pwl(0u 0 2.1u 0 2.101u {vdd} 4.1u {vdd} 4.101u 0 6.1u 0 6.101u {vdd} 8.1u {vdd} 8.101u 0 10.1u 0 10.101u {vdd} 12.1u {vdd} 12.101u 0 14.1u 0 14.101u {vdd} 17u {vdd})
ren en0 en 1k
rrdy rdy0 rdy 1k
rbyp byp0 byp 1k
vddl vdd vddl 0
XS vddl vss en rdy byp short shortlogic
cs short 0 5f
.control
set num_threads=1
tran 1n 16.5u
let tend = time[length(time)-1]
if tend < 16.49u
  echo "ERROR: transient stopped early"
  quit 1
end
let vs = v(vdd)[length(time)-1]
let misses = 0
* state 0: EN=0 RDY=0 BYP=0, SHORT should be 1
meas tran vk0 find v(short) at=1.8u
let vk = vk0
if vk lt 0.9*vs
  let misses = misses + 1
end
echo "short_en0_rdy0_byp0_v = $&vk"
* state 1: EN=0 RDY=0 BYP=1, SHORT should be 1
meas tran vk1 find v(short) at=3.8u
let vk = vk1
if vk lt 0.9*vs
  let misses = misses + 1
end
echo "short_en0_rdy0_byp1_v = $&vk"
* state 2: EN=0 RDY=1 BYP=0, SHORT should be 1
meas tran vk2 find v(short) at=5.8u
let vk = vk2
if vk lt 0.9*vs
  let misses = misses + 1
end
echo "short_en0_rdy1_byp0_v = $&vk"
* state 3: EN=0 RDY=1 BYP=1, SHORT should be 1
meas tran vk3 find v(short) at=7.8u
let vk = vk3
if vk lt 0.9*vs
  let misses = misses + 1
end
echo "short_en0_rdy1_byp1_v = $&vk"
* state 4: EN=1 RDY=0 BYP=0, SHORT should be 1
meas tran vk4 find v(short) at=9.8u
let vk = vk4
if vk lt 0.9*vs
  let misses = misses + 1
end
echo "short_en1_rdy0_byp0_v = $&vk"
* state 5: EN=1 RDY=0 BYP=1, SHORT should be 1
meas tran vk5 find v(short) at=11.8u
let vk = vk5
if vk lt 0.9*vs
  let misses = misses + 1
end
echo "short_en1_rdy0_byp1_v = $&vk"
* state 6: EN=1 RDY=1 BYP=0, SHORT should be 0
meas tran vk6 find v(short) at=13.8u
let vk = vk6
if vk gt 0.1*vs
  let misses = misses + 1
end
echo "short_en1_rdy1_byp0_v = $&vk"
* state 7: EN=1 RDY=1 BYP=1, SHORT should be 1
meas tran vk7 find v(short) at=15.8u
let vk = vk7
if vk lt 0.9*vs
  let misses = misses + 1
end
echo "short_en1_rdy1_byp1_v = $&vk"
echo "truth_misses = $&misses"
.endc
.end
