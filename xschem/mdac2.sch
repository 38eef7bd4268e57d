v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=INP}
C {iopin.sym} -300 40 0 0 {name=p1 lab=INN}
C {iopin.sym} -300 80 0 0 {name=p2 lab=TOPP}
C {iopin.sym} -300 120 0 0 {name=p3 lab=TOPN}
C {iopin.sym} -300 160 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -300 200 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -300 240 0 0 {name=p6 lab=VREFP}
C {iopin.sym} -300 280 0 0 {name=p7 lab=VREFN}
C {iopin.sym} -300 320 0 0 {name=p8 lab=VCM}
C {iopin.sym} -300 360 0 0 {name=p9 lab=VCMI}
C {iopin.sym} -300 400 0 0 {name=p10 lab=UP1}
C {iopin.sym} -300 440 0 0 {name=p11 lab=UP2}
C {iopin.sym} -300 480 0 0 {name=p12 lab=UP3}
C {iopin.sym} -300 520 0 0 {name=p13 lab=UP4}
C {iopin.sym} -300 560 0 0 {name=p14 lab=UP5}
C {iopin.sym} -300 600 0 0 {name=p15 lab=UP6}
C {iopin.sym} -300 640 0 0 {name=p16 lab=UP7}
C {iopin.sym} -300 680 0 0 {name=p17 lab=UPB1}
C {iopin.sym} -300 720 0 0 {name=p18 lab=UPB2}
C {iopin.sym} -300 760 0 0 {name=p19 lab=UPB3}
C {iopin.sym} -300 800 0 0 {name=p20 lab=UPB4}
C {iopin.sym} -300 840 0 0 {name=p21 lab=UPB5}
C {iopin.sym} -300 880 0 0 {name=p22 lab=UPB6}
C {iopin.sym} -300 920 0 0 {name=p23 lab=UPB7}
C {iopin.sym} -300 960 0 0 {name=p24 lab=DN1}
C {iopin.sym} -300 1000 0 0 {name=p25 lab=DN2}
C {iopin.sym} -300 1040 0 0 {name=p26 lab=DN3}
C {iopin.sym} -300 1080 0 0 {name=p27 lab=DN4}
C {iopin.sym} -300 1120 0 0 {name=p28 lab=DN5}
C {iopin.sym} -300 1160 0 0 {name=p29 lab=DN6}
C {iopin.sym} -300 1200 0 0 {name=p30 lab=DN7}
C {iopin.sym} -300 1240 0 0 {name=p31 lab=DNB1}
C {iopin.sym} -300 1280 0 0 {name=p32 lab=DNB2}
C {iopin.sym} -300 1320 0 0 {name=p33 lab=DNB3}
C {iopin.sym} -300 1360 0 0 {name=p34 lab=DNB4}
C {iopin.sym} -300 1400 0 0 {name=p35 lab=DNB5}
C {iopin.sym} -300 1440 0 0 {name=p36 lab=DNB6}
C {iopin.sym} -300 1480 0 0 {name=p37 lab=DNB7}
C {iopin.sym} -300 1520 0 0 {name=p38 lab=Z1}
C {iopin.sym} -300 1560 0 0 {name=p39 lab=Z2}
C {iopin.sym} -300 1600 0 0 {name=p40 lab=Z3}
C {iopin.sym} -300 1640 0 0 {name=p41 lab=Z4}
C {iopin.sym} -300 1680 0 0 {name=p42 lab=Z5}
C {iopin.sym} -300 1720 0 0 {name=p43 lab=Z6}
C {iopin.sym} -300 1760 0 0 {name=p44 lab=Z7}
C {iopin.sym} -300 1800 0 0 {name=p45 lab=ZB1}
C {iopin.sym} -300 1840 0 0 {name=p46 lab=ZB2}
C {iopin.sym} -300 1880 0 0 {name=p47 lab=ZB3}
C {iopin.sym} -300 1920 0 0 {name=p48 lab=ZB4}
C {iopin.sym} -300 1960 0 0 {name=p49 lab=ZB5}
C {iopin.sym} -300 2000 0 0 {name=p50 lab=ZB6}
C {iopin.sym} -300 2040 0 0 {name=p51 lab=ZB7}
C {iopin.sym} -300 2080 0 0 {name=p52 lab=PHS}
C {iopin.sym} -300 2120 0 0 {name=p53 lab=PHSB}
C {iopin.sym} -300 2160 0 0 {name=p54 lab=PHSE}
C {iopin.sym} -300 2200 0 0 {name=p55 lab=PHSEB}
C {iopin.sym} -300 2240 0 0 {name=p56 lab=PHA}
C {iopin.sym} -300 2280 0 0 {name=p57 lab=PHAB}
C {iopin.sym} -300 2320 0 0 {name=p58 lab=VDD}
C {iopin.sym} -300 2360 0 0 {name=p59 lab=VSS}
T {unit caps p} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 80 0 0 {name=C0p model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 50 0 0 {name=l_C0p_c0 lab=TOPP}
C {lab_pin.sym} 100 110 0 0 {name=l_C0p_c1 lab=bp0}
T {0.1 pF unit, top plate on the summing node} 210 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 80 0 0 {name=C1p model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 50 0 0 {name=l_C1p_c0 lab=TOPP}
C {lab_pin.sym} 660 110 0 0 {name=l_C1p_c1 lab=bp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 80 0 0 {name=C2p model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 50 0 0 {name=l_C2p_c0 lab=TOPP}
C {lab_pin.sym} 1220 110 0 0 {name=l_C2p_c1 lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 80 0 0 {name=C3p model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 50 0 0 {name=l_C3p_c0 lab=TOPP}
C {lab_pin.sym} 1780 110 0 0 {name=l_C3p_c1 lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 380 0 0 {name=C4p model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 350 0 0 {name=l_C4p_c0 lab=TOPP}
C {lab_pin.sym} 100 410 0 0 {name=l_C4p_c1 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 380 0 0 {name=C5p model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 350 0 0 {name=l_C5p_c0 lab=TOPP}
C {lab_pin.sym} 660 410 0 0 {name=l_C5p_c1 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 380 0 0 {name=C6p model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 350 0 0 {name=l_C6p_c0 lab=TOPP}
C {lab_pin.sym} 1220 410 0 0 {name=l_C6p_c1 lab=bp6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 380 0 0 {name=C7p model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 350 0 0 {name=l_C7p_c0 lab=TOPP}
C {lab_pin.sym} 1780 410 0 0 {name=l_C7p_c1 lab=bp7}
T {sampling switches p} 0 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 760 0 0 {name=MSN0p L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l_MSN0p_D lab=bp0}
C {lab_pin.sym} 80 760 0 0 {name=l_MSN0p_G lab=PHS}
C {lab_pin.sym} 120 790 0 1 {name=l_MSN0p_S lab=INP}
C {lab_pin.sym} 120 760 0 1 {name=l_MSN0p_B lab=VSS}
T {PH1 phase, tracks within a few ns of the 47 ns phase} 210 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 760 0 0 {name=MSP0p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 790 0 1 {name=l_MSP0p_D lab=bp0}
C {lab_pin.sym} 640 760 0 0 {name=l_MSP0p_G lab=PHSB}
C {lab_pin.sym} 680 730 0 1 {name=l_MSP0p_S lab=INP}
C {lab_pin.sym} 680 760 0 1 {name=l_MSP0p_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 760 0 0 {name=MSN1p L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 730 0 1 {name=l_MSN1p_D lab=bp1}
C {lab_pin.sym} 1200 760 0 0 {name=l_MSN1p_G lab=PHS}
C {lab_pin.sym} 1240 790 0 1 {name=l_MSN1p_S lab=INP}
C {lab_pin.sym} 1240 760 0 1 {name=l_MSN1p_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 760 0 0 {name=MSP1p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 790 0 1 {name=l_MSP1p_D lab=bp1}
C {lab_pin.sym} 1760 760 0 0 {name=l_MSP1p_G lab=PHSB}
C {lab_pin.sym} 1800 730 0 1 {name=l_MSP1p_S lab=INP}
C {lab_pin.sym} 1800 760 0 1 {name=l_MSP1p_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1060 0 0 {name=MSN2p L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1030 0 1 {name=l_MSN2p_D lab=bp2}
C {lab_pin.sym} 80 1060 0 0 {name=l_MSN2p_G lab=PHS}
C {lab_pin.sym} 120 1090 0 1 {name=l_MSN2p_S lab=INP}
C {lab_pin.sym} 120 1060 0 1 {name=l_MSN2p_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 1060 0 0 {name=MSP2p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1090 0 1 {name=l_MSP2p_D lab=bp2}
C {lab_pin.sym} 640 1060 0 0 {name=l_MSP2p_G lab=PHSB}
C {lab_pin.sym} 680 1030 0 1 {name=l_MSP2p_S lab=INP}
C {lab_pin.sym} 680 1060 0 1 {name=l_MSP2p_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 1060 0 0 {name=MSN3p L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 1030 0 1 {name=l_MSN3p_D lab=bp3}
C {lab_pin.sym} 1200 1060 0 0 {name=l_MSN3p_G lab=PHS}
C {lab_pin.sym} 1240 1090 0 1 {name=l_MSN3p_S lab=INP}
C {lab_pin.sym} 1240 1060 0 1 {name=l_MSN3p_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 1060 0 0 {name=MSP3p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 1090 0 1 {name=l_MSP3p_D lab=bp3}
C {lab_pin.sym} 1760 1060 0 0 {name=l_MSP3p_G lab=PHSB}
C {lab_pin.sym} 1800 1030 0 1 {name=l_MSP3p_S lab=INP}
C {lab_pin.sym} 1800 1060 0 1 {name=l_MSP3p_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1360 0 0 {name=MSN4p L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1330 0 1 {name=l_MSN4p_D lab=bp4}
C {lab_pin.sym} 80 1360 0 0 {name=l_MSN4p_G lab=PHS}
C {lab_pin.sym} 120 1390 0 1 {name=l_MSN4p_S lab=INP}
C {lab_pin.sym} 120 1360 0 1 {name=l_MSN4p_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 1360 0 0 {name=MSP4p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1390 0 1 {name=l_MSP4p_D lab=bp4}
C {lab_pin.sym} 640 1360 0 0 {name=l_MSP4p_G lab=PHSB}
C {lab_pin.sym} 680 1330 0 1 {name=l_MSP4p_S lab=INP}
C {lab_pin.sym} 680 1360 0 1 {name=l_MSP4p_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 1360 0 0 {name=MSN5p L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 1330 0 1 {name=l_MSN5p_D lab=bp5}
C {lab_pin.sym} 1200 1360 0 0 {name=l_MSN5p_G lab=PHS}
C {lab_pin.sym} 1240 1390 0 1 {name=l_MSN5p_S lab=INP}
C {lab_pin.sym} 1240 1360 0 1 {name=l_MSN5p_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 1360 0 0 {name=MSP5p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 1390 0 1 {name=l_MSP5p_D lab=bp5}
C {lab_pin.sym} 1760 1360 0 0 {name=l_MSP5p_G lab=PHSB}
C {lab_pin.sym} 1800 1330 0 1 {name=l_MSP5p_S lab=INP}
C {lab_pin.sym} 1800 1360 0 1 {name=l_MSP5p_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1660 0 0 {name=MSN6p L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1630 0 1 {name=l_MSN6p_D lab=bp6}
C {lab_pin.sym} 80 1660 0 0 {name=l_MSN6p_G lab=PHS}
C {lab_pin.sym} 120 1690 0 1 {name=l_MSN6p_S lab=INP}
C {lab_pin.sym} 120 1660 0 1 {name=l_MSN6p_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 1660 0 0 {name=MSP6p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1690 0 1 {name=l_MSP6p_D lab=bp6}
C {lab_pin.sym} 640 1660 0 0 {name=l_MSP6p_G lab=PHSB}
C {lab_pin.sym} 680 1630 0 1 {name=l_MSP6p_S lab=INP}
C {lab_pin.sym} 680 1660 0 1 {name=l_MSP6p_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 1660 0 0 {name=MSN7p L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 1630 0 1 {name=l_MSN7p_D lab=bp7}
C {lab_pin.sym} 1200 1660 0 0 {name=l_MSN7p_G lab=PHS}
C {lab_pin.sym} 1240 1690 0 1 {name=l_MSN7p_S lab=INP}
C {lab_pin.sym} 1240 1660 0 1 {name=l_MSN7p_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 1660 0 0 {name=MSP7p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 1690 0 1 {name=l_MSP7p_D lab=bp7}
C {lab_pin.sym} 1760 1660 0 0 {name=l_MSP7p_G lab=PHSB}
C {lab_pin.sym} 1800 1630 0 1 {name=l_MSP7p_S lab=INP}
C {lab_pin.sym} 1800 1660 0 1 {name=l_MSP7p_B lab=VDD}
T {flip and top-plate switches p} 0 1960 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2040 0 0 {name=MFNp L=0.15 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2010 0 1 {name=l_MFNp_D lab=bp0}
C {lab_pin.sym} 80 2040 0 0 {name=l_MFNp_G lab=PHA}
C {lab_pin.sym} 120 2070 0 1 {name=l_MFNp_S lab=OUTP}
C {lab_pin.sym} 120 2040 0 1 {name=l_MFNp_B lab=VSS}
T {inside the amplify loop, pole well above crossover} 210 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 2040 0 0 {name=MFPp L=0.35 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 2070 0 1 {name=l_MFPp_D lab=bp0}
C {lab_pin.sym} 640 2040 0 0 {name=l_MFPp_G lab=PHAB}
C {lab_pin.sym} 680 2010 0 1 {name=l_MFPp_S lab=OUTP}
C {lab_pin.sym} 680 2040 0 1 {name=l_MFPp_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 2040 0 0 {name=MTp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 2010 0 1 {name=l_MTp_D lab=TOPP}
C {lab_pin.sym} 1200 2040 0 0 {name=l_MTp_G lab=PHSE}
C {lab_pin.sym} 1240 2070 0 1 {name=l_MTp_S lab=VCMI}
C {lab_pin.sym} 1240 2040 0 1 {name=l_MTp_B lab=VSS}
T {VCMI at 0.6 V keeps a lone nmos fully on} 1330 2030 0 0 0.2 0.2 {}
C {capa.sym} 1780 2040 0 0 {name=Cwire_topp value=20f m=1}
C {lab_pin.sym} 1780 2010 0 0 {name=l_Cwire_topp_p lab=TOPP}
C {lab_pin.sym} 1780 2070 0 0 {name=l_Cwire_topp_m lab=VSS}
C {capa.sym} 100 2340 0 0 {name=Cwire_outp value=20f m=1}
C {lab_pin.sym} 100 2310 0 0 {name=l_Cwire_outp_p lab=OUTP}
C {lab_pin.sym} 100 2370 0 0 {name=l_Cwire_outp_m lab=VSS}
T {dac switches p} 0 2640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2720 0 0 {name=MRP1p L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2750 0 1 {name=l_MRP1p_D lab=bp1}
C {lab_pin.sym} 80 2720 0 0 {name=l_MRP1p_G lab=UPB1}
C {lab_pin.sym} 120 2690 0 1 {name=l_MRP1p_S lab=VREFP}
C {lab_pin.sym} 120 2720 0 1 {name=l_MRP1p_B lab=VDD}
T {low Vt, VREFP must pass at ss_cold} 210 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 2720 0 0 {name=MRN1p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 2690 0 1 {name=l_MRN1p_D lab=bp1}
C {lab_pin.sym} 640 2720 0 0 {name=l_MRN1p_G lab=DN1}
C {lab_pin.sym} 680 2750 0 1 {name=l_MRN1p_S lab=VREFN}
C {lab_pin.sym} 680 2720 0 1 {name=l_MRN1p_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 2720 0 0 {name=MMN1p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 2690 0 1 {name=l_MMN1p_D lab=bp1}
C {lab_pin.sym} 1200 2720 0 0 {name=l_MMN1p_G lab=Z1}
C {lab_pin.sym} 1240 2750 0 1 {name=l_MMN1p_S lab=VCM}
C {lab_pin.sym} 1240 2720 0 1 {name=l_MMN1p_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 2720 0 0 {name=MMP1p L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 2750 0 1 {name=l_MMP1p_D lab=bp1}
C {lab_pin.sym} 1760 2720 0 0 {name=l_MMP1p_G lab=ZB1}
C {lab_pin.sym} 1800 2690 0 1 {name=l_MMP1p_S lab=VCM}
C {lab_pin.sym} 1800 2720 0 1 {name=l_MMP1p_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 3020 0 0 {name=MRP2p L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 3050 0 1 {name=l_MRP2p_D lab=bp2}
C {lab_pin.sym} 80 3020 0 0 {name=l_MRP2p_G lab=UPB2}
C {lab_pin.sym} 120 2990 0 1 {name=l_MRP2p_S lab=VREFP}
C {lab_pin.sym} 120 3020 0 1 {name=l_MRP2p_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 3020 0 0 {name=MRN2p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 2990 0 1 {name=l_MRN2p_D lab=bp2}
C {lab_pin.sym} 640 3020 0 0 {name=l_MRN2p_G lab=DN2}
C {lab_pin.sym} 680 3050 0 1 {name=l_MRN2p_S lab=VREFN}
C {lab_pin.sym} 680 3020 0 1 {name=l_MRN2p_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 3020 0 0 {name=MMN2p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 2990 0 1 {name=l_MMN2p_D lab=bp2}
C {lab_pin.sym} 1200 3020 0 0 {name=l_MMN2p_G lab=Z2}
C {lab_pin.sym} 1240 3050 0 1 {name=l_MMN2p_S lab=VCM}
C {lab_pin.sym} 1240 3020 0 1 {name=l_MMN2p_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 3020 0 0 {name=MMP2p L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 3050 0 1 {name=l_MMP2p_D lab=bp2}
C {lab_pin.sym} 1760 3020 0 0 {name=l_MMP2p_G lab=ZB2}
C {lab_pin.sym} 1800 2990 0 1 {name=l_MMP2p_S lab=VCM}
C {lab_pin.sym} 1800 3020 0 1 {name=l_MMP2p_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 3320 0 0 {name=MRP3p L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 3350 0 1 {name=l_MRP3p_D lab=bp3}
C {lab_pin.sym} 80 3320 0 0 {name=l_MRP3p_G lab=UPB3}
C {lab_pin.sym} 120 3290 0 1 {name=l_MRP3p_S lab=VREFP}
C {lab_pin.sym} 120 3320 0 1 {name=l_MRP3p_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 3320 0 0 {name=MRN3p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 3290 0 1 {name=l_MRN3p_D lab=bp3}
C {lab_pin.sym} 640 3320 0 0 {name=l_MRN3p_G lab=DN3}
C {lab_pin.sym} 680 3350 0 1 {name=l_MRN3p_S lab=VREFN}
C {lab_pin.sym} 680 3320 0 1 {name=l_MRN3p_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 3320 0 0 {name=MMN3p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 3290 0 1 {name=l_MMN3p_D lab=bp3}
C {lab_pin.sym} 1200 3320 0 0 {name=l_MMN3p_G lab=Z3}
C {lab_pin.sym} 1240 3350 0 1 {name=l_MMN3p_S lab=VCM}
C {lab_pin.sym} 1240 3320 0 1 {name=l_MMN3p_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 3320 0 0 {name=MMP3p L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 3350 0 1 {name=l_MMP3p_D lab=bp3}
C {lab_pin.sym} 1760 3320 0 0 {name=l_MMP3p_G lab=ZB3}
C {lab_pin.sym} 1800 3290 0 1 {name=l_MMP3p_S lab=VCM}
C {lab_pin.sym} 1800 3320 0 1 {name=l_MMP3p_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 3620 0 0 {name=MRP4p L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 3650 0 1 {name=l_MRP4p_D lab=bp4}
C {lab_pin.sym} 80 3620 0 0 {name=l_MRP4p_G lab=UPB4}
C {lab_pin.sym} 120 3590 0 1 {name=l_MRP4p_S lab=VREFP}
C {lab_pin.sym} 120 3620 0 1 {name=l_MRP4p_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 3620 0 0 {name=MRN4p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 3590 0 1 {name=l_MRN4p_D lab=bp4}
C {lab_pin.sym} 640 3620 0 0 {name=l_MRN4p_G lab=DN4}
C {lab_pin.sym} 680 3650 0 1 {name=l_MRN4p_S lab=VREFN}
C {lab_pin.sym} 680 3620 0 1 {name=l_MRN4p_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 3620 0 0 {name=MMN4p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 3590 0 1 {name=l_MMN4p_D lab=bp4}
C {lab_pin.sym} 1200 3620 0 0 {name=l_MMN4p_G lab=Z4}
C {lab_pin.sym} 1240 3650 0 1 {name=l_MMN4p_S lab=VCM}
C {lab_pin.sym} 1240 3620 0 1 {name=l_MMN4p_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 3620 0 0 {name=MMP4p L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 3650 0 1 {name=l_MMP4p_D lab=bp4}
C {lab_pin.sym} 1760 3620 0 0 {name=l_MMP4p_G lab=ZB4}
C {lab_pin.sym} 1800 3590 0 1 {name=l_MMP4p_S lab=VCM}
C {lab_pin.sym} 1800 3620 0 1 {name=l_MMP4p_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 3920 0 0 {name=MRP5p L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 3950 0 1 {name=l_MRP5p_D lab=bp5}
C {lab_pin.sym} 80 3920 0 0 {name=l_MRP5p_G lab=UPB5}
C {lab_pin.sym} 120 3890 0 1 {name=l_MRP5p_S lab=VREFP}
C {lab_pin.sym} 120 3920 0 1 {name=l_MRP5p_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 3920 0 0 {name=MRN5p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 3890 0 1 {name=l_MRN5p_D lab=bp5}
C {lab_pin.sym} 640 3920 0 0 {name=l_MRN5p_G lab=DN5}
C {lab_pin.sym} 680 3950 0 1 {name=l_MRN5p_S lab=VREFN}
C {lab_pin.sym} 680 3920 0 1 {name=l_MRN5p_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 3920 0 0 {name=MMN5p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 3890 0 1 {name=l_MMN5p_D lab=bp5}
C {lab_pin.sym} 1200 3920 0 0 {name=l_MMN5p_G lab=Z5}
C {lab_pin.sym} 1240 3950 0 1 {name=l_MMN5p_S lab=VCM}
C {lab_pin.sym} 1240 3920 0 1 {name=l_MMN5p_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 3920 0 0 {name=MMP5p L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 3950 0 1 {name=l_MMP5p_D lab=bp5}
C {lab_pin.sym} 1760 3920 0 0 {name=l_MMP5p_G lab=ZB5}
C {lab_pin.sym} 1800 3890 0 1 {name=l_MMP5p_S lab=VCM}
C {lab_pin.sym} 1800 3920 0 1 {name=l_MMP5p_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 4220 0 0 {name=MRP6p L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 4250 0 1 {name=l_MRP6p_D lab=bp6}
C {lab_pin.sym} 80 4220 0 0 {name=l_MRP6p_G lab=UPB6}
C {lab_pin.sym} 120 4190 0 1 {name=l_MRP6p_S lab=VREFP}
C {lab_pin.sym} 120 4220 0 1 {name=l_MRP6p_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 4220 0 0 {name=MRN6p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 4190 0 1 {name=l_MRN6p_D lab=bp6}
C {lab_pin.sym} 640 4220 0 0 {name=l_MRN6p_G lab=DN6}
C {lab_pin.sym} 680 4250 0 1 {name=l_MRN6p_S lab=VREFN}
C {lab_pin.sym} 680 4220 0 1 {name=l_MRN6p_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 4220 0 0 {name=MMN6p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 4190 0 1 {name=l_MMN6p_D lab=bp6}
C {lab_pin.sym} 1200 4220 0 0 {name=l_MMN6p_G lab=Z6}
C {lab_pin.sym} 1240 4250 0 1 {name=l_MMN6p_S lab=VCM}
C {lab_pin.sym} 1240 4220 0 1 {name=l_MMN6p_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 4220 0 0 {name=MMP6p L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 4250 0 1 {name=l_MMP6p_D lab=bp6}
C {lab_pin.sym} 1760 4220 0 0 {name=l_MMP6p_G lab=ZB6}
C {lab_pin.sym} 1800 4190 0 1 {name=l_MMP6p_S lab=VCM}
C {lab_pin.sym} 1800 4220 0 1 {name=l_MMP6p_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 4520 0 0 {name=MRP7p L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 4550 0 1 {name=l_MRP7p_D lab=bp7}
C {lab_pin.sym} 80 4520 0 0 {name=l_MRP7p_G lab=UPB7}
C {lab_pin.sym} 120 4490 0 1 {name=l_MRP7p_S lab=VREFP}
C {lab_pin.sym} 120 4520 0 1 {name=l_MRP7p_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 4520 0 0 {name=MRN7p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 4490 0 1 {name=l_MRN7p_D lab=bp7}
C {lab_pin.sym} 640 4520 0 0 {name=l_MRN7p_G lab=DN7}
C {lab_pin.sym} 680 4550 0 1 {name=l_MRN7p_S lab=VREFN}
C {lab_pin.sym} 680 4520 0 1 {name=l_MRN7p_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 4520 0 0 {name=MMN7p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 4490 0 1 {name=l_MMN7p_D lab=bp7}
C {lab_pin.sym} 1200 4520 0 0 {name=l_MMN7p_G lab=Z7}
C {lab_pin.sym} 1240 4550 0 1 {name=l_MMN7p_S lab=VCM}
C {lab_pin.sym} 1240 4520 0 1 {name=l_MMN7p_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 4520 0 0 {name=MMP7p L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 4550 0 1 {name=l_MMP7p_D lab=bp7}
C {lab_pin.sym} 1760 4520 0 0 {name=l_MMP7p_G lab=ZB7}
C {lab_pin.sym} 1800 4490 0 1 {name=l_MMP7p_S lab=VCM}
C {lab_pin.sym} 1800 4520 0 1 {name=l_MMP7p_B lab=VDD}
T {unit caps n} 0 4820 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 4900 0 0 {name=C0n model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 4870 0 0 {name=l_C0n_c0 lab=TOPN}
C {lab_pin.sym} 100 4930 0 0 {name=l_C0n_c1 lab=bn0}
T {0.1 pF unit, top plate on the summing node} 210 4890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 4900 0 0 {name=C1n model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 4870 0 0 {name=l_C1n_c0 lab=TOPN}
C {lab_pin.sym} 660 4930 0 0 {name=l_C1n_c1 lab=bn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 4900 0 0 {name=C2n model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 4870 0 0 {name=l_C2n_c0 lab=TOPN}
C {lab_pin.sym} 1220 4930 0 0 {name=l_C2n_c1 lab=bn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 4900 0 0 {name=C3n model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 4870 0 0 {name=l_C3n_c0 lab=TOPN}
C {lab_pin.sym} 1780 4930 0 0 {name=l_C3n_c1 lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 5200 0 0 {name=C4n model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 5170 0 0 {name=l_C4n_c0 lab=TOPN}
C {lab_pin.sym} 100 5230 0 0 {name=l_C4n_c1 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 5200 0 0 {name=C5n model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 5170 0 0 {name=l_C5n_c0 lab=TOPN}
C {lab_pin.sym} 660 5230 0 0 {name=l_C5n_c1 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 5200 0 0 {name=C6n model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 5170 0 0 {name=l_C6n_c0 lab=TOPN}
C {lab_pin.sym} 1220 5230 0 0 {name=l_C6n_c1 lab=bn6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 5200 0 0 {name=C7n model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 5170 0 0 {name=l_C7n_c0 lab=TOPN}
C {lab_pin.sym} 1780 5230 0 0 {name=l_C7n_c1 lab=bn7}
T {sampling switches n} 0 5500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 5580 0 0 {name=MSN0n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 5550 0 1 {name=l_MSN0n_D lab=bn0}
C {lab_pin.sym} 80 5580 0 0 {name=l_MSN0n_G lab=PHS}
C {lab_pin.sym} 120 5610 0 1 {name=l_MSN0n_S lab=INN}
C {lab_pin.sym} 120 5580 0 1 {name=l_MSN0n_B lab=VSS}
T {PH1 phase, tracks within a few ns of the 47 ns phase} 210 5570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 5580 0 0 {name=MSP0n L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 5610 0 1 {name=l_MSP0n_D lab=bn0}
C {lab_pin.sym} 640 5580 0 0 {name=l_MSP0n_G lab=PHSB}
C {lab_pin.sym} 680 5550 0 1 {name=l_MSP0n_S lab=INN}
C {lab_pin.sym} 680 5580 0 1 {name=l_MSP0n_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 5580 0 0 {name=MSN1n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 5550 0 1 {name=l_MSN1n_D lab=bn1}
C {lab_pin.sym} 1200 5580 0 0 {name=l_MSN1n_G lab=PHS}
C {lab_pin.sym} 1240 5610 0 1 {name=l_MSN1n_S lab=INN}
C {lab_pin.sym} 1240 5580 0 1 {name=l_MSN1n_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 5580 0 0 {name=MSP1n L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 5610 0 1 {name=l_MSP1n_D lab=bn1}
C {lab_pin.sym} 1760 5580 0 0 {name=l_MSP1n_G lab=PHSB}
C {lab_pin.sym} 1800 5550 0 1 {name=l_MSP1n_S lab=INN}
C {lab_pin.sym} 1800 5580 0 1 {name=l_MSP1n_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 5880 0 0 {name=MSN2n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 5850 0 1 {name=l_MSN2n_D lab=bn2}
C {lab_pin.sym} 80 5880 0 0 {name=l_MSN2n_G lab=PHS}
C {lab_pin.sym} 120 5910 0 1 {name=l_MSN2n_S lab=INN}
C {lab_pin.sym} 120 5880 0 1 {name=l_MSN2n_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 5880 0 0 {name=MSP2n L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 5910 0 1 {name=l_MSP2n_D lab=bn2}
C {lab_pin.sym} 640 5880 0 0 {name=l_MSP2n_G lab=PHSB}
C {lab_pin.sym} 680 5850 0 1 {name=l_MSP2n_S lab=INN}
C {lab_pin.sym} 680 5880 0 1 {name=l_MSP2n_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 5880 0 0 {name=MSN3n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 5850 0 1 {name=l_MSN3n_D lab=bn3}
C {lab_pin.sym} 1200 5880 0 0 {name=l_MSN3n_G lab=PHS}
C {lab_pin.sym} 1240 5910 0 1 {name=l_MSN3n_S lab=INN}
C {lab_pin.sym} 1240 5880 0 1 {name=l_MSN3n_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 5880 0 0 {name=MSP3n L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 5910 0 1 {name=l_MSP3n_D lab=bn3}
C {lab_pin.sym} 1760 5880 0 0 {name=l_MSP3n_G lab=PHSB}
C {lab_pin.sym} 1800 5850 0 1 {name=l_MSP3n_S lab=INN}
C {lab_pin.sym} 1800 5880 0 1 {name=l_MSP3n_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 6180 0 0 {name=MSN4n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 6150 0 1 {name=l_MSN4n_D lab=bn4}
C {lab_pin.sym} 80 6180 0 0 {name=l_MSN4n_G lab=PHS}
C {lab_pin.sym} 120 6210 0 1 {name=l_MSN4n_S lab=INN}
C {lab_pin.sym} 120 6180 0 1 {name=l_MSN4n_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 6180 0 0 {name=MSP4n L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 6210 0 1 {name=l_MSP4n_D lab=bn4}
C {lab_pin.sym} 640 6180 0 0 {name=l_MSP4n_G lab=PHSB}
C {lab_pin.sym} 680 6150 0 1 {name=l_MSP4n_S lab=INN}
C {lab_pin.sym} 680 6180 0 1 {name=l_MSP4n_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 6180 0 0 {name=MSN5n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 6150 0 1 {name=l_MSN5n_D lab=bn5}
C {lab_pin.sym} 1200 6180 0 0 {name=l_MSN5n_G lab=PHS}
C {lab_pin.sym} 1240 6210 0 1 {name=l_MSN5n_S lab=INN}
C {lab_pin.sym} 1240 6180 0 1 {name=l_MSN5n_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 6180 0 0 {name=MSP5n L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 6210 0 1 {name=l_MSP5n_D lab=bn5}
C {lab_pin.sym} 1760 6180 0 0 {name=l_MSP5n_G lab=PHSB}
C {lab_pin.sym} 1800 6150 0 1 {name=l_MSP5n_S lab=INN}
C {lab_pin.sym} 1800 6180 0 1 {name=l_MSP5n_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 6480 0 0 {name=MSN6n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 6450 0 1 {name=l_MSN6n_D lab=bn6}
C {lab_pin.sym} 80 6480 0 0 {name=l_MSN6n_G lab=PHS}
C {lab_pin.sym} 120 6510 0 1 {name=l_MSN6n_S lab=INN}
C {lab_pin.sym} 120 6480 0 1 {name=l_MSN6n_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 6480 0 0 {name=MSP6n L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 6510 0 1 {name=l_MSP6n_D lab=bn6}
C {lab_pin.sym} 640 6480 0 0 {name=l_MSP6n_G lab=PHSB}
C {lab_pin.sym} 680 6450 0 1 {name=l_MSP6n_S lab=INN}
C {lab_pin.sym} 680 6480 0 1 {name=l_MSP6n_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 6480 0 0 {name=MSN7n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 6450 0 1 {name=l_MSN7n_D lab=bn7}
C {lab_pin.sym} 1200 6480 0 0 {name=l_MSN7n_G lab=PHS}
C {lab_pin.sym} 1240 6510 0 1 {name=l_MSN7n_S lab=INN}
C {lab_pin.sym} 1240 6480 0 1 {name=l_MSN7n_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 6480 0 0 {name=MSP7n L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 6510 0 1 {name=l_MSP7n_D lab=bn7}
C {lab_pin.sym} 1760 6480 0 0 {name=l_MSP7n_G lab=PHSB}
C {lab_pin.sym} 1800 6450 0 1 {name=l_MSP7n_S lab=INN}
C {lab_pin.sym} 1800 6480 0 1 {name=l_MSP7n_B lab=VDD}
T {flip and top-plate switches n} 0 6780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 6860 0 0 {name=MFNn L=0.15 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 6830 0 1 {name=l_MFNn_D lab=bn0}
C {lab_pin.sym} 80 6860 0 0 {name=l_MFNn_G lab=PHA}
C {lab_pin.sym} 120 6890 0 1 {name=l_MFNn_S lab=OUTN}
C {lab_pin.sym} 120 6860 0 1 {name=l_MFNn_B lab=VSS}
T {inside the amplify loop, pole well above crossover} 210 6850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 6860 0 0 {name=MFPn L=0.35 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 6890 0 1 {name=l_MFPn_D lab=bn0}
C {lab_pin.sym} 640 6860 0 0 {name=l_MFPn_G lab=PHAB}
C {lab_pin.sym} 680 6830 0 1 {name=l_MFPn_S lab=OUTN}
C {lab_pin.sym} 680 6860 0 1 {name=l_MFPn_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 6860 0 0 {name=MTn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 6830 0 1 {name=l_MTn_D lab=TOPN}
C {lab_pin.sym} 1200 6860 0 0 {name=l_MTn_G lab=PHSE}
C {lab_pin.sym} 1240 6890 0 1 {name=l_MTn_S lab=VCMI}
C {lab_pin.sym} 1240 6860 0 1 {name=l_MTn_B lab=VSS}
T {VCMI at 0.6 V keeps a lone nmos fully on} 1330 6850 0 0 0.2 0.2 {}
C {capa.sym} 1780 6860 0 0 {name=Cwire_topn value=20f m=1}
C {lab_pin.sym} 1780 6830 0 0 {name=l_Cwire_topn_p lab=TOPN}
C {lab_pin.sym} 1780 6890 0 0 {name=l_Cwire_topn_m lab=VSS}
C {capa.sym} 100 7160 0 0 {name=Cwire_outn value=20f m=1}
C {lab_pin.sym} 100 7130 0 0 {name=l_Cwire_outn_p lab=OUTN}
C {lab_pin.sym} 100 7190 0 0 {name=l_Cwire_outn_m lab=VSS}
T {dac switches n} 0 7460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 7540 0 0 {name=MRP1n L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 7570 0 1 {name=l_MRP1n_D lab=bn1}
C {lab_pin.sym} 80 7540 0 0 {name=l_MRP1n_G lab=DNB1}
C {lab_pin.sym} 120 7510 0 1 {name=l_MRP1n_S lab=VREFP}
C {lab_pin.sym} 120 7540 0 1 {name=l_MRP1n_B lab=VDD}
T {low Vt, VREFP must pass at ss_cold} 210 7530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 7540 0 0 {name=MRN1n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 7510 0 1 {name=l_MRN1n_D lab=bn1}
C {lab_pin.sym} 640 7540 0 0 {name=l_MRN1n_G lab=UP1}
C {lab_pin.sym} 680 7570 0 1 {name=l_MRN1n_S lab=VREFN}
C {lab_pin.sym} 680 7540 0 1 {name=l_MRN1n_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 7540 0 0 {name=MMN1n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 7510 0 1 {name=l_MMN1n_D lab=bn1}
C {lab_pin.sym} 1200 7540 0 0 {name=l_MMN1n_G lab=Z1}
C {lab_pin.sym} 1240 7570 0 1 {name=l_MMN1n_S lab=VCM}
C {lab_pin.sym} 1240 7540 0 1 {name=l_MMN1n_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 7540 0 0 {name=MMP1n L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 7570 0 1 {name=l_MMP1n_D lab=bn1}
C {lab_pin.sym} 1760 7540 0 0 {name=l_MMP1n_G lab=ZB1}
C {lab_pin.sym} 1800 7510 0 1 {name=l_MMP1n_S lab=VCM}
C {lab_pin.sym} 1800 7540 0 1 {name=l_MMP1n_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 7840 0 0 {name=MRP2n L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 7870 0 1 {name=l_MRP2n_D lab=bn2}
C {lab_pin.sym} 80 7840 0 0 {name=l_MRP2n_G lab=DNB2}
C {lab_pin.sym} 120 7810 0 1 {name=l_MRP2n_S lab=VREFP}
C {lab_pin.sym} 120 7840 0 1 {name=l_MRP2n_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 7840 0 0 {name=MRN2n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 7810 0 1 {name=l_MRN2n_D lab=bn2}
C {lab_pin.sym} 640 7840 0 0 {name=l_MRN2n_G lab=UP2}
C {lab_pin.sym} 680 7870 0 1 {name=l_MRN2n_S lab=VREFN}
C {lab_pin.sym} 680 7840 0 1 {name=l_MRN2n_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 7840 0 0 {name=MMN2n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 7810 0 1 {name=l_MMN2n_D lab=bn2}
C {lab_pin.sym} 1200 7840 0 0 {name=l_MMN2n_G lab=Z2}
C {lab_pin.sym} 1240 7870 0 1 {name=l_MMN2n_S lab=VCM}
C {lab_pin.sym} 1240 7840 0 1 {name=l_MMN2n_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 7840 0 0 {name=MMP2n L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 7870 0 1 {name=l_MMP2n_D lab=bn2}
C {lab_pin.sym} 1760 7840 0 0 {name=l_MMP2n_G lab=ZB2}
C {lab_pin.sym} 1800 7810 0 1 {name=l_MMP2n_S lab=VCM}
C {lab_pin.sym} 1800 7840 0 1 {name=l_MMP2n_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 8140 0 0 {name=MRP3n L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 8170 0 1 {name=l_MRP3n_D lab=bn3}
C {lab_pin.sym} 80 8140 0 0 {name=l_MRP3n_G lab=DNB3}
C {lab_pin.sym} 120 8110 0 1 {name=l_MRP3n_S lab=VREFP}
C {lab_pin.sym} 120 8140 0 1 {name=l_MRP3n_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 8140 0 0 {name=MRN3n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 8110 0 1 {name=l_MRN3n_D lab=bn3}
C {lab_pin.sym} 640 8140 0 0 {name=l_MRN3n_G lab=UP3}
C {lab_pin.sym} 680 8170 0 1 {name=l_MRN3n_S lab=VREFN}
C {lab_pin.sym} 680 8140 0 1 {name=l_MRN3n_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 8140 0 0 {name=MMN3n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 8110 0 1 {name=l_MMN3n_D lab=bn3}
C {lab_pin.sym} 1200 8140 0 0 {name=l_MMN3n_G lab=Z3}
C {lab_pin.sym} 1240 8170 0 1 {name=l_MMN3n_S lab=VCM}
C {lab_pin.sym} 1240 8140 0 1 {name=l_MMN3n_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 8140 0 0 {name=MMP3n L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 8170 0 1 {name=l_MMP3n_D lab=bn3}
C {lab_pin.sym} 1760 8140 0 0 {name=l_MMP3n_G lab=ZB3}
C {lab_pin.sym} 1800 8110 0 1 {name=l_MMP3n_S lab=VCM}
C {lab_pin.sym} 1800 8140 0 1 {name=l_MMP3n_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 8440 0 0 {name=MRP4n L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 8470 0 1 {name=l_MRP4n_D lab=bn4}
C {lab_pin.sym} 80 8440 0 0 {name=l_MRP4n_G lab=DNB4}
C {lab_pin.sym} 120 8410 0 1 {name=l_MRP4n_S lab=VREFP}
C {lab_pin.sym} 120 8440 0 1 {name=l_MRP4n_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 8440 0 0 {name=MRN4n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 8410 0 1 {name=l_MRN4n_D lab=bn4}
C {lab_pin.sym} 640 8440 0 0 {name=l_MRN4n_G lab=UP4}
C {lab_pin.sym} 680 8470 0 1 {name=l_MRN4n_S lab=VREFN}
C {lab_pin.sym} 680 8440 0 1 {name=l_MRN4n_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 8440 0 0 {name=MMN4n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 8410 0 1 {name=l_MMN4n_D lab=bn4}
C {lab_pin.sym} 1200 8440 0 0 {name=l_MMN4n_G lab=Z4}
C {lab_pin.sym} 1240 8470 0 1 {name=l_MMN4n_S lab=VCM}
C {lab_pin.sym} 1240 8440 0 1 {name=l_MMN4n_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 8440 0 0 {name=MMP4n L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 8470 0 1 {name=l_MMP4n_D lab=bn4}
C {lab_pin.sym} 1760 8440 0 0 {name=l_MMP4n_G lab=ZB4}
C {lab_pin.sym} 1800 8410 0 1 {name=l_MMP4n_S lab=VCM}
C {lab_pin.sym} 1800 8440 0 1 {name=l_MMP4n_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 8740 0 0 {name=MRP5n L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 8770 0 1 {name=l_MRP5n_D lab=bn5}
C {lab_pin.sym} 80 8740 0 0 {name=l_MRP5n_G lab=DNB5}
C {lab_pin.sym} 120 8710 0 1 {name=l_MRP5n_S lab=VREFP}
C {lab_pin.sym} 120 8740 0 1 {name=l_MRP5n_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 8740 0 0 {name=MRN5n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 8710 0 1 {name=l_MRN5n_D lab=bn5}
C {lab_pin.sym} 640 8740 0 0 {name=l_MRN5n_G lab=UP5}
C {lab_pin.sym} 680 8770 0 1 {name=l_MRN5n_S lab=VREFN}
C {lab_pin.sym} 680 8740 0 1 {name=l_MRN5n_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 8740 0 0 {name=MMN5n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 8710 0 1 {name=l_MMN5n_D lab=bn5}
C {lab_pin.sym} 1200 8740 0 0 {name=l_MMN5n_G lab=Z5}
C {lab_pin.sym} 1240 8770 0 1 {name=l_MMN5n_S lab=VCM}
C {lab_pin.sym} 1240 8740 0 1 {name=l_MMN5n_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 8740 0 0 {name=MMP5n L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 8770 0 1 {name=l_MMP5n_D lab=bn5}
C {lab_pin.sym} 1760 8740 0 0 {name=l_MMP5n_G lab=ZB5}
C {lab_pin.sym} 1800 8710 0 1 {name=l_MMP5n_S lab=VCM}
C {lab_pin.sym} 1800 8740 0 1 {name=l_MMP5n_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 9040 0 0 {name=MRP6n L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 9070 0 1 {name=l_MRP6n_D lab=bn6}
C {lab_pin.sym} 80 9040 0 0 {name=l_MRP6n_G lab=DNB6}
C {lab_pin.sym} 120 9010 0 1 {name=l_MRP6n_S lab=VREFP}
C {lab_pin.sym} 120 9040 0 1 {name=l_MRP6n_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 9040 0 0 {name=MRN6n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 9010 0 1 {name=l_MRN6n_D lab=bn6}
C {lab_pin.sym} 640 9040 0 0 {name=l_MRN6n_G lab=UP6}
C {lab_pin.sym} 680 9070 0 1 {name=l_MRN6n_S lab=VREFN}
C {lab_pin.sym} 680 9040 0 1 {name=l_MRN6n_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 9040 0 0 {name=MMN6n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 9010 0 1 {name=l_MMN6n_D lab=bn6}
C {lab_pin.sym} 1200 9040 0 0 {name=l_MMN6n_G lab=Z6}
C {lab_pin.sym} 1240 9070 0 1 {name=l_MMN6n_S lab=VCM}
C {lab_pin.sym} 1240 9040 0 1 {name=l_MMN6n_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 9040 0 0 {name=MMP6n L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 9070 0 1 {name=l_MMP6n_D lab=bn6}
C {lab_pin.sym} 1760 9040 0 0 {name=l_MMP6n_G lab=ZB6}
C {lab_pin.sym} 1800 9010 0 1 {name=l_MMP6n_S lab=VCM}
C {lab_pin.sym} 1800 9040 0 1 {name=l_MMP6n_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 9340 0 0 {name=MRP7n L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 9370 0 1 {name=l_MRP7n_D lab=bn7}
C {lab_pin.sym} 80 9340 0 0 {name=l_MRP7n_G lab=DNB7}
C {lab_pin.sym} 120 9310 0 1 {name=l_MRP7n_S lab=VREFP}
C {lab_pin.sym} 120 9340 0 1 {name=l_MRP7n_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 9340 0 0 {name=MRN7n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 9310 0 1 {name=l_MRN7n_D lab=bn7}
C {lab_pin.sym} 640 9340 0 0 {name=l_MRN7n_G lab=UP7}
C {lab_pin.sym} 680 9370 0 1 {name=l_MRN7n_S lab=VREFN}
C {lab_pin.sym} 680 9340 0 1 {name=l_MRN7n_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 9340 0 0 {name=MMN7n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 9310 0 1 {name=l_MMN7n_D lab=bn7}
C {lab_pin.sym} 1200 9340 0 0 {name=l_MMN7n_G lab=Z7}
C {lab_pin.sym} 1240 9370 0 1 {name=l_MMN7n_S lab=VCM}
C {lab_pin.sym} 1240 9340 0 1 {name=l_MMN7n_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 9340 0 0 {name=MMP7n L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 9370 0 1 {name=l_MMP7n_D lab=bn7}
C {lab_pin.sym} 1760 9340 0 0 {name=l_MMP7n_G lab=ZB7}
C {lab_pin.sym} 1800 9310 0 1 {name=l_MMP7n_S lab=VCM}
C {lab_pin.sym} 1800 9340 0 1 {name=l_MMP7n_B lab=VDD}
