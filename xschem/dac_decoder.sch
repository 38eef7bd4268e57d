v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=P}
C {iopin.sym} -300 40 0 0 {name=p1 lab=N}
C {iopin.sym} -300 80 0 0 {name=p2 lab=PHA}
C {iopin.sym} -300 120 0 0 {name=p3 lab=PHAB}
C {iopin.sym} -300 160 0 0 {name=p4 lab=UP}
C {iopin.sym} -300 200 0 0 {name=p5 lab=UPB}
C {iopin.sym} -300 240 0 0 {name=p6 lab=DN}
C {iopin.sym} -300 280 0 0 {name=p7 lab=DNB}
C {iopin.sym} -300 320 0 0 {name=p8 lab=Z}
C {iopin.sym} -300 360 0 0 {name=p9 lab=ZB}
C {iopin.sym} -300 400 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 440 0 0 {name=p11 lab=VSS}
T {both set, a = nand(P, N)} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=MA1 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l_MA1_D lab=a}
C {lab_pin.sym} 80 80 0 0 {name=l_MA1_G lab=N}
C {lab_pin.sym} 120 110 0 1 {name=l_MA1_S lab=astack}
C {lab_pin.sym} 120 80 0 1 {name=l_MA1_B lab=VSS}
T {N on the output side: P falls with N low only on a bubble, so the stack node is never left at VSS under a falling P} 210 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 80 0 0 {name=MA2 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 50 0 1 {name=l_MA2_D lab=astack}
C {lab_pin.sym} 640 80 0 0 {name=l_MA2_G lab=P}
C {lab_pin.sym} 680 110 0 1 {name=l_MA2_S lab=VSS}
C {lab_pin.sym} 680 80 0 1 {name=l_MA2_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 80 0 0 {name=MA3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 110 0 1 {name=l_MA3_D lab=a}
C {lab_pin.sym} 1200 80 0 0 {name=l_MA3_G lab=N}
C {lab_pin.sym} 1240 50 0 1 {name=l_MA3_S lab=VDD}
C {lab_pin.sym} 1240 80 0 1 {name=l_MA3_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1780 80 0 0 {name=MA4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 110 0 1 {name=l_MA4_D lab=a}
C {lab_pin.sym} 1760 80 0 0 {name=l_MA4_G lab=P}
C {lab_pin.sym} 1800 50 0 1 {name=l_MA4_S lab=VDD}
C {lab_pin.sym} 1800 80 0 1 {name=l_MA4_B lab=VDD}
T {neither set, o = nor(P, N)} 0 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 460 0 0 {name=MO1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 490 0 1 {name=l_MO1_D lab=ostack}
C {lab_pin.sym} 80 460 0 0 {name=l_MO1_G lab=N}
C {lab_pin.sym} 120 430 0 1 {name=l_MO1_S lab=VDD}
C {lab_pin.sym} 120 460 0 1 {name=l_MO1_B lab=VDD}
T {N on the VDD side: N rises with P high only on a bubble} 210 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 460 0 0 {name=MO2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 490 0 1 {name=l_MO2_D lab=o}
C {lab_pin.sym} 640 460 0 0 {name=l_MO2_G lab=P}
C {lab_pin.sym} 680 430 0 1 {name=l_MO2_S lab=ostack}
C {lab_pin.sym} 680 460 0 1 {name=l_MO2_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1220 460 0 0 {name=MO3 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 430 0 1 {name=l_MO3_D lab=o}
C {lab_pin.sym} 1200 460 0 0 {name=l_MO3_G lab=N}
C {lab_pin.sym} 1240 490 0 1 {name=l_MO3_S lab=VSS}
C {lab_pin.sym} 1240 460 0 1 {name=l_MO3_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1780 460 0 0 {name=MO4 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 430 0 1 {name=l_MO4_D lab=o}
C {lab_pin.sym} 1760 460 0 0 {name=l_MO4_G lab=P}
C {lab_pin.sym} 1800 490 0 1 {name=l_MO4_S lab=VSS}
C {lab_pin.sym} 1800 460 0 1 {name=l_MO4_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 650 0 0 {name=MAH L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 680 0 1 {name=l_MAH_D lab=astack}
C {lab_pin.sym} 80 650 0 0 {name=l_MAH_G lab=P}
C {lab_pin.sym} 120 620 0 1 {name=l_MAH_S lab=VDD}
C {lab_pin.sym} 120 650 0 1 {name=l_MAH_B lab=VDD}
T {P and N can fall together: the stack node then goes to VDD in place of floating below VSS} 210 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 650 0 0 {name=MOH L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 620 0 1 {name=l_MOH_D lab=ostack}
C {lab_pin.sym} 1200 650 0 0 {name=l_MOH_G lab=N}
C {lab_pin.sym} 1240 680 0 1 {name=l_MOH_S lab=VSS}
C {lab_pin.sym} 1240 650 0 1 {name=l_MOH_B lab=VSS}
T {the same for P and N rising together} 1330 640 0 0 0.2 0.2 {}
T {one set, t = nor(o, not a)} 0 760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 840 0 0 {name=MNA1 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l_MNA1_D lab=na}
C {lab_pin.sym} 80 840 0 0 {name=l_MNA1_G lab=a}
C {lab_pin.sym} 120 870 0 1 {name=l_MNA1_S lab=VSS}
C {lab_pin.sym} 120 840 0 1 {name=l_MNA1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 660 840 0 0 {name=MNA2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 870 0 1 {name=l_MNA2_D lab=na}
C {lab_pin.sym} 640 840 0 0 {name=l_MNA2_G lab=a}
C {lab_pin.sym} 680 810 0 1 {name=l_MNA2_S lab=VDD}
C {lab_pin.sym} 680 840 0 1 {name=l_MNA2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1220 840 0 0 {name=MT1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 870 0 1 {name=l_MT1_D lab=tstack}
C {lab_pin.sym} 1200 840 0 0 {name=l_MT1_G lab=na}
C {lab_pin.sym} 1240 810 0 1 {name=l_MT1_S lab=VDD}
C {lab_pin.sym} 1240 840 0 1 {name=l_MT1_B lab=VDD}
T {not a on the VDD side: it rises two stages after o has fallen} 1330 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 840 0 0 {name=MT2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 870 0 1 {name=l_MT2_D lab=t}
C {lab_pin.sym} 1760 840 0 0 {name=l_MT2_G lab=o}
C {lab_pin.sym} 1800 810 0 1 {name=l_MT2_S lab=tstack}
C {lab_pin.sym} 1800 840 0 1 {name=l_MT2_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=MT3 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1110 0 1 {name=l_MT3_D lab=t}
C {lab_pin.sym} 80 1140 0 0 {name=l_MT3_G lab=na}
C {lab_pin.sym} 120 1170 0 1 {name=l_MT3_S lab=VSS}
C {lab_pin.sym} 120 1140 0 1 {name=l_MT3_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 1140 0 0 {name=MT4 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1110 0 1 {name=l_MT4_D lab=t}
C {lab_pin.sym} 640 1140 0 0 {name=l_MT4_G lab=o}
C {lab_pin.sym} 680 1170 0 1 {name=l_MT4_S lab=VSS}
C {lab_pin.sym} 680 1140 0 1 {name=l_MT4_B lab=VSS}
T {+VR/2, UP = PHA and not a} 0 1440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1520 0 0 {name=MU1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1550 0 1 {name=l_MU1_D lab=UP}
C {lab_pin.sym} 80 1520 0 0 {name=l_MU1_G lab=a}
C {lab_pin.sym} 120 1490 0 1 {name=l_MU1_S lab=PHA}
C {lab_pin.sym} 120 1520 0 1 {name=l_MU1_B lab=VDD}
T {source on PHA in place of a stack, so every node stays driven} 210 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1520 0 0 {name=MU2 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1490 0 1 {name=l_MU2_D lab=UP}
C {lab_pin.sym} 640 1520 0 0 {name=l_MU2_G lab=a}
C {lab_pin.sym} 680 1550 0 1 {name=l_MU2_S lab=VSS}
C {lab_pin.sym} 680 1520 0 1 {name=l_MU2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1520 0 0 {name=MU3 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1490 0 1 {name=l_MU3_D lab=UP}
C {lab_pin.sym} 1200 1520 0 0 {name=l_MU3_G lab=PHAB}
C {lab_pin.sym} 1240 1550 0 1 {name=l_MU3_S lab=VSS}
C {lab_pin.sym} 1240 1520 0 1 {name=l_MU3_B lab=VSS}
T {holds UP low while the stage samples} 1330 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1520 0 0 {name=MU4 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1490 0 1 {name=l_MU4_D lab=UPB}
C {lab_pin.sym} 1760 1520 0 0 {name=l_MU4_G lab=UP}
C {lab_pin.sym} 1800 1550 0 1 {name=l_MU4_S lab=VSS}
C {lab_pin.sym} 1800 1520 0 1 {name=l_MU4_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1820 0 0 {name=MU5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1850 0 1 {name=l_MU5_D lab=UPB}
C {lab_pin.sym} 80 1820 0 0 {name=l_MU5_G lab=UP}
C {lab_pin.sym} 120 1790 0 1 {name=l_MU5_S lab=VDD}
C {lab_pin.sym} 120 1820 0 1 {name=l_MU5_B lab=VDD}
T {-VR/2, DNB = not (PHA and o)} 0 2120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2200 0 0 {name=MD1 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2170 0 1 {name=l_MD1_D lab=DNB}
C {lab_pin.sym} 80 2200 0 0 {name=l_MD1_G lab=o}
C {lab_pin.sym} 120 2230 0 1 {name=l_MD1_S lab=PHAB}
C {lab_pin.sym} 120 2200 0 1 {name=l_MD1_B lab=VSS}
T {source on PHAB in place of a stack} 210 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 2200 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2230 0 1 {name=l_MD2_D lab=DNB}
C {lab_pin.sym} 640 2200 0 0 {name=l_MD2_G lab=o}
C {lab_pin.sym} 680 2170 0 1 {name=l_MD2_S lab=VDD}
C {lab_pin.sym} 680 2200 0 1 {name=l_MD2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2200 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 2230 0 1 {name=l_MD3_D lab=DNB}
C {lab_pin.sym} 1200 2200 0 0 {name=l_MD3_G lab=PHA}
C {lab_pin.sym} 1240 2170 0 1 {name=l_MD3_S lab=VDD}
C {lab_pin.sym} 1240 2200 0 1 {name=l_MD3_B lab=VDD}
T {holds DNB high while the stage samples} 1330 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2200 0 0 {name=MD4 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2170 0 1 {name=l_MD4_D lab=DN}
C {lab_pin.sym} 1760 2200 0 0 {name=l_MD4_G lab=DNB}
C {lab_pin.sym} 1800 2230 0 1 {name=l_MD4_S lab=VSS}
C {lab_pin.sym} 1800 2200 0 1 {name=l_MD4_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 2500 0 0 {name=MD5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2530 0 1 {name=l_MD5_D lab=DN}
C {lab_pin.sym} 80 2500 0 0 {name=l_MD5_G lab=DNB}
C {lab_pin.sym} 120 2470 0 1 {name=l_MD5_S lab=VDD}
C {lab_pin.sym} 120 2500 0 1 {name=l_MD5_B lab=VDD}
T {VCM, ZB = not (PHA and t)} 0 2800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2880 0 0 {name=MZ1 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2850 0 1 {name=l_MZ1_D lab=ZB}
C {lab_pin.sym} 80 2880 0 0 {name=l_MZ1_G lab=t}
C {lab_pin.sym} 120 2910 0 1 {name=l_MZ1_S lab=PHAB}
C {lab_pin.sym} 120 2880 0 1 {name=l_MZ1_B lab=VSS}
T {t settles before PHA, so VCM never closes for a moment beside a reference} 210 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 2880 0 0 {name=MZ2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2910 0 1 {name=l_MZ2_D lab=ZB}
C {lab_pin.sym} 640 2880 0 0 {name=l_MZ2_G lab=t}
C {lab_pin.sym} 680 2850 0 1 {name=l_MZ2_S lab=VDD}
C {lab_pin.sym} 680 2880 0 1 {name=l_MZ2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2880 0 0 {name=MZ3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 2910 0 1 {name=l_MZ3_D lab=ZB}
C {lab_pin.sym} 1200 2880 0 0 {name=l_MZ3_G lab=PHA}
C {lab_pin.sym} 1240 2850 0 1 {name=l_MZ3_S lab=VDD}
C {lab_pin.sym} 1240 2880 0 1 {name=l_MZ3_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2880 0 0 {name=MZ4 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2850 0 1 {name=l_MZ4_D lab=Z}
C {lab_pin.sym} 1760 2880 0 0 {name=l_MZ4_G lab=ZB}
C {lab_pin.sym} 1800 2910 0 1 {name=l_MZ4_S lab=VSS}
C {lab_pin.sym} 1800 2880 0 1 {name=l_MZ4_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 3180 0 0 {name=MZ5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3210 0 1 {name=l_MZ5_D lab=Z}
C {lab_pin.sym} 80 3180 0 0 {name=l_MZ5_G lab=ZB}
C {lab_pin.sym} 120 3150 0 1 {name=l_MZ5_S lab=VDD}
C {lab_pin.sym} 120 3180 0 1 {name=l_MZ5_B lab=VDD}
T {routes into the capacitor array} 0 3480 0 0 0.4 0.4 {}
C {capa.sym} 100 3560 0 0 {name=Cwire_up value=10f m=1}
C {lab_pin.sym} 100 3530 0 0 {name=l_Cwire_up_p lab=UP}
C {lab_pin.sym} 100 3590 0 0 {name=l_Cwire_up_m lab=VSS}
T {about 50 um to the switches of both sides} 210 3550 0 0 0.2 0.2 {}
C {capa.sym} 660 3560 0 0 {name=Cwire_upb value=10f m=1}
C {lab_pin.sym} 660 3530 0 0 {name=l_Cwire_upb_p lab=UPB}
C {lab_pin.sym} 660 3590 0 0 {name=l_Cwire_upb_m lab=VSS}
C {capa.sym} 1220 3560 0 0 {name=Cwire_dn value=10f m=1}
C {lab_pin.sym} 1220 3530 0 0 {name=l_Cwire_dn_p lab=DN}
C {lab_pin.sym} 1220 3590 0 0 {name=l_Cwire_dn_m lab=VSS}
C {capa.sym} 1780 3560 0 0 {name=Cwire_dnb value=10f m=1}
C {lab_pin.sym} 1780 3530 0 0 {name=l_Cwire_dnb_p lab=DNB}
C {lab_pin.sym} 1780 3590 0 0 {name=l_Cwire_dnb_m lab=VSS}
C {capa.sym} 100 3860 0 0 {name=Cwire_z value=10f m=1}
C {lab_pin.sym} 100 3830 0 0 {name=l_Cwire_z_p lab=Z}
C {lab_pin.sym} 100 3890 0 0 {name=l_Cwire_z_m lab=VSS}
C {capa.sym} 660 3860 0 0 {name=Cwire_zb value=10f m=1}
C {lab_pin.sym} 660 3830 0 0 {name=l_Cwire_zb_p lab=ZB}
C {lab_pin.sym} 660 3890 0 0 {name=l_Cwire_zb_m lab=VSS}
T {inner nodes} 0 4160 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 4240 0 0 {name=CA model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 4210 0 0 {name=l_CA_c0 lab=a}
C {lab_pin.sym} 100 4270 0 0 {name=l_CA_c1 lab=VSS}
T {8 fF over the gates: holds a node at its rail against the Miller kick of the comparator and phase edges} 210 4230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 4240 0 0 {name=CO model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 4210 0 0 {name=l_CO_c0 lab=o}
C {lab_pin.sym} 660 4270 0 0 {name=l_CO_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 4240 0 0 {name=CT model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 4210 0 0 {name=l_CT_c0 lab=t}
C {lab_pin.sym} 1220 4270 0 0 {name=l_CT_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 4240 0 0 {name=CS model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 4210 0 0 {name=l_CS_c0 lab=astack}
C {lab_pin.sym} 1780 4270 0 0 {name=l_CS_c1 lab=VSS}
C {capa.sym} 100 4540 0 0 {name=Cwire_a value=2f m=1}
C {lab_pin.sym} 100 4510 0 0 {name=l_Cwire_a_p lab=a}
C {lab_pin.sym} 100 4570 0 0 {name=l_Cwire_a_m lab=VSS}
T {about 15 um inside the cell} 210 4530 0 0 0.2 0.2 {}
C {capa.sym} 660 4540 0 0 {name=Cwire_o value=2f m=1}
C {lab_pin.sym} 660 4510 0 0 {name=l_Cwire_o_p lab=o}
C {lab_pin.sym} 660 4570 0 0 {name=l_Cwire_o_m lab=VSS}
C {capa.sym} 1220 4540 0 0 {name=Cwire_na value=2f m=1}
C {lab_pin.sym} 1220 4510 0 0 {name=l_Cwire_na_p lab=na}
C {lab_pin.sym} 1220 4570 0 0 {name=l_Cwire_na_m lab=VSS}
C {capa.sym} 1780 4540 0 0 {name=Cwire_t value=2f m=1}
C {lab_pin.sym} 1780 4510 0 0 {name=l_Cwire_t_p lab=t}
C {lab_pin.sym} 1780 4570 0 0 {name=l_Cwire_t_m lab=VSS}
