v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DDCC: V_X = V_Y1 - V_Y2 + V_Y3, I_Z = I_X} -120 -640 0 0 0.6 0.6 {}
T {Bias: local branches made from IB} -120 -520 0 0 0.45 0.45 {}
T {Input pairs: A (Y1, Y2) and B (Y3, XS)} 2640 -520 0 0 0.45 0.45 {}
T {Folded cascode load} 3720 -520 0 0 0.45 0.45 {}
T {Class-AB stage: floating source, gate tie, Miller compensation} 4360 -520 0 0 0.45 0.45 {}
T {X and Z outputs} 5360 -520 0 0 0.45 0.45 {}
T {IB diode, 250 nA: 4 unit
fingers W=1 L=2 (62.5 nA
each), moderate inversion} 30 -280 0 0 0.2 0.2 {}
T {VCNF branch source} 290 -280 0 0 0.2 0.2 {}
T {VCNF diode: long L sets the
fold-node Vds ~0.2 V (sink
saturated)} 290 170 0 0 0.2 0.2 {}
T {VCNZ branch source: W=1 (71 nA
at tt), the floor of VCNZ's
current when the pull-down is off} 550 -280 0 0 0.2 0.2 {}
T {VCNZ diode, lvt W/L 1/10: at
MB3's current plus 1/20 of the
pull-down current (MRNN) it
splits the 0.23 V at X between
MXN and MXNC at every current} 550 170 0 0 0.2 0.2 {}
T {VABN stack source, one unit
finger} 810 -280 0 0 0.2 0.2 {}
T {replica of MABN} 810 70 0 0 0.2 0.2 {}
T {replica of MXN, W 14/40} 810 260 0 0 0.2 0.2 {}
T {start-up leaker: the VBN
branch's cascode gate VCT is
made from VBN itself, so the
cell has a zero-current state
(found stuck at VBN = 0.04 V
after a supply ramp); this
weak copy of the IB mirror (~3
nA, L=20 W=0.42) feeds VBN
directly and leaves that
state; ~4 % of the VBN branch,
a systematic shift only} 1070 -280 0 0 0.2 0.2 {}
T {VBN branch source: tail
replica} 1410 -280 0 0 0.2 0.2 {}
T {cascode: same Vsd as the tails} 1410 -130 0 0 0.2 0.2 {}
T {replica of the fold cascode:
sink Vds as in the fold} 1410 70 0 0 0.2 0.2 {}
T {VBN reference, same L as the
fold sinks} 1410 235 0 0 0.2 0.2 {}
T {VCT diode: long L, sets tail
Vsd ~0.2 V} 1670 -235 0 0 0.2 0.2 {}
T {VCT sink (top of two L=20 in
series: ~1/2 of MNB, 30 nA at tt)} 1670 70 0 0 0.2 0.2 {}
T {VCT sink (bottom)} 1670 235 0 0 0.2 0.2 {}
T {VCP diode: long L, sets
fold-mirror Vsd ~0.2 V} 1930 -235 0 0 0.2 0.2 {}
T {VCP sink (top of two L=20 in
series: ~1/2 of MNB, 30 nA at tt)} 1930 70 0 0 0.2 0.2 {}
T {VCP sink (bottom)} 1930 235 0 0 0.2 0.2 {}
T {VCPZ diode, W/L 1/10: at the
sink current plus 1/10 of the
pull-up current (MRP) it holds
MXP/MZP 0.13-0.16 V above Vdsat
from 70 nA to 4 uA, all corners} 2190 -235 0 0 0.2 0.2 {}
T {VCPZ sink (top of two L=20 in
series: ~1/2 of MNB, 30 nA at tt)} 2190 70 0 0 0.2 0.2 {}
T {VCPZ sink (bottom)} 2190 235 0 0 0.2 0.2 {}
T {replica of MXP: same L, W 1/5
of MXP; with MDP2 and the stack
current it sets the class-AB
quiescent point} 2450 -280 0 0 0.2 0.2 {}
T {replica of MABP} 2450 -85 0 0 0.2 0.2 {}
T {VABP stack sink, one MNB unit} 2450 235 0 0 0.2 0.2 {}
T {pair A tail: 11 unit fingers} 2930 -280 0 0 0.2 0.2 {}
T {tail cascode: wide, low Vsg,
for headroom at Y=0.7 V
ss_cold; raises tail impedance
for CMRR} 2930 -130 0 0 0.2 0.2 {}
T {pair A +: lvt, n-well on VDD:
the body effect lifts the tail
~0.25 V, so the pair keeps
Vds > 0.4 V at Y=0.26 V and its
offset does not follow the
common mode; W/L 20 near weak
inversion; 180 um2 for offset
and flicker} 2790 40 0 0 0.2 0.2 {}
T {pair A -} 3030 40 0 0 0.2 0.2 {}
T {pair B tail: as MTA so that
gmA = gmB} 3530 -280 0 0 0.2 0.2 {}
T {tail cascode, as MTAC} 3530 -130 0 0 0.2 0.2 {}
T {pair B +} 3390 40 0 0 0.2 0.2 {}
T {pair B - (X side)} 3630 40 0 0 0.2 0.2 {}
T {fold mirror: W/L 1, ~0.1 V
Vdsat at ~190 nA leaves GP
headroom at ff_hot} 3720 -280 0 0 0.2 0.2 {}
T {fold mirror cascode: L=2 for
output resistance at GP} 3720 -130 0 0 0.2 0.2 {}
T {fold cascode: lvt for headroom
under GN; L=2 for gm*ro ~100
(r_X, gain)} 3720 60 0 0 0.2 0.2 {}
T {fold sink: 14 unit fingers of
MNB} 3720 360 0 0 0.2 0.2 {}
T {fold mirror: W/L 1, ~0.1 V
Vdsat at ~190 nA leaves GP
headroom at ff_hot} 4230 -280 0 0 0.2 0.2 {}
T {fold mirror cascode: L=2 for
output resistance at GP} 4230 -130 0 0 0.2 0.2 {}
T {fold cascode: lvt for headroom
under GN; L=2 for gm*ro ~100
(r_X, gain)} 4230 210 0 0 0.2 0.2 {}
T {fold sink, as MSA} 4230 360 0 0 0.2 0.2 {}
T {class-AB floating source:
carries the fold current If;
sets Iq with the VABP/VABN
stacks} 4230 40 0 0 0.2 0.2 {}
T {class-AB floating source:
carries the fold current If;
sets Iq with the VABP/VABN
stacks} 4470 40 0 0 0.2 0.2 {}
T {ties the class-AB gates at
high frequency: one
dominant node whichever
half conducts; 20x20 (~0.8 pF)
for the wider pull-up's gate} 4720 -100 0 0 0.2 0.2 {}
T {as CCN, for the pull-up gate} 5180 -165 0 0 0.2 0.2 {}
T {as RZN} 5180 -75 0 0 0.2 0.2 {}
T {nulling resistor, L=200 (half
of the first 400): above 1/gm of
the output devices, so the Miller
zero sits in the left half-plane;
at L=400 Cc let go of the gates
above ~0.3 MHz and the saturated
output stage gave a loop-gain
lobe at 1.3 MHz (0 dB, ss_cold,
extracted); at 200, monotone} 5180 40 0 0 0.2 0.2 {}
T {Cc ~1.3 pF: gm of the pairs
over Cc puts the loop's
crossing near 0.3-0.7 MHz} 5180 135 0 0 0.2 0.2 {}
T {Miller compensation, X to each class-AB gate through a nulling
resistor: pole splitting that holds with X unloaded (the
pre-amplifier's common mode puts no current in R2), so the loop does
not rest on its load} 4660 -400 0 0 0.2 0.2 {}
T {X pull-up cascode (VCPZ, shared
with Z): W/L 16, so its Vsg
moves little with current;
MRP-MRN2 track its gate to the
pull-up current} 5490 -130 0 0 0.2 0.2 {}
T {X pull-down cascode (VCNZ,
shared with Z): lvt W/L 20, low
Vgs and Vdsat so X works down
to 0.23 V sinking ~2 uA} 5490 50 0 0 0.2 0.2 {}
T {X pull-up: W/L 8 lvt, moderate
inversion up to ~2 uA: Vdsat
~0.1 V leaves the cascode room} 5490 -280 0 0 0.2 0.2 {}
T {X pull-down: 200 um2 (nfet
flicker, R5), W/L 8: Vdsat
~60 mV at 2 uA} 5490 205 0 0 0.2 0.2 {}
T {Z pull-up: copy of MXP, same
size and Vds} 5830 -280 0 0 0.2 0.2 {}
T {Z pull-up cascode: as MXPC} 5830 -130 0 0 0.2 0.2 {}
T {Z pull-down cascode: as MXNC} 5830 90 0 0 0.2 0.2 {}
T {Z pull-down: copy of MXN, 200
um2 for Z flicker noise} 5830 240 0 0 0.2 0.2 {}
N 20 -350 20 -440 {}
N 20 -320 20 -350 {}
N 20 -290 20 -250 {}
N 20 -250 -40 -250 {}
N -40 -250 -40 -320 {}
N -40 -320 -20 -320 {}
N -40 -320 -40 -395 {}
N -120 -250 -40 -250 {}
N 280 -350 280 -440 {}
N 280 -320 280 -350 {}
N 220 -395 220 -320 {}
N 220 -320 240 -320 {}
N 280 350 280 440 {}
N 280 320 280 350 {}
N 280 -290 280 0 {}
N 280 0 280 250 {}
N 280 250 280 290 {}
N 280 250 220 250 {}
N 220 250 220 320 {}
N 220 320 240 320 {}
N 280 0 320 0 {}
N 540 -350 540 -440 {}
N 540 -320 540 -350 {}
N 480 -395 480 -320 {}
N 480 -320 500 -320 {}
N 540 350 540 440 {}
N 540 320 540 350 {}
N 540 -290 540 0 {}
N 540 0 540 250 {}
N 540 250 540 290 {}
N 540 250 480 250 {}
N 480 250 480 320 {}
N 480 320 500 320 {}
N 540 0 580 0 {}
N 800 -350 800 -440 {}
N 800 -320 800 -350 {}
N 740 -395 740 -320 {}
N 740 -320 760 -320 {}
N 800 170 890 170 {}
N 800 350 800 440 {}
N 800 320 800 350 {}
N 800 -290 800 0 {}
N 800 0 800 100 {}
N 800 100 800 140 {}
N 800 200 800 250 {}
N 800 250 800 290 {}
N 800 100 740 100 {}
N 740 100 740 170 {}
N 740 170 760 170 {}
N 800 250 740 250 {}
N 740 250 740 320 {}
N 740 320 760 320 {}
N 800 0 840 0 {}
N 1060 -350 1060 -440 {}
N 1060 -320 1060 -350 {}
N 1000 -395 1000 -320 {}
N 1000 -320 1020 -320 {}
N 1060 -290 1060 0 {}
N 1060 0 1280 0 {}
N 1280 0 1400 0 {}
N 1400 -350 1400 -440 {}
N 1400 -320 1400 -350 {}
N 1340 -395 1340 -320 {}
N 1340 -320 1360 -320 {}
N 1400 -170 1490 -170 {}
N 1400 170 1490 170 {}
N 1400 350 1400 440 {}
N 1400 320 1400 350 {}
N 1400 -290 1400 -200 {}
N 1400 -140 1400 0 {}
N 1400 0 1400 140 {}
N 1400 200 1400 290 {}
N 1280 0 1280 320 {}
N 1280 320 1360 320 {}
N 1280 320 1280 395 {}
N 1660 -350 1660 -440 {}
N 1660 -320 1660 -350 {}
N 1660 -250 1600 -250 {}
N 1600 -250 1600 -320 {}
N 1600 -320 1620 -320 {}
N 1660 170 1750 170 {}
N 1660 350 1660 440 {}
N 1660 320 1660 350 {}
N 1660 -290 1660 -250 {}
N 1660 -250 1660 0 {}
N 1660 0 1660 140 {}
N 1660 200 1660 290 {}
N 1600 395 1600 320 {}
N 1600 320 1600 170 {}
N 1600 170 1620 170 {}
N 1600 320 1620 320 {}
N 1660 0 1700 0 {}
N 1920 -350 1920 -440 {}
N 1920 -320 1920 -350 {}
N 1920 -250 1860 -250 {}
N 1860 -250 1860 -320 {}
N 1860 -320 1880 -320 {}
N 1920 170 2010 170 {}
N 1920 350 1920 440 {}
N 1920 320 1920 350 {}
N 1920 -290 1920 -250 {}
N 1920 -250 1920 0 {}
N 1920 0 1920 140 {}
N 1920 200 1920 290 {}
N 1860 395 1860 320 {}
N 1860 320 1860 170 {}
N 1860 170 1880 170 {}
N 1860 320 1880 320 {}
N 1920 0 1960 0 {}
N 2180 -350 2180 -440 {}
N 2180 -320 2180 -350 {}
N 2180 -250 2120 -250 {}
N 2120 -250 2120 -320 {}
N 2120 -320 2140 -320 {}
N 2180 170 2270 170 {}
N 2180 350 2180 440 {}
N 2180 320 2180 350 {}
N 2180 -290 2180 -250 {}
N 2180 -250 2180 0 {}
N 2180 0 2180 140 {}
N 2180 200 2180 290 {}
N 2120 395 2120 320 {}
N 2120 320 2120 170 {}
N 2120 170 2140 170 {}
N 2120 320 2140 320 {}
N 2180 0 2220 0 {}
N 2440 -350 2440 -440 {}
N 2440 -320 2440 -350 {}
N 2440 -170 2440 -200 {}
N 2440 350 2440 440 {}
N 2440 320 2440 350 {}
N 2440 -290 2440 -250 {}
N 2440 -250 2440 -200 {}
N 2440 -140 2440 -100 {}
N 2440 -100 2440 0 {}
N 2440 0 2440 290 {}
N 2440 -250 2380 -250 {}
N 2380 -250 2380 -320 {}
N 2380 -320 2400 -320 {}
N 2440 -100 2380 -100 {}
N 2380 -100 2380 -170 {}
N 2380 -170 2400 -170 {}
N 2380 395 2380 320 {}
N 2380 320 2400 320 {}
N 2440 0 2480 0 {}
N -40 -395 140 -395 {}
N 140 -395 220 -395 {}
N 220 -395 480 -395 {}
N 480 -395 740 -395 {}
N 740 -395 1000 -395 {}
N 1000 -395 1340 -395 {}
N 1280 395 1320 395 {}
N 1320 395 1600 395 {}
N 1600 395 1860 395 {}
N 1860 395 2120 395 {}
N 2120 395 2380 395 {}
N 2920 -350 2920 -440 {}
N 2920 -320 2920 -350 {}
N 2920 -170 3010 -170 {}
N 2920 -290 2920 -200 {}
N 2920 -140 2920 -70 {}
N 2780 -30 2780 -70 {}
N 2780 -70 2920 -70 {}
N 2920 -70 3020 -70 {}
N 3020 -70 3020 -30 {}
N 2740 0 2680 0 {}
N 3060 0 3120 0 {}
N 3520 -350 3520 -440 {}
N 3520 -320 3520 -350 {}
N 3520 -170 3610 -170 {}
N 3520 -290 3520 -200 {}
N 3520 -140 3520 -70 {}
N 3380 -30 3380 -70 {}
N 3380 -70 3520 -70 {}
N 3520 -70 3620 -70 {}
N 3620 -70 3620 -30 {}
N 3340 0 3280 0 {}
N 3660 0 3720 0 {}
N 3900 -350 3900 -440 {}
N 3900 -320 3900 -350 {}
N 4220 -350 4220 -440 {}
N 4220 -320 4220 -350 {}
N 3900 350 3900 440 {}
N 3900 320 3900 350 {}
N 4220 350 4220 440 {}
N 4220 320 4220 350 {}
N 3900 -170 3810 -170 {}
N 3900 170 3810 170 {}
N 4220 -170 4310 -170 {}
N 4220 170 4310 170 {}
N 4220 0 4220 -30 {}
N 4460 0 4550 0 {}
N 3900 -290 3900 -200 {}
N 3900 -140 3900 -80 {}
N 3900 -80 3900 140 {}
N 3900 200 3900 210 {}
N 3900 210 3900 290 {}
N 4220 -290 4220 -200 {}
N 4220 -140 4220 -30 {}
N 4220 -30 4460 -30 {}
N 4220 30 4460 30 {}
N 4220 140 4220 30 {}
N 4220 200 4220 250 {}
N 4220 250 4220 290 {}
N 3940 -320 4020 -320 {}
N 4020 -320 4180 -320 {}
N 3940 -170 4120 -170 {}
N 4120 -170 4180 -170 {}
N 3940 170 4080 170 {}
N 4080 170 4180 170 {}
N 3940 320 4080 320 {}
N 4080 320 4180 320 {}
N 3900 -80 4020 -80 {}
N 4020 -80 4020 -320 {}
N 3020 30 3020 210 {}
N 3020 210 3620 210 {}
N 3620 210 3760 210 {}
N 3760 210 3900 210 {}
N 3620 30 3620 210 {}
N 2780 30 2780 250 {}
N 2780 250 3380 250 {}
N 3380 250 4140 250 {}
N 4140 250 4220 250 {}
N 3380 30 3380 250 {}
N 4460 -30 4660 -30 {}
N 4660 -30 4760 -30 {}
N 4460 30 4660 30 {}
N 4660 30 4760 30 {}
N 5080 -120 5080 -90 {}
N 5080 -30 5080 0 {}
N 5080 0 5080 30 {}
N 5080 90 5080 120 {}
N 5060 -60 5040 -60 {}
N 5060 60 5040 60 {}
N 4760 -30 4940 -30 {}
N 4940 -30 4940 -210 {}
N 4940 -210 5080 -210 {}
N 5080 -210 5080 -180 {}
N 4760 30 4940 30 {}
N 4940 30 4940 210 {}
N 4940 210 5080 210 {}
N 5080 210 5080 180 {}
N 5080 -210 5400 -210 {}
N 5400 -210 5400 -320 {}
N 5080 210 5400 210 {}
N 5400 210 5400 320 {}
N 5080 0 5480 0 {}
N 5480 -290 5480 -245 {}
N 5480 -245 5480 -200 {}
N 5480 -140 5480 0 {}
N 5480 0 5480 140 {}
N 5480 200 5480 290 {}
N 5480 -170 5570 -170 {}
N 5480 170 5570 170 {}
N 5480 -350 5480 -440 {}
N 5480 -320 5480 -350 {}
N 5480 350 5480 440 {}
N 5480 320 5480 350 {}
N 5400 -320 5440 -320 {}
N 5400 320 5440 320 {}
N 5480 0 5580 0 {}
N 5820 -290 5820 -200 {}
N 5820 -140 5820 0 {}
N 5820 0 5820 140 {}
N 5820 200 5820 290 {}
N 5820 -170 5910 -170 {}
N 5820 170 5910 170 {}
N 5820 -350 5820 -440 {}
N 5820 -320 5820 -350 {}
N 5820 350 5820 440 {}
N 5820 320 5820 350 {}
N 5400 -320 5400 -395 {}
N 5400 -395 5740 -395 {}
N 5740 -395 5740 -320 {}
N 5740 -320 5780 -320 {}
N 5400 320 5400 395 {}
N 5400 395 5740 395 {}
N 5740 395 5740 320 {}
N 5740 320 5780 320 {}
N 5820 0 5920 0 {}
N -120 -440 20 -440 {}
N 20 -440 280 -440 {}
N 280 -440 540 -440 {}
N 540 -440 800 -440 {}
N 800 -440 1060 -440 {}
N 1060 -440 1400 -440 {}
N 1400 -440 1660 -440 {}
N 1660 -440 1920 -440 {}
N 1920 -440 2180 -440 {}
N 2180 -440 2440 -440 {}
N 2440 -440 2920 -440 {}
N 2920 -440 3520 -440 {}
N 3520 -440 3900 -440 {}
N 3900 -440 4220 -440 {}
N 4220 -440 5480 -440 {}
N 5480 -440 5820 -440 {}
N 5820 -440 6000 -440 {}
N -120 440 280 440 {}
N 280 440 540 440 {}
N 540 440 800 440 {}
N 800 440 1400 440 {}
N 1400 440 1660 440 {}
N 1660 440 1920 440 {}
N 1920 440 2180 440 {}
N 2180 440 2440 440 {}
N 2440 440 3900 440 {}
N 3900 440 4220 440 {}
N 4220 440 5480 440 {}
N 5480 440 5820 440 {}
N 5820 440 6000 440 {}
C {iopin.sym} -120 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -120 440 0 1 {name=p2 lab=VSS}
C {iopin.sym} 2680 0 0 1 {name=p3 lab=Y1}
C {iopin.sym} 3120 0 0 0 {name=p4 lab=Y2}
C {iopin.sym} 3280 0 0 1 {name=p5 lab=Y3}
C {iopin.sym} 5580 0 0 0 {name=p6 lab=X}
C {iopin.sym} 3720 0 0 0 {name=p7 lab=XS}
C {iopin.sym} 5920 0 0 0 {name=p8 lab=Z}
C {iopin.sym} -120 -250 0 1 {name=p9 lab=IB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -320 0 0 {name=MB0 L=2 W=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -320 0 0 {name=MTA L=2 W=11 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -170 0 0 {name=MTAC L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -320 0 0 {name=MTB L=2 W=11 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -170 0 0 {name=MTBC L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -320 0 0 {name=MB1 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -170 0 0 {name=MB1C L=1 W=0.67 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 170 0 0 {name=MNBC L=2 W=2.67 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 320 0 0 {name=MNB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -320 0 0 {name=MB2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=MNF L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -320 0 0 {name=MB3 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 320 0 0 {name=MNZ L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 170 0 0 {name=MNCP L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=MNCPB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -320 0 0 {name=MPC L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 170 0 0 {name=MNCT L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 320 0 0 {name=MNCTB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -320 0 0 {name=MPT L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 170 0 0 {name=MNCZ L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 320 0 0 {name=MNCZB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -320 0 0 {name=MPZ L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 320 0 0 {name=MNAB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 -320 0 0 {name=MDP1 L=2.5 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 -170 0 0 {name=MDP2 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -320 0 0 {name=MB4 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 170 0 0 {name=MDN2 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 320 0 0 {name=MDN1 L=5 W=14 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 0 0 0 {name=M1 L=3 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 0 0 1 {name=M2 L=3 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 0 0 0 {name=M3 L=3 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 0 0 1 {name=M4 L=3 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3920 320 0 1 {name=MSA L=20 W=7 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4200 320 0 0 {name=MSB L=20 W=7 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 170 0 1 {name=M11 L=2 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 170 0 0 {name=M12 L=2 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 -320 0 1 {name=M7 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 -170 0 1 {name=M9 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -320 0 0 {name=M8 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -170 0 0 {name=M10 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 0 0 0 {name=MABP L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4440 0 0 0 {name=MABN L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5460 -320 0 0 {name=MXP L=2.5 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5460 -170 0 0 {name=MXPC L=2 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5460 320 0 0 {name=MXN L=5 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5460 170 0 0 {name=MXNC L=2 W=40 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 -320 0 0 {name=MZP L=2.5 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 -170 0 0 {name=MZPC L=2 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5800 320 0 0 {name=MZN L=5 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 170 0 0 {name=MZNC L=2 W=40 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4760 0 0 0 {name=CGG model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5080 150 0 0 {name=CCN model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5080 -150 2 1 {name=CCP model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 5080 60 0 0 {name=RZN W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 5080 -60 2 1 {name=RZP W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -320 0 0 {name=MST L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l1 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 580 0 0 1 {name=l2 sig_type=std_logic lab=VCNZ}
C {lab_pin.sym} 890 170 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 0 0 1 {name=l4 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 1490 -170 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 -170 0 0 {name=l6 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 1490 170 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 170 0 0 {name=l8 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 1750 170 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l10 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 2010 170 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 0 0 1 {name=l12 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2270 170 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 0 0 1 {name=l14 sig_type=std_logic lab=VCPZ}
C {lab_pin.sym} 2480 0 0 1 {name=l15 sig_type=std_logic lab=VABP}
C {lab_wire.sym} 1320 395 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 140 -395 0 0 {name=l17 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2880 -320 0 0 {name=l18 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3010 -170 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 -170 0 0 {name=l20 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 3480 -320 0 0 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3610 -170 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 -170 0 0 {name=l23 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 3810 -170 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3810 170 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4310 -170 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4310 170 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4550 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4120 -170 0 0 {name=l29 sig_type=std_logic lab=VCP}
C {lab_wire.sym} 4080 170 0 0 {name=l30 sig_type=std_logic lab=VCNF}
C {lab_wire.sym} 4080 320 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4180 0 0 0 {name=l32 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 4420 0 0 0 {name=l33 sig_type=std_logic lab=VABN}
C {lab_wire.sym} 3760 210 0 0 {name=l34 sig_type=std_logic lab=FA}
C {lab_wire.sym} 4140 250 0 0 {name=l35 sig_type=std_logic lab=FB}
C {lab_wire.sym} 4660 -30 0 0 {name=l36 sig_type=std_logic lab=GP}
C {lab_wire.sym} 4660 30 0 0 {name=l37 sig_type=std_logic lab=GN}
C {lab_pin.sym} 5040 -60 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5040 60 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5570 -170 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5570 170 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5440 -170 0 0 {name=l42 sig_type=std_logic lab=VCPZ}
C {lab_pin.sym} 5440 170 0 0 {name=l43 sig_type=std_logic lab=VCNZ}
C {lab_wire.sym} 5480 -245 0 0 {name=l44 sig_type=std_logic lab=XP1}
C {lab_pin.sym} 5910 -170 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5910 170 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5780 -170 0 0 {name=l47 sig_type=std_logic lab=VCPZ}
C {lab_pin.sym} 5780 170 0 0 {name=l48 sig_type=std_logic lab=VCNZ}
T {Bias-absent hold: with no IB the cell's VBN copy MHC is off, the long pull-up lifts HD, and the four switches hold both class-AB gates and their bias nodes off} -120 590 0 0 0.3 0.3 {}
T {(X and Z outputs floating, no supply current); with IB present MHC sinks ~4x the pull-up, HD sits within ~35 mV of VSS and every switch is off} -120 630 0 0 0.3 0.3 {}
N -120 700 220 700 {}
N 220 700 330 700 {}
N 330 700 1380 700 {}
N 1380 700 1680 700 {}
N 1680 700 2080 700 {}
N -120 1960 110 1960 {}
N 110 1960 220 1960 {}
N 220 1960 780 1960 {}
N 780 1960 1080 1960 {}
N 1080 1960 1380 1960 {}
C {lab_pin.sym} -120 700 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 1960 0 0 {name=l102 sig_type=std_logic lab=VSS}
N 220 700 220 750 {}
N 330 700 330 780 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=MHU1 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 180 780 110 780 {}
N 220 780 330 780 {}
N 220 810 220 830 {}
N 110 780 110 860 {}
N 330 780 330 860 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 860 0 0 {name=MHU2 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 180 860 110 860 {}
N 220 860 330 860 {}
N 220 890 220 910 {}
N 110 860 110 940 {}
N 330 860 330 940 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 940 0 0 {name=MHU3 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 180 940 110 940 {}
N 220 940 330 940 {}
N 220 970 220 990 {}
N 110 940 110 1020 {}
N 330 940 330 1020 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1020 0 0 {name=MHU4 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 180 1020 110 1020 {}
N 220 1020 330 1020 {}
N 220 1050 220 1070 {}
N 110 1020 110 1100 {}
N 330 1020 330 1100 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MHU5 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 180 1100 110 1100 {}
N 220 1100 330 1100 {}
N 220 1130 220 1150 {}
N 110 1100 110 1180 {}
N 330 1100 330 1180 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1180 0 0 {name=MHU6 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 180 1180 110 1180 {}
N 220 1180 330 1180 {}
N 220 1210 220 1230 {}
N 110 1180 110 1260 {}
N 330 1180 330 1260 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1260 0 0 {name=MHU7 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 180 1260 110 1260 {}
N 220 1260 330 1260 {}
N 220 1290 220 1310 {}
N 110 1260 110 1340 {}
N 330 1260 330 1340 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1340 0 0 {name=MHU8 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 180 1340 110 1340 {}
N 220 1340 330 1340 {}
N 220 1370 220 1390 {}
N 110 1340 110 1420 {}
N 330 1340 330 1420 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1420 0 0 {name=MHU9 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 180 1420 110 1420 {}
N 220 1420 330 1420 {}
N 220 1450 220 1470 {}
N 110 1420 110 1500 {}
N 330 1420 330 1500 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MHU10 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 180 1500 110 1500 {}
N 220 1500 330 1500 {}
N 220 1530 220 1550 {}
N 110 1500 110 1580 {}
N 330 1500 330 1580 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1580 0 0 {name=MHU11 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 180 1580 110 1580 {}
N 220 1580 330 1580 {}
N 220 1610 220 1630 {}
N 110 1580 110 1660 {}
N 330 1580 330 1660 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1660 0 0 {name=MHU12 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 180 1660 110 1660 {}
N 220 1660 330 1660 {}
N 110 1660 110 1960 {}
T {MHU1-MHU12: fixed pull-up, 12 segments
W=0.6 L=20 (gates at VSS): ~1.4x the
45 nA tt, 25 nA ss_cold, 69 nA ff_hot
read at W=0.42 (scaled, not measured);
W=0.42 at L=20 fails the kit model's
check at ss (Pclm not positive)} 360 752 0 0 0.2 0.2 {}
T {MHU2: segment 2 of 12} 360 850 0 0 0.2 0.2 {}
T {MHU3: segment 3 of 12} 360 930 0 0 0.2 0.2 {}
T {MHU4: segment 4 of 12} 360 1010 0 0 0.2 0.2 {}
T {MHU5: segment 5 of 12} 360 1090 0 0 0.2 0.2 {}
T {MHU6: segment 6 of 12} 360 1170 0 0 0.2 0.2 {}
T {MHU7: segment 7 of 12} 360 1250 0 0 0.2 0.2 {}
T {MHU8: segment 8 of 12} 360 1330 0 0 0.2 0.2 {}
T {MHU9: segment 9 of 12} 360 1410 0 0 0.2 0.2 {}
T {MHU10: segment 10 of 12} 360 1490 0 0 0.2 0.2 {}
T {MHU11: segment 11 of 12} 360 1570 0 0 0.2 0.2 {}
T {MHU12: segment 12 of 12} 360 1650 0 0 0.2 0.2 {}
N 220 1690 220 1720 {}
N 220 1720 220 1750 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1780 0 1 {name=MHC L=20 W=1.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 1780 220 1810 {}
N 220 1810 220 1960 {}
N 260 1780 300 1780 {}
C {lab_pin.sym} 300 1780 0 1 {name=l103 sig_type=std_logic lab=VBN}
T {MHC: 3 unit fingers of MNB
(W=0.5 L=20 each) on VBN:
~190 nA with IB present, 2.7x
the pull-up at ff_hot, 7x at
ss_cold; off without IB} 360 1760 0 0 0.2 0.2 {}
N 220 1720 420 1720 {}
C {lab_wire.sym} 420 1720 0 0 {name=l104 sig_type=std_logic lab=HD}
N 420 1720 700 1720 {}
N 700 1720 1000 1720 {}
N 1000 1720 1320 1720 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1800 0 0 {name=MHN L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 700 1720 700 1800 {}
N 700 1800 740 1800 {}
N 780 1800 780 1830 {}
N 780 1830 780 1960 {}
C {lab_pin.sym} 780 1770 0 1 {name=l105 sig_type=std_logic lab=GN}
T {MHN: holds GN (X, Z pull-down
gates) at VSS; standard Vt,
L=2: ~3 pA at ff_hot when off} 790 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1800 0 0 {name=MHAN L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1000 1720 1000 1800 {}
N 1000 1800 1040 1800 {}
N 1080 1800 1080 1830 {}
N 1080 1830 1080 1960 {}
C {lab_pin.sym} 1080 1770 0 1 {name=l106 sig_type=std_logic lab=VABN}
T {MHAN: holds VABN at VSS, so
MABN cannot pass current
between the held gates} 1090 1845 0 0 0.2 0.2 {}
N 1320 1640 1320 1720 {}
N 1320 1720 1320 1800 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1640 0 0 {name=MHIP L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1800 0 0 {name=MHIN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1320 1640 1340 1640 {}
N 1320 1800 1340 1800 {}
N 1380 700 1380 1610 {}
N 1380 1640 1380 1610 {}
N 1380 1670 1380 1720 {}
N 1380 1720 1380 1770 {}
N 1380 1800 1380 1830 {}
N 1380 1830 1380 1960 {}
T {MHIP, MHIN: HD inverter,
L=1 as the bias cell's
DET inverter; no static
current with HD at a rail} 1100 1570 0 0 0.2 0.2 {}
N 1380 1720 1470 1720 {}
C {lab_wire.sym} 1470 1720 0 0 {name=l107 sig_type=std_logic lab=HDB}
N 1470 1720 1560 1720 {}
N 1560 1720 1560 940 {}
N 1560 940 1600 940 {}
N 1600 940 2000 940 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 800 0 0 {name=MHP L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1600 940 1600 800 {}
N 1600 800 1640 800 {}
N 1680 700 1680 770 {}
N 1680 800 1680 770 {}
C {lab_pin.sym} 1680 830 0 1 {name=l108 sig_type=std_logic lab=GP}
T {MHP: holds GP (X, Z pull-up
gates) at VDD; L=2: fA when
off} 1690 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2060 800 0 0 {name=MHAP L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2000 940 2000 800 {}
N 2000 800 2040 800 {}
N 2080 700 2080 770 {}
N 2080 800 2080 770 {}
C {lab_pin.sym} 2080 830 0 1 {name=l109 sig_type=std_logic lab=VABP}
T {MHAP: holds VABP at VDD, so
MABP stays off} 2090 845 0 0 0.2 0.2 {}
N 2780 0 2840 0 {}
C {lab_pin.sym} 2840 0 0 1 {name=lw2780 sig_type=std_logic lab=VDD}
N 3020 0 2960 0 {}
C {lab_pin.sym} 2960 0 0 0 {name=lw3020 sig_type=std_logic lab=VDD}
N 3380 0 3440 0 {}
C {lab_pin.sym} 3440 0 0 1 {name=lw3380 sig_type=std_logic lab=VDD}
N 3620 0 3560 0 {}
C {lab_pin.sym} 3560 0 0 0 {name=lw3620 sig_type=std_logic lab=VDD}
N 6000 -440 6160 -440 {}
N 6000 440 6160 440 {}
N 6160 -440 6400 -440 {}
N 6160 440 6400 440 {}
N 6400 -440 6640 -440 {}
N 6400 440 6640 440 {}
N 6640 -440 6880 -440 {}
N 6640 440 6880 440 {}
N 6880 -440 6960 -440 {}
N 6880 440 6960 440 {}
T {Cascode biases that track the output current} 6080 -520 0 0 0.45 0.45 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6140 -320 0 0 {name=MRP L=2.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 6160 -440 6160 -350 {}
N 6160 -320 6160 -350 {}
N 6060 -320 6120 -320 {}
C {lab_pin.sym} 6060 -320 0 0 {name=lt1 sig_type=std_logic lab=GP}
N 6160 -290 6160 260 {}
N 6160 260 6160 290 {}
T {MRP: replica of MXP at 1/10
(W=2): 1/10 of the pull-up
current into VCPZ's branch} 6190 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6140 320 0 0 {name=MRN L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 6160 350 6160 440 {}
N 6160 320 6160 350 {}
N 6120 320 6100 320 {}
N 6100 320 6100 260 {}
N 6100 260 6160 260 {}
T {MRN: diode, L=8 for
matching with MRN2} 6190 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6380 320 0 0 {name=MRN2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 6400 350 6400 440 {}
N 6400 320 6400 350 {}
N 6160 260 6300 260 {}
N 6300 260 6300 320 {}
N 6300 320 6360 320 {}
N 6400 290 6400 200 {}
N 6400 200 6460 200 {}
C {lab_pin.sym} 6460 200 0 1 {name=lt2 sig_type=std_logic lab=VCPZ}
T {MRN2: adds MRP's current to
VCPZ's sink, so VCPZ follows
the pull-up current} 6430 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6620 320 0 0 {name=MRNN L=5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 6640 350 6640 440 {}
N 6640 320 6640 350 {}
N 6540 320 6600 320 {}
C {lab_pin.sym} 6540 320 0 0 {name=lt3 sig_type=std_logic lab=GN}
N 6640 290 6640 -260 {}
N 6640 -260 6640 -290 {}
T {MRNN: replica of MXN at
1/20 (W=2): 1/20 of the
pull-down current} 6670 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6620 -320 0 0 {name=MRPP L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 6640 -440 6640 -350 {}
N 6640 -320 6640 -350 {}
N 6600 -320 6580 -320 {}
N 6580 -320 6580 -260 {}
N 6580 -260 6640 -260 {}
T {MRPP: diode} 6670 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6860 -320 0 0 {name=MRPP2 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 6880 -440 6880 -350 {}
N 6880 -320 6880 -350 {}
N 6640 -260 6780 -260 {}
N 6780 -260 6780 -320 {}
N 6780 -320 6840 -320 {}
N 6880 -290 6880 -200 {}
N 6880 -200 6940 -200 {}
C {lab_pin.sym} 6940 -200 0 1 {name=lt4 sig_type=std_logic lab=VCNZ}
T {MRPP2: adds MRNN's current
to VCNZ's source, so VCNZ
follows the pull-down current} 6910 -280 0 0 0.2 0.2 {}
