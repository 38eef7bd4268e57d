v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VINP}
C {iopin.sym} -300 40 0 0 {name=p1 lab=VINN}
C {iopin.sym} -300 80 0 0 {name=p2 lab=TOPP}
C {iopin.sym} -300 120 0 0 {name=p3 lab=TOPN}
C {iopin.sym} -300 160 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -300 200 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -300 240 0 0 {name=p6 lab=VCMI}
C {iopin.sym} -300 280 0 0 {name=p7 lab=PH1}
C {iopin.sym} -300 320 0 0 {name=p8 lab=PH1B}
C {iopin.sym} -300 360 0 0 {name=p9 lab=PH1E}
C {iopin.sym} -300 400 0 0 {name=p10 lab=PH1EB}
C {iopin.sym} -300 440 0 0 {name=p11 lab=PH2}
C {iopin.sym} -300 480 0 0 {name=p12 lab=PH2B}
C {iopin.sym} -300 520 0 0 {name=p13 lab=VDD}
C {iopin.sym} -300 560 0 0 {name=p14 lab=VSS}
T {input switches} 0 0 0 0 0.4 0.4 {}
C {bootstrap_switch.sym} 100 80 0 0 {name=XBP}
C {lab_pin.sym} 0 -20 0 0 {name=l_XBP_IN lab=VINP}
C {lab_pin.sym} 200 -20 0 1 {name=l_XBP_OUT lab=BOTP}
C {lab_pin.sym} 0 0 0 0 {name=l_XBP_PH1 lab=PH1}
C {lab_pin.sym} 200 0 0 1 {name=l_XBP_PH1B lab=PH1B}
C {lab_pin.sym} 0 20 0 0 {name=l_XBP_VDD lab=VDD}
C {lab_pin.sym} 200 20 0 1 {name=l_XBP_VSS lab=VSS}
C {bootstrap_switch.sym} 660 80 0 0 {name=XBN}
C {lab_pin.sym} 560 -20 0 0 {name=l_XBN_IN lab=VINN}
C {lab_pin.sym} 760 -20 0 1 {name=l_XBN_OUT lab=BOTN}
C {lab_pin.sym} 560 0 0 0 {name=l_XBN_PH1 lab=PH1}
C {lab_pin.sym} 760 0 0 1 {name=l_XBN_PH1B lab=PH1B}
C {lab_pin.sym} 560 20 0 0 {name=l_XBN_VDD lab=VDD}
C {lab_pin.sym} 760 20 0 1 {name=l_XBN_VSS lab=VSS}
T {sampling capacitors p} 0 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 460 0 0 {name=CSP1 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 430 0 0 {name=l_CSP1_c0 lab=TOPP}
C {lab_pin.sym} 100 490 0 0 {name=l_CSP1_c1 lab=BOTP}
T {0.3 pF unit, bottom plate on the driven side} 210 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 460 0 0 {name=CSP2 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 430 0 0 {name=l_CSP2_c0 lab=TOPP}
C {lab_pin.sym} 660 490 0 0 {name=l_CSP2_c1 lab=BOTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 460 0 0 {name=CSP3 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l_CSP3_c0 lab=TOPP}
C {lab_pin.sym} 1220 490 0 0 {name=l_CSP3_c1 lab=BOTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 460 0 0 {name=CSP4 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 430 0 0 {name=l_CSP4_c0 lab=TOPP}
C {lab_pin.sym} 1780 490 0 0 {name=l_CSP4_c1 lab=BOTP}
T {sampling capacitors n} 0 760 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 840 0 0 {name=CSN1 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 810 0 0 {name=l_CSN1_c0 lab=TOPN}
C {lab_pin.sym} 100 870 0 0 {name=l_CSN1_c1 lab=BOTN}
T {0.3 pF unit, bottom plate on the driven side} 210 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 840 0 0 {name=CSN2 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l_CSN2_c0 lab=TOPN}
C {lab_pin.sym} 660 870 0 0 {name=l_CSN2_c1 lab=BOTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 840 0 0 {name=CSN3 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l_CSN3_c0 lab=TOPN}
C {lab_pin.sym} 1220 870 0 0 {name=l_CSN3_c1 lab=BOTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 840 0 0 {name=CSN4 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 810 0 0 {name=l_CSN4_c0 lab=TOPN}
C {lab_pin.sym} 1780 870 0 0 {name=l_CSN4_c1 lab=BOTN}
T {top-plate switches} 0 1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1220 0 0 {name=MTPN L=0.15 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1190 0 1 {name=l_MTPN_D lab=TOPP}
C {lab_pin.sym} 80 1220 0 0 {name=l_MTPN_G lab=PH1E}
C {lab_pin.sym} 120 1250 0 1 {name=l_MTPN_S lab=VCMI}
C {lab_pin.sym} 120 1220 0 1 {name=l_MTPN_B lab=VSS}
T {VCMI from 0.5 to 1.1 V} 210 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 1220 0 0 {name=MTPP L=0.35 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1250 0 1 {name=l_MTPP_D lab=TOPP}
C {lab_pin.sym} 640 1220 0 0 {name=l_MTPP_G lab=PH1EB}
C {lab_pin.sym} 680 1190 0 1 {name=l_MTPP_S lab=VCMI}
C {lab_pin.sym} 680 1220 0 1 {name=l_MTPP_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 1220 0 0 {name=MTNN L=0.15 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 1190 0 1 {name=l_MTNN_D lab=TOPN}
C {lab_pin.sym} 1200 1220 0 0 {name=l_MTNN_G lab=PH1E}
C {lab_pin.sym} 1240 1250 0 1 {name=l_MTNN_S lab=VCMI}
C {lab_pin.sym} 1240 1220 0 1 {name=l_MTNN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 1220 0 0 {name=MTNP L=0.35 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 1250 0 1 {name=l_MTNP_D lab=TOPN}
C {lab_pin.sym} 1760 1220 0 0 {name=l_MTNP_G lab=PH1EB}
C {lab_pin.sym} 1800 1190 0 1 {name=l_MTNP_S lab=VCMI}
C {lab_pin.sym} 1800 1220 0 1 {name=l_MTNP_B lab=VDD}
T {flip switches} 0 1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1600 0 0 {name=MFPN L=0.15 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1570 0 1 {name=l_MFPN_D lab=BOTP}
C {lab_pin.sym} 80 1600 0 0 {name=l_MFPN_G lab=PH2}
C {lab_pin.sym} 120 1630 0 1 {name=l_MFPN_S lab=OUTP}
C {lab_pin.sym} 120 1600 0 1 {name=l_MFPN_B lab=VSS}
T {at most 290 ohm from 0.6 to 1.2 V at ss_cold} 210 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 1600 0 0 {name=MFPP L=0.35 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1630 0 1 {name=l_MFPP_D lab=BOTP}
C {lab_pin.sym} 640 1600 0 0 {name=l_MFPP_G lab=PH2B}
C {lab_pin.sym} 680 1570 0 1 {name=l_MFPP_S lab=OUTP}
C {lab_pin.sym} 680 1600 0 1 {name=l_MFPP_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 1600 0 0 {name=MFNN L=0.15 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 1570 0 1 {name=l_MFNN_D lab=BOTN}
C {lab_pin.sym} 1200 1600 0 0 {name=l_MFNN_G lab=PH2}
C {lab_pin.sym} 1240 1630 0 1 {name=l_MFNN_S lab=OUTN}
C {lab_pin.sym} 1240 1600 0 1 {name=l_MFNN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 1600 0 0 {name=MFNP L=0.35 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 1630 0 1 {name=l_MFNP_D lab=BOTN}
C {lab_pin.sym} 1760 1600 0 0 {name=l_MFNP_G lab=PH2B}
C {lab_pin.sym} 1800 1570 0 1 {name=l_MFNP_S lab=OUTN}
C {lab_pin.sym} 1800 1600 0 1 {name=l_MFNP_B lab=VDD}
