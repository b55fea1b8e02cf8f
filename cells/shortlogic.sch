v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 0 120 0 {}
N 120 0 620 0 {}
N 620 0 920 0 {}
N 920 0 1280 0 {}
N -100 560 120 560 {}
N 120 560 1520 560 {}
N 120 0 120 50 {}
N 120 50 120 80 {}
N 120 510 120 560 {}
N 120 480 120 510 {}
N 60 80 60 280 {}
N 60 280 60 480 {}
N 60 80 80 80 {}
N 60 480 80 480 {}
N -100 280 60 280 {}
N 120 110 120 140 {}
N 120 140 120 300 {}
N 120 300 120 430 {}
N 120 430 120 450 {}
N 620 0 620 50 {}
N 620 50 620 80 {}
N 620 110 620 170 {}
N 920 0 920 50 {}
N 920 50 920 80 {}
N 920 110 920 170 {}
N 1280 0 1280 50 {}
N 1280 50 1280 80 {}
N 1280 110 1280 170 {}
N 120 140 560 140 {}
N 560 80 560 140 {}
N 560 80 580 80 {}
N 620 170 920 170 {}
N 920 170 1280 170 {}
N 1280 170 1520 170 {}
N 1520 170 1860 170 {}
N 1520 170 1520 230 {}
N 1520 260 1610 260 {}
N 1520 290 1520 310 {}
N 1520 310 1520 330 {}
N 1520 360 1610 360 {}
N 1520 390 1520 410 {}
N 1520 410 1520 430 {}
N 1520 460 1520 490 {}
N 1520 490 1520 560 {}
N 300 260 1480 260 {}
N 300 360 1480 360 {}
N 120 430 1440 430 {}
N 1440 430 1440 460 {}
N 1440 460 1480 460 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 80 0 0 {name=MIP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 80 0 0 {name=MP1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1260 80 0 0 {name=MP2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 80 0 0 {name=MP3 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MN1 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 360 0 0 {name=MN2 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 460 0 0 {name=MN3 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} -100 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 560 0 1 {name=p2 lab=VSS}
C {iopin.sym} 300 260 0 1 {name=p3 lab=EN}
C {iopin.sym} 300 360 0 1 {name=p4 lab=RDY}
C {iopin.sym} -100 280 0 1 {name=p5 lab=BYP}
C {iopin.sym} 1860 170 0 0 {name=p6 lab=SHORT}
T {shortlogic: SHORT = BYP or not RDY or not EN = NAND3(EN, RDY, not BYP). Static CMOS, no clock.} -100 -170 0 0 0.3 0.3 {}
T {L=0.5 throughout: min-L kit devices leak ~10 nA a gate at ff_hot; speed is not needed (mode changes only).} -100 -140 0 0 0.3 0.3 {}
C {lab_wire.sym} 120 300 0 0 {name=l1 sig_type=std_logic lab=BYPB}
T {MIP: BYP inverter, minimum W} 210 70 0 0 0.2 0.2 {}
T {MIN: BYP inverter, minimum W} 210 470 0 0 0.2 0.2 {}
T {BYP INVERTER} -60 -60 0 0 0.3 0.3 {}
T {MP3: NAND3 pull-up} 710 64 0 0 0.2 0.2 {}
T {MP1: NAND3 pull-up, parallel:
minimum W (one on is enough)} 1010 64 0 0 0.2 0.2 {}
T {MP2: NAND3 pull-up} 1370 64 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 80 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1240 80 0 0 {name=l3 sig_type=std_logic lab=RDY}
T {NAND3 PULL-UPS (parallel)} 600 -60 0 0 0.3 0.3 {}
C {lab_pin.sym} 1610 260 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1520 310 0 0 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1610 360 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1520 410 0 0 {name=l7 sig_type=std_logic lab=N2}
T {MN1: NAND3 pull-down, 3 in
series: 2 x W} 1660 238 0 0 0.2 0.2 {}
T {MN2: NAND3 pull-down} 1660 338 0 0 0.2 0.2 {}
T {MN3: NAND3 pull-down} 1620 448 0 0 0.2 0.2 {}
T {NAND3 PULL-DOWN STACK} 1440 600 0 0 0.3 0.3 {}
