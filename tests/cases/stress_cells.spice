.subckt pair_top IN OUT CLK VDD VSS
*.PININFO IN:B OUT:B CLK:B VDD:B VSS:B
XMS IN CLK mid VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725
+ nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X1 mid OUT boost VDD VSS pair_leaf
XC1 mid VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XINV CLK VSS VSS VDD VDD clkb sky130_fd_sc_hd__inv_1
Cwire_mid mid VSS 20f m=1
.ends

* expanding   symbol:  pair_leaf.sym # of pins=5
.subckt pair_leaf A Y G VDD VSS
*.PININFO A:B Y:B G:B VDD:B VSS:B
XMN Y G A VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029
+ nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMP Y inner A VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
R1 inner VSS 10k
.ends
