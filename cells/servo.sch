v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 0 180 0 {}
N 180 0 320 0 {}
N 320 0 800 0 {}
N 800 0 900 0 {}
N 900 0 1400 0 {}
N 1400 0 2070 0 {}
N 2070 0 2470 0 {}
N 2470 0 3180 0 {}
N 3180 0 3750 0 {}
N 3750 0 4480 0 {}
N -120 920 320 920 {}
N 320 920 800 920 {}
N 800 920 1820 920 {}
N 1820 920 2720 920 {}
N 2720 920 3750 920 {}
N 3750 920 4480 920 {}
N 180 0 180 50 {}
N 180 50 180 80 {}
N 180 110 180 150 {}
N 180 150 250 150 {}
N 250 80 250 150 {}
N 220 80 250 80 {}
N 250 80 280 80 {}
N -20 150 180 150 {}
N 320 0 320 50 {}
N 320 50 320 80 {}
N 320 110 320 400 {}
N 320 400 320 600 {}
N 320 600 320 650 {}
N 260 600 320 600 {}
N 260 600 260 680 {}
N 260 680 280 680 {}
N 320 680 410 680 {}
N 320 710 320 750 {}
N 320 750 320 785 {}
N 320 785 320 810 {}
N 320 785 380 785 {}
N 380 785 380 840 {}
N 360 840 380 840 {}
N 380 840 760 840 {}
N 320 840 320 870 {}
N 320 870 320 920 {}
N 800 840 800 870 {}
N 800 870 800 920 {}
N 800 0 800 50 {}
N 800 110 800 120 {}
N 800 120 800 130 {}
N 800 190 800 200 {}
N 800 200 800 210 {}
N 800 270 800 280 {}
N 800 280 800 290 {}
N 800 350 800 360 {}
N 800 360 800 370 {}
N 800 430 800 440 {}
N 800 440 800 450 {}
N 800 510 800 520 {}
N 800 520 800 530 {}
N 800 590 800 600 {}
N 800 600 800 610 {}
N 800 670 800 690 {}
N 800 690 800 710 {}
N 800 770 800 790 {}
N 800 790 800 810 {}
N 740 80 740 160 {}
N 740 160 740 240 {}
N 740 240 740 320 {}
N 740 320 740 400 {}
N 740 400 740 480 {}
N 740 480 740 560 {}
N 740 560 740 640 {}
N 740 640 740 740 {}
N 740 740 740 790 {}
N 740 790 770 790 {}
N 770 790 800 790 {}
N 740 80 760 80 {}
N 740 160 760 160 {}
N 740 240 760 240 {}
N 740 320 760 320 {}
N 740 400 760 400 {}
N 740 480 760 480 {}
N 740 560 760 560 {}
N 740 640 760 640 {}
N 740 740 760 740 {}
N 900 0 900 80 {}
N 900 80 900 160 {}
N 900 160 900 240 {}
N 900 240 900 320 {}
N 900 320 900 400 {}
N 900 400 900 480 {}
N 900 480 900 560 {}
N 900 560 900 640 {}
N 900 640 900 740 {}
N 800 80 900 80 {}
N 800 160 900 160 {}
N 800 240 900 240 {}
N 800 320 900 320 {}
N 800 400 900 400 {}
N 800 480 900 480 {}
N 800 560 900 560 {}
N 800 640 900 640 {}
N 800 740 900 740 {}
N 1400 0 1400 50 {}
N 1400 50 1400 80 {}
N 1400 110 1400 150 {}
N 1400 150 1600 150 {}
N 1600 150 1600 170 {}
N 1600 150 1880 150 {}
N 1880 150 1880 170 {}
N 1880 150 1960 150 {}
N 1960 150 2000 150 {}
N 2000 80 2000 150 {}
N 2000 80 2030 80 {}
N 1600 230 1600 250 {}
N 1600 250 1880 250 {}
N 1880 230 1880 250 {}
N 1530 250 1600 250 {}
N 1600 200 1690 200 {}
N 1790 200 1880 200 {}
N 2510 80 2540 80 {}
N 2540 80 2540 150 {}
N 2540 150 2620 150 {}
N 2620 150 2700 150 {}
N 2700 150 2700 170 {}
N 2700 150 2980 150 {}
N 2980 150 2980 170 {}
N 2980 150 3180 150 {}
N 3180 110 3180 150 {}
N 2700 230 2700 250 {}
N 2700 250 2980 250 {}
N 2980 230 2980 250 {}
N 2980 250 3060 250 {}
N 2700 200 2790 200 {}
N 2890 200 2980 200 {}
N 3180 0 3180 50 {}
N 3180 50 3180 80 {}
N 2070 0 2070 50 {}
N 2070 50 2070 80 {}
N 2470 0 2470 50 {}
N 2470 50 2470 80 {}
N 2070 110 2070 200 {}
N 2070 200 2270 200 {}
N 2270 200 2470 200 {}
N 2470 110 2470 200 {}
N 2270 200 2270 260 {}
N 2270 260 2270 300 {}
N 1820 300 2270 300 {}
N 2270 300 2720 300 {}
N 1820 300 1820 350 {}
N 1760 380 1780 380 {}
N 1820 380 1910 380 {}
N 2720 300 2720 350 {}
N 2760 380 2780 380 {}
N 2630 380 2720 380 {}
N 1820 410 1820 600 {}
N 1820 600 1820 760 {}
N 1820 760 1820 810 {}
N 1760 760 1820 760 {}
N 1760 760 1760 840 {}
N 1760 840 1780 840 {}
N 1710 840 1760 840 {}
N 1820 840 1820 870 {}
N 1820 870 1820 920 {}
N 2720 410 2720 600 {}
N 2720 600 2720 760 {}
N 2720 760 2720 810 {}
N 2720 760 2780 760 {}
N 2780 760 2780 840 {}
N 2760 840 2780 840 {}
N 2780 840 3710 840 {}
N 2720 840 2720 870 {}
N 2720 870 2720 920 {}
N 3750 0 3750 50 {}
N 3750 50 3750 80 {}
N 3750 110 3750 230 {}
N 3750 230 3750 350 {}
N 3750 380 3840 380 {}
N 3750 410 3750 440 {}
N 3750 440 3750 480 {}
N 3750 480 3750 600 {}
N 3750 600 3750 670 {}
N 3750 700 3840 700 {}
N 3750 730 3750 770 {}
N 3750 770 3750 810 {}
N 3750 840 3750 870 {}
N 3750 870 3750 920 {}
N 3630 480 3630 510 {}
N 3630 480 3750 480 {}
N 3630 570 3630 600 {}
N 3630 600 3750 600 {}
N 3540 540 3630 540 {}
N 3750 480 4280 480 {}
N 4280 80 4280 480 {}
N 3790 80 4280 80 {}
N 4280 80 4440 80 {}
N 4480 0 4480 50 {}
N 4480 50 4480 80 {}
N 4480 110 4480 230 {}
N 4480 230 4480 350 {}
N 4480 380 4570 380 {}
N 4480 410 4480 540 {}
N 4480 540 4480 670 {}
N 4480 700 4570 700 {}
N 4480 730 4480 770 {}
N 4480 770 4480 810 {}
N 4480 840 4480 870 {}
N 4480 870 4480 920 {}
N 4480 540 4700 540 {}
N 4700 540 5000 540 {}
N 5000 540 5250 540 {}
N 5250 540 5420 540 {}
N 5000 540 5000 590 {}
N 5000 650 5000 700 {}
N 5250 540 5250 590 {}
N 5250 650 5250 700 {}
N 5000 700 5250 700 {}
N 5250 700 5420 700 {}
N 5250 620 5340 620 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 2050 80 0 0 {name=MTN L=10 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2490 80 0 1 {name=MTF L=10 W=32 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 200 0 0 {name=MTPN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 2 0 {name=MTPP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 80 0 0 {name=MTU L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2680 200 0 0 {name=MFPN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 2 0 {name=MFPP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3200 80 0 1 {name=MFU L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=MBN L=10 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 680 0 0 {name=MCN1 L=4 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 840 0 1 {name=MCN2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 840 0 0 {name=MSN L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 740 0 0 {name=MCP1 L=4 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 80 0 0 {name=MCPA1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 160 0 0 {name=MCPA2 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=MCPA3 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 320 0 0 {name=MCPA4 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MCPA5 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 480 0 0 {name=MCPA6 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 560 0 0 {name=MCPA7 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 640 0 0 {name=MCPA8 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 380 0 0 {name=MPS L=5 W=800 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2740 380 0 1 {name=MPR L=5 W=800 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 840 0 0 {name=MNS1 L=20 W=200 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4460 840 0 0 {name=MNS2 L=20 W=50 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4460 700 0 0 {name=MNSC L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2740 840 0 1 {name=MNR1 L=20 W=200 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3730 840 0 0 {name=MNR2 L=20 W=200 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3730 700 0 0 {name=MNRC L=4 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3730 380 0 0 {name=MPDC L=4 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3650 540 0 1 {name=MDJ L=0.5 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3770 80 0 1 {name=MPD L=20 W=400 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4460 80 0 0 {name=MPO L=20 W=100 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4460 380 0 0 {name=MPOC L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5230 620 0 0 {name=MSW L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 620 0 0 {name=CS W=30.5 L=30.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
T {servo: subthreshold OTA integrator. PMOS pair on tail T drives NMOS mirrors NS/NR; the NR copy returns through the PMOS mirror PD/PO, so FB gets 1/4 of the pair difference.
FB integrates on CS (FB to CB); SHORT closes MSW across CS and turns both tails off; FAST swaps the normal tail for the 16x tail.} -300 -200 0 0 0.3 0.3 {}
C {iopin.sym} -120 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -120 920 0 1 {name=p2 lab=VSS}
C {iopin.sym} 1760 380 0 1 {name=p3 lab=SENSE}
C {iopin.sym} 2780 380 0 0 {name=p4 lab=REF}
C {iopin.sym} 5420 540 0 0 {name=p5 lab=FB}
C {iopin.sym} 5420 700 0 0 {name=p6 lab=CB}
C {iopin.sym} -20 150 0 1 {name=p7 lab=IB}
C {iopin.sym} 60 1390 0 1 {name=p8 lab=SHORT}
C {iopin.sym} 2460 1390 0 1 {name=p9 lab=FAST}
T {IB diode: 120 fingers 2/10 take the 50 nA; the tails
are 1 and 16 of the same finger} -300 50 0 0 0.2 0.2 {}
T {cascode bias current: 2 fingers =
0.83 nA} 410 50 0 0 0.2 0.2 {}
C {lab_wire.sym} 320 400 0 0 {name=l1 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 410 680 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {VCN top diode: current density of
MNSC/MNRC, so their sources sit at VCM} 460 660 0 0 0.2 0.2 {}
C {lab_wire.sym} 320 750 0 0 {name=l3 sig_type=std_logic lab=VCM}
T {VCM diode ~0.3 V: the NMOS copies' Vds, above 4
UT at every corner even with FAST's 16x cascode
current} -140 818 0 0 0.2 0.2 {}
T {VCP branch sink, copy of MCN2} 920 830 0 0 0.2 0.2 {}
C {lab_wire.sym} 800 120 0 1 {name=l4 sig_type=std_logic lab=cpa1}
C {lab_wire.sym} 800 200 0 1 {name=l5 sig_type=std_logic lab=cpa2}
C {lab_wire.sym} 800 280 0 1 {name=l6 sig_type=std_logic lab=cpa3}
C {lab_wire.sym} 800 360 0 1 {name=l7 sig_type=std_logic lab=cpa4}
C {lab_wire.sym} 800 440 0 1 {name=l8 sig_type=std_logic lab=cpa5}
C {lab_wire.sym} 800 520 0 1 {name=l9 sig_type=std_logic lab=cpa6}
C {lab_wire.sym} 800 600 0 1 {name=l10 sig_type=std_logic lab=cpa7}
C {lab_wire.sym} 800 690 0 0 {name=l11 sig_type=std_logic lab=VCPM}
C {lab_wire.sym} 770 790 0 0 {name=l12 sig_type=std_logic lab=VCP}
T {VCP top: 8 x 0.42/20 in series, gate on VCP; W/L
~650x below MCP1 sets Vsd of MPD/MPO ~ n UT ln 650
~ 0.22 V} 920 62 0 0 0.2 0.2 {}
T {VCP top series unit (not ratio-critical)} 920 152 0 0 0.2 0.2 {}
T {VCP top series unit (not ratio-critical)} 920 232 0 0 0.2 0.2 {}
T {VCP top series unit (not ratio-critical)} 920 312 0 0 0.2 0.2 {}
T {VCP top series unit (not ratio-critical)} 920 392 0 0 0.2 0.2 {}
T {VCP top series unit (not ratio-critical)} 920 472 0 0 0.2 0.2 {}
T {VCP top series unit (not ratio-critical)} 920 552 0 0 0.2 0.2 {}
T {VCP top series unit (not ratio-critical)} 920 632 0 0 0.2 0.2 {}
T {VCP diode: current density of the PMOS cascodes
MPOC/MPDC} 920 724 0 0 0.2 0.2 {}
T {BIAS: IB diode, cascode bias VCN/VCM, VCP} -300 -90 0 0 0.4 0.4 {}
C {lab_pin.sym} 1360 80 0 0 {name=l13 sig_type=std_logic lab=ENN}
T {normal tail off (gate to VDD) when SHORT=1 or
FAST=1} 1490 62 0 0 0.2 0.2 {}
C {lab_wire.sym} 1960 150 0 0 {name=l14 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1530 250 0 0 {name=l15 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1560 200 0 0 {name=l16 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 1920 200 0 1 {name=l17 sig_type=std_logic lab=ENNB}
C {lab_pin.sym} 1690 200 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1790 200 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {normal tail gate pass gate (n
half): no DC current, minimum W} 1560 262 0 0 0.2 0.2 {}
T {normal tail gate pass
gate (p half)} 1760 262 0 0 0.2 0.2 {}
T {TAIL ENABLES} 1380 -90 0 0 0.4 0.4 {}
C {lab_wire.sym} 2620 150 0 0 {name=l20 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 3060 250 0 1 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2660 200 0 0 {name=l22 sig_type=std_logic lab=EF}
C {lab_pin.sym} 3020 200 0 1 {name=l23 sig_type=std_logic lab=EFB}
C {lab_pin.sym} 2790 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2890 200 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {FAST tail gate pass gate
(n half)} 2680 262 0 0 0.2 0.2 {}
T {FAST tail gate pass gate
(p half)} 2860 262 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 80 0 1 {name=l26 sig_type=std_logic lab=EF}
T {FAST tail off when FAST=0 or SHORT=1} 2900 62 0 0 0.2 0.2 {}
C {lab_wire.sym} 2270 260 0 0 {name=l27 sig_type=std_logic lab=T}
T {normal tail: 1 finger 2/10 =
1/120 of IB = 417 pA, gm ~1.5
nS} 2080 118 0 0 0.2 0.2 {}
T {FAST tail: 16 fingers, replaces
MTN, so FAST = 16x tail and gm} 2290 118 0 0 0.2 0.2 {}
T {TAIL SOURCES} 2150 -90 0 0 0.4 0.4 {}
C {lab_pin.sym} 1910 380 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {input pair, SENSE side: std-Vt PMOS 4000 um2 for offset;
W/L 160 keeps it in weak inversion at FAST current and
the tail in saturation at ss_cold; n-well on VDD, not on
T: a well on T puts ~60 pF of gate-to-body capacitance
on the tail node, which EN's VMID step pulled 2 V out of
range} 1960 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2630 380 0 0 {name=l29 sig_type=std_logic lab=VDD}
T {input pair, REF side: matches MPS} 2400 372 0 0 0.2 0.2 {}
T {INPUT PAIR (std-Vt PMOS, n-well on VDD)} 1960 470 0 0 0.3 0.3 {}
C {lab_wire.sym} 1820 600 0 0 {name=l30 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1710 840 0 0 {name=l31 sig_type=std_logic lab=NS}
T {SENSE-side diode 208 pA: 4000 um2 (offset)
against pole 5 nS/10 pF ~ 5x crossover} 1930 822 0 0 0.2 0.2 {}
C {lab_wire.sym} 2720 600 0 0 {name=l32 sig_type=std_logic lab=NR}
T {REF-side diode: matches MNS1, so
the pair drains sit equal} 2400 822 0 0 0.2 0.2 {}
T {NMOS MIRRORS} 1960 880 0 0 0.3 0.3 {}
C {lab_wire.sym} 3750 230 0 0 {name=l33 sig_type=std_logic lab=PDC}
T {PMOS mirror diode 208 pA: 8000 um2 (PMOS Avt 1.7x
NMOS), pole ~3x crossover; even nf keeps drains
inside} 3360 58 0 0 0.2 0.2 {}
C {lab_pin.sym} 3710 380 0 0 {name=l34 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3840 380 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {PMOS diode-side cascode: 4 copies of
MPOC, so MPD and MPO run at equal Vsd} 3890 364 0 0 0.2 0.2 {}
C {lab_wire.sym} 3750 440 0 0 {name=l36 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3710 700 0 0 {name=l37 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3840 700 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {REF-side cascode: 4 copies of MNSC (same density, NRC = NSC;
4 drain junctions on PD mirror FB's one at 1/4)} 3890 678 0 0 0.2 0.2 {}
C {lab_wire.sym} 3750 770 0 0 {name=l39 sig_type=std_logic lab=NRC}
T {REF-side copy 1:1 at 208 pA,
4000 um2 for offset} 3850 822 0 0 0.2 0.2 {}
C {lab_pin.sym} 3670 540 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3540 540 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {dummy junctions: 4 n+ terminals like MSW's on FB,
on the opposite node PD (mirrored 1/4): cancel the
switch's leakage} 3220 522 0 0 0.2 0.2 {}
T {PMOS MIRROR AND OUTPUT BRANCH} 3360 -90 0 0 0.4 0.4 {}
T {PMOS copy: 4 of MPD's 16 fingers = 1/4, 52 pA; drain
junction 1/4 of MPD's, so their leakages cancel} 4590 58 0 0 0.2 0.2 {}
C {lab_wire.sym} 4480 230 0 0 {name=l42 sig_type=std_logic lab=POC}
C {lab_pin.sym} 4440 380 0 0 {name=l43 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 4570 380 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {output PMOS cascode: minimum drain on FB} 4620 372 0 0 0.2 0.2 {}
C {lab_pin.sym} 4440 700 0 0 {name=l45 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 4570 700 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {output NMOS cascode: minimum drain
on FB, L=4 for output resistance} 4620 686 0 0 0.2 0.2 {}
C {lab_wire.sym} 4480 770 0 0 {name=l47 sig_type=std_logic lab=NSC}
C {lab_pin.sym} 4440 840 0 0 {name=l48 sig_type=std_logic lab=NS}
T {SENSE-side copy: 2 of MNS1's 8 fingers =
1/4, 52 pA} 4580 822 0 0 0.2 0.2 {}
C {lab_wire.sym} 4700 540 0 0 {name=l49 sig_type=std_logic lab=FB}
C {lab_pin.sym} 5210 620 0 0 {name=l50 sig_type=std_logic lab=SB}
C {lab_pin.sym} 5340 620 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {SHORT switch: minimum junction on
FB; Ron ~20 kohm x CS = 0.3 us} 5240 716 0 0 0.2 0.2 {}
T {CS: 8 x 30.5 x 30.5 um MIM = 15.0 pF at 2
fF/um2, f_hp = 1.5 nS/(2 pi 15 pF) = 16 Hz; top
plate on FB} 4960 716 0 0 0.2 0.2 {}
T {CS AND SHORT SWITCH} 4960 440 0 0 0.3 0.3 {}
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
