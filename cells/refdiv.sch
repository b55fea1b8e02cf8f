v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VDIV}
T {refdiv: VDIV = VDD/2 from 16 equal res_high_po segments (8 over, 8 under the tap), ~4 MOhm, ~0.45 uA at 1.8 V.} -400 -520 0 0 0.3 0.3 {}
T {EN = 0 opens a PMOS switch at the top and an NMOS switch at the bottom: no current. Each switch is under 1 kOhm,} -400 -490 0 0 0.3 0.3 {}
T {against 2 MOhm a half, so their difference moves the ratio by < 0.05 %.} -400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RU1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=RT}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=T1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {RU1: upper segment 1 of 8: W=0.35 L=250, ~250 kOhm (325 Ohm/sq, ~770 sq); equal segments above and below} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RU2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l4 sig_type=std_logic lab=T1}
C {lab_pin.sym} 0 130 0 1 {name=l5 sig_type=std_logic lab=T2}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {RU2: upper segment 2 of 8} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RU3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l7 sig_type=std_logic lab=T2}
C {lab_pin.sym} 0 230 0 1 {name=l8 sig_type=std_logic lab=T3}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {RU3: upper segment 3 of 8} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RU4 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l10 sig_type=std_logic lab=T3}
C {lab_pin.sym} 0 330 0 1 {name=l11 sig_type=std_logic lab=T4}
C {lab_pin.sym} -20 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {RU4: upper segment 4 of 8} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RU5 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l13 sig_type=std_logic lab=T4}
C {lab_pin.sym} 0 430 0 1 {name=l14 sig_type=std_logic lab=T5}
C {lab_pin.sym} -20 400 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {RU5: upper segment 5 of 8} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RU6 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 1 {name=l16 sig_type=std_logic lab=T5}
C {lab_pin.sym} 0 530 0 1 {name=l17 sig_type=std_logic lab=T6}
C {lab_pin.sym} -20 500 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {RU6: upper segment 6 of 8} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RU7 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l19 sig_type=std_logic lab=T6}
C {lab_pin.sym} 0 630 0 1 {name=l20 sig_type=std_logic lab=T7}
C {lab_pin.sym} -20 600 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {RU7: upper segment 7 of 8} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=RU8 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 1 {name=l22 sig_type=std_logic lab=T7}
C {lab_pin.sym} 0 730 0 1 {name=l23 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} -20 700 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {RU8: upper segment 8 of 8} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RL1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 1 {name=l25 sig_type=std_logic lab=VDIV}
C {lab_pin.sym} 0 930 0 1 {name=l26 sig_type=std_logic lab=B1}
C {lab_pin.sym} -20 900 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {RL1: lower segment 1 of 8: 8 x 87.5 um2 a half, ratio sigma ~0.08 %} 40 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RL2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 1 {name=l28 sig_type=std_logic lab=B1}
C {lab_pin.sym} 0 1030 0 1 {name=l29 sig_type=std_logic lab=B2}
C {lab_pin.sym} -20 1000 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {RL2: lower segment 2 of 8} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RL3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 1 {name=l31 sig_type=std_logic lab=B2}
C {lab_pin.sym} 0 1130 0 1 {name=l32 sig_type=std_logic lab=B3}
C {lab_pin.sym} -20 1100 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {RL3: lower segment 3 of 8} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RL4 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l34 sig_type=std_logic lab=B3}
C {lab_pin.sym} 0 1230 0 1 {name=l35 sig_type=std_logic lab=B4}
C {lab_pin.sym} -20 1200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {RL4: lower segment 4 of 8} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=RL5 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 1 {name=l37 sig_type=std_logic lab=B4}
C {lab_pin.sym} 0 1330 0 1 {name=l38 sig_type=std_logic lab=B5}
C {lab_pin.sym} -20 1300 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {RL5: lower segment 5 of 8} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RL6 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 1 {name=l40 sig_type=std_logic lab=B5}
C {lab_pin.sym} 0 1430 0 1 {name=l41 sig_type=std_logic lab=B6}
C {lab_pin.sym} -20 1400 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {RL6: lower segment 6 of 8} 40 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=RL7 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 1 {name=l43 sig_type=std_logic lab=B6}
C {lab_pin.sym} 0 1530 0 1 {name=l44 sig_type=std_logic lab=B7}
C {lab_pin.sym} -20 1500 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {RL7: lower segment 7 of 8} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=RL8 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 1 {name=l46 sig_type=std_logic lab=B7}
C {lab_pin.sym} 0 1630 0 1 {name=l47 sig_type=std_logic lab=RB}
C {lab_pin.sym} -20 1600 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {RL8: lower segment 8 of 8} 40 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPS L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l50 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 920 30 0 1 {name=l51 sig_type=std_logic lab=RT}
C {lab_pin.sym} 920 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {MPS: top switch, Vsg = VDD when on: ~0.6 kOhm at tt, < 0.1 % of the half at every corner} 970 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=MNS L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1670 0 1 {name=l53 sig_type=std_logic lab=RB}
C {lab_pin.sym} 880 1700 0 0 {name=l54 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 920 1730 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1700 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {MNS: bottom switch, Vgs = VDD: ~0.5 kOhm, sized to the PMOS Ron} 970 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=ME1P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l58 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1620 30 0 1 {name=l59 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1620 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {ME1P: EN input inverter, minimum W, L=0.5 for leakage} 1670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=ME1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l61 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1580 150 0 0 {name=l62 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1620 180 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 150 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {ME1N: EN input inverter} 1670 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=ME2P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l66 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1620 330 0 1 {name=l67 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1620 300 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {ME2P: buffer: the NMOS switch gets the same edge as the PMOS one} 1670 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=ME2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 420 0 1 {name=l69 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1580 450 0 0 {name=l70 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1620 480 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 450 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {ME2N: buffer} 1670 440 0 0 0.2 0.2 {}
