v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refdiv: VDIV = VDD/2 from 16 equal res_high_po segments (8 over, 8 under the tap), ~4 MOhm, ~0.45 uA at 1.8 V.} 0 -260 0 0 0.3 0.3 {}
T {EN = 0 opens a PMOS switch at the top and an NMOS switch at the bottom: no current. Each switch is under 1 kOhm,} 0 -230 0 0 0.3 0.3 {}
T {against 2 MOhm a half, so their difference moves the ratio by < 0.05 %.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 1620 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 720 0 1 {name=p3 lab=EN}
C {iopin.sym} 1950 810 0 0 {name=p4 lab=VDIV}
C {sky130_fd_pr/res_high_po.sym} 1250 190 0 0 {name=RU1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 270 0 0 {name=RU2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 350 0 0 {name=RU3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 430 0 0 {name=RU4 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 510 0 0 {name=RU5 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 590 0 0 {name=RU6 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 670 0 0 {name=RU7 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 750 0 0 {name=RU8 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 870 0 0 {name=RL1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 950 0 0 {name=RL2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 1030 0 0 {name=RL3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 1110 0 0 {name=RL4 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 1190 0 0 {name=RL5 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 1270 0 0 {name=RL6 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 1350 0 0 {name=RL7 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1250 1430 0 0 {name=RL8 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1230 100 0 0 {name=MPS L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1230 1520 0 0 {name=MNS L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=ME1P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=ME1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 750 640 0 0 {name=ME2P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 800 0 0 {name=ME2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Divider string: VDD - MPS - RU1..RU8 - VDIV - RL1..RL8 - MNS - VSS} 950 -110 0 0 0.3 0.3 {}
T {EN logic} 100 480 0 0 0.3 0.3 {}
N 0 0 1250 0 {}
N 0 1620 1250 1620 {}
N 1250 70 1250 0 {}
N 1250 100 1250 70 {}
T {MPS: top switch, Vsg = VDD when on: ~0.6 kOhm
at tt, < 0.1 % of the half at every corner} 1380 80 0 0 0.2 0.2 {}
N 1250 130 1250 160 {}
N 1230 190 1190 190 {}
T {RU1: upper segment 1 of 8: W=0.35 L=250, ~250 kOhm (325
Ohm/sq, 714 drawn squares, ~770 with the model's narrower
effective W); equal segments above and below} 1380 170 0 0 0.2 0.2 {}
N 1250 220 1250 240 {}
N 1230 270 1190 270 {}
T {RU2: upper segment 2 of 8} 1380 260 0 0 0.2 0.2 {}
N 1250 300 1250 320 {}
N 1230 350 1190 350 {}
T {RU3: upper segment 3 of 8} 1380 340 0 0 0.2 0.2 {}
N 1250 380 1250 400 {}
N 1230 430 1190 430 {}
T {RU4: upper segment 4 of 8} 1380 420 0 0 0.2 0.2 {}
N 1250 460 1250 480 {}
N 1230 510 1190 510 {}
T {RU5: upper segment 5 of 8} 1380 500 0 0 0.2 0.2 {}
N 1250 540 1250 560 {}
N 1230 590 1190 590 {}
T {RU6: upper segment 6 of 8} 1380 580 0 0 0.2 0.2 {}
N 1250 620 1250 640 {}
N 1230 670 1190 670 {}
T {RU7: upper segment 7 of 8} 1380 660 0 0 0.2 0.2 {}
N 1250 700 1250 720 {}
N 1230 750 1190 750 {}
T {RU8: upper segment 8 of 8} 1380 740 0 0 0.2 0.2 {}
N 1250 780 1250 810 {}
N 1250 810 1250 840 {}
N 1230 870 1190 870 {}
T {RL1: lower segment 1 of 8: 8 x 87.5 um2 a half, ratio sigma ~0.08 %} 1380 860 0 0 0.2 0.2 {}
N 1250 900 1250 920 {}
N 1230 950 1190 950 {}
T {RL2: lower segment 2 of 8} 1380 940 0 0 0.2 0.2 {}
N 1250 980 1250 1000 {}
N 1230 1030 1190 1030 {}
T {RL3: lower segment 3 of 8} 1380 1020 0 0 0.2 0.2 {}
N 1250 1060 1250 1080 {}
N 1230 1110 1190 1110 {}
T {RL4: lower segment 4 of 8} 1380 1100 0 0 0.2 0.2 {}
N 1250 1140 1250 1160 {}
N 1230 1190 1190 1190 {}
T {RL5: lower segment 5 of 8} 1380 1180 0 0 0.2 0.2 {}
N 1250 1220 1250 1240 {}
N 1230 1270 1190 1270 {}
T {RL6: lower segment 6 of 8} 1380 1260 0 0 0.2 0.2 {}
N 1250 1300 1250 1320 {}
N 1230 1350 1190 1350 {}
T {RL7: lower segment 7 of 8} 1380 1340 0 0 0.2 0.2 {}
N 1250 1380 1250 1400 {}
N 1230 1430 1190 1430 {}
T {RL8: lower segment 8 of 8} 1380 1420 0 0 0.2 0.2 {}
N 1250 810 1950 810 {}
N 1190 190 1190 270 {}
N 1190 270 1190 350 {}
N 1190 350 1190 430 {}
N 1190 430 1190 510 {}
N 1190 510 1190 590 {}
N 1190 590 1190 670 {}
N 1190 670 1190 750 {}
N 1190 750 1190 870 {}
N 1190 870 1190 950 {}
N 1190 950 1190 1030 {}
N 1190 1030 1190 1110 {}
N 1190 1110 1190 1190 {}
N 1190 1190 1190 1270 {}
N 1190 1270 1190 1350 {}
N 1190 1350 1190 1430 {}
N 1190 1430 1190 1470 {}
C {lab_pin.sym} 1190 1470 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 1250 1460 1250 1490 {}
N 1250 1550 1250 1620 {}
N 1250 1520 1250 1550 {}
T {MNS: bottom switch, Vgs = VDD: ~0.5 kOhm,
sized to the PMOS Ron} 1380 1510 0 0 0.2 0.2 {}
N 220 610 220 580 {}
N 220 580 170 580 {}
C {lab_pin.sym} 170 580 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 220 640 220 610 {}
N 220 830 220 860 {}
N 220 860 170 860 {}
C {lab_pin.sym} 170 860 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 220 800 220 830 {}
N 220 670 220 720 {}
N 220 720 220 770 {}
N 180 640 150 640 {}
N 150 640 150 720 {}
N 150 720 150 800 {}
N 150 800 180 800 {}
T {ME1P: EN input inverter,
minimum W, L=0.5 for leakage} 310 630 0 0 0.2 0.2 {}
T {ME1N: EN input inverter} 310 790 0 0 0.2 0.2 {}
N 770 610 770 580 {}
N 770 580 720 580 {}
C {lab_pin.sym} 720 580 0 0 {name=l4 sig_type=std_logic lab=VDD}
N 770 640 770 610 {}
N 770 830 770 860 {}
N 770 860 720 860 {}
C {lab_pin.sym} 720 860 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 770 800 770 830 {}
N 770 670 770 720 {}
N 770 720 770 770 {}
N 730 640 700 640 {}
N 700 640 700 720 {}
N 700 720 700 800 {}
N 700 800 730 800 {}
T {ME2P: buffer: the NMOS switch gets the
same edge as the PMOS one} 860 630 0 0 0.2 0.2 {}
T {ME2N: buffer} 860 790 0 0 0.2 0.2 {}
N 0 720 150 720 {}
N 220 720 560 720 {}
N 560 720 700 720 {}
C {lab_wire.sym} 520 720 0 0 {name=l6 sig_type=std_logic lab=ENB}
N 560 720 560 100 {}
N 560 100 1210 100 {}
N 770 720 1100 720 {}
N 1100 720 1100 1520 {}
N 1100 1520 1210 1520 {}
C {lab_wire.sym} 1060 720 0 0 {name=l7 sig_type=std_logic lab=ENI}
