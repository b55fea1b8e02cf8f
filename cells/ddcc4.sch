v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DDCC4, VMID follower: V_X = V_Y1 - V_Y2 + V_Y3, no Z stage} -120 -640 0 0 0.6 0.6 {}
T {Bias: local branches made from IB} -120 -520 0 0 0.45 0.45 {}
T {Input pairs: A (Y1, Y2) and B (Y3, XS)} 2120 -520 0 0 0.45 0.45 {}
T {Folded cascode load} 3200 -520 0 0 0.45 0.45 {}
T {Class-AB stage: floating source, gate tie, Miller compensation} 3840 -520 0 0 0.45 0.45 {}
T {X output} 4840 -520 0 0 0.45 0.45 {}
T {IB diode, 250 nA: 4 unit
fingers W=1 L=2 (62.5 nA
each), moderate inversion} 30 -280 0 0 0.2 0.2 {}
T {VCNF branch source} 290 -280 0 0 0.2 0.2 {}
T {VCNF diode: long L sets the
fold-node Vds ~0.2 V (sink
saturated)} 290 170 0 0 0.2 0.2 {}
T {VABN stack source, one unit
finger} 550 -280 0 0 0.2 0.2 {}
T {replica of MABN} 550 70 0 0 0.2 0.2 {}
T {replica of MXN} 550 260 0 0 0.2 0.2 {}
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
a systematic shift only} 810 -280 0 0 0.2 0.2 {}
T {VBN branch source: tail
replica} 1150 -280 0 0 0.2 0.2 {}
T {cascode: same Vsd as the tails} 1150 -130 0 0 0.2 0.2 {}
T {replica of the fold cascode:
sink Vds as in the fold} 1150 70 0 0 0.2 0.2 {}
T {VBN reference, same L as the
fold sinks} 1150 235 0 0 0.2 0.2 {}
T {VCT diode: long L, sets tail
Vsd ~0.2 V} 1410 -235 0 0 0.2 0.2 {}
T {VCT sink (top of two L=20 in
series: ~1/2 of MNB, 30 nA at tt)} 1410 70 0 0 0.2 0.2 {}
T {VCT sink (bottom)} 1410 235 0 0 0.2 0.2 {}
T {VCP diode: long L, sets
fold-mirror Vsd ~0.2 V} 1670 -235 0 0 0.2 0.2 {}
T {VCP sink (top of two L=20 in
series: ~1/2 of MNB, 30 nA at tt)} 1670 70 0 0 0.2 0.2 {}
T {VCP sink (bottom)} 1670 235 0 0 0.2 0.2 {}
T {replica of MXP at 1/1.0
density} 1930 -280 0 0 0.2 0.2 {}
T {replica of MABP} 1930 -85 0 0 0.2 0.2 {}
T {VABP stack sink, one MNB unit} 1930 235 0 0 0.2 0.2 {}
T {pair A tail: 11 unit fingers} 2410 -280 0 0 0.2 0.2 {}
T {tail cascode: wide, low Vsg,
for headroom at Y=0.7 V
ss_cold; raises tail impedance
for CMRR} 2410 -130 0 0 0.2 0.2 {}
T {pair A +: lvt for headroom
at Y=0.7 V ss; W/L 20 near
weak inversion (gm/Id ~19);
180 um2 for offset and
flicker} 2270 40 0 0 0.2 0.2 {}
T {pair A -} 2510 40 0 0 0.2 0.2 {}
T {pair B tail: as MTA so that
gmA = gmB} 3010 -280 0 0 0.2 0.2 {}
T {tail cascode, as MTAC} 3010 -130 0 0 0.2 0.2 {}
T {pair B +} 2870 40 0 0 0.2 0.2 {}
T {pair B - (X side)} 3110 40 0 0 0.2 0.2 {}
T {fold mirror: W/L 1, ~0.1 V
Vdsat at ~190 nA leaves GP
headroom at ff_hot} 3200 -280 0 0 0.2 0.2 {}
T {fold mirror cascode: L=2 for
output resistance at GP} 3200 -130 0 0 0.2 0.2 {}
T {fold cascode: lvt for headroom
under GN; L=2 for gm*ro ~100
(r_X, gain)} 3200 60 0 0 0.2 0.2 {}
T {fold sink: 14 unit fingers of
MNB} 3200 360 0 0 0.2 0.2 {}
T {fold mirror: W/L 1, ~0.1 V
Vdsat at ~190 nA leaves GP
headroom at ff_hot} 3710 -280 0 0 0.2 0.2 {}
T {fold mirror cascode: L=2 for
output resistance at GP} 3710 -130 0 0 0.2 0.2 {}
T {fold cascode: lvt for headroom
under GN; L=2 for gm*ro ~100
(r_X, gain)} 3710 210 0 0 0.2 0.2 {}
T {fold sink, as MSA} 3710 360 0 0 0.2 0.2 {}
T {class-AB floating source:
carries the fold current If;
sets Iq with the VABP/VABN
stacks} 3710 40 0 0 0.2 0.2 {}
T {class-AB floating source:
carries the fold current If;
sets Iq with the VABP/VABN
stacks} 3950 40 0 0 0.2 0.2 {}
T {ties the class-AB gates at
high frequency} 4200 -100 0 0 0.2 0.2 {}
T {as CCN, for the pull-up gate} 4660 -165 0 0 0.2 0.2 {}
T {as RZN} 4660 -75 0 0 0.2 0.2 {}
T {nulling resistor ~0.4 MOhm,
above 1/gm of the output
devices: moves the Miller zero
into the left half-plane} 4660 40 0 0 0.2 0.2 {}
T {Cc 35 x 35 um, ~2.5 pF (DDCC1-3:
25 x 25): VMID also carries the servo
pair's gate-to-body capacitance (well
on VDD), ~8 pF on REF and ~8 pF on TAP
behind R3a; 2.5 pF puts the crossing
near 130 kHz, 70 deg at ff_hot (25 x 25:
50 deg); 45 x 45 slows VMID enough to
cost DDCC3's loop (59 deg)} 4660 135 0 0 0.2 0.2 {}
T {Miller compensation, X to each class-AB gate through a nulling
resistor: pole splitting that holds with X unloaded (the
pre-amplifier's common mode puts no current in R2), so the loop does
not rest on its load} 4140 -400 0 0 0.2 0.2 {}
T {X pull-up: W/L 2 lvt: Vsg keeps
fold-mirror headroom at ff_hot;
drain on X, no cascode (no Z to
match): full drive for VMID} 4970 -280 0 0 0.2 0.2 {}
T {X pull-down: 100 um2 (nfet
flicker, R5); drain on X, no
cascode: sinks what DDCC3 can
source into VMID (R7; else the
amplifier latches)} 4970 205 0 0 0.2 0.2 {}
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
N 540 170 630 170 {}
N 540 350 540 440 {}
N 540 320 540 350 {}
N 540 -290 540 0 {}
N 540 0 540 100 {}
N 540 100 540 140 {}
N 540 200 540 250 {}
N 540 250 540 290 {}
N 540 100 480 100 {}
N 480 100 480 170 {}
N 480 170 500 170 {}
N 540 250 480 250 {}
N 480 250 480 320 {}
N 480 320 500 320 {}
N 540 0 580 0 {}
N 800 -350 800 -440 {}
N 800 -320 800 -350 {}
N 740 -395 740 -320 {}
N 740 -320 760 -320 {}
N 800 -290 800 0 {}
N 800 0 1020 0 {}
N 1020 0 1140 0 {}
N 1140 -350 1140 -440 {}
N 1140 -320 1140 -350 {}
N 1080 -395 1080 -320 {}
N 1080 -320 1100 -320 {}
N 1140 -170 1230 -170 {}
N 1140 170 1230 170 {}
N 1140 350 1140 440 {}
N 1140 320 1140 350 {}
N 1140 -290 1140 -200 {}
N 1140 -140 1140 0 {}
N 1140 0 1140 140 {}
N 1140 200 1140 290 {}
N 1020 0 1020 320 {}
N 1020 320 1100 320 {}
N 1020 320 1020 395 {}
N 1400 -350 1400 -440 {}
N 1400 -320 1400 -350 {}
N 1400 -250 1340 -250 {}
N 1340 -250 1340 -320 {}
N 1340 -320 1360 -320 {}
N 1400 170 1490 170 {}
N 1400 350 1400 440 {}
N 1400 320 1400 350 {}
N 1400 -290 1400 -250 {}
N 1400 -250 1400 0 {}
N 1400 0 1400 140 {}
N 1400 200 1400 290 {}
N 1340 395 1340 320 {}
N 1340 320 1340 170 {}
N 1340 170 1360 170 {}
N 1340 320 1360 320 {}
N 1400 0 1440 0 {}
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
N 1920 -170 1920 -200 {}
N 1920 350 1920 440 {}
N 1920 320 1920 350 {}
N 1920 -290 1920 -250 {}
N 1920 -250 1920 -200 {}
N 1920 -140 1920 -100 {}
N 1920 -100 1920 0 {}
N 1920 0 1920 290 {}
N 1920 -250 1860 -250 {}
N 1860 -250 1860 -320 {}
N 1860 -320 1880 -320 {}
N 1920 -100 1860 -100 {}
N 1860 -100 1860 -170 {}
N 1860 -170 1880 -170 {}
N 1860 395 1860 320 {}
N 1860 320 1880 320 {}
N 1920 0 1960 0 {}
N -40 -395 140 -395 {}
N 140 -395 220 -395 {}
N 220 -395 480 -395 {}
N 480 -395 740 -395 {}
N 740 -395 1080 -395 {}
N 1020 395 1060 395 {}
N 1060 395 1340 395 {}
N 1340 395 1600 395 {}
N 1600 395 1860 395 {}
N 2400 -350 2400 -440 {}
N 2400 -320 2400 -350 {}
N 2400 -170 2490 -170 {}
N 2400 -290 2400 -200 {}
N 2260 0 2260 -30 {}
N 2500 0 2500 -30 {}
N 2400 -140 2400 -70 {}
N 2260 -30 2260 -70 {}
N 2260 -70 2400 -70 {}
N 2400 -70 2500 -70 {}
N 2500 -70 2500 -30 {}
N 2220 0 2160 0 {}
N 2540 0 2600 0 {}
N 3000 -350 3000 -440 {}
N 3000 -320 3000 -350 {}
N 3000 -170 3090 -170 {}
N 3000 -290 3000 -200 {}
N 2860 0 2860 -30 {}
N 3100 0 3100 -30 {}
N 3000 -140 3000 -70 {}
N 2860 -30 2860 -70 {}
N 2860 -70 3000 -70 {}
N 3000 -70 3100 -70 {}
N 3100 -70 3100 -30 {}
N 2820 0 2760 0 {}
N 3140 0 3200 0 {}
N 3380 -350 3380 -440 {}
N 3380 -320 3380 -350 {}
N 3700 -350 3700 -440 {}
N 3700 -320 3700 -350 {}
N 3380 350 3380 440 {}
N 3380 320 3380 350 {}
N 3700 350 3700 440 {}
N 3700 320 3700 350 {}
N 3380 -170 3290 -170 {}
N 3380 170 3290 170 {}
N 3700 -170 3790 -170 {}
N 3700 170 3790 170 {}
N 3700 0 3700 -30 {}
N 3940 0 4030 0 {}
N 3380 -290 3380 -200 {}
N 3380 -140 3380 -80 {}
N 3380 -80 3380 140 {}
N 3380 200 3380 210 {}
N 3380 210 3380 290 {}
N 3700 -290 3700 -200 {}
N 3700 -140 3700 -30 {}
N 3700 -30 3940 -30 {}
N 3700 30 3940 30 {}
N 3700 140 3700 30 {}
N 3700 200 3700 250 {}
N 3700 250 3700 290 {}
N 3420 -320 3500 -320 {}
N 3500 -320 3660 -320 {}
N 3420 -170 3600 -170 {}
N 3600 -170 3660 -170 {}
N 3420 170 3560 170 {}
N 3560 170 3660 170 {}
N 3420 320 3560 320 {}
N 3560 320 3660 320 {}
N 3380 -80 3500 -80 {}
N 3500 -80 3500 -320 {}
N 2500 30 2500 210 {}
N 2500 210 3100 210 {}
N 3100 210 3240 210 {}
N 3240 210 3380 210 {}
N 3100 30 3100 210 {}
N 2260 30 2260 250 {}
N 2260 250 2860 250 {}
N 2860 250 3620 250 {}
N 3620 250 3700 250 {}
N 2860 30 2860 250 {}
N 3940 -30 4140 -30 {}
N 4140 -30 4240 -30 {}
N 3940 30 4140 30 {}
N 4140 30 4240 30 {}
N 4560 -120 4560 -90 {}
N 4560 -30 4560 0 {}
N 4560 0 4560 30 {}
N 4560 90 4560 120 {}
N 4540 -60 4520 -60 {}
N 4540 60 4520 60 {}
N 4240 -30 4420 -30 {}
N 4420 -30 4420 -210 {}
N 4420 -210 4560 -210 {}
N 4560 -210 4560 -180 {}
N 4240 30 4420 30 {}
N 4420 30 4420 210 {}
N 4420 210 4560 210 {}
N 4560 210 4560 180 {}
N 4560 -210 4880 -210 {}
N 4880 -210 4880 -320 {}
N 4560 210 4880 210 {}
N 4880 210 4880 320 {}
N 4560 0 4960 0 {}
N 4960 -290 4960 0 {}
N 4960 0 4960 290 {}
N 4960 -350 4960 -440 {}
N 4960 -320 4960 -350 {}
N 4960 350 4960 440 {}
N 4960 320 4960 350 {}
N 4880 -320 4920 -320 {}
N 4880 320 4920 320 {}
N 4960 0 5060 0 {}
N -120 -440 20 -440 {}
N 20 -440 280 -440 {}
N 280 -440 540 -440 {}
N 540 -440 800 -440 {}
N 800 -440 1140 -440 {}
N 1140 -440 1400 -440 {}
N 1400 -440 1660 -440 {}
N 1660 -440 1920 -440 {}
N 1920 -440 2400 -440 {}
N 2400 -440 3000 -440 {}
N 3000 -440 3380 -440 {}
N 3380 -440 3700 -440 {}
N 3700 -440 4960 -440 {}
N 4960 -440 5140 -440 {}
N -120 440 280 440 {}
N 280 440 540 440 {}
N 540 440 1140 440 {}
N 1140 440 1400 440 {}
N 1400 440 1660 440 {}
N 1660 440 1920 440 {}
N 1920 440 3380 440 {}
N 3380 440 3700 440 {}
N 3700 440 4960 440 {}
N 4960 440 5140 440 {}
C {iopin.sym} -120 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -120 440 0 1 {name=p2 lab=VSS}
C {iopin.sym} 2160 0 0 1 {name=p3 lab=Y1}
C {iopin.sym} 2600 0 0 0 {name=p4 lab=Y2}
C {iopin.sym} 2760 0 0 1 {name=p5 lab=Y3}
C {iopin.sym} 5060 0 0 0 {name=p6 lab=X}
C {iopin.sym} 3200 0 0 0 {name=p7 lab=XS}
C {iopin.sym} -120 -250 0 1 {name=p8 lab=IB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -320 0 0 {name=MB0 L=2 W=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -320 0 0 {name=MTA L=2 W=11 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -170 0 0 {name=MTAC L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 -320 0 0 {name=MTB L=2 W=11 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 -170 0 0 {name=MTBC L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -320 0 0 {name=MB1 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -170 0 0 {name=MB1C L=1 W=0.67 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 170 0 0 {name=MNBC L=2 W=2.67 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 320 0 0 {name=MNB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -320 0 0 {name=MB2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=MNF L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 170 0 0 {name=MNCP L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 320 0 0 {name=MNCPB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -320 0 0 {name=MPC L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 170 0 0 {name=MNCT L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 320 0 0 {name=MNCTB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -320 0 0 {name=MPT L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=MNAB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -320 0 0 {name=MDP1 L=2.5 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -170 0 0 {name=MDP2 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -320 0 0 {name=MB4 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 170 0 0 {name=MDN2 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=MDN1 L=5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=M1 L=3 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 0 0 1 {name=M2 L=3 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 0 0 0 {name=M3 L=3 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 0 0 1 {name=M4 L=3 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 320 0 1 {name=MSA L=20 W=7 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3680 320 0 0 {name=MSB L=20 W=7 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 170 0 1 {name=M11 L=2 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3680 170 0 0 {name=M12 L=2 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -320 0 1 {name=M7 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -170 0 1 {name=M9 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 -320 0 0 {name=M8 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 -170 0 0 {name=M10 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 0 0 0 {name=MABP L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 0 0 0 {name=MABN L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4940 -320 0 0 {name=MXP L=2.5 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4940 320 0 0 {name=MXN L=5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4240 0 0 0 {name=CGG model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4560 150 0 0 {name=CCN model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4560 -150 2 1 {name=CCP model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 4560 60 0 0 {name=RZN W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4560 -60 2 1 {name=RZP W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -320 0 0 {name=MST L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l1 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 630 170 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l3 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 1230 -170 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -170 0 0 {name=l5 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 1230 170 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 170 0 0 {name=l7 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 1490 170 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 0 0 1 {name=l9 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 1750 170 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l11 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1960 0 0 1 {name=l12 sig_type=std_logic lab=VABP}
C {lab_wire.sym} 1060 395 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 140 -395 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2360 -320 0 0 {name=l15 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2490 -170 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 -170 0 0 {name=l17 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 2960 -320 0 0 {name=l18 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3090 -170 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 -170 0 0 {name=l20 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 3290 -170 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3290 170 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3790 -170 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3790 170 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4030 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3600 -170 0 0 {name=l26 sig_type=std_logic lab=VCP}
C {lab_wire.sym} 3560 170 0 0 {name=l27 sig_type=std_logic lab=VCNF}
C {lab_wire.sym} 3560 320 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3660 0 0 0 {name=l29 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 3900 0 0 0 {name=l30 sig_type=std_logic lab=VABN}
C {lab_wire.sym} 3240 210 0 0 {name=l31 sig_type=std_logic lab=FA}
C {lab_wire.sym} 3620 250 0 0 {name=l32 sig_type=std_logic lab=FB}
C {lab_wire.sym} 4140 -30 0 0 {name=l33 sig_type=std_logic lab=GP}
C {lab_wire.sym} 4140 30 0 0 {name=l34 sig_type=std_logic lab=GN}
C {lab_pin.sym} 4520 -60 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 60 0 0 {name=l36 sig_type=std_logic lab=VSS}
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
