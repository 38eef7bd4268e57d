v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=IN}
C {iopin.sym} -300 40 0 0 {name=p1 lab=OUT}
C {iopin.sym} -300 80 0 0 {name=p2 lab=PH1}
C {iopin.sym} -300 120 0 0 {name=p3 lab=PH1B}
C {iopin.sym} -300 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p5 lab=VSS}
T {sampler} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 80 0 0 {name=MN L=0.5 W=208 nf=16 mult=1 ad=30.16 as=33.93 pd=212.64 ps=239.22 nrd=0.00139423 nrs=0.00139423 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l_MN_D lab=OUT}
C {lab_pin.sym} 80 80 0 0 {name=l_MN_G lab=G}
C {lab_pin.sym} 120 110 0 1 {name=l_MN_S lab=IN}
C {lab_pin.sym} 120 80 0 1 {name=l_MN_B lab=IN}
T {35 ohm at 0.9 VDD boost, ss at 105 C} 210 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 80 0 0 {name=MP L=0.35 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 110 0 1 {name=l_MP_D lab=OUT}
C {lab_pin.sym} 640 80 0 0 {name=l_MP_G lab=PH1B}
C {lab_pin.sym} 680 50 0 1 {name=l_MP_S lab=IN}
C {lab_pin.sym} 680 80 0 1 {name=l_MP_B lab=VDD}
T {offsets the boost loss at the top of the range} 770 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1220 80 0 0 {name=DW model=diode_pw2nd_05v5_esd area=243 perim=78 spiceprefix=X}
C {lab_pin.sym} 1220 110 0 0 {name=l_DW_d0 lab=IN}
C {lab_pin.sym} 1220 50 0 0 {name=l_DW_d1 lab=VDD}
T {MN p-well over deep n-well, 374 um2 after the wrapper's 1.54} 1330 70 0 0 0.2 0.2 {}
T {boost capacitor} 0 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 460 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 100 430 0 0 {name=l_CB_c0 lab=TOP}
C {lab_pin.sym} 100 490 0 0 {name=l_CB_c1 lab=BOT}
T {7.2 pF keeps the boost above 0.9 VDD} 210 450 0 0 0.2 0.2 {}
T {precharge while holding} 0 760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 840 0 0 {name=MC L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l_MC_D lab=TOP}
C {lab_pin.sym} 80 840 0 0 {name=l_MC_G lab=GC}
C {lab_pin.sym} 120 810 0 1 {name=l_MC_S lab=VDD}
C {lab_pin.sym} 120 840 0 1 {name=l_MC_B lab=TOP}
T {recharges CB within the hold phase} 210 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 840 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 810 0 1 {name=l_M14_D lab=GC}
C {lab_pin.sym} 640 840 0 0 {name=l_M14_G lab=PH1B}
C {lab_pin.sym} 680 870 0 1 {name=l_M14_S lab=VSS}
C {lab_pin.sym} 680 840 0 1 {name=l_M14_B lab=VSS}
T {GC reaches VDD+VIN} 770 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 840 0 0 {name=MB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 810 0 1 {name=l_MB_D lab=BOT}
C {lab_pin.sym} 1200 840 0 0 {name=l_MB_G lab=PH1B}
C {lab_pin.sym} 1240 870 0 1 {name=l_MB_S lab=VSS}
C {lab_pin.sym} 1240 840 0 1 {name=l_MB_B lab=VSS}
T {BOT stays below VDD} 1330 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 840 0 0 {name=MG L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 810 0 1 {name=l_MG_D lab=G}
C {lab_pin.sym} 1760 840 0 0 {name=l_MG_G lab=PH1B}
C {lab_pin.sym} 1800 870 0 1 {name=l_MG_S lab=VSS}
C {lab_pin.sym} 1800 840 0 1 {name=l_MG_B lab=VSS}
T {MN off within 1 ns of PH1 falling} 1890 830 0 0 0.2 0.2 {}
T {boost while tracking} 0 1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1220 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 1250 0 1 {name=l_M13_D lab=GC}
C {lab_pin.sym} 80 1220 0 0 {name=l_M13_G lab=PH1B}
C {lab_pin.sym} 120 1190 0 1 {name=l_M13_S lab=TOP}
C {lab_pin.sym} 120 1220 0 1 {name=l_M13_B lab=TOP}
T {turns MC off before BOT rises} 210 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 1220 0 0 {name=M11 L=0.5 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 1250 0 1 {name=l_M11_D lab=G}
C {lab_pin.sym} 640 1220 0 0 {name=l_M11_G lab=PH1B}
C {lab_pin.sym} 680 1190 0 1 {name=l_M11_S lab=TOP}
C {lab_pin.sym} 680 1220 0 1 {name=l_M11_B lab=TOP}
T {charges the sampler gate} 770 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 1220 0 0 {name=M9 L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1240 1190 0 1 {name=l_M9_D lab=BOT}
C {lab_pin.sym} 1200 1220 0 0 {name=l_M9_G lab=G}
C {lab_pin.sym} 1240 1250 0 1 {name=l_M9_S lab=IN}
C {lab_pin.sym} 1240 1220 0 1 {name=l_M9_B lab=VSS}
T {boosted, strong at low VIN} 1330 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 1220 0 0 {name=M10 L=0.35 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 1250 0 1 {name=l_M10_D lab=BOT}
C {lab_pin.sym} 1760 1220 0 0 {name=l_M10_G lab=PH1B}
C {lab_pin.sym} 1800 1190 0 1 {name=l_M10_S lab=IN}
C {lab_pin.sym} 1800 1220 0 1 {name=l_M10_B lab=VDD}
T {clocked, strong at high VIN} 1890 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1520 0 0 {name=M12 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1490 0 1 {name=l_M12_D lab=BOT}
C {lab_pin.sym} 80 1520 0 0 {name=l_M12_G lab=PH1}
C {lab_pin.sym} 120 1550 0 1 {name=l_M12_S lab=IN}
C {lab_pin.sym} 120 1520 0 1 {name=l_M12_B lab=VSS}
T {holds BOT against the clock kick at the start of tracking} 210 1510 0 0 0.2 0.2 {}
T {wiring} 0 1820 0 0 0.4 0.4 {}
C {capa.sym} 100 1900 0 0 {name=Cwire_gate value=10f m=1}
C {lab_pin.sym} 100 1870 0 0 {name=l_Cwire_gate_p lab=G}
C {lab_pin.sym} 100 1930 0 0 {name=l_Cwire_gate_m lab=VSS}
