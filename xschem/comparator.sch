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
T {gain 5.5, 0.5 ns} 210 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 1220 0 0 {name=RLP W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 1190 0 0 {name=l_RLP_P lab=VDD}
C {lab_pin.sym} 660 1250 0 0 {name=l_RLP_M lab=dp}
C {lab_pin.sym} 640 1220 0 0 {name=l_RLP_B lab=VSS}
T {gain 5.5, 0.5 ns} 770 1210 0 0 0.2 0.2 {}
C {capa.sym} 1220 1220 0 0 {name=Cwire_dn value=3f m=1}
C {lab_pin.sym} 1220 1190 0 0 {name=l_Cwire_dn_p lab=dn}
C {lab_pin.sym} 1220 1250 0 0 {name=l_Cwire_dn_m lab=VSS}
C {capa.sym} 1780 1220 0 0 {name=Cwire_dp value=3f m=1}
C {lab_pin.sym} 1780 1190 0 0 {name=l_Cwire_dp_p lab=dp}
C {lab_pin.sym} 1780 1250 0 0 {name=l_Cwire_dp_m lab=VSS}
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
C {capa.sym} 100 2280 0 0 {name=Cwire_xn value=1f m=1}
C {lab_pin.sym} 100 2250 0 0 {name=l_Cwire_xn_p lab=xn}
C {lab_pin.sym} 100 2310 0 0 {name=l_Cwire_xn_m lab=VSS}
C {capa.sym} 660 2280 0 0 {name=Cwire_xp value=1f m=1}
C {lab_pin.sym} 660 2250 0 0 {name=l_Cwire_xp_p lab=xp}
C {lab_pin.sym} 660 2310 0 0 {name=l_Cwire_xp_m lab=VSS}
T {reset} 0 2580 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2660 0 0 {name=MRXN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2690 0 1 {name=l_MRXN_D lab=xn}
C {lab_pin.sym} 80 2660 0 0 {name=l_MRXN_G lab=CLK}
C {lab_pin.sym} 120 2630 0 1 {name=l_MRXN_S lab=VDD}
C {lab_pin.sym} 120 2660 0 1 {name=l_MRXN_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 2660 0 0 {name=MRXP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2690 0 1 {name=l_MRXP_D lab=xp}
C {lab_pin.sym} 640 2660 0 0 {name=l_MRXP_G lab=CLK}
C {lab_pin.sym} 680 2630 0 1 {name=l_MRXP_S lab=VDD}
C {lab_pin.sym} 680 2660 0 1 {name=l_MRXP_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2660 0 0 {name=MRFN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 2690 0 1 {name=l_MRFN_D lab=fn}
C {lab_pin.sym} 1200 2660 0 0 {name=l_MRFN_G lab=CLK}
C {lab_pin.sym} 1240 2630 0 1 {name=l_MRFN_S lab=VDD}
C {lab_pin.sym} 1240 2660 0 1 {name=l_MRFN_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1780 2660 0 0 {name=MRFP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2690 0 1 {name=l_MRFP_D lab=fp}
C {lab_pin.sym} 1760 2660 0 0 {name=l_MRFP_G lab=CLK}
C {lab_pin.sym} 1800 2630 0 1 {name=l_MRFP_S lab=VDD}
C {lab_pin.sym} 1800 2660 0 1 {name=l_MRFP_B lab=VDD}
T {output buffers} 0 2960 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 100 3040 0 0 {name=XBN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 3040 0 0 {name=l_XBN_A lab=xn}
C {lab_pin.sym} 140 3040 0 1 {name=l_XBN_Y lab=set}
T {state-independent load, a NAND input would give hysteresis} 210 3030 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 660 3040 0 0 {name=XBP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 3040 0 0 {name=l_XBP_A lab=xp}
C {lab_pin.sym} 700 3040 0 1 {name=l_XBP_Y lab=clear}
T {state-independent load, a NAND input would give hysteresis} 770 3030 0 0 0.2 0.2 {}
T {set-reset latch} 0 3340 0 0 0.4 0.4 {}
C {sky130_stdcells/nor2_1.sym} 100 3420 0 0 {name=XSET VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 40 3400 0 0 {name=l_XSET_A lab=set}
C {lab_pin.sym} 40 3440 0 0 {name=l_XSET_B lab=OUTP}
C {lab_pin.sym} 160 3420 0 1 {name=l_XSET_Y lab=OUTN}
C {sky130_stdcells/nor2_1.sym} 660 3420 0 0 {name=XCLR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 3400 0 0 {name=l_XCLR_A lab=clear}
C {lab_pin.sym} 600 3440 0 0 {name=l_XCLR_B lab=OUTN}
C {lab_pin.sym} 720 3420 0 1 {name=l_XCLR_Y lab=OUTP}
