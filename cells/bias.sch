v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=EN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=RDY}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=IB1}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=IB2}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=IB3}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=IB4}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=IBS}
T {bias: cascode NMOS sink distribution from the 50 nA IREF; IB1..IB4 sink 5 x IREF, IBS 1 x IREF.} -400 -520 0 0 0.3 0.3 {}
T {Every gate line comes from IREF (no self-biased loop). EN = 0 shunts IREF and VC to VSS and PB to VDD.} -400 -490 0 0 0.3 0.3 {}
T {RDY = EN and (a 12x copy of IREF beats a fixed long-PMOS pull-up); thresholds 3..12 nA over corners, hysteresis 1.5x.} -400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=NC0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MR: unit, 50 nA in moderate inversion: 20 um2 for matching (sigma Vth 0.75 mV), lower gm/I} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MRC L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 -140 0 0 {name=l6 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 -110 0 1 {name=l7 sig_type=std_logic lab=NC0}
C {lab_pin.sym} 20 -140 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MRC: cascode, weak inversion: Vdsat ~0.1 V; gate on IREF pin makes MR a diode} 70 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MV L=20 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 280 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MV: narrow copy, ~25 nA for the VC branch (accuracy not needed)} 70 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MP1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 420 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 420 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MP1: PMOS diode of the VC branch, 25 nA} 70 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MP2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 560 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 590 0 1 {name=l19 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 560 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MP2: copy of MP1 into the VC diode stack} 70 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MVC1 L=20 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l21 sig_type=std_logic lab=VC}
C {lab_pin.sym} -20 700 0 0 {name=l22 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 730 0 1 {name=l23 sig_type=std_logic lab=V1}
C {lab_pin.sym} 20 700 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MVC1: VC stack, L=60 in all at 25 nA: VC = Vgs(cascode) + ~0.18 V} 70 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MVC2 L=20 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l25 sig_type=std_logic lab=V1}
C {lab_pin.sym} -20 840 0 0 {name=l26 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 870 0 1 {name=l27 sig_type=std_logic lab=V2}
C {lab_pin.sym} 20 840 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MVC2: VC stack (W=0.6: the W<0.55 L>8 bin fails at ss)} 70 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=MVC3 L=20 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l29 sig_type=std_logic lab=V2}
C {lab_pin.sym} -20 980 0 0 {name=l30 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 1010 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 980 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MVC3: VC stack} 70 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M1A L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l33 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 600 0 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 640 30 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {M1A: 5 x MR as 5 separate units: same width effects over corners, own draws} 690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=M1B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l37 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 900 0 0 0 {name=l38 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 940 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {M1B: unit B of 5} 990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 0 0 0 {name=M1C L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=l41 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 1200 0 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1240 30 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {M1C: unit C of 5} 1290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 0 0 0 {name=M1D L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l45 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 1500 0 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1540 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {M1D: unit D of 5} 1590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=M1E L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l49 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 1800 0 0 0 {name=l50 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1840 30 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {M1E: unit E of 5} 1890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -140 0 0 {name=MK1 L=2 W=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -170 0 1 {name=l53 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 600 -140 0 0 {name=l54 sig_type=std_logic lab=VC}
C {lab_pin.sym} 640 -110 0 1 {name=l55 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 640 -140 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {MK1: 5 x ref cascode (5 fingers of W=4): NC1 = NC0} 690 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 420 0 0 {name=M2A L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l57 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 600 420 0 0 {name=l58 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 640 450 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 420 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {M2A: 5 x MR as 5 separate units: same width effects over corners, own draws} 690 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 420 0 0 {name=M2B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 390 0 1 {name=l61 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 900 420 0 0 {name=l62 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 940 450 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 420 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {M2B: unit B of 5} 990 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 420 0 0 {name=M2C L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 390 0 1 {name=l65 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 1200 420 0 0 {name=l66 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1240 450 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 420 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {M2C: unit C of 5} 1290 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 420 0 0 {name=M2D L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 390 0 1 {name=l69 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 1500 420 0 0 {name=l70 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1540 450 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 420 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {M2D: unit D of 5} 1590 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 420 0 0 {name=M2E L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 390 0 1 {name=l73 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 1800 420 0 0 {name=l74 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1840 450 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 420 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {M2E: unit E of 5} 1890 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 280 0 0 {name=MK2 L=2 W=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 250 0 1 {name=l77 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 600 280 0 0 {name=l78 sig_type=std_logic lab=VC}
C {lab_pin.sym} 640 310 0 1 {name=l79 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 640 280 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MK2: 5 x ref cascode (5 fingers of W=4): NC2 = NC0} 690 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 0 0 0 {name=M3A L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 -30 0 1 {name=l81 sig_type=std_logic lab=NC3}
C {lab_pin.sym} 2400 0 0 0 {name=l82 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2440 30 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 0 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {M3A: 5 x MR as 5 separate units: same width effects over corners, own draws} 2490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 0 0 0 {name=M3B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -30 0 1 {name=l85 sig_type=std_logic lab=NC3}
C {lab_pin.sym} 2700 0 0 0 {name=l86 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2740 30 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {M3B: unit B of 5} 2790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3020 0 0 0 {name=M3C L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3040 -30 0 1 {name=l89 sig_type=std_logic lab=NC3}
C {lab_pin.sym} 3000 0 0 0 {name=l90 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 3040 30 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3040 0 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {M3C: unit C of 5} 3090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 0 0 0 {name=M3D L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3340 -30 0 1 {name=l93 sig_type=std_logic lab=NC3}
C {lab_pin.sym} 3300 0 0 0 {name=l94 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 3340 30 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3340 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {M3D: unit D of 5} 3390 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3620 0 0 0 {name=M3E L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3640 -30 0 1 {name=l97 sig_type=std_logic lab=NC3}
C {lab_pin.sym} 3600 0 0 0 {name=l98 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 3640 30 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3640 0 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {M3E: unit E of 5} 3690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -140 0 0 {name=MK3 L=2 W=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 -170 0 1 {name=l101 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 2400 -140 0 0 {name=l102 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2440 -110 0 1 {name=l103 sig_type=std_logic lab=NC3}
C {lab_pin.sym} 2440 -140 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {MK3: 5 x ref cascode (5 fingers of W=4): NC3 = NC0} 2490 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 420 0 0 {name=M4A L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 390 0 1 {name=l105 sig_type=std_logic lab=NC4}
C {lab_pin.sym} 2400 420 0 0 {name=l106 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2440 450 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 420 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {M4A: 5 x MR as 5 separate units: same width effects over corners, own draws} 2490 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 420 0 0 {name=M4B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 390 0 1 {name=l109 sig_type=std_logic lab=NC4}
C {lab_pin.sym} 2700 420 0 0 {name=l110 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2740 450 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 420 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {M4B: unit B of 5} 2790 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3020 420 0 0 {name=M4C L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3040 390 0 1 {name=l113 sig_type=std_logic lab=NC4}
C {lab_pin.sym} 3000 420 0 0 {name=l114 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 3040 450 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3040 420 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {M4C: unit C of 5} 3090 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 420 0 0 {name=M4D L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3340 390 0 1 {name=l117 sig_type=std_logic lab=NC4}
C {lab_pin.sym} 3300 420 0 0 {name=l118 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 3340 450 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3340 420 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {M4D: unit D of 5} 3390 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3620 420 0 0 {name=M4E L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3640 390 0 1 {name=l121 sig_type=std_logic lab=NC4}
C {lab_pin.sym} 3600 420 0 0 {name=l122 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 3640 450 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3640 420 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {M4E: unit E of 5} 3690 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 280 0 0 {name=MK4 L=2 W=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 250 0 1 {name=l125 sig_type=std_logic lab=IB4}
C {lab_pin.sym} 2400 280 0 0 {name=l126 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2440 310 0 1 {name=l127 sig_type=std_logic lab=NC4}
C {lab_pin.sym} 2440 280 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {MK4: 5 x ref cascode (5 fingers of W=4): NC4 = NC0} 2490 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 840 0 0 {name=MS L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 810 0 1 {name=l129 sig_type=std_logic lab=NCS}
C {lab_pin.sym} 600 840 0 0 {name=l130 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 640 870 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 840 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {MS: 1 x unit: 50 nA for the servo} 690 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 700 0 0 {name=MSC L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 670 0 1 {name=l133 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 600 700 0 0 {name=l134 sig_type=std_logic lab=VC}
C {lab_pin.sym} 640 730 0 1 {name=l135 sig_type=std_logic lab=NCS}
C {lab_pin.sym} 640 700 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {MSC: 1 x ref cascode} 690 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4220 0 0 0 {name=MD L=20 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4240 -30 0 1 {name=l137 sig_type=std_logic lab=DET}
C {lab_pin.sym} 4200 0 0 0 {name=l138 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 4240 30 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4240 0 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {MD: detect copy, 12 x MR as 12 fingers of W=1 L=20: ratio holds in weak inversion at every corner} 4290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 1540 0 0 {name=MU1 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 1510 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 1540 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4860 1570 0 1 {name=l143 sig_type=std_logic lab=U1}
C {lab_pin.sym} 4860 1540 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {MU1: pull-up segment 1 of 11, gate at VSS: fixed ~64 nA (35..100 nA over corners), no IREF in it} 4910 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 1400 0 0 {name=MU2 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 1370 0 1 {name=l145 sig_type=std_logic lab=U1}
C {lab_pin.sym} 4820 1400 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4860 1430 0 1 {name=l147 sig_type=std_logic lab=U2}
C {lab_pin.sym} 4860 1400 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {MU2: pull-up segment 2 of 11} 4910 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 1260 0 0 {name=MU3 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 1230 0 1 {name=l149 sig_type=std_logic lab=U2}
C {lab_pin.sym} 4820 1260 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4860 1290 0 1 {name=l151 sig_type=std_logic lab=U3}
C {lab_pin.sym} 4860 1260 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {MU3: pull-up segment 3 of 11} 4910 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 1120 0 0 {name=MU4 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 1090 0 1 {name=l153 sig_type=std_logic lab=U3}
C {lab_pin.sym} 4820 1120 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4860 1150 0 1 {name=l155 sig_type=std_logic lab=U4}
C {lab_pin.sym} 4860 1120 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {MU4: pull-up segment 4 of 11} 4910 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 980 0 0 {name=MU5 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 950 0 1 {name=l157 sig_type=std_logic lab=U4}
C {lab_pin.sym} 4820 980 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4860 1010 0 1 {name=l159 sig_type=std_logic lab=U5}
C {lab_pin.sym} 4860 980 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {MU5: pull-up segment 5 of 11} 4910 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 840 0 0 {name=MU6 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 810 0 1 {name=l161 sig_type=std_logic lab=U5}
C {lab_pin.sym} 4820 840 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4860 870 0 1 {name=l163 sig_type=std_logic lab=U6}
C {lab_pin.sym} 4860 840 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {MU6: pull-up segment 6 of 11} 4910 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 700 0 0 {name=MU7 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 670 0 1 {name=l165 sig_type=std_logic lab=U6}
C {lab_pin.sym} 4820 700 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4860 730 0 1 {name=l167 sig_type=std_logic lab=U7}
C {lab_pin.sym} 4860 700 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {MU7: pull-up segment 7 of 11} 4910 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 560 0 0 {name=MU8 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 530 0 1 {name=l169 sig_type=std_logic lab=U7}
C {lab_pin.sym} 4820 560 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4860 590 0 1 {name=l171 sig_type=std_logic lab=U8}
C {lab_pin.sym} 4860 560 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {MU8: pull-up segment 8 of 11} 4910 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 420 0 0 {name=MU9 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 390 0 1 {name=l173 sig_type=std_logic lab=U8}
C {lab_pin.sym} 4820 420 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4860 450 0 1 {name=l175 sig_type=std_logic lab=U9}
C {lab_pin.sym} 4860 420 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {MU9: pull-up segment 9 of 11} 4910 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 280 0 0 {name=MU10 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 250 0 1 {name=l177 sig_type=std_logic lab=U9}
C {lab_pin.sym} 4820 280 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4860 310 0 1 {name=l179 sig_type=std_logic lab=U10}
C {lab_pin.sym} 4860 280 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {MU10: pull-up segment 10 of 11} 4910 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 140 0 0 {name=MU11 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 110 0 1 {name=l181 sig_type=std_logic lab=U10}
C {lab_pin.sym} 4820 140 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4860 170 0 1 {name=l183 sig_type=std_logic lab=DET}
C {lab_pin.sym} 4860 140 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {MU11: pull-up segment 11 of 11} 4910 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4220 420 0 0 {name=MPB L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4240 390 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4200 420 0 0 {name=l186 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 4240 450 0 1 {name=l187 sig_type=std_logic lab=U4}
C {lab_pin.sym} 4240 420 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {MPB: bypasses MU1-4 while not ready (11 -> 7 segments): turn-on 1.5 x turn-off, no chatter} 4290 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4220 700 0 0 {name=CDET model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 4220 670 0 1 {name=l189 sig_type=std_logic lab=DET}
C {lab_pin.sym} 4220 730 0 1 {name=l190 sig_type=std_logic lab=VDD}
T {CDET: power-up: ~100 fF to VDD drags DET up with the supply ramp, so RDY starts at 0} 4260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5460 0 0 0 {name=MI1P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 -30 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5440 0 0 0 {name=l192 sig_type=std_logic lab=DET}
C {lab_pin.sym} 5480 30 0 1 {name=l193 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 5480 0 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {MI1P: DET inverter, L=1 limits the crossover current on a slow DET} 5530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5460 140 0 0 {name=MI1N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 110 0 1 {name=l195 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 5440 140 0 0 {name=l196 sig_type=std_logic lab=DET}
C {lab_pin.sym} 5480 170 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5480 140 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {MI1N: DET inverter} 5530 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5460 280 0 0 {name=MI2P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 250 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5440 280 0 0 {name=l200 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 5480 310 0 1 {name=l201 sig_type=std_logic lab=DETD}
C {lab_pin.sym} 5480 280 0 1 {name=l202 sig_type=std_logic lab=VDD}
T {MI2P: inverter, L=0.5: short-L leakage is ~10 nA a gate at ff_hot} 5530 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5460 420 0 0 {name=MI2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 390 0 1 {name=l203 sig_type=std_logic lab=DETD}
C {lab_pin.sym} 5440 420 0 0 {name=l204 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 5480 450 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5480 420 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {MI2N: inverter, L=0.5: short-L leakage is ~10 nA a gate at ff_hot} 5530 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5460 560 0 0 {name=MO1P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 530 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5440 560 0 0 {name=l208 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 5480 590 0 1 {name=l209 sig_type=std_logic lab=RO}
C {lab_pin.sym} 5480 560 0 1 {name=l210 sig_type=std_logic lab=VDD}
T {MO1P: NOR2 series PMOS, 2 x W; L=0.5 (min-L leaks ~20 nA at ff_hot)} 5530 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5460 700 0 0 {name=MO2P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 670 0 1 {name=l211 sig_type=std_logic lab=RO}
C {lab_pin.sym} 5440 700 0 0 {name=l212 sig_type=std_logic lab=DETD}
C {lab_pin.sym} 5480 730 0 1 {name=l213 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 5480 700 0 1 {name=l214 sig_type=std_logic lab=VDD}
T {MO2P: NOR2 series PMOS} 5530 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5460 840 0 0 {name=MO1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 810 0 1 {name=l215 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 5440 840 0 0 {name=l216 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 5480 870 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5480 840 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {MO1N: NOR2: RDY = EN and not DET; drives ~5 fF} 5530 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5460 980 0 0 {name=MO2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 950 0 1 {name=l219 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 5440 980 0 0 {name=l220 sig_type=std_logic lab=DETD}
C {lab_pin.sym} 5480 1010 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5480 980 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {MO2N: NOR2} 5530 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6080 0 0 0 {name=ME1P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6100 -30 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6060 0 0 0 {name=l224 sig_type=std_logic lab=EN}
C {lab_pin.sym} 6100 30 0 1 {name=l225 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 6100 0 0 1 {name=l226 sig_type=std_logic lab=VDD}
T {ME1P: EN input inverter, L=0.5 for leakage} 6150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6080 140 0 0 {name=ME1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6100 110 0 1 {name=l227 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 6060 140 0 0 {name=l228 sig_type=std_logic lab=EN}
C {lab_pin.sym} 6100 170 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6100 140 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {ME1N: EN input inverter} 6150 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6080 280 0 0 {name=ME2P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6100 250 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6060 280 0 0 {name=l232 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 6100 310 0 1 {name=l233 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 6100 280 0 1 {name=l234 sig_type=std_logic lab=VDD}
T {ME2P: EN buffer for the PB pull-up} 6150 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6080 420 0 0 {name=ME2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6100 390 0 1 {name=l235 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 6060 420 0 0 {name=l236 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 6100 450 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6100 420 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {ME2N: EN buffer} 6150 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6080 560 0 0 {name=MX1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6100 530 0 1 {name=l239 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 6060 560 0 0 {name=l240 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 6100 590 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6100 560 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {MX1: EN=0: takes IREF to VSS, all NMOS gates off; L=1 for low leakage} 6150 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6080 700 0 0 {name=MX2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6100 670 0 1 {name=l243 sig_type=std_logic lab=VC}
C {lab_pin.sym} 6060 700 0 0 {name=l244 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 6100 730 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6100 700 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {MX2: EN=0: cascode gates off} 6150 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6080 840 0 0 {name=MX3 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6100 810 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6060 840 0 0 {name=l248 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 6100 870 0 1 {name=l249 sig_type=std_logic lab=PB}
C {lab_pin.sym} 6100 840 0 1 {name=l250 sig_type=std_logic lab=VDD}
T {MX3: EN=0: PMOS copy off} 6150 830 0 0 0.2 0.2 {}
