v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -270 120 -200 {lab=TOP}
N 120 -300 160 -300 {lab=TOP}
N 160 -300 160 -200 {lab=TOP}
N 120 -200 160 -200 {lab=TOP}
N 160 -200 320 -200 {lab=TOP}
N 320 -200 360 -200 {lab=TOP}
N 360 -200 520 -200 {lab=TOP}
N 520 -200 1420 -200 {lab=TOP}
N 1420 -200 1460 -200 {lab=TOP}
N 320 -170 320 -200 {lab=TOP}
N 320 -140 360 -140 {lab=TOP}
N 360 -140 360 -200 {lab=TOP}
N 520 -170 520 -200 {lab=TOP}
N 1420 -170 1420 -200 {lab=TOP}
N 1420 -140 1460 -140 {lab=TOP}
N 1460 -140 1460 -200 {lab=TOP}
N 80 -300 40 -300 {lab=GC}
N 40 -300 40 -100 {lab=GC}
N 40 -100 320 -100 {lab=GC}
N 320 -110 320 -100 {lab=GC}
N 320 -100 320 -60 {lab=GC}
N 520 -110 520 40 {lab=BOT}
N 440 40 520 40 {lab=BOT}
N 520 40 700 40 {lab=BOT}
N 700 40 960 40 {lab=BOT}
N 960 40 1220 40 {lab=BOT}
N 440 90 440 40 {lab=BOT}
N 700 90 700 40 {lab=BOT}
N 960 90 960 40 {lab=BOT}
N 1220 90 1220 40 {lab=BOT}
N 1420 -110 1420 -80 {lab=G}
N 1420 -80 1420 -60 {lab=G}
N 1420 -80 1160 -80 {lab=G}
N 1160 -80 1160 120 {lab=G}
N 1160 120 1180 120 {lab=G}
N 1420 -80 1680 -80 {lab=G}
N 1680 -80 1680 120 {lab=G}
N 1680 120 1700 120 {lab=G}
N -40 200 700 200 {lab=IN}
N 700 200 960 200 {lab=IN}
N 960 200 1220 200 {lab=IN}
N 1220 200 1740 200 {lab=IN}
N 1740 200 1780 200 {lab=IN}
N 1780 200 2080 200 {lab=IN}
N 700 150 700 200 {lab=IN}
N 960 150 960 200 {lab=IN}
N 1220 150 1220 200 {lab=IN}
N 1740 150 1740 200 {lab=IN}
N 1740 120 1780 120 {lab=IN}
N 1780 120 1780 200 {lab=IN}
N 2080 150 2080 200 {lab=IN}
N 1740 90 1740 40 {lab=OUT}
N 1740 40 2080 40 {lab=OUT}
N 2080 90 2080 40 {lab=OUT}
N 2080 40 2160 40 {lab=OUT}
C {lab_wire.sym} 800 -200 0 0 {name=l_TOP lab=TOP}
C {lab_wire.sym} 200 -100 0 0 {name=l_GC lab=GC}
C {lab_wire.sym} 600 40 0 0 {name=l_BOT lab=BOT}
C {lab_wire.sym} 1560 -80 0 0 {name=l_G lab=G}
C {iopin.sym} -40 200 0 1 {name=p0 lab=IN}
C {iopin.sym} 2160 40 0 0 {name=p1 lab=OUT}
C {iopin.sym} -300 -380 0 1 {name=p2 lab=PH1}
C {iopin.sym} -300 -340 0 1 {name=p3 lab=PH1B}
C {iopin.sym} -300 -300 0 1 {name=p4 lab=VDD}
C {iopin.sym} -300 -260 0 1 {name=p5 lab=VSS}
T {precharge while holding} 0 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -300 0 0 {name=MC L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l_MC_S lab=VDD}
T {recharges CB within
the hold phase} 180 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -140 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -140 0 0 {name=l_M13_G lab=PH1B}
T {turns MC off before
BOT rises} 390 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -30 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l_M14_G lab=PH1B}
C {lab_pin.sym} 320 0 0 1 {name=l_M14_S lab=VSS}
C {lab_pin.sym} 320 -30 0 1 {name=l_M14_B lab=VSS}
T {GC reaches VDD+VIN} 390 -50 0 0 0.2 0.2 {}
T {boost capacitor} 480 -270 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -140 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
T {7.2 pF keeps the boost
above 0.9 VDD} 560 -160 0 0 0.2 0.2 {}
T {boost while tracking} 1340 -270 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -140 0 0 {name=M11 L=0.5 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 -140 0 0 {name=l_M11_G lab=PH1B}
T {charges the sampler gate} 1490 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -30 0 0 {name=MG L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l_MG_G lab=PH1B}
C {lab_pin.sym} 1420 0 0 1 {name=l_MG_S lab=VSS}
C {lab_pin.sym} 1420 -30 0 1 {name=l_MG_B lab=VSS}
T {MN off within 1 ns
of PH1 falling} 1490 -50 0 0 0.2 0.2 {}
T {bottom plate switches} 400 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 120 0 0 {name=MB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 120 0 0 {name=l_MB_G lab=PH1B}
C {lab_pin.sym} 440 150 0 1 {name=l_MB_S lab=VSS}
C {lab_pin.sym} 440 120 0 1 {name=l_MB_B lab=VSS}
T {BOT stays
below VDD} 490 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 120 0 0 {name=M12 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 120 0 0 {name=l_M12_G lab=PH1}
C {lab_pin.sym} 700 120 0 1 {name=l_M12_B lab=VSS}
T {holds BOT against
the clock kick at the
start of tracking} 750 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 120 2 1 {name=M10 L=0.35 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l_M10_G lab=PH1B}
C {lab_pin.sym} 960 120 0 1 {name=l_M10_B lab=VDD}
T {clocked, strong
at high VIN} 1010 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 120 0 0 {name=M9 L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l_M9_B lab=VSS}
T {boosted, strong
at low VIN} 1270 90 0 0 0.2 0.2 {}
T {sampler} 1700 250 0 0 0.4 0.4 {}
T {the p-well to deep n-well junction of MN
is in spice/sha.spice, since Magic extracts none} 1700 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 120 0 0 {name=MN L=0.5 W=208 nf=16 mult=1 ad=30.16 as=33.93 pd=212.64 ps=239.22 nrd=0.00139423 nrs=0.00139423 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {35 ohm at 0.9 VDD boost,
ss at 105 C} 1800 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 120 2 1 {name=MP L=0.35 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 120 0 0 {name=l_MP_G lab=PH1B}
C {lab_pin.sym} 2080 120 0 1 {name=l_MP_B lab=VDD}
T {offsets the boost loss
at the top of the range} 2130 60 0 0 0.2 0.2 {}
