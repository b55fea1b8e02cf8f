v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB L=10 W=240 nf=120 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {IB diode: 120 fingers 2/10 take the 50 nA; the tails are 1 and 16 of the same finger} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MTN L=10 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=T}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {normal tail: 1 finger 2/10 = 1/120 of IB = 417 pA, gm ~1.5 nS} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MTF L=10 W=32 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=T}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {FAST tail: 16 fingers, replaces MTN, so FAST = 16x tail and gm} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MTPN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 1820 30 0 0 {name=l15 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1820 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {normal tail gate pass gate (n half): no DC current, minimum W} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MTPP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=ENNB}
C {lab_pin.sym} 2420 30 0 0 {name=l19 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 2420 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {normal tail gate pass gate (p half)} 2460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MTU L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l22 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 3020 30 0 0 {name=l23 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 3020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {normal tail off (gate to VDD) when SHORT=1 or FAST=1} 3060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MFPN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=VBF}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=EF}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {FAST tail gate pass gate (n half)} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MFPP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l29 sig_type=std_logic lab=IB}
C {lab_pin.sym} 580 300 0 0 {name=l30 sig_type=std_logic lab=EFB}
C {lab_pin.sym} 620 330 0 0 {name=l31 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 620 300 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {FAST tail gate pass gate (p half)} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MFU L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=EF}
C {lab_pin.sym} 1220 330 0 0 {name=l35 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 1220 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {FAST tail off when FAST=0 or SHORT=1} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MBN L=10 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 300 0 0 {name=l38 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1820 330 0 0 {name=l39 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1820 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {cascode bias current: 2 fingers = 0.83 nA} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MCN1 L=4 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l41 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2380 300 0 0 {name=l42 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2420 330 0 0 {name=l43 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2420 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {VCN top diode: current density of MNSC/MNRC, so their sources sit at VCM} 2460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MCN2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l45 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2980 300 0 0 {name=l46 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3020 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {VCM diode ~0.3 V: the NMOS copies' Vds, above 4 UT at every corner even with FAST's 16x cascode current} 3060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSN L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {VCP branch sink, copy of MCN2} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MCP1 L=4 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l53 sig_type=std_logic lab=VCPM}
C {lab_pin.sym} 580 600 0 0 {name=l54 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 620 630 0 0 {name=l55 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 620 600 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {VCP diode: current density of the PMOS cascodes MPOC/MPDC} 660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MCPA1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l58 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1220 630 0 0 {name=l59 sig_type=std_logic lab=cpa1}
C {lab_pin.sym} 1220 600 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {VCP top: 8 x 0.42/20 in series, gate on VCP; W/L ~650x below MCP1 sets Vsd of MPD/MPO ~ n UT ln 650 ~ 0.22 V} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MCPA2 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l61 sig_type=std_logic lab=cpa1}
C {lab_pin.sym} 1780 600 0 0 {name=l62 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1820 630 0 0 {name=l63 sig_type=std_logic lab=cpa2}
C {lab_pin.sym} 1820 600 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {VCP top series unit (not ratio-critical)} 1860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MCPA3 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l65 sig_type=std_logic lab=cpa2}
C {lab_pin.sym} 2380 600 0 0 {name=l66 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2420 630 0 0 {name=l67 sig_type=std_logic lab=cpa3}
C {lab_pin.sym} 2420 600 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {VCP top series unit (not ratio-critical)} 2460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MCPA4 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l69 sig_type=std_logic lab=cpa3}
C {lab_pin.sym} 2980 600 0 0 {name=l70 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3020 630 0 0 {name=l71 sig_type=std_logic lab=cpa4}
C {lab_pin.sym} 3020 600 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {VCP top series unit (not ratio-critical)} 3060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MCPA5 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 sig_type=std_logic lab=cpa4}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 930 0 0 {name=l75 sig_type=std_logic lab=cpa5}
C {lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {VCP top series unit (not ratio-critical)} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MCPA6 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l77 sig_type=std_logic lab=cpa5}
C {lab_pin.sym} 580 900 0 0 {name=l78 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 620 930 0 0 {name=l79 sig_type=std_logic lab=cpa6}
C {lab_pin.sym} 620 900 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {VCP top series unit (not ratio-critical)} 660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MCPA7 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l81 sig_type=std_logic lab=cpa6}
C {lab_pin.sym} 1180 900 0 0 {name=l82 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1220 930 0 0 {name=l83 sig_type=std_logic lab=cpa7}
C {lab_pin.sym} 1220 900 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {VCP top series unit (not ratio-critical)} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MCPA8 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l85 sig_type=std_logic lab=cpa7}
C {lab_pin.sym} 1780 900 0 0 {name=l86 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1820 930 0 0 {name=l87 sig_type=std_logic lab=VCPM}
C {lab_pin.sym} 1820 900 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {VCP top series unit (not ratio-critical)} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MPS L=5 W=800 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l89 sig_type=std_logic lab=T}
C {lab_pin.sym} 2380 900 0 0 {name=l90 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 2420 930 0 0 {name=l91 sig_type=std_logic lab=NS}
C {lab_pin.sym} 2420 900 0 0 {name=l92 sig_type=std_logic lab=T}
T {input pair, SENSE side: std-Vt PMOS 4000 um2 for offset; W/L 160 keeps it in weak inversion at FAST current and the tail in saturation at ss_cold; own n-well on T} 2460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 900 0 0 {name=MPR L=5 W=800 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 870 0 0 {name=l93 sig_type=std_logic lab=T}
C {lab_pin.sym} 2980 900 0 0 {name=l94 sig_type=std_logic lab=REF}
C {lab_pin.sym} 3020 930 0 0 {name=l95 sig_type=std_logic lab=NR}
C {lab_pin.sym} 3020 900 0 0 {name=l96 sig_type=std_logic lab=T}
T {input pair, REF side: matches MPS} 3060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNS1 L=20 W=200 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 sig_type=std_logic lab=NS}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=NS}
C {lab_pin.sym} 20 1230 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {SENSE-side diode 208 pA: 4000 um2 (offset) against pole 5 nS/10 pF ~ 5x crossover} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNS2 L=20 W=50 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l101 sig_type=std_logic lab=NSC}
C {lab_pin.sym} 580 1200 0 0 {name=l102 sig_type=std_logic lab=NS}
C {lab_pin.sym} 620 1230 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {SENSE-side copy: 2 of MNS1's 8 fingers = 1/4, 52 pA} 660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNSC L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l105 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1180 1200 0 0 {name=l106 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1220 1230 0 0 {name=l107 sig_type=std_logic lab=NSC}
C {lab_pin.sym} 1220 1200 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {output NMOS cascode: minimum drain on FB, L=4 for output resistance} 1260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MNR1 L=20 W=200 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l109 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1780 1200 0 0 {name=l110 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1820 1230 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1200 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {REF-side diode: matches MNS1, so the pair drains sit equal} 1860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MNR2 L=20 W=200 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l113 sig_type=std_logic lab=NRC}
C {lab_pin.sym} 2380 1200 0 0 {name=l114 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2420 1230 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1200 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {REF-side copy 1:1 at 208 pA, 4000 um2 for offset} 2460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=MNRC L=4 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l117 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2980 1200 0 0 {name=l118 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3020 1230 0 0 {name=l119 sig_type=std_logic lab=NRC}
C {lab_pin.sym} 3020 1200 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {REF-side cascode: 4 copies of MNSC (same density, NRC = NSC; 4 drain junctions on PD mirror FB's one at 1/4)} 3060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPDC L=4 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l121 sig_type=std_logic lab=PDC}
C {lab_pin.sym} -20 1500 0 0 {name=l122 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 1530 0 0 {name=l123 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 1500 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {PMOS diode-side cascode: 4 copies of MPOC, so MPD and MPO run at equal Vsd} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MDJ L=0.5 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l125 sig_type=std_logic lab=PD}
C {lab_pin.sym} 580 1500 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1530 0 0 {name=l127 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 1500 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {dummy junctions: 4 n+ terminals like MSW's on FB, on the opposite node PD (mirrored 1/4): cancel the switch's leakage} 660 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPD L=20 W=400 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1500 0 0 {name=l130 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 1530 0 0 {name=l131 sig_type=std_logic lab=PDC}
C {lab_pin.sym} 1220 1500 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {PMOS mirror diode 208 pA: 8000 um2 (PMOS Avt 1.7x NMOS), pole ~3x crossover; even nf keeps drains inside} 1260 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MPO L=20 W=100 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1500 0 0 {name=l134 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1820 1530 0 0 {name=l135 sig_type=std_logic lab=POC}
C {lab_pin.sym} 1820 1500 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {PMOS copy: 4 of MPD's 16 fingers = 1/4, 52 pA; drain junction 1/4 of MPD's, so their leakages cancel} 1860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MPOC L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l137 sig_type=std_logic lab=POC}
C {lab_pin.sym} 2380 1500 0 0 {name=l138 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2420 1530 0 0 {name=l139 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2420 1500 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {output PMOS cascode: minimum drain on FB} 2460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1500 0 0 {name=MSW L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 0 {name=l141 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2980 1500 0 0 {name=l142 sig_type=std_logic lab=SB}
C {lab_pin.sym} 3020 1530 0 0 {name=l143 sig_type=std_logic lab=CB}
C {lab_pin.sym} 3020 1500 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {SHORT switch: minimum junction on FB; Ron ~20 kohm x CS = 0.3 us} 3060 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=I1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l145 sig_type=std_logic lab=SN}
C {lab_pin.sym} -20 1800 0 0 {name=l146 sig_type=std_logic lab=SHORT}
C {lab_pin.sym} 20 1830 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {input inverter: SHORT -> SN; L=0.5 for low leakage, speed is not needed} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=I1P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1800 0 0 {name=l150 sig_type=std_logic lab=SHORT}
C {lab_pin.sym} 620 1830 0 0 {name=l151 sig_type=std_logic lab=SN}
C {lab_pin.sym} 620 1800 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {pull-up 2x the pull-down's W; L=0.5 for low leakage} 660 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=I2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l153 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1180 1800 0 0 {name=l154 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1220 1830 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1800 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {SB = SHORT buffered: drives MSW and both enables} 1260 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1800 0 0 {name=I2P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1800 0 0 {name=l158 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1820 1830 0 0 {name=l159 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1820 1800 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {pull-up 2x the pull-down's W; L=0.5 for low leakage} 1860 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=I3N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 0 {name=l161 sig_type=std_logic lab=FASTN}
C {lab_pin.sym} 2380 1800 0 0 {name=l162 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 2420 1830 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1800 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {FAST -> FASTN} 2460 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1800 0 0 {name=I3P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 1800 0 0 {name=l166 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 3020 1830 0 0 {name=l167 sig_type=std_logic lab=FASTN}
C {lab_pin.sym} 3020 1800 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {pull-up 2x the pull-down's W; L=0.5 for low leakage} 3060 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=G1NA L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l169 sig_type=std_logic lab=ENN}
C {lab_pin.sym} -20 2100 0 0 {name=l170 sig_type=std_logic lab=SB}
C {lab_pin.sym} 20 2130 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {ENN = not SHORT and not FAST: normal tail on} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=G1NB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l173 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 580 2100 0 0 {name=l174 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 620 2130 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2100 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {NOR pull-down, minimum W, L=0.5 for low leakage} 660 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=G1PA L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2100 0 0 {name=l178 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1220 2130 0 0 {name=l179 sig_type=std_logic lab=g1m}
C {lab_pin.sym} 1220 2100 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {NOR series pull-up, 2x W} 1260 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2100 0 0 {name=G1PB L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 0 {name=l181 sig_type=std_logic lab=g1m}
C {lab_pin.sym} 1780 2100 0 0 {name=l182 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1820 2130 0 0 {name=l183 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 1820 2100 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {NOR series pull-up, 2x W} 1860 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2100 0 0 {name=I4N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 0 {name=l185 sig_type=std_logic lab=ENNB}
C {lab_pin.sym} 2380 2100 0 0 {name=l186 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 2420 2130 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 2100 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {ENNB for the normal tail pass gate} 2460 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2100 0 0 {name=I4P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2070 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 2100 0 0 {name=l190 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 3020 2130 0 0 {name=l191 sig_type=std_logic lab=ENNB}
C {lab_pin.sym} 3020 2100 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {pull-up 2x the pull-down's W; L=0.5 for low leakage} 3060 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=G2NA L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l193 sig_type=std_logic lab=EF}
C {lab_pin.sym} -20 2400 0 0 {name=l194 sig_type=std_logic lab=SB}
C {lab_pin.sym} 20 2430 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {EF = FAST and not SHORT: FAST tail on} 60 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=G2NB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l197 sig_type=std_logic lab=EF}
C {lab_pin.sym} 580 2400 0 0 {name=l198 sig_type=std_logic lab=FASTN}
C {lab_pin.sym} 620 2430 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2400 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {NOR pull-down, minimum W, L=0.5 for low leakage} 660 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=G2PA L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2400 0 0 {name=l202 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1220 2430 0 0 {name=l203 sig_type=std_logic lab=g2m}
C {lab_pin.sym} 1220 2400 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {NOR series pull-up, 2x W} 1260 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2400 0 0 {name=G2PB L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=l205 sig_type=std_logic lab=g2m}
C {lab_pin.sym} 1780 2400 0 0 {name=l206 sig_type=std_logic lab=FASTN}
C {lab_pin.sym} 1820 2430 0 0 {name=l207 sig_type=std_logic lab=EF}
C {lab_pin.sym} 1820 2400 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {NOR series pull-up, 2x W} 1860 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=I5N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=l209 sig_type=std_logic lab=EFB}
C {lab_pin.sym} 2380 2400 0 0 {name=l210 sig_type=std_logic lab=EF}
C {lab_pin.sym} 2420 2430 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 2400 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {EFB for the FAST tail pass gate} 2460 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2400 0 0 {name=I5P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2370 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 2400 0 0 {name=l214 sig_type=std_logic lab=EF}
C {lab_pin.sym} 3020 2430 0 0 {name=l215 sig_type=std_logic lab=EFB}
C {lab_pin.sym} 3020 2400 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {pull-up 2x the pull-down's W; L=0.5 for low leakage} 3060 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2700 0 0 {name=CS W=30.5 L=30.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l217 sig_type=std_logic lab=FB}
C {lab_pin.sym} 0 2730 0 0 {name=l218 sig_type=std_logic lab=CB}
T {CS: 8 x 30.5 x 30.5 um MIM = 15.0 pF at 2 fF/um2, f_hp = 1.5 nS/(2 pi 15 pF) = 16 Hz; top plate on FB} 60 2640 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=SENSE}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=REF}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=FB}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=CB}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=IB}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=SHORT}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=FAST}
