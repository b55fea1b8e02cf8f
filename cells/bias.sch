v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: cascode NMOS sink distribution from the 50 nA IREF; IB1..IB4 sink 5 x IREF, IBS 1 x IREF.} 0 -300 0 0 0.3 0.3 {}
T {Every gate line comes from IREF (no self-biased loop). EN = 0 shunts IREF and VC to VSS and PB to VDD.} 0 -270 0 0 0.3 0.3 {}
T {RDY = EN and (a 12x copy of IREF beats a fixed long-PMOS pull-up); thresholds 3..12 nA over corners, hysteresis 1.5x.} 0 -240 0 0 0.3 0.3 {}
C {iopin.sym} 0 100 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 1100 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 700 0 1 {name=p3 lab=IREF}
C {iopin.sym} 0 240 0 1 {name=p4 lab=EN}
C {iopin.sym} 4150 2280 0 0 {name=p5 lab=RDY}
C {iopin.sym} 2920 700 0 0 {name=p6 lab=IB1}
C {iopin.sym} 3920 700 0 0 {name=p7 lab=IB2}
C {iopin.sym} 4920 700 0 0 {name=p8 lab=IB3}
C {iopin.sym} 5920 700 0 0 {name=p9 lab=IB4}
C {iopin.sym} 6920 700 0 0 {name=p10 lab=IBS}
C {sky130_fd_pr/nfet_01v8.sym} 700 980 0 0 {name=MR L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 840 0 1 {name=MRC L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1310 980 0 0 {name=MV L=20 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1350 640 0 1 {name=MP1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1820 640 0 0 {name=MP2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 820 0 0 {name=MVC1 L=20 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 900 0 0 {name=MVC2 L=20 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 980 0 0 {name=MVC3 L=20 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 980 0 0 {name=M1A L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 980 0 0 {name=M1B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3260 980 0 0 {name=M1C L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3440 980 0 0 {name=M1D L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 980 0 0 {name=M1E L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 840 0 0 {name=MK1 L=2 W=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 980 0 0 {name=M2A L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4080 980 0 0 {name=M2B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4260 980 0 0 {name=M2C L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4440 980 0 0 {name=M2D L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4620 980 0 0 {name=M2E L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 840 0 0 {name=MK2 L=2 W=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4900 980 0 0 {name=M3A L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5080 980 0 0 {name=M3B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5260 980 0 0 {name=M3C L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5440 980 0 0 {name=M3D L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5620 980 0 0 {name=M3E L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4900 840 0 0 {name=MK3 L=2 W=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5900 980 0 0 {name=M4A L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6080 980 0 0 {name=M4B L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6260 980 0 0 {name=M4C L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6440 980 0 0 {name=M4D L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6620 980 0 0 {name=M4E L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5900 840 0 0 {name=MK4 L=2 W=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6900 980 0 0 {name=MS L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6900 840 0 0 {name=MSC L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2400 0 0 {name=MD L=20 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1480 0 0 {name=MU1 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1560 0 0 {name=MU2 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1640 0 0 {name=MU3 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1720 0 0 {name=MU4 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1800 0 0 {name=MU5 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1880 0 0 {name=MU6 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1960 0 0 {name=MU7 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2040 0 0 {name=MU8 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2120 0 0 {name=MU9 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2200 0 0 {name=MU10 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2280 0 0 {name=MU11 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 1560 0 0 {name=MPB L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2370 0 0 {name=CDET model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2160 0 0 {name=MI1P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2360 0 0 {name=MI1N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2850 2160 0 0 {name=MI2P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2850 2360 0 0 {name=MI2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3450 2080 0 0 {name=MO1P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3450 2180 0 0 {name=MO2P L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3650 2360 0 0 {name=MO1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3450 2360 0 0 {name=MO2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=ME1P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=ME1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 750 160 0 0 {name=ME2P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 320 0 0 {name=ME2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 980 0 0 {name=MX1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2350 980 0 0 {name=MX2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=MX3 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {EN logic} 100 30 0 0 0.3 0.3 {}
T {Reference input, cascode bias VC, EN clamps} 100 470 0 0 0.3 0.3 {}
T {Mirror copies: IB1..IB4 sink 5 x IREF (five unit sinks under one cascode), IBS 1 x IREF} 2880 600 0 0 0.3 0.3 {}
T {RDY detector: MD (12 x IREF) against the 11-segment long-PMOS pull-up} 400 1300 0 0 0.3 0.3 {}
T {RDY logic: RDY = EN and not DET} 2200 1900 0 0 0.3 0.3 {}
N 0 700 170 700 {}
N 170 700 560 700 {}
N 560 700 720 700 {}
N 720 700 720 810 {}
N 560 700 560 980 {}
N 560 980 560 1050 {}
N 560 980 680 980 {}
N 720 870 720 950 {}
C {lab_wire.sym} 720 910 0 1 {name=l1 sig_type=std_logic lab=NC0}
N 720 1010 720 1100 {}
N 720 980 720 1010 {}
N 720 840 630 840 {}
C {lab_pin.sym} 630 840 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 760 840 760 760 {}
T {MRC: cascode, weak inversion: Vdsat ~0.1 V;
gate on IREF pin makes MR a diode} 785 772 0 0 0.2 0.2 {}
T {MR: unit, 50 nA in moderate inversion: 20 um2
for matching (sigma Vth 0.75 mV), lower gm/I} 830 968 0 0 0.2 0.2 {}
N 1330 610 1330 540 {}
N 1330 640 1330 610 {}
N 1330 670 1330 700 {}
N 1330 700 1330 720 {}
N 1330 720 1330 950 {}
N 1330 700 1400 700 {}
N 1400 700 1400 640 {}
N 1370 640 1400 640 {}
N 1400 640 1800 640 {}
N 1290 980 1290 1050 {}
N 1330 1010 1330 1100 {}
N 1330 980 1330 1010 {}
T {MP1: PMOS diode of the VC branch, 25 nA} 1420 565 0 0 0.2 0.2 {}
T {MV: narrow copy, ~25 nA for the VC
branch (accuracy not needed)} 1420 968 0 0 0.2 0.2 {}
N 1840 610 1840 540 {}
N 1840 640 1840 610 {}
N 1840 670 1840 760 {}
N 1840 760 1840 790 {}
N 1840 850 1840 870 {}
N 1840 930 1840 950 {}
N 1840 1010 1840 1100 {}
N 1840 980 1840 1010 {}
N 1770 760 1770 820 {}
N 1770 820 1770 900 {}
N 1770 900 1770 980 {}
N 1770 820 1800 820 {}
N 1770 900 1800 900 {}
N 1770 980 1800 980 {}
N 1840 820 1930 820 {}
C {lab_pin.sym} 1930 820 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 1840 900 1930 900 {}
C {lab_pin.sym} 1930 900 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MP2: copy of MP1 into the VC diode stack} 1950 630 0 0 0.2 0.2 {}
T {MVC1: VC stack, L=60 in all at 25 nA: VC
= Vgs(cascode) + ~0.18 V} 1995 805 0 0 0.2 0.2 {}
T {MVC2: VC stack (W=0.6: the W<0.55 L>8
bin fails at ss)} 1995 885 0 0 0.2 0.2 {}
T {MVC3: VC stack} 1995 970 0 0 0.2 0.2 {}
N 2920 950 2920 920 {}
N 2880 980 2880 1050 {}
N 2920 1010 2920 1100 {}
N 2920 980 2920 1010 {}
N 3100 950 3100 920 {}
N 3060 980 3060 1050 {}
N 3100 1010 3100 1100 {}
N 3100 980 3100 1010 {}
T {M1B: unit B of 5} 3110 1012 0 0 0.2 0.2 {}
N 3280 950 3280 920 {}
N 3240 980 3240 1050 {}
N 3280 1010 3280 1100 {}
N 3280 980 3280 1010 {}
T {M1C: unit C of 5} 3290 1012 0 0 0.2 0.2 {}
N 3460 950 3460 920 {}
N 3420 980 3420 1050 {}
N 3460 1010 3460 1100 {}
N 3460 980 3460 1010 {}
T {M1D: unit D of 5} 3470 1012 0 0 0.2 0.2 {}
N 3640 950 3640 920 {}
N 3600 980 3600 1050 {}
N 3640 1010 3640 1100 {}
N 3640 980 3640 1010 {}
T {M1E: unit E of 5} 3650 1012 0 0 0.2 0.2 {}
N 2920 920 3100 920 {}
N 3100 920 3280 920 {}
N 3280 920 3460 920 {}
N 3460 920 3640 920 {}
T {M1A: 5 x MR as 5 separate units: same width effects over corners, own draws} 2940 878 0 0 0.2 0.2 {}
C {lab_wire.sym} 3600 920 0 0 {name=l5 sig_type=std_logic lab=NC1}
N 2920 870 2920 920 {}
N 2920 810 2920 700 {}
N 2880 840 2880 760 {}
N 2920 840 3010 840 {}
C {lab_pin.sym} 3010 840 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {MK1: 5 x ref cascode (5 fingers of W=4): NC1 = NC0} 3070 830 0 0 0.2 0.2 {}
N 3920 950 3920 920 {}
N 3880 980 3880 1050 {}
N 3920 1010 3920 1100 {}
N 3920 980 3920 1010 {}
N 4100 950 4100 920 {}
N 4060 980 4060 1050 {}
N 4100 1010 4100 1100 {}
N 4100 980 4100 1010 {}
T {M2B: unit B of 5} 4110 1012 0 0 0.2 0.2 {}
N 4280 950 4280 920 {}
N 4240 980 4240 1050 {}
N 4280 1010 4280 1100 {}
N 4280 980 4280 1010 {}
T {M2C: unit C of 5} 4290 1012 0 0 0.2 0.2 {}
N 4460 950 4460 920 {}
N 4420 980 4420 1050 {}
N 4460 1010 4460 1100 {}
N 4460 980 4460 1010 {}
T {M2D: unit D of 5} 4470 1012 0 0 0.2 0.2 {}
N 4640 950 4640 920 {}
N 4600 980 4600 1050 {}
N 4640 1010 4640 1100 {}
N 4640 980 4640 1010 {}
T {M2E: unit E of 5} 4650 1012 0 0 0.2 0.2 {}
N 3920 920 4100 920 {}
N 4100 920 4280 920 {}
N 4280 920 4460 920 {}
N 4460 920 4640 920 {}
T {M2A: 5 x MR as 5 separate units: same width effects over corners, own draws} 3940 878 0 0 0.2 0.2 {}
C {lab_wire.sym} 4600 920 0 0 {name=l7 sig_type=std_logic lab=NC2}
N 3920 870 3920 920 {}
N 3920 810 3920 700 {}
N 3880 840 3880 760 {}
N 3920 840 4010 840 {}
C {lab_pin.sym} 4010 840 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MK2: 5 x ref cascode (5 fingers of W=4): NC2 = NC0} 4070 830 0 0 0.2 0.2 {}
N 4920 950 4920 920 {}
N 4880 980 4880 1050 {}
N 4920 1010 4920 1100 {}
N 4920 980 4920 1010 {}
N 5100 950 5100 920 {}
N 5060 980 5060 1050 {}
N 5100 1010 5100 1100 {}
N 5100 980 5100 1010 {}
T {M3B: unit B of 5} 5110 1012 0 0 0.2 0.2 {}
N 5280 950 5280 920 {}
N 5240 980 5240 1050 {}
N 5280 1010 5280 1100 {}
N 5280 980 5280 1010 {}
T {M3C: unit C of 5} 5290 1012 0 0 0.2 0.2 {}
N 5460 950 5460 920 {}
N 5420 980 5420 1050 {}
N 5460 1010 5460 1100 {}
N 5460 980 5460 1010 {}
T {M3D: unit D of 5} 5470 1012 0 0 0.2 0.2 {}
N 5640 950 5640 920 {}
N 5600 980 5600 1050 {}
N 5640 1010 5640 1100 {}
N 5640 980 5640 1010 {}
T {M3E: unit E of 5} 5650 1012 0 0 0.2 0.2 {}
N 4920 920 5100 920 {}
N 5100 920 5280 920 {}
N 5280 920 5460 920 {}
N 5460 920 5640 920 {}
T {M3A: 5 x MR as 5 separate units: same width effects over corners, own draws} 4940 878 0 0 0.2 0.2 {}
C {lab_wire.sym} 5600 920 0 0 {name=l9 sig_type=std_logic lab=NC3}
N 4920 870 4920 920 {}
N 4920 810 4920 700 {}
N 4880 840 4880 760 {}
N 4920 840 5010 840 {}
C {lab_pin.sym} 5010 840 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {MK3: 5 x ref cascode (5 fingers of W=4): NC3 = NC0} 5070 830 0 0 0.2 0.2 {}
N 5920 950 5920 920 {}
N 5880 980 5880 1050 {}
N 5920 1010 5920 1100 {}
N 5920 980 5920 1010 {}
N 6100 950 6100 920 {}
N 6060 980 6060 1050 {}
N 6100 1010 6100 1100 {}
N 6100 980 6100 1010 {}
T {M4B: unit B of 5} 6110 1012 0 0 0.2 0.2 {}
N 6280 950 6280 920 {}
N 6240 980 6240 1050 {}
N 6280 1010 6280 1100 {}
N 6280 980 6280 1010 {}
T {M4C: unit C of 5} 6290 1012 0 0 0.2 0.2 {}
N 6460 950 6460 920 {}
N 6420 980 6420 1050 {}
N 6460 1010 6460 1100 {}
N 6460 980 6460 1010 {}
T {M4D: unit D of 5} 6470 1012 0 0 0.2 0.2 {}
N 6640 950 6640 920 {}
N 6600 980 6600 1050 {}
N 6640 1010 6640 1100 {}
N 6640 980 6640 1010 {}
T {M4E: unit E of 5} 6650 1012 0 0 0.2 0.2 {}
N 5920 920 6100 920 {}
N 6100 920 6280 920 {}
N 6280 920 6460 920 {}
N 6460 920 6640 920 {}
T {M4A: 5 x MR as 5 separate units: same width effects over corners, own draws} 5940 878 0 0 0.2 0.2 {}
C {lab_wire.sym} 6600 920 0 0 {name=l11 sig_type=std_logic lab=NC4}
N 5920 870 5920 920 {}
N 5920 810 5920 700 {}
N 5880 840 5880 760 {}
N 5920 840 6010 840 {}
C {lab_pin.sym} 6010 840 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MK4: 5 x ref cascode (5 fingers of W=4): NC4 = NC0} 6070 830 0 0 0.2 0.2 {}
N 6920 950 6920 920 {}
N 6880 980 6880 1050 {}
N 6920 1010 6920 1100 {}
N 6920 980 6920 1010 {}
T {MS: 1 x unit: 50 nA for the servo} 6930 1012 0 0 0.2 0.2 {}
N 6920 870 6920 920 {}
N 6920 810 6920 700 {}
N 6880 840 6880 760 {}
N 6920 840 7010 840 {}
C {lab_pin.sym} 7010 840 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {MSC: 1 x ref cascode} 7070 830 0 0 0.2 0.2 {}
C {lab_wire.sym} 6920 900 0 1 {name=l14 sig_type=std_logic lab=NCS}
N 1120 2430 1120 2460 {}
N 1120 2400 1120 2430 {}
C {lab_pin.sym} 1080 2400 0 0 {name=l15 sig_type=std_logic lab=IREF}
T {MD: detect copy, 12 x MR as 12 fingers of W=1
L=20: ratio holds in weak inversion at every
corner} 1240 2388 0 0 0.2 0.2 {}
N 1120 1450 1120 1400 {}
N 1080 1480 1010 1480 {}
N 1120 1480 1210 1480 {}
T {MU1: pull-up segment 1 of 11, gate at VSS: fixed ~64
nA (35..100 nA over corners), no IREF in it} 1240 1470 0 0 0.2 0.2 {}
N 1120 1510 1120 1530 {}
N 1080 1560 1010 1560 {}
N 1120 1560 1210 1560 {}
T {MU2: pull-up segment 2 of 11} 1240 1550 0 0 0.2 0.2 {}
N 1120 1590 1120 1610 {}
N 1080 1640 1010 1640 {}
N 1120 1640 1210 1640 {}
T {MU3: pull-up segment 3 of 11} 1240 1630 0 0 0.2 0.2 {}
N 1120 1670 1120 1690 {}
N 1080 1720 1010 1720 {}
N 1120 1720 1210 1720 {}
T {MU4: pull-up segment 4 of 11} 1240 1710 0 0 0.2 0.2 {}
N 1080 1800 1010 1800 {}
N 1120 1800 1210 1800 {}
T {MU5: pull-up segment 5 of 11} 1240 1790 0 0 0.2 0.2 {}
N 1120 1830 1120 1850 {}
N 1080 1880 1010 1880 {}
N 1120 1880 1210 1880 {}
T {MU6: pull-up segment 6 of 11} 1240 1870 0 0 0.2 0.2 {}
N 1120 1910 1120 1930 {}
N 1080 1960 1010 1960 {}
N 1120 1960 1210 1960 {}
T {MU7: pull-up segment 7 of 11} 1240 1950 0 0 0.2 0.2 {}
N 1120 1990 1120 2010 {}
N 1080 2040 1010 2040 {}
N 1120 2040 1210 2040 {}
T {MU8: pull-up segment 8 of 11} 1240 2030 0 0 0.2 0.2 {}
N 1120 2070 1120 2090 {}
N 1080 2120 1010 2120 {}
N 1120 2120 1210 2120 {}
T {MU9: pull-up segment 9 of 11} 1240 2110 0 0 0.2 0.2 {}
N 1120 2150 1120 2170 {}
N 1080 2200 1010 2200 {}
N 1120 2200 1210 2200 {}
T {MU10: pull-up segment 10 of 11} 1240 2190 0 0 0.2 0.2 {}
N 1120 2230 1120 2250 {}
N 1080 2280 1010 2280 {}
N 1120 2280 1210 2280 {}
T {MU11: pull-up segment 11 of 11} 1240 2270 0 0 0.2 0.2 {}
N 1120 1750 1120 1760 {}
N 1120 1760 1120 1770 {}
C {lab_wire.sym} 900 1760 0 0 {name=l16 sig_type=std_logic lab=U4}
N 1120 2310 1120 2340 {}
N 1120 2340 1120 2370 {}
N 1010 1480 1010 1560 {}
N 1210 1480 1210 1560 {}
N 1010 1560 1010 1640 {}
N 1210 1560 1210 1640 {}
N 1010 1640 1010 1720 {}
N 1210 1640 1210 1720 {}
N 1010 1720 1010 1800 {}
N 1210 1720 1210 1800 {}
N 1010 1800 1010 1880 {}
N 1210 1800 1210 1880 {}
N 1010 1880 1010 1960 {}
N 1210 1880 1210 1960 {}
N 1010 1960 1010 2040 {}
N 1210 1960 1210 2040 {}
N 1010 2040 1010 2120 {}
N 1210 2040 1210 2120 {}
N 1010 2120 1010 2200 {}
N 1210 2120 1210 2200 {}
N 1010 2200 1010 2280 {}
N 1210 2200 1210 2280 {}
N 1010 2280 1010 2460 {}
N 1210 1400 1210 1480 {}
N 400 1400 620 1400 {}
N 620 1400 1120 1400 {}
N 1120 1400 1210 1400 {}
C {lab_pin.sym} 400 1400 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 400 2460 1010 2460 {}
N 1010 2460 1120 2460 {}
C {lab_pin.sym} 400 2460 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 620 1530 620 1400 {}
N 620 1560 620 1530 {}
N 620 1590 620 1760 {}
N 620 1760 1120 1760 {}
C {lab_pin.sym} 580 1560 0 0 {name=l19 sig_type=std_logic lab=DETB}
T {MPB: bypasses MU1-4 while not
ready (11 -> 7 segments): turn-on
1.5 x turn-off, no chatter} 330 1625 0 0 0.2 0.2 {}
N 1120 2340 1700 2340 {}
N 1700 2400 1700 2420 {}
C {lab_pin.sym} 1700 2420 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {CDET: power-up: ~100 fF to VDD drags DET up
with the supply ramp, so RDY starts at 0} 1800 2350 0 0 0.2 0.2 {}
C {lab_wire.sym} 1500 2340 0 0 {name=l21 sig_type=std_logic lab=DET}
N 2320 2130 2320 2000 {}
N 2320 2160 2320 2130 {}
N 2320 2390 2320 2460 {}
N 2320 2360 2320 2390 {}
N 2320 2190 2320 2260 {}
N 2320 2260 2320 2330 {}
N 2280 2160 2250 2160 {}
N 2250 2160 2250 2260 {}
N 2250 2260 2250 2340 {}
N 2250 2340 2250 2360 {}
N 2250 2360 2280 2360 {}
T {MI1P: DET inverter, L=1 limits
the crossover current on a slow
DET} 2410 2150 0 0 0.2 0.2 {}
T {MI1N: DET inverter} 2410 2350 0 0 0.2 0.2 {}
N 1700 2340 2250 2340 {}
N 2870 2130 2870 2000 {}
N 2870 2160 2870 2130 {}
N 2870 2390 2870 2460 {}
N 2870 2360 2870 2390 {}
N 2870 2190 2870 2260 {}
N 2870 2260 2870 2330 {}
N 2830 2160 2800 2160 {}
N 2800 2160 2800 2260 {}
N 2800 2260 2800 2340 {}
N 2800 2340 2800 2360 {}
N 2800 2360 2830 2360 {}
T {MI2P: inverter, L=0.5: short-L
leakage is ~10 nA a gate at
ff_hot} 2960 2150 0 0 0.2 0.2 {}
T {MI2N: inverter, L=0.5: short-L
leakage is ~10 nA a gate at
ff_hot} 2960 2350 0 0 0.2 0.2 {}
N 2320 2260 2800 2260 {}
C {lab_wire.sym} 2700 2260 0 0 {name=l22 sig_type=std_logic lab=DETB}
N 3470 2050 3470 2000 {}
N 3470 2080 3470 2050 {}
N 3470 2110 3470 2150 {}
N 3470 2180 3560 2180 {}
C {lab_pin.sym} 3560 2180 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 3470 2210 3470 2280 {}
N 3470 2280 3470 2330 {}
N 3470 2280 3670 2280 {}
N 3670 2280 3670 2330 {}
N 3670 2280 4150 2280 {}
N 3470 2390 3470 2460 {}
N 3470 2360 3470 2390 {}
N 3670 2390 3670 2460 {}
N 3670 2360 3670 2390 {}
N 2870 2260 3390 2260 {}
N 3430 2180 3390 2180 {}
N 3390 2180 3390 2260 {}
N 3390 2260 3390 2360 {}
N 3390 2360 3430 2360 {}
C {lab_wire.sym} 3300 2260 0 0 {name=l24 sig_type=std_logic lab=DETD}
C {lab_pin.sym} 3430 2080 0 0 {name=l25 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3630 2360 0 0 {name=l26 sig_type=std_logic lab=ENB}
T {MO1P: NOR2 series PMOS, 2 x W; L=0.5
(min-L leaks ~20 nA at ff_hot)} 3630 2070 0 0 0.2 0.2 {}
T {MO2P: NOR2 series PMOS} 3630 2170 0 0 0.2 0.2 {}
T {MO2N: NOR2} 3480 2405 0 0 0.2 0.2 {}
T {MO1N: NOR2: RDY = EN and not DET; drives ~5 fF} 3780 2350 0 0 0.2 0.2 {}
N 2200 2000 2320 2000 {}
N 2320 2000 2870 2000 {}
N 2870 2000 3470 2000 {}
C {lab_pin.sym} 2200 2000 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 1120 2460 2320 2460 {}
N 2320 2460 2870 2460 {}
N 2870 2460 3470 2460 {}
N 3470 2460 3670 2460 {}
N 220 130 220 100 {}
N 220 350 220 400 {}
N 220 160 220 130 {}
N 220 320 220 350 {}
N 220 190 220 240 {}
N 220 240 220 290 {}
N 180 160 150 160 {}
N 150 160 150 240 {}
N 150 240 150 320 {}
N 150 320 180 320 {}
T {ME1P: EN input inverter, L=0.5
for leakage} 310 150 0 0 0.2 0.2 {}
T {ME1N: EN input inverter} 310 310 0 0 0.2 0.2 {}
N 770 130 770 100 {}
N 770 350 770 400 {}
N 770 160 770 130 {}
N 770 320 770 350 {}
N 770 190 770 240 {}
N 770 240 770 290 {}
N 730 160 700 160 {}
N 700 160 700 240 {}
N 700 240 700 320 {}
N 700 320 730 320 {}
T {ME2P: EN buffer for the PB pull-up} 860 150 0 0 0.2 0.2 {}
T {ME2N: EN buffer} 860 310 0 0 0.2 0.2 {}
N 0 100 220 100 {}
N 220 100 770 100 {}
N 150 400 220 400 {}
N 220 400 770 400 {}
C {lab_pin.sym} 150 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 0 240 150 240 {}
N 220 240 560 240 {}
N 560 240 700 240 {}
C {lab_wire.sym} 540 240 0 0 {name=l29 sig_type=std_logic lab=ENB}
N 770 240 850 240 {}
N 850 240 850 640 {}
N 850 640 880 640 {}
C {lab_wire.sym} 840 240 0 0 {name=l30 sig_type=std_logic lab=ENI}
N 920 610 920 540 {}
N 920 640 920 610 {}
N 920 670 920 720 {}
N 920 720 1330 720 {}
C {lab_wire.sym} 1250 720 0 0 {name=l31 sig_type=std_logic lab=PB}
N 880 540 920 540 {}
N 920 540 1330 540 {}
N 1330 540 1840 540 {}
C {lab_pin.sym} 880 540 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {MX3: EN=0: PMOS copy off} 1010 630 0 0 0.2 0.2 {}
N 170 950 170 700 {}
N 170 1010 170 1100 {}
N 170 980 170 1010 {}
C {lab_pin.sym} 130 980 0 0 {name=l33 sig_type=std_logic lab=ENB}
T {MX1: EN=0: takes IREF to VSS, all
NMOS gates off; L=1 for low leakage} 280 968 0 0 0.2 0.2 {}
N 2370 950 2370 760 {}
N 2370 1010 2370 1100 {}
N 2370 980 2370 1010 {}
C {lab_pin.sym} 2330 980 0 0 {name=l34 sig_type=std_logic lab=ENB}
T {MX2: EN=0: cascode gates off} 2480 970 0 0 0.2 0.2 {}
N 760 760 1770 760 {}
N 1770 760 1840 760 {}
N 1840 760 2370 760 {}
N 2370 760 2880 760 {}
N 2880 760 3880 760 {}
N 3880 760 4880 760 {}
N 4880 760 5880 760 {}
N 5880 760 6880 760 {}
C {lab_wire.sym} 2300 760 0 0 {name=l35 sig_type=std_logic lab=VC}
N 560 1050 1290 1050 {}
N 1290 1050 2880 1050 {}
N 2880 1050 3060 1050 {}
N 3060 1050 3240 1050 {}
N 3240 1050 3420 1050 {}
N 3420 1050 3600 1050 {}
N 3600 1050 3880 1050 {}
N 3880 1050 4060 1050 {}
N 4060 1050 4240 1050 {}
N 4240 1050 4420 1050 {}
N 4420 1050 4600 1050 {}
N 4600 1050 4880 1050 {}
N 4880 1050 5060 1050 {}
N 5060 1050 5240 1050 {}
N 5240 1050 5420 1050 {}
N 5420 1050 5600 1050 {}
N 5600 1050 5880 1050 {}
N 5880 1050 6060 1050 {}
N 6060 1050 6240 1050 {}
N 6240 1050 6420 1050 {}
N 6420 1050 6600 1050 {}
N 6600 1050 6880 1050 {}
C {lab_wire.sym} 2800 1050 0 0 {name=l36 sig_type=std_logic lab=IREF}
N 0 1100 170 1100 {}
N 170 1100 720 1100 {}
N 720 1100 1330 1100 {}
N 1330 1100 1840 1100 {}
N 1840 1100 2370 1100 {}
N 2370 1100 2920 1100 {}
N 2920 1100 3100 1100 {}
N 3100 1100 3280 1100 {}
N 3280 1100 3460 1100 {}
N 3460 1100 3640 1100 {}
N 3640 1100 3920 1100 {}
N 3920 1100 4100 1100 {}
N 4100 1100 4280 1100 {}
N 4280 1100 4460 1100 {}
N 4460 1100 4640 1100 {}
N 4640 1100 4920 1100 {}
N 4920 1100 5100 1100 {}
N 5100 1100 5280 1100 {}
N 5280 1100 5460 1100 {}
N 5460 1100 5640 1100 {}
N 5640 1100 5920 1100 {}
N 5920 1100 6100 1100 {}
N 6100 1100 6280 1100 {}
N 6280 1100 6460 1100 {}
N 6460 1100 6640 1100 {}
N 6640 1100 6920 1100 {}
