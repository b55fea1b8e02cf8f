* Test input of layout/draw.tcl's lay::spice_sizes: xschem's form, one device on two lines, a
* capacitor, a resistor, and a line that is no device.
.subckt t VDD VSS A B
XMA A B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=40 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
XMB B A
+ VDD VDD sky130_fd_pr__pfet_01v8 L=20
+ W=0.42 nf=1 m=1
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
XR1 A B VSS sky130_fd_pr__res_high_po W=0.35 L=400 mult=1 m=1
R9 A B 1k
.ends
