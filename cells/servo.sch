v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 180 0 180 50 {}
N 180 50 180 80 {}
N 180 110 180 150 {}
N 180 150 250 150 {}
N 250 80 250 150 {}
N 220 80 250 80 {}
N 250 80 280 80 {}
N -20 150 180 150 {}
N 2400 0 2400 50 {}
N 2400 50 2400 80 {}
N 2400 110 2400 150 {}
N 2400 150 2600 150 {}
N 2600 150 2600 170 {}
N 2600 150 2880 150 {}
N 2880 150 2880 170 {}
N 2880 150 2960 150 {}
N 2960 150 3000 150 {}
N 3000 80 3000 150 {}
N 3000 80 3030 80 {}
N 2600 230 2600 250 {}
N 2600 250 2880 250 {}
N 2880 230 2880 250 {}
N 2530 250 2600 250 {}
N 2600 200 2690 200 {}
N 2790 200 2880 200 {}
N 3510 80 3540 80 {}
N 3540 80 3540 150 {}
N 3540 150 3620 150 {}
N 3620 150 3700 150 {}
N 3700 150 3700 170 {}
N 3700 150 3980 150 {}
N 3980 150 3980 170 {}
N 3980 150 4180 150 {}
N 4180 110 4180 150 {}
N 3700 230 3700 250 {}
N 3700 250 3980 250 {}
N 3980 230 3980 250 {}
N 3980 250 4060 250 {}
N 3700 200 3790 200 {}
N 3890 200 3980 200 {}
N 4180 0 4180 50 {}
N 4180 50 4180 80 {}
N 3070 0 3070 50 {}
N 3070 50 3070 80 {}
N 3470 0 3470 50 {}
N 3470 50 3470 80 {}
N 3070 110 3070 200 {}
N 3070 200 3270 200 {}
N 3270 200 3470 200 {}
N 3470 110 3470 200 {}
N 3270 200 3270 260 {}
N 3270 260 3270 300 {}
N 2820 300 3270 300 {}
N 3270 300 3720 300 {}
N 2820 300 2820 350 {}
N 2760 380 2780 380 {}
N 2820 380 2910 380 {}
N 3720 300 3720 350 {}
N 3760 380 3780 380 {}
N 3630 380 3720 380 {}
N 2820 410 2820 600 {}
N 2820 600 2820 760 {}
N 2820 760 2820 810 {}
N 2760 760 2820 760 {}
N 2760 760 2760 840 {}
N 2760 840 2780 840 {}
N 2710 840 2760 840 {}
N 2820 840 2820 870 {}
N 2820 870 2820 920 {}
N 3720 410 3720 600 {}
N 3720 600 3720 760 {}
N 3720 760 3720 810 {}
N 3720 760 3780 760 {}
N 3780 760 3780 840 {}
N 3760 840 3780 840 {}
N 3780 840 4710 840 {}
N 3720 840 3720 870 {}
N 3720 870 3720 920 {}
N 4750 0 4750 50 {}
N 4750 50 4750 80 {}
N 4750 110 4750 230 {}
N 4750 230 4750 350 {}
N 4750 380 4840 380 {}
N 4750 410 4750 440 {}
N 4750 440 4750 480 {}
N 4750 480 4750 600 {}
N 4750 600 4750 670 {}
N 4750 700 4840 700 {}
N 4750 730 4750 770 {}
N 4750 770 4750 810 {}
N 4750 840 4750 870 {}
N 4750 870 4750 920 {}
N 4750 480 5280 480 {}
N 5280 80 5280 480 {}
N 4790 80 5280 80 {}
N 5280 80 5440 80 {}
N 6900 540 7200 540 {}
N 7200 540 7450 540 {}
N 7450 540 7620 540 {}
N 7200 540 7200 590 {}
N 7200 650 7200 700 {}
N 7450 540 7450 590 {}
N 7450 650 7450 700 {}
N 7200 700 7450 700 {}
N 7450 700 7620 700 {}
N 7450 620 7540 620 {}
N -120 1120 220 1120 {}
N 220 1120 670 1120 {}
N 670 1120 1170 1120 {}
N 1170 1120 2020 1120 {}
N 2020 1120 2620 1120 {}
N 2620 1120 3170 1120 {}
N 3170 1120 4020 1120 {}
N -120 1560 220 1560 {}
N 220 1560 670 1560 {}
N 670 1560 1170 1560 {}
N 1170 1560 1570 1560 {}
N 1570 1560 2020 1560 {}
N 2020 1560 2620 1560 {}
N 2620 1560 3170 1560 {}
N 3170 1560 3570 1560 {}
N 3570 1560 4020 1560 {}
N 220 1120 220 1170 {}
N 220 1170 220 1200 {}
N 220 1510 220 1560 {}
N 220 1480 220 1510 {}
N 220 1230 220 1390 {}
N 220 1390 220 1450 {}
N 160 1200 160 1390 {}
N 160 1390 160 1480 {}
N 160 1200 180 1200 {}
N 160 1480 180 1480 {}
N 60 1390 160 1390 {}
N 220 1390 420 1390 {}
N 420 1390 610 1390 {}
N 670 1120 670 1170 {}
N 670 1170 670 1200 {}
N 670 1510 670 1560 {}
N 670 1480 670 1510 {}
N 670 1230 670 1390 {}
N 670 1390 670 1450 {}
N 610 1200 610 1390 {}
N 610 1390 610 1480 {}
N 610 1200 630 1200 {}
N 610 1480 630 1480 {}
N 670 1390 880 1390 {}
N 880 1390 1050 1390 {}
N 1170 1120 1170 1170 {}
N 1170 1170 1170 1200 {}
N 1170 1230 1170 1250 {}
N 1170 1250 1170 1270 {}
N 1170 1300 1260 1300 {}
N 1170 1480 1170 1510 {}
N 1170 1510 1170 1560 {}
N 1170 1330 1170 1390 {}
N 1170 1390 1170 1450 {}
N 1050 1200 1050 1390 {}
N 1050 1390 1050 1480 {}
N 1050 1200 1130 1200 {}
N 1050 1480 1130 1480 {}
N 1570 1480 1570 1510 {}
N 1570 1510 1570 1560 {}
N 1570 1390 1570 1450 {}
N 1170 1390 1300 1390 {}
N 1300 1390 1570 1390 {}
N 1570 1390 1960 1390 {}
N 2020 1120 2020 1170 {}
N 2020 1170 2020 1200 {}
N 2020 1510 2020 1560 {}
N 2020 1480 2020 1510 {}
N 2020 1230 2020 1390 {}
N 2020 1390 2020 1450 {}
N 1960 1200 1960 1390 {}
N 1960 1390 1960 1480 {}
N 1960 1200 1980 1200 {}
N 1960 1480 1980 1480 {}
N 2020 1390 2160 1390 {}
N 2620 1120 2620 1170 {}
N 2620 1170 2620 1200 {}
N 2620 1510 2620 1560 {}
N 2620 1480 2620 1510 {}
N 2620 1230 2620 1390 {}
N 2620 1390 2620 1450 {}
N 2560 1200 2560 1390 {}
N 2560 1390 2560 1480 {}
N 2560 1200 2580 1200 {}
N 2560 1480 2580 1480 {}
N 2460 1390 2560 1390 {}
N 2620 1390 2830 1390 {}
N 2830 1390 3050 1390 {}
N 3170 1120 3170 1170 {}
N 3170 1170 3170 1200 {}
N 3170 1230 3170 1250 {}
N 3170 1250 3170 1270 {}
N 3170 1300 3260 1300 {}
N 3170 1480 3170 1510 {}
N 3170 1510 3170 1560 {}
N 3170 1330 3170 1390 {}
N 3170 1390 3170 1450 {}
N 3050 1300 3050 1390 {}
N 3050 1390 3050 1480 {}
N 3050 1300 3130 1300 {}
N 3050 1480 3130 1480 {}
N 3570 1480 3570 1510 {}
N 3570 1510 3570 1560 {}
N 3570 1390 3570 1450 {}
N 3170 1390 3300 1390 {}
N 3300 1390 3570 1390 {}
N 3570 1390 3960 1390 {}
N 4020 1120 4020 1170 {}
N 4020 1170 4020 1200 {}
N 4020 1510 4020 1560 {}
N 4020 1480 4020 1510 {}
N 4020 1230 4020 1390 {}
N 4020 1390 4020 1450 {}
N 3960 1200 3960 1390 {}
N 3960 1390 3960 1480 {}
N 3960 1200 3980 1200 {}
N 3960 1480 3980 1480 {}
N 4020 1390 4160 1390 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 1 {name=MB L=10 W=240 nf=120 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3050 80 0 0 {name=MTN L=10 W=32 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3490 80 0 1 {name=MTF L=10 W=560 nf=280 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2580 200 0 0 {name=MTPN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2900 200 2 0 {name=MTPP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2380 80 0 0 {name=MTU L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3680 200 0 0 {name=MFPN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4000 200 2 0 {name=MFPP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4200 80 0 1 {name=MFU L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 380 0 0 {name=MPS L=2.5 W=4000 nf=50 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3740 380 0 1 {name=MPR L=2.5 W=4000 nf=50 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 840 0 0 {name=MNS1 L=20 W=200 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3740 840 0 1 {name=MNR1 L=20 W=200 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4730 840 0 0 {name=MNR2 L=20 W=200 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4730 700 0 0 {name=MNRC L=1.25 W=200 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4730 380 0 0 {name=MPDC L=1.25 W=160 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4770 80 0 1 {name=MPD L=20 W=400 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7430 620 0 0 {name=MSW L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1480 0 0 {name=I1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=I1P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 650 1480 0 0 {name=I2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 650 1200 0 0 {name=I2P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1480 0 0 {name=I3N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1200 0 0 {name=I3P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1150 1480 0 0 {name=G1NA L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1550 1480 0 0 {name=G1NB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1150 1200 0 0 {name=G1PA L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1150 1300 0 0 {name=G1PB L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1480 0 0 {name=I4N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=I4P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3550 1480 0 0 {name=G2NA L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3150 1480 0 0 {name=G2NB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3150 1200 0 0 {name=G2PA L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3150 1300 0 0 {name=G2PB L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1480 0 0 {name=I5N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1200 0 0 {name=I5P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 620 0 0 {name=CS W=30.5 L=30.5 MF=10 model=cap_mim_m3_1 spiceprefix=X}
T {servo: subthreshold OTA integrator. PMOS pair on tail T drives NMOS mirrors NS/NR; the NR copy returns through the PMOS mirror PD/PO. Each side's 1/4 copy (NSC, POC) is split
by 22 equal common-gate units: one feeds FB through a minimum cascode, 21 go to the rail through equal cascodes, so FB gets 1/88 of the pair difference while the
mirror diodes run at 88x FB's current (mirror poles near 1 kHz, split nodes ~0.5 kHz, crossover ~10 Hz). FB integrates on CS (FB to CB); SHORT closes MSW across CS and turns both tails off; FAST swaps the
normal tail for the 17.5x tail.} -300 -200 0 0 0.3 0.3 {}
C {iopin.sym} -120 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -120 920 0 1 {name=p2 lab=VSS}
C {iopin.sym} 2760 380 0 1 {name=p3 lab=SENSE}
C {iopin.sym} 3780 380 0 0 {name=p4 lab=REF}
C {iopin.sym} 7620 540 0 0 {name=p5 lab=FB}
C {iopin.sym} 7620 700 0 0 {name=p6 lab=CB}
C {iopin.sym} -20 150 0 1 {name=p7 lab=IB}
C {iopin.sym} 60 1390 0 1 {name=p8 lab=SHORT}
C {iopin.sym} 2460 1390 0 1 {name=p9 lab=FAST}
T {IB diode: 120 fingers 2/10 take the 50 nA; the tails
are 16 and 280 of the same finger, the bias
branches 2 or 4} -300 50 0 0 0.2 0.2 {}
T {BIAS: IB diode, VCM, split-unit gates VSN/VSP, cascode gates VCN/VCP} -300 -90 0 0 0.4 0.4 {}
C {lab_pin.sym} 2360 80 0 0 {name=l13 sig_type=std_logic lab=ENN}
T {normal tail off (gate to VDD) when SHORT=1 or
FAST=1} 2490 62 0 0 0.2 0.2 {}
C {lab_wire.sym} 2960 150 0 0 {name=l14 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 2530 250 0 0 {name=l15 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2560 200 0 0 {name=l16 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 2920 200 0 1 {name=l17 sig_type=std_logic lab=ENNB}
C {lab_pin.sym} 2690 200 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2790 200 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {normal tail gate pass gate (n
half): no DC current, minimum W} 2560 262 0 0 0.2 0.2 {}
T {normal tail gate pass
gate (p half)} 2760 262 0 0 0.2 0.2 {}
T {TAIL ENABLES} 2380 -90 0 0 0.4 0.4 {}
C {lab_wire.sym} 3620 150 0 0 {name=l20 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 4060 250 0 1 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3660 200 0 0 {name=l22 sig_type=std_logic lab=EF}
C {lab_pin.sym} 4020 200 0 1 {name=l23 sig_type=std_logic lab=EFB}
C {lab_pin.sym} 3790 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3890 200 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {FAST tail gate pass gate
(n half)} 3680 262 0 0 0.2 0.2 {}
T {FAST tail gate pass gate
(p half)} 3860 262 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 80 0 1 {name=l26 sig_type=std_logic lab=EF}
T {FAST tail off when FAST=0 or SHORT=1} 3900 62 0 0 0.2 0.2 {}
C {lab_wire.sym} 3270 260 0 0 {name=l27 sig_type=std_logic lab=T}
T {normal tail: 16 fingers 2/10 =
16/120 of IB = 6.7 nA; pair gm
~100 nS, /88 at FB = 1.2 nS} 3080 118 0 0 0.2 0.2 {}
T {FAST tail: 280 fingers, replaces
MTN: 17.5x the current, 14-16x gm
(the tail nears triode at ss_cold)} 3290 118 0 0 0.2 0.2 {}
T {TAIL SOURCES} 3150 -90 0 0 0.4 0.4 {}
C {lab_pin.sym} 2910 380 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {input pair, SENSE side: std-Vt PMOS 10000 um2 for offset;
W/L 1600 keeps it in weak inversion at FAST's 57 nA and
the tail in saturation at ss_cold; n-well on VDD, not on
T: a well on T puts ~60 pF of gate-to-body capacitance
on the tail node, which EN's VMID step pulled 2 V out of
range} 2960 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 3630 380 0 0 {name=l29 sig_type=std_logic lab=VDD}
T {input pair, REF side: matches MPS} 3400 372 0 0 0.2 0.2 {}
T {INPUT PAIR (std-Vt PMOS, n-well on VDD)} 2960 470 0 0 0.3 0.3 {}
C {lab_wire.sym} 2820 600 0 0 {name=l30 sig_type=std_logic lab=NS}
C {lab_pin.sym} 2710 840 0 0 {name=l31 sig_type=std_logic lab=NS}
T {SENSE-side diode 3.3 nA: 4000 um2 (offset);
pole 110 nS/13 pF ~ 1.3 kHz} 2930 822 0 0 0.2 0.2 {}
C {lab_wire.sym} 3720 600 0 0 {name=l32 sig_type=std_logic lab=NR}
T {REF-side diode: matches MNS1, so
the pair drains sit equal} 3400 822 0 0 0.2 0.2 {}
T {NMOS MIRRORS} 2960 880 0 0 0.3 0.3 {}
C {lab_wire.sym} 4750 230 0 0 {name=l33 sig_type=std_logic lab=PDC}
T {PMOS mirror diode 3.3 nA: 8000 um2 (PMOS Avt 1.7x
NMOS), pole ~800 Hz; even nf keeps drains
inside} 4360 58 0 0 0.2 0.2 {}
C {lab_pin.sym} 4710 380 0 0 {name=l34 sig_type=std_logic lab=VSP}
C {lab_pin.sym} 4840 380 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {PMOS diode-side cascode: W/L 128 on VSP, the
split units' density, so PDC = POC and MPD,
MPO run at equal Vsd} 4890 364 0 0 0.2 0.2 {}
C {lab_wire.sym} 4750 440 0 0 {name=l36 sig_type=std_logic lab=PD}
C {lab_pin.sym} 4710 700 0 0 {name=l37 sig_type=std_logic lab=VSN}
C {lab_pin.sym} 4840 700 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {REF-side cascode: W/L 160 on VSN, the split units' density,
so NRC = NSC (MNR2 and MNS2 at equal Vds)} 4890 678 0 0 0.2 0.2 {}
C {lab_wire.sym} 4750 770 0 0 {name=l39 sig_type=std_logic lab=NRC}
T {REF-side copy 1:1 at 3.3 nA,
4000 um2 for offset} 4850 822 0 0 0.2 0.2 {}
T {PMOS MIRROR AND OUTPUT BRANCH} 4360 -90 0 0 0.4 0.4 {}
C {lab_wire.sym} 6900 540 0 0 {name=l49 sig_type=std_logic lab=FB}
C {lab_pin.sym} 7410 620 0 0 {name=l50 sig_type=std_logic lab=SB}
C {lab_pin.sym} 7540 620 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {SHORT switch: minimum junction on
FB; Ron ~20 kohm x CS = 0.3 us} 7440 716 0 0 0.2 0.2 {}
T {CS: 10 x 30.5 x 30.5 um MIM = 18.6 pF at 2
fF/um2, f_hp = 1.2 nS/(2 pi 18.6 pF) = 10 Hz;
top plate on FB} 7160 716 0 0 0.2 0.2 {}
T {CS AND SHORT SWITCH} 7160 440 0 0 0.3 0.3 {}
C {lab_pin.sym} -120 1120 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 1560 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {ENABLE AND SHORT LOGIC} -300 1020 0 0 0.4 0.4 {}
T {pull-up 2x the pull-down's W; L=0.5
for low leakage} 310 1182 0 0 0.2 0.2 {}
T {input inverter: SHORT -> SN; L=0.5
for low leakage, speed is not needed} 310 1462 0 0 0.2 0.2 {}
C {lab_wire.sym} 420 1390 0 0 {name=l54 sig_type=std_logic lab=SN}
T {pull-up 2x the pull-down's W; L=0.5
for low leakage} 760 1182 0 0 0.2 0.2 {}
T {SB = SHORT buffered: drives MSW and
both enables} 760 1462 0 0 0.2 0.2 {}
C {lab_wire.sym} 880 1390 0 0 {name=l55 sig_type=std_logic lab=SB}
C {lab_wire.sym} 1170 1250 0 1 {name=l56 sig_type=std_logic lab=g1m}
C {lab_pin.sym} 1260 1300 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 1300 0 0 {name=l58 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1530 1480 0 0 {name=l59 sig_type=std_logic lab=FAST}
C {lab_wire.sym} 1300 1390 0 0 {name=l60 sig_type=std_logic lab=ENN}
T {NOR series pull-up, 2x W} 1260 1182 0 0 0.2 0.2 {}
T {NOR series pull-up, 2x W} 1360 1292 0 0 0.2 0.2 {}
T {ENN = not SHORT and not
FAST: normal tail on} 1260 1462 0 0 0.2 0.2 {}
T {NOR pull-down, minimum W,
L=0.5 for low leakage} 1660 1462 0 0 0.2 0.2 {}
T {pull-up 2x the pull-down's W; L=0.5
for low leakage} 2110 1182 0 0 0.2 0.2 {}
T {ENNB for the normal tail pass gate} 2110 1462 0 0 0.2 0.2 {}
C {lab_pin.sym} 2160 1390 0 1 {name=l61 sig_type=std_logic lab=ENNB}
T {pull-up 2x the pull-down's W; L=0.5
for low leakage} 2710 1182 0 0 0.2 0.2 {}
T {FAST -> FASTN} 2710 1462 0 0 0.2 0.2 {}
C {lab_wire.sym} 2830 1390 0 0 {name=l62 sig_type=std_logic lab=FASTN}
C {lab_pin.sym} 3130 1200 0 0 {name=l63 sig_type=std_logic lab=SB}
C {lab_wire.sym} 3170 1250 0 1 {name=l64 sig_type=std_logic lab=g2m}
C {lab_pin.sym} 3260 1300 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3530 1480 0 0 {name=l66 sig_type=std_logic lab=SB}
C {lab_wire.sym} 3300 1390 0 0 {name=l67 sig_type=std_logic lab=EF}
T {NOR series pull-up, 2x W} 3260 1182 0 0 0.2 0.2 {}
T {NOR series pull-up, 2x W} 3360 1292 0 0 0.2 0.2 {}
T {NOR pull-down, minimum W,
L=0.5 for low leakage} 3260 1462 0 0 0.2 0.2 {}
T {EF = FAST and not SHORT:
FAST tail on} 3660 1462 0 0 0.2 0.2 {}
T {pull-up 2x the pull-down's W; L=0.5
for low leakage} 4110 1182 0 0 0.2 0.2 {}
T {EFB for the FAST tail pass gate} 4110 1462 0 0 0.2 0.2 {}
C {lab_pin.sym} 4160 1390 0 1 {name=l68 sig_type=std_logic lab=EFB}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=MBM L=10 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 80 0 0 {name=l101 sig_type=std_logic lab=IB}
N 320 0 320 50 {}
N 320 50 320 80 {}
N 320 110 320 400 {}
C {lab_wire.sym} 320 400 0 0 {name=l102 sig_type=std_logic lab=VCM}
N 320 400 320 785 {}
N 320 785 320 810 {}
N 320 785 380 785 {}
N 380 785 380 840 {}
N 360 840 380 840 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 840 0 1 {name=MCN2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 840 320 870 {}
N 320 870 320 920 {}
T {VCM copy: 2 fingers
= 0.83 nA} 345 40 0 0 0.2 0.2 {}
T {VCM diode W/L 2 at 0.83 nA: gate
bias of the PMOS-side sinks MSN/MSN2} 400 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 80 0 0 {name=MBN L=10 W=32 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 80 0 0 {name=l103 sig_type=std_logic lab=IB}
N 720 0 720 50 {}
N 720 50 720 80 {}
N 720 110 720 300 {}
C {lab_wire.sym} 720 300 0 0 {name=l104 sig_type=std_logic lab=VSN}
N 720 300 720 505 {}
N 720 505 720 530 {}
N 720 505 780 505 {}
N 780 505 780 560 {}
N 760 560 780 560 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 560 0 1 {name=MSRN L=1.25 W=320 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
N 720 560 640 560 {}
C {lab_pin.sym} 640 560 0 0 {name=l105 sig_type=std_logic lab=VSS}
N 720 590 720 700 {}
C {lab_wire.sym} 720 700 0 0 {name=l106 sig_type=std_logic lab=VSNM}
N 720 700 720 760 {}
N 720 760 720 810 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 840 0 0 {name=MSTN L=20 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 840 0 0 {name=l107 sig_type=std_logic lab=VSN}
N 720 840 720 870 {}
N 720 870 720 920 {}
T {VSN branch: 16 fingers = 6.7 nA:
the units' ~50 pF of gate
settle ~2 ms after IB} 745 40 0 0 0.2 0.2 {}
T {VSN diode: W/L 256 at 6.7 nA,
the split units' current
density, so NSC sits at VSNM} 800 530 0 0 0.2 0.2 {}
T {VSNM: 3 x 4/20 in triode, gate on
VSN, carrying VSN's and VCN's
8.3 nA: NSC ~0.2 V (MNS2's Vds)} 745 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 80 0 0 {name=MBC L=10 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 80 0 0 {name=l108 sig_type=std_logic lab=IB}
N 1120 0 1120 50 {}
N 1120 50 1120 80 {}
N 1120 110 1120 300 {}
C {lab_wire.sym} 1120 300 0 0 {name=l109 sig_type=std_logic lab=VCN}
N 1120 300 1120 505 {}
N 1120 505 1120 530 {}
N 1120 505 1180 505 {}
N 1180 505 1180 560 {}
N 1160 560 1180 560 {}
N 1180 560 1180 680 {}
N 1160 680 1180 680 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 560 0 1 {name=MCND1 L=20 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1120 560 1040 560 {}
C {lab_pin.sym} 1040 560 0 0 {name=l110 sig_type=std_logic lab=VSS}
N 1120 590 1120 620 {}
N 1120 620 1120 650 {}
C {lab_wire.sym} 1120 620 0 0 {name=l202 sig_type=std_logic lab=VCNM}
C {sky130_fd_pr/nfet_01v8.sym} 1140 680 0 1 {name=MCND2 L=20 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1120 680 1040 680 {}
C {lab_pin.sym} 1040 680 0 0 {name=l111 sig_type=std_logic lab=VSS}
N 1120 710 1120 760 {}
N 720 760 1120 760 {}
T {VCN branch: 4 fingers
= 1.67 nA} 1145 40 0 0 0.2 0.2 {}
T {VCN diode: 2 x 0.6/20 in series
(not ratio-critical) at 1.67 nA,
~300x the density of MNSC: NSF
~0.13 V above NSC} 1200 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 80 0 0 {name=MSTP L=20 W=30 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 80 0 0 {name=l112 sig_type=std_logic lab=VSP}
N 1520 0 1520 50 {}
N 1520 50 1520 80 {}
N 1520 110 1520 190 {}
N 1520 190 1520 270 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 300 0 1 {name=MSRP L=1.25 W=640 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
N 1520 300 1440 300 {}
C {lab_pin.sym} 1440 300 0 0 {name=l113 sig_type=std_logic lab=VDD}
N 1520 330 1520 355 {}
N 1520 355 1580 355 {}
N 1580 355 1580 300 {}
N 1560 300 1580 300 {}
N 1520 355 1520 500 {}
C {lab_wire.sym} 1520 500 0 0 {name=l114 sig_type=std_logic lab=VSP}
N 1520 500 1520 810 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 840 0 0 {name=MSN L=2 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 840 0 0 {name=l115 sig_type=std_logic lab=VCM}
N 1520 840 1520 870 {}
N 1520 870 1520 920 {}
T {VSPM: 3 x 10/20 in triode, gate on VSP,
carrying VSP's and VCP's 8.3 nA: POC
~0.2 V below VDD (MPO's Vsd)} 1545 40 0 0 0.2 0.2 {}
T {VSP diode: W/L 512 at 6.7 nA,
the PMOS split units' density,
so POC sits at VSPM} 1600 280 0 0 0.2 0.2 {}
T {VSP branch sink: 8 fingers
of MCN2, 6.7 nA (the units'
~100 pF of gate, ~3 ms)} 1545 800 0 0 0.2 0.2 {}
N 1520 190 1920 190 {}
C {lab_wire.sym} 1720 190 0 0 {name=l116 sig_type=std_logic lab=VSPM}
N 1920 190 1920 270 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 300 0 1 {name=MCPD L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1920 300 1840 300 {}
C {lab_pin.sym} 1840 300 0 0 {name=l117 sig_type=std_logic lab=VDD}
N 1920 330 1920 355 {}
N 1920 355 1980 355 {}
N 1980 355 1980 300 {}
N 1960 300 1980 300 {}
N 1920 355 1920 500 {}
C {lab_wire.sym} 1920 500 0 0 {name=l118 sig_type=std_logic lab=VCP}
N 1920 500 1920 810 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 840 0 0 {name=MSN2 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 840 0 0 {name=l119 sig_type=std_logic lab=VCM}
N 1920 840 1920 870 {}
N 1920 870 1920 920 {}
T {VCP diode 4/4 at 1.67 nA: ~20x
the density of MPOC, POF
~0.15 V below POC} 2000 280 0 0 0.2 0.2 {}
T {VCP branch sink: 2 fingers
of MCN2, 1.67 nA} 1945 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5460 80 0 0 {name=MPO L=20 W=100 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 5480 0 5480 50 {}
N 5480 50 5480 80 {}
N 5480 110 5480 140 {}
N 5480 140 5480 170 {}
N 5480 140 5980 140 {}
C {lab_wire.sym} 5730 140 0 0 {name=l120 sig_type=std_logic lab=POC}
N 5980 140 5980 170 {}
C {sky130_fd_pr/pfet_01v8.sym} 5460 200 0 0 {name=MXP L=20 W=74 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5440 200 0 0 {name=l121 sig_type=std_logic lab=VSP}
N 5480 200 5570 200 {}
C {lab_pin.sym} 5570 200 0 1 {name=l122 sig_type=std_logic lab=VDD}
N 5480 230 5480 260 {}
C {lab_wire.sym} 5480 260 0 0 {name=l123 sig_type=std_logic lab=POF}
N 5480 260 5480 290 {}
C {sky130_fd_pr/pfet_01v8.sym} 5460 320 0 0 {name=MPOC L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5440 320 0 0 {name=l124 sig_type=std_logic lab=VCP}
N 5480 320 5570 320 {}
C {lab_pin.sym} 5570 320 0 1 {name=l125 sig_type=std_logic lab=VDD}
N 5480 350 5480 540 {}
N 5480 540 5480 570 {}
N 5480 540 6900 540 {}
C {sky130_fd_pr/nfet_01v8.sym} 5460 600 0 0 {name=MNSC L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5440 600 0 0 {name=l126 sig_type=std_logic lab=VCN}
N 5480 600 5570 600 {}
C {lab_pin.sym} 5570 600 0 1 {name=l127 sig_type=std_logic lab=VSS}
N 5480 630 5480 660 {}
C {lab_wire.sym} 5480 660 0 0 {name=l128 sig_type=std_logic lab=NSF}
N 5480 660 5480 690 {}
C {sky130_fd_pr/nfet_01v8.sym} 5460 720 0 0 {name=MXN L=20 W=36 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5440 720 0 0 {name=l129 sig_type=std_logic lab=VSN}
N 5480 720 5570 720 {}
C {lab_pin.sym} 5570 720 0 1 {name=l130 sig_type=std_logic lab=VSS}
N 5480 750 5480 780 {}
N 5480 780 5480 810 {}
N 5480 780 6480 780 {}
C {lab_wire.sym} 5730 780 0 0 {name=l131 sig_type=std_logic lab=NSC}
N 6480 750 6480 780 {}
C {sky130_fd_pr/nfet_01v8.sym} 5460 840 0 0 {name=MNS2 L=20 W=50 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5440 840 0 0 {name=l132 sig_type=std_logic lab=NS}
N 5480 840 5480 870 {}
N 5480 870 5480 920 {}
C {sky130_fd_pr/pfet_01v8.sym} 5960 200 0 0 {name=MXPD L=20 W=74 nf=2 mult=21 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 200 0 0 {name=l133 sig_type=std_logic lab=VSP}
N 5980 200 6070 200 {}
C {lab_pin.sym} 6070 200 0 1 {name=l134 sig_type=std_logic lab=VDD}
N 5980 230 5980 260 {}
N 5980 260 5980 290 {}
C {lab_wire.sym} 5980 260 0 0 {name=l200 sig_type=std_logic lab=POD}
C {sky130_fd_pr/pfet_01v8.sym} 5960 320 0 0 {name=MPOD L=4 W=0.42 nf=1 mult=21 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 320 0 0 {name=l135 sig_type=std_logic lab=VCP}
N 5980 320 6070 320 {}
C {lab_pin.sym} 6070 320 0 1 {name=l136 sig_type=std_logic lab=VDD}
N 5980 350 5980 400 {}
C {lab_pin.sym} 5980 400 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6480 570 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6460 600 0 0 {name=MNSD L=4 W=0.42 nf=1 mult=21 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6440 600 0 0 {name=l139 sig_type=std_logic lab=VCN}
N 6480 600 6570 600 {}
C {lab_pin.sym} 6570 600 0 1 {name=l140 sig_type=std_logic lab=VSS}
N 6480 630 6480 660 {}
N 6480 660 6480 690 {}
C {lab_wire.sym} 6480 660 0 0 {name=l201 sig_type=std_logic lab=NSD}
C {sky130_fd_pr/nfet_01v8.sym} 6460 720 0 0 {name=MXND L=20 W=36 nf=2 mult=21 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6440 720 0 0 {name=l141 sig_type=std_logic lab=VSN}
N 6480 720 6570 720 {}
C {lab_pin.sym} 6570 720 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {PMOS copy: 4 of MPD's 16 fingers = 1/4,
0.83 nA into POC} 5520 36 0 0 0.2 0.2 {}
T {FB-side split unit: 74/20 (1480 um2,
offset); 1 of 22 equal units = 38 pA} 5600 170 0 0 0.2 0.2 {}
T {FB PMOS cascode: minimum
drain on FB} 5600 290 0 0 0.2 0.2 {}
T {FB NMOS cascode: minimum
drain on FB, L=4} 5600 570 0 0 0.2 0.2 {}
T {FB-side split unit: 36/20 (720 um2,
offset); 1 of 22 equal units = 38 pA} 5600 690 0 0 0.2 0.2 {}
T {SENSE-side copy: 2 of MNS1's 8
fingers = 1/4, 0.83 nA into NSC} 5520 820 0 0 0.2 0.2 {}
T {dumped split units: 21 x 74/20 to VSS,
W 2.1x the NMOS units' so both
sides' source leakage match at FB} 6100 170 0 0 0.2 0.2 {}
T {dumped-side cascodes: 21 x MPOC,
POD = POF so all units see one Vds} 6100 290 0 0 0.2 0.2 {}
T {dumped-side cascodes: 21 x MNSC
to VDD, NSD = NSF} 6600 570 0 0 0.2 0.2 {}
T {dumped split units: 21 x 36/20;
NSC leaks ~10 % of 0.83 nA at
ff_hot, shared by all 22 units} 6600 690 0 0 0.2 0.2 {}
N -120 0 180 0 {}
N 180 0 320 0 {}
N 320 0 720 0 {}
N 720 0 1120 0 {}
N 1120 0 1520 0 {}
N 1520 0 2400 0 {}
N 2400 0 3070 0 {}
N 3070 0 3470 0 {}
N 3470 0 4180 0 {}
N 4180 0 4750 0 {}
N 4750 0 5480 0 {}
N -120 920 320 920 {}
N 320 920 720 920 {}
N 720 920 1520 920 {}
N 1520 920 1920 920 {}
N 1920 920 2820 920 {}
N 2820 920 3720 920 {}
N 3720 920 4750 920 {}
N 4750 920 5480 920 {}
