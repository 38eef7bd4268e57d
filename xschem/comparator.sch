v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=INP}
C {iopin.sym} -300 40 0 0 {name=p1 lab=INN}
C {iopin.sym} -300 80 0 0 {name=p2 lab=REFP}
C {iopin.sym} -300 120 0 0 {name=p3 lab=REFN}
C {iopin.sym} -300 160 0 0 {name=p4 lab=CLK}
C {iopin.sym} -300 200 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 240 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 320 0 0 {name=p8 lab=VSS}
T {bias} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 100 80 0 0 {name=RB W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 50 0 0 {name=l_RB_P lab=VDD}
C {lab_pin.sym} 100 110 0 0 {name=l_RB_M lab=nb}
C {lab_pin.sym} 80 80 0 0 {name=l_RB_B lab=VSS}
T {about 3 uA from VDD less one Vgs, so the load drop tracks the loads} 210 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 80 0 0 {name=MB L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 50 0 1 {name=l_MB_D lab=nb}
C {lab_pin.sym} 640 80 0 0 {name=l_MB_G lab=nb}
C {lab_pin.sym} 680 110 0 1 {name=l_MB_S lab=VSS}
C {lab_pin.sym} 680 80 0 1 {name=l_MB_B lab=VSS}
T {quarter of one tail} 770 70 0 0 0.2 0.2 {}
T {preamp tails} 0 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 460 0 0 {name=MTA L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l_MTA_D lab=ta}
C {lab_pin.sym} 80 460 0 0 {name=l_MTA_G lab=nb}
C {lab_pin.sym} 120 490 0 1 {name=l_MTA_S lab=VSS}
C {lab_pin.sym} 120 460 0 1 {name=l_MTA_B lab=VSS}
T {wide for a low Vdsat, a pair gated at T2 leaves it 80 mV at ss_cold} 210 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 460 0 0 {name=MTB L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 430 0 1 {name=l_MTB_D lab=tb}
C {lab_pin.sym} 640 460 0 0 {name=l_MTB_G lab=nb}
C {lab_pin.sym} 680 490 0 1 {name=l_MTB_S lab=VSS}
C {lab_pin.sym} 680 460 0 1 {name=l_MTB_B lab=VSS}
T {wide for a low Vdsat, a pair gated at T2 leaves it 80 mV at ss_cold} 770 450 0 0 0.2 0.2 {}
T {input pairs} 0 760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 840 0 0 {name=MAS L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l_MAS_D lab=dn}
C {lab_pin.sym} 80 840 0 0 {name=l_MAS_G lab=INP}
C {lab_pin.sym} 120 870 0 1 {name=l_MAS_S lab=ta}
C {lab_pin.sym} 120 840 0 1 {name=l_MAS_B lab=VSS}
T {low Vt for T2 at ss_cold, at balance with REFP at the threshold} 210 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 840 0 0 {name=MAR L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 810 0 1 {name=l_MAR_D lab=dp}
C {lab_pin.sym} 640 840 0 0 {name=l_MAR_G lab=REFP}
C {lab_pin.sym} 680 870 0 1 {name=l_MAR_S lab=ta}
C {lab_pin.sym} 680 840 0 1 {name=l_MAR_B lab=VSS}
T {same device as the signal input} 770 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 840 0 0 {name=MBS L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 810 0 1 {name=l_MBS_D lab=dp}
C {lab_pin.sym} 1200 840 0 0 {name=l_MBS_G lab=INN}
C {lab_pin.sym} 1240 870 0 1 {name=l_MBS_S lab=tb}
C {lab_pin.sym} 1240 840 0 1 {name=l_MBS_B lab=VSS}
T {own tail, so the common-mode gap to the ladder drops out} 1330 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 840 0 0 {name=MBR L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 810 0 1 {name=l_MBR_D lab=dn}
C {lab_pin.sym} 1760 840 0 0 {name=l_MBR_G lab=REFN}
C {lab_pin.sym} 1800 870 0 1 {name=l_MBR_S lab=tb}
C {lab_pin.sym} 1800 840 0 1 {name=l_MBR_B lab=VSS}
T {same device as the signal input} 1890 830 0 0 0.2 0.2 {}
T {preamp loads} 0 1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 100 1220 0 0 {name=RLN W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1190 0 0 {name=l_RLN_P lab=VDD}
C {lab_pin.sym} 100 1250 0 0 {name=l_RLN_M lab=dn}
C {lab_pin.sym} 80 1220 0 0 {name=l_RLN_B lab=VSS}
T {gain 3.7 with RX, settles in 0.5 ns} 210 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 1220 0 0 {name=RLP W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 1190 0 0 {name=l_RLP_P lab=VDD}
C {lab_pin.sym} 660 1250 0 0 {name=l_RLP_M lab=dp}
C {lab_pin.sym} 640 1220 0 0 {name=l_RLP_B lab=VSS}
T {gain 3.7 with RX, settles in 0.5 ns} 770 1210 0 0 0.2 0.2 {}
C {capa.sym} 1220 1220 0 0 {name=Cwire_dn value=3f m=1}
C {lab_pin.sym} 1220 1190 0 0 {name=l_Cwire_dn_p lab=dn}
C {lab_pin.sym} 1220 1250 0 0 {name=l_Cwire_dn_m lab=VSS}
C {capa.sym} 1780 1220 0 0 {name=Cwire_dp value=3f m=1}
C {lab_pin.sym} 1780 1190 0 0 {name=l_Cwire_dp_p lab=dp}
C {lab_pin.sym} 1780 1250 0 0 {name=l_Cwire_dp_m lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 1400 0 0 {name=RX W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1370 0 0 {name=l_RX_P lab=dp}
C {lab_pin.sym} 100 1430 0 0 {name=l_RX_M lab=dn}
C {lab_pin.sym} 80 1400 0 0 {name=l_RX_B lab=VSS}
T {four loads long, so an output far from balance stays 0.25 V under VDD and the latch reset cannot lift it past VDD; gain 3.7} 210 1390 0 0 0.2 0.2 {}
T {latch input} 0 1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1600 0 0 {name=MT L=0.15 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1570 0 1 {name=l_MT_D lab=tail}
C {lab_pin.sym} 80 1600 0 0 {name=l_MT_G lab=CLK}
C {lab_pin.sym} 120 1630 0 1 {name=l_MT_S lab=VSS}
C {lab_pin.sym} 120 1600 0 1 {name=l_MT_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 1600 0 0 {name=MIN L=0.3 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1570 0 1 {name=l_MIN_D lab=fn}
C {lab_pin.sym} 640 1600 0 0 {name=l_MIN_G lab=dp}
C {lab_pin.sym} 680 1630 0 1 {name=l_MIN_S lab=tail}
C {lab_pin.sym} 680 1600 0 1 {name=l_MIN_B lab=VSS}
T {longer than minimum for matching} 770 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1600 0 0 {name=MIP L=0.3 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1570 0 1 {name=l_MIP_D lab=fp}
C {lab_pin.sym} 1200 1600 0 0 {name=l_MIP_G lab=dn}
C {lab_pin.sym} 1240 1630 0 1 {name=l_MIP_S lab=tail}
C {lab_pin.sym} 1240 1600 0 1 {name=l_MIP_B lab=VSS}
T {longer than minimum for matching} 1330 1590 0 0 0.2 0.2 {}
T {latch} 0 1900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1980 0 0 {name=MNN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1950 0 1 {name=l_MNN_D lab=xn}
C {lab_pin.sym} 80 1980 0 0 {name=l_MNN_G lab=xp}
C {lab_pin.sym} 120 2010 0 1 {name=l_MNN_S lab=fn}
C {lab_pin.sym} 120 1980 0 1 {name=l_MNN_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 1980 0 0 {name=MNP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1950 0 1 {name=l_MNP_D lab=xp}
C {lab_pin.sym} 640 1980 0 0 {name=l_MNP_G lab=xn}
C {lab_pin.sym} 680 2010 0 1 {name=l_MNP_S lab=fp}
C {lab_pin.sym} 680 1980 0 1 {name=l_MNP_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1980 0 0 {name=MPN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 2010 0 1 {name=l_MPN_D lab=xn}
C {lab_pin.sym} 1200 1980 0 0 {name=l_MPN_G lab=xp}
C {lab_pin.sym} 1240 1950 0 1 {name=l_MPN_S lab=VDD}
C {lab_pin.sym} 1240 1980 0 1 {name=l_MPN_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1980 0 0 {name=MPP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2010 0 1 {name=l_MPP_D lab=xp}
C {lab_pin.sym} 1760 1980 0 0 {name=l_MPP_G lab=xn}
C {lab_pin.sym} 1800 1950 0 1 {name=l_MPP_S lab=VDD}
C {lab_pin.sym} 1800 1980 0 1 {name=l_MPP_B lab=VDD}
C {capa.sym} 100 2280 0 0 {name=Cwire_xn value=2f m=1}
C {lab_pin.sym} 100 2250 0 0 {name=l_Cwire_xn_p lab=xn}
C {lab_pin.sym} 100 2310 0 0 {name=l_Cwire_xn_m lab=VSS}
T {route to the buffer and the cross-coupled gates} 210 2270 0 0 0.2 0.2 {}
C {capa.sym} 660 2280 0 0 {name=Cwire_xp value=2f m=1}
C {lab_pin.sym} 660 2250 0 0 {name=l_Cwire_xp_p lab=xp}
C {lab_pin.sym} 660 2310 0 0 {name=l_Cwire_xp_m lab=VSS}
T {reset} 0 2580 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2660 0 0 {name=MRXN L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2690 0 1 {name=l_MRXN_D lab=xn}
C {lab_pin.sym} 80 2660 0 0 {name=l_MRXN_G lab=CLK}
C {lab_pin.sym} 120 2630 0 1 {name=l_MRXN_S lab=VDD}
C {lab_pin.sym} 120 2660 0 1 {name=l_MRXN_B lab=VDD}
T {narrow, so less channel charge lands on xn and xp past VDD as CLK rises} 210 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 2660 0 0 {name=MRXP L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2690 0 1 {name=l_MRXP_D lab=xp}
C {lab_pin.sym} 640 2660 0 0 {name=l_MRXP_G lab=CLK}
C {lab_pin.sym} 680 2630 0 1 {name=l_MRXP_S lab=VDD}
C {lab_pin.sym} 680 2660 0 1 {name=l_MRXP_B lab=VDD}
T {fn and fp have no reset device: they precharge through MNN and MNP, so the reset edge lifts the tail less} 1330 2650 0 0 0.2 0.2 {}
T {output buffers} 0 2960 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3040 0 0 {name=MBNN L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3010 0 1 {name=l_MBNN_D lab=set}
C {lab_pin.sym} 80 3040 0 0 {name=l_MBNN_G lab=xn}
C {lab_pin.sym} 120 3070 0 1 {name=l_MBNN_S lab=VSS}
C {lab_pin.sym} 120 3040 0 1 {name=l_MBNN_B lab=VSS}
T {state-independent load, a NAND input would give hysteresis} 210 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 3040 0 0 {name=MBNP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3070 0 1 {name=l_MBNP_D lab=set}
C {lab_pin.sym} 640 3040 0 0 {name=l_MBNP_G lab=xn}
C {lab_pin.sym} 680 3010 0 1 {name=l_MBNP_S lab=VDD}
C {lab_pin.sym} 680 3040 0 1 {name=l_MBNP_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1220 3040 0 0 {name=MBPN L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 3010 0 1 {name=l_MBPN_D lab=clear}
C {lab_pin.sym} 1200 3040 0 0 {name=l_MBPN_G lab=xp}
C {lab_pin.sym} 1240 3070 0 1 {name=l_MBPN_S lab=VSS}
C {lab_pin.sym} 1240 3040 0 1 {name=l_MBPN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1780 3040 0 0 {name=MBPP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 3070 0 1 {name=l_MBPP_D lab=clear}
C {lab_pin.sym} 1760 3040 0 0 {name=l_MBPP_G lab=xp}
C {lab_pin.sym} 1800 3010 0 1 {name=l_MBPP_S lab=VDD}
C {lab_pin.sym} 1800 3040 0 1 {name=l_MBPP_B lab=VDD}
T {set-reset latch} 0 3340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3420 0 0 {name=MS L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3390 0 1 {name=l_MS_D lab=OUTN}
C {lab_pin.sym} 80 3420 0 0 {name=l_MS_G lab=set}
C {lab_pin.sym} 120 3450 0 1 {name=l_MS_S lab=VSS}
C {lab_pin.sym} 120 3420 0 1 {name=l_MS_B lab=VSS}
T {overrides the keeper; no series stack, so no inner node to kick past a rail} 210 3410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 3420 0 0 {name=MC L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3390 0 1 {name=l_MC_D lab=OUTP}
C {lab_pin.sym} 640 3420 0 0 {name=l_MC_G lab=clear}
C {lab_pin.sym} 680 3450 0 1 {name=l_MC_S lab=VSS}
C {lab_pin.sym} 680 3420 0 1 {name=l_MC_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 3720 0 0 {name=MKNN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3690 0 1 {name=l_MKNN_D lab=OUTN}
C {lab_pin.sym} 80 3720 0 0 {name=l_MKNN_G lab=OUTP}
C {lab_pin.sym} 120 3750 0 1 {name=l_MKNN_S lab=VSS}
C {lab_pin.sym} 120 3720 0 1 {name=l_MKNN_B lab=VSS}
T {keeper, weaker than MS and MC at ss_cold} 210 3710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 3720 0 0 {name=MKNP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3750 0 1 {name=l_MKNP_D lab=OUTN}
C {lab_pin.sym} 640 3720 0 0 {name=l_MKNP_G lab=OUTP}
C {lab_pin.sym} 680 3690 0 1 {name=l_MKNP_S lab=VDD}
C {lab_pin.sym} 680 3720 0 1 {name=l_MKNP_B lab=VDD}
T {minimum, so the rising output edge stays slow enough for the decoder stacks} 770 3710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 3720 0 0 {name=MKPN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 3690 0 1 {name=l_MKPN_D lab=OUTP}
C {lab_pin.sym} 1200 3720 0 0 {name=l_MKPN_G lab=OUTN}
C {lab_pin.sym} 1240 3750 0 1 {name=l_MKPN_S lab=VSS}
C {lab_pin.sym} 1240 3720 0 1 {name=l_MKPN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1780 3720 0 0 {name=MKPP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 3750 0 1 {name=l_MKPP_D lab=OUTP}
C {lab_pin.sym} 1760 3720 0 0 {name=l_MKPP_G lab=OUTN}
C {lab_pin.sym} 1800 3690 0 1 {name=l_MKPP_S lab=VDD}
C {lab_pin.sym} 1800 3720 0 1 {name=l_MKPP_B lab=VDD}
C {capa.sym} 100 4020 0 0 {name=Cwire_outp value=3f m=1}
C {lab_pin.sym} 100 3990 0 0 {name=l_Cwire_outp_p lab=OUTP}
C {lab_pin.sym} 100 4050 0 0 {name=l_Cwire_outp_m lab=VSS}
T {route to the DAC decoder and the correction logic} 210 4010 0 0 0.2 0.2 {}
C {capa.sym} 660 4020 0 0 {name=Cwire_outn value=3f m=1}
C {lab_pin.sym} 660 3990 0 0 {name=l_Cwire_outn_p lab=OUTN}
C {lab_pin.sym} 660 4050 0 0 {name=l_Cwire_outn_m lab=VSS}
