v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DDCC: V_X = V_Y1 - V_Y2 + V_Y3, I_Z = I_X} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=Y1}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=Y2}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=Y3}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=X}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=XS}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=Z}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=IB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB0 L=2 W=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {IB diode, 250 nA: 4 unit fingers W=1 L=2 (62.5 nA each), moderate inversion} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MTA L=2 W=11 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=TAC}
C {lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {pair A tail: 11 unit fingers} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MTAC L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=TAC}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 1020 30 0 0 {name=l11 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {tail cascode: wide, low Vsg, for headroom at Y=0.7 V ss_cold; raises tail impedance for CMRR} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MTB L=2 W=11 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1520 30 0 0 {name=l15 sig_type=std_logic lab=TBC}
C {lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {pair B tail: as MTA so that gmA = gmB} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MTBC L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 sig_type=std_logic lab=TBC}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 2020 30 0 0 {name=l19 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {tail cascode, as MTAC} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=MB1 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 0 0 0 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2520 30 0 0 {name=l23 sig_type=std_logic lab=B1C}
C {lab_pin.sym} 2520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {VBN branch source: tail replica} 2540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=MB1C L=1 W=0.67 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=B1C}
C {lab_pin.sym} -20 250 0 0 {name=l26 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 20 280 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 250 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {cascode: same Vsd as the tails} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 250 0 0 {name=MNBC L=2 W=2.67 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 250 0 0 {name=l30 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 520 280 0 0 {name=l31 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 520 250 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {replica of the fold cascode: sink Vds as in the fold} 540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MNB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l33 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 980 250 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 280 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 250 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {VBN reference, same L as the fold sinks} 1040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 250 0 0 {name=MB2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 250 0 0 {name=l38 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1520 280 0 0 {name=l39 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 1520 250 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {VCNF branch source} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=MNF L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=l41 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 1980 250 0 0 {name=l42 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 2020 280 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 250 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {VCNF diode: long L sets the fold-node Vds ~0.2 V (sink saturated)} 2040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 250 0 0 {name=MB3 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 220 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 250 0 0 {name=l46 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2520 280 0 0 {name=l47 sig_type=std_logic lab=VCNZ}
C {lab_pin.sym} 2520 250 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {VCNZ branch source: W=1 (71 nA at tt) with MNZ's L=16 lifts VCNZ to ~0.6 V} 2540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MNZ L=16 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=VCNZ}
C {lab_pin.sym} -20 500 0 0 {name=l50 sig_type=std_logic lab=VCNZ}
C {lab_pin.sym} 20 530 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {VCNZ diode: MXN/MZN Vds 0.19 V quiescent at tt, ~0.15 V sinking 1.1 uA (saturated, ~6 UT)} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MNCP L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l53 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 480 500 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 530 0 0 {name=l55 sig_type=std_logic lab=MNCPS}
C {lab_pin.sym} 520 500 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {VCP sink (top of two L=20 in series: ~1/4 of MNB)} 540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MNCPB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l57 sig_type=std_logic lab=MNCPS}
C {lab_pin.sym} 980 500 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 530 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {VCP sink (bottom)} 1040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=MPC L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l62 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1520 530 0 0 {name=l63 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1520 500 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {VCP diode: long L, sets fold-mirror Vsd ~0.2 V} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MNCT L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l65 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 1980 500 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 530 0 0 {name=l67 sig_type=std_logic lab=MNCTS}
C {lab_pin.sym} 2020 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {VCT sink (top of two L=20 in series: ~1/4 of MNB)} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=MNCTB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 470 0 0 {name=l69 sig_type=std_logic lab=MNCTS}
C {lab_pin.sym} 2480 500 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2520 530 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {VCT sink (bottom)} 2540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=MPT L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=l74 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 20 780 0 0 {name=l75 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 20 750 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {VCT diode: long L, sets tail Vsd ~0.2 V} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 750 0 0 {name=MNCZ L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 720 0 0 {name=l77 sig_type=std_logic lab=VCPZ}
C {lab_pin.sym} 480 750 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 780 0 0 {name=l79 sig_type=std_logic lab=MNCZS}
C {lab_pin.sym} 520 750 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {VCPZ sink (top of two L=20 in series: ~1/4 of MNB)} 540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=MNCZB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l81 sig_type=std_logic lab=MNCZS}
C {lab_pin.sym} 980 750 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 780 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 750 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {VCPZ sink (bottom)} 1040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 750 0 0 {name=MPZ L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 750 0 0 {name=l86 sig_type=std_logic lab=VCPZ}
C {lab_pin.sym} 1520 780 0 0 {name=l87 sig_type=std_logic lab=VCPZ}
C {lab_pin.sym} 1520 750 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {VCPZ diode: sets MXP/MZP Vsd, 94 mV quiescent at tt but down to 17 mV in the worst ss_cold mismatch sample (L=12 and 16 tried: no better CMRR, operating points lost)} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=MNAB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 720 0 0 {name=l89 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 1980 750 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 780 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 750 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {VABP stack sink, one MNB unit} 2040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 750 0 0 {name=MDP1 L=2.5 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 720 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 750 0 0 {name=l94 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 2520 780 0 0 {name=l95 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 2520 750 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {replica of MXP at 1/1.0 density} 2540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MDP2 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l97 sig_type=std_logic lab=NA1}
C {lab_pin.sym} -20 1000 0 0 {name=l98 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 20 1030 0 0 {name=l99 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 20 1000 0 0 {name=l100 sig_type=std_logic lab=NA1}
T {replica of MABP} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1000 0 0 {name=MB4 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=l102 sig_type=std_logic lab=IB}
C {lab_pin.sym} 520 1030 0 0 {name=l103 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 520 1000 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {VABN stack source, one unit finger} 540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=MDN2 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l105 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 980 1000 0 0 {name=l106 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 1020 1030 0 0 {name=l107 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1020 1000 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {replica of MABN} 1040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MDN1 L=5 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l109 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1480 1000 0 0 {name=l110 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1520 1030 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1000 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {replica of MXN} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1000 0 0 {name=M1 L=3 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l113 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1980 1000 0 0 {name=l114 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 2020 1030 0 0 {name=l115 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2020 1000 0 0 {name=l116 sig_type=std_logic lab=TA}
T {pair A +: lvt for headroom at Y=0.7 V ss; W/L 20 near weak inversion (gm/Id ~19); 180 um2 for offset and flicker} 2040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1000 0 0 {name=M2 L=3 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 970 0 0 {name=l117 sig_type=std_logic lab=TA}
C {lab_pin.sym} 2480 1000 0 0 {name=l118 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 2520 1030 0 0 {name=l119 sig_type=std_logic lab=FA}
C {lab_pin.sym} 2520 1000 0 0 {name=l120 sig_type=std_logic lab=TA}
T {pair A -} 2540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1250 0 0 {name=M3 L=3 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l121 sig_type=std_logic lab=TB}
C {lab_pin.sym} -20 1250 0 0 {name=l122 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 20 1280 0 0 {name=l123 sig_type=std_logic lab=FB}
C {lab_pin.sym} 20 1250 0 0 {name=l124 sig_type=std_logic lab=TB}
T {pair B +} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1250 0 0 {name=M4 L=3 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1220 0 0 {name=l125 sig_type=std_logic lab=TB}
C {lab_pin.sym} 480 1250 0 0 {name=l126 sig_type=std_logic lab=XS}
C {lab_pin.sym} 520 1280 0 0 {name=l127 sig_type=std_logic lab=FA}
C {lab_pin.sym} 520 1250 0 0 {name=l128 sig_type=std_logic lab=TB}
T {pair B - (X side)} 540 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=MSA L=20 W=7 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l129 sig_type=std_logic lab=FA}
C {lab_pin.sym} 980 1250 0 0 {name=l130 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 1280 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1250 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {fold sink: 14 unit fingers of MNB} 1040 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=MSB L=20 W=7 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=l133 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1480 1250 0 0 {name=l134 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 1280 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1250 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {fold sink, as MSA} 1540 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1250 0 0 {name=M11 L=2 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1220 0 0 {name=l137 sig_type=std_logic lab=L}
C {lab_pin.sym} 1980 1250 0 0 {name=l138 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 2020 1280 0 0 {name=l139 sig_type=std_logic lab=FA}
C {lab_pin.sym} 2020 1250 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {fold cascode: lvt for headroom under GN; L=2 for gm*ro ~100 (r_X, gain)} 2040 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1250 0 0 {name=M12 L=2 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1220 0 0 {name=l141 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2480 1250 0 0 {name=l142 sig_type=std_logic lab=VCNF}
C {lab_pin.sym} 2520 1280 0 0 {name=l143 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2520 1250 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {fold cascode: lvt for headroom under GN; L=2 for gm*ro ~100 (r_X, gain)} 2540 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=M7 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l146 sig_type=std_logic lab=L}
C {lab_pin.sym} 20 1530 0 0 {name=l147 sig_type=std_logic lab=L1}
C {lab_pin.sym} 20 1500 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {fold mirror: W/L 1, ~0.1 V Vdsat at ~190 nA leaves GP headroom at ff_hot} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1500 0 0 {name=M9 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l149 sig_type=std_logic lab=L1}
C {lab_pin.sym} 480 1500 0 0 {name=l150 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 520 1530 0 0 {name=l151 sig_type=std_logic lab=L}
C {lab_pin.sym} 520 1500 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {fold mirror cascode: L=2 for output resistance at GP} 540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1500 0 0 {name=M8 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1500 0 0 {name=l154 sig_type=std_logic lab=L}
C {lab_pin.sym} 1020 1530 0 0 {name=l155 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1020 1500 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {fold mirror: W/L 1, ~0.1 V Vdsat at ~190 nA leaves GP headroom at ff_hot} 1040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1500 0 0 {name=M10 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l157 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1480 1500 0 0 {name=l158 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1520 1530 0 0 {name=l159 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1520 1500 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {fold mirror cascode: L=2 for output resistance at GP} 1540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1500 0 0 {name=MABP L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l161 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1980 1500 0 0 {name=l162 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 2020 1530 0 0 {name=l163 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2020 1500 0 0 {name=l164 sig_type=std_logic lab=GP}
T {class-AB floating source: carries the fold current If; sets Iq with the VABP/VABN stacks} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1500 0 0 {name=MABN L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 0 {name=l165 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2480 1500 0 0 {name=l166 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 2520 1530 0 0 {name=l167 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2520 1500 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {class-AB floating source: carries the fold current If; sets Iq with the VABP/VABN stacks} 2540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1750 0 0 {name=MXP L=2.5 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1750 0 0 {name=l170 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 1780 0 0 {name=l171 sig_type=std_logic lab=XP1}
C {lab_pin.sym} 20 1750 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {X pull-up: W/L 2 lvt: Vsg keeps fold-mirror headroom at ff_hot, gm when sourcing 0.9 uA} 40 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1750 0 0 {name=MXPC L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1720 0 0 {name=l173 sig_type=std_logic lab=XP1}
C {lab_pin.sym} 480 1750 0 0 {name=l174 sig_type=std_logic lab=VCPZ}
C {lab_pin.sym} 520 1780 0 0 {name=l175 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 1750 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {X pull-up cascode (VCPZ, shared with Z): equal Vds for X and Z devices (R1); L=4 against DIBL, X and Z drains ~0.6 V apart; W=16 keeps W/L 4, so Vsg and XP1 stay where they were} 540 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1750 0 0 {name=MXN L=5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1720 0 0 {name=l177 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 980 1750 0 0 {name=l178 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1020 1780 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1750 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {X pull-down: 100 um2 (nfet flicker, R5), W/L 4 weak inversion: saturated at Vds ~0.1 V with 1 uA} 1040 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1750 0 0 {name=MXNC L=2 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 0 {name=l181 sig_type=std_logic lab=X}
C {lab_pin.sym} 1480 1750 0 0 {name=l182 sig_type=std_logic lab=VCNZ}
C {lab_pin.sym} 1520 1780 0 0 {name=l183 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 1520 1750 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {X pull-down cascode (VCNZ, shared with Z): lvt, wide so X works down to 0.23 V sinking 0.9 uA} 1540 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1750 0 0 {name=MZP L=2.5 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1720 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1750 0 0 {name=l186 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2020 1780 0 0 {name=l187 sig_type=std_logic lab=ZP1}
C {lab_pin.sym} 2020 1750 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {Z pull-up: copy of MXP, same size and Vds} 2040 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1750 0 0 {name=MZPC L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1720 0 0 {name=l189 sig_type=std_logic lab=ZP1}
C {lab_pin.sym} 2480 1750 0 0 {name=l190 sig_type=std_logic lab=VCPZ}
C {lab_pin.sym} 2520 1780 0 0 {name=l191 sig_type=std_logic lab=Z}
C {lab_pin.sym} 2520 1750 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {Z pull-up cascode: as MXPC} 2540 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MZN L=5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l193 sig_type=std_logic lab=ZN1}
C {lab_pin.sym} -20 2000 0 0 {name=l194 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 2030 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {Z pull-down: copy of MXN, 100 um2 for Z flicker noise} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2000 0 0 {name=MZNC L=2 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=l197 sig_type=std_logic lab=Z}
C {lab_pin.sym} 480 2000 0 0 {name=l198 sig_type=std_logic lab=VCNZ}
C {lab_pin.sym} 520 2030 0 0 {name=l199 sig_type=std_logic lab=ZN1}
C {lab_pin.sym} 520 2000 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {Z pull-down cascode: as MXNC} 540 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2000 0 0 {name=CGG model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=l201 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1000 2030 0 0 {name=l202 sig_type=std_logic lab=GN}
T {ties the class-AB gates at high frequency: one dominant node whichever half conducts} 1040 2040 0 0 0.2 0.2 {}
T {Miller compensation, X to each class-AB gate through a nulling resistor: pole splitting that holds with X unloaded (the pre-amplifier's common mode puts no current in R2), so the loop does not rest on its load} -400 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CCN model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=lmc1 sig_type=std_logic lab=XMN}
C {lab_pin.sym} 0 2430 0 0 {name=lmc2 sig_type=std_logic lab=GN}
T {Cc ~1.3 pF: gm of the pairs over Cc puts the loop's crossing near 0.3-0.7 MHz} 40 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2400 0 0 {name=CCP model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 2370 0 0 {name=lmc3 sig_type=std_logic lab=XMP}
C {lab_pin.sym} 500 2430 0 0 {name=lmc4 sig_type=std_logic lab=GP}
T {as CCN, for the pull-up gate} 540 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2400 0 0 {name=RZN W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2370 0 0 {name=lmc5 sig_type=std_logic lab=X}
C {lab_pin.sym} 1000 2430 0 0 {name=lmc6 sig_type=std_logic lab=XMN}
C {lab_pin.sym} 980 2400 0 0 {name=lmc7 sig_type=std_logic lab=VSS}
T {nulling resistor ~0.4 MOhm, above 1/gm of the output devices: moves the Miller zero into the left half-plane} 1040 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2400 0 0 {name=RZP W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2370 0 0 {name=lmc8 sig_type=std_logic lab=X}
C {lab_pin.sym} 1500 2430 0 0 {name=lmc9 sig_type=std_logic lab=XMP}
C {lab_pin.sym} 1480 2400 0 0 {name=lmc10 sig_type=std_logic lab=VSS}
T {as RZN} 1540 2440 0 0 0.2 0.2 {}
T {start-up leaker: the VBN branch's cascode gate VCT is made from VBN itself, so the cell has a zero-current state (found stuck at VBN = 0.04 V after a supply ramp); this weak copy of the IB mirror (~3 nA, L=20 W=0.42) feeds VBN directly and leaves that state; ~4 % of the VBN branch, a systematic shift only} -400 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2700 0 0 {name=MST L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=lst1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2700 0 0 {name=lst2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 2730 0 0 {name=lst3 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 2700 0 0 {name=lst4 sig_type=std_logic lab=VDD}
