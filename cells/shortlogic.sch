v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=RDY}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=BYP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=SHORT}
T {shortlogic: SHORT = BYP or not RDY or not EN = NAND3(EN, RDY, not BYP). Static CMOS, no clock.} -400 -520 0 0 0.3 0.3 {}
T {L=0.5 throughout: min-L kit devices leak ~10 nA a gate at ff_hot; speed is not needed (mode changes only).} -400 -490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MIP: BYP inverter, minimum W} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l5 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} -20 140 0 0 {name=l6 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MIN: BYP inverter, minimum W} 70 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 720 30 0 1 {name=l11 sig_type=std_logic lab=SHORT}
C {lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MP1: NAND3 pull-up, parallel: minimum W (one on is enough)} 770 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 140 0 0 {name=MP2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 110 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 140 0 0 {name=l14 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 720 170 0 1 {name=l15 sig_type=std_logic lab=SHORT}
C {lab_pin.sym} 720 140 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MP2: NAND3 pull-up} 770 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 280 0 0 {name=MP3 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 250 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 280 0 0 {name=l18 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 720 310 0 1 {name=l19 sig_type=std_logic lab=SHORT}
C {lab_pin.sym} 720 280 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MP3: NAND3 pull-up} 770 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=MN1 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 390 0 1 {name=l21 sig_type=std_logic lab=SHORT}
C {lab_pin.sym} 680 420 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 720 450 0 1 {name=l23 sig_type=std_logic lab=N1}
C {lab_pin.sym} 720 420 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MN1: NAND3 pull-down, 3 in series: 2 x W} 770 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 560 0 0 {name=MN2 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l25 sig_type=std_logic lab=N1}
C {lab_pin.sym} 680 560 0 0 {name=l26 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 720 590 0 1 {name=l27 sig_type=std_logic lab=N2}
C {lab_pin.sym} 720 560 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MN2: NAND3 pull-down} 770 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MN3 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l29 sig_type=std_logic lab=N2}
C {lab_pin.sym} 680 700 0 0 {name=l30 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 720 730 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 700 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MN3: NAND3 pull-down} 770 690 0 0 0.2 0.2 {}
