v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {generated from xschem/src/comparator.spice by tools/spice_to_xschem.py} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=INP}
C {iopin.sym} -300 40 0 0 {name=p1 lab=INN}
C {iopin.sym} -300 80 0 0 {name=p2 lab=REFP}
C {iopin.sym} -300 120 0 0 {name=p3 lab=REFN}
C {iopin.sym} -300 160 0 0 {name=p4 lab=CLK}
C {iopin.sym} -300 200 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 240 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 320 0 0 {name=p8 lab=VSS}
T {signal pair} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 80 0 0 {name=MSP L=0.5 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l_MSP_D lab=dn}
C {lab_pin.sym} 80 80 0 0 {name=l_MSP_G lab=INP}
C {lab_pin.sym} 120 110 0 1 {name=l_MSP_S lab=sp}
C {lab_pin.sym} 120 80 0 1 {name=l_MSP_B lab=VSS}
T {low Vt, T2 at 0.676 V must conduct at ss_cold} 210 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 80 0 0 {name=MSN L=0.5 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 50 0 1 {name=l_MSN_D lab=dp}
C {lab_pin.sym} 640 80 0 0 {name=l_MSN_G lab=INN}
C {lab_pin.sym} 680 110 0 1 {name=l_MSN_S lab=sn}
C {lab_pin.sym} 680 80 0 1 {name=l_MSN_B lab=VSS}
T {low Vt, T2 at 0.676 V must conduct at ss_cold} 770 70 0 0 0.2 0.2 {}
T {reference pair} 0 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 460 0 0 {name=MRN L=0.5 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l_MRN_D lab=dn}
C {lab_pin.sym} 80 460 0 0 {name=l_MRN_G lab=REFN}
C {lab_pin.sym} 120 490 0 1 {name=l_MRN_S lab=rn}
C {lab_pin.sym} 120 460 0 1 {name=l_MRN_B lab=VSS}
T {same device as the signal pair} 210 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 460 0 0 {name=MRP L=0.5 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 430 0 1 {name=l_MRP_D lab=dp}
C {lab_pin.sym} 640 460 0 0 {name=l_MRP_G lab=REFP}
C {lab_pin.sym} 680 490 0 1 {name=l_MRP_S lab=rp}
C {lab_pin.sym} 680 460 0 1 {name=l_MRP_B lab=VSS}
T {same device as the signal pair} 770 450 0 0 0.2 0.2 {}
T {source degeneration} 0 760 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 100 840 0 0 {name=RSP W=2 L=29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 810 0 0 {name=l_RSP_P lab=sp}
C {lab_pin.sym} 100 870 0 0 {name=l_RSP_M lab=VSS}
C {lab_pin.sym} 80 840 0 0 {name=l_RSP_B lab=VSS}
T {4.9k flattens gm from T2 to T30} 210 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 840 0 0 {name=RSN W=2 L=29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 810 0 0 {name=l_RSN_P lab=sn}
C {lab_pin.sym} 660 870 0 0 {name=l_RSN_M lab=VSS}
C {lab_pin.sym} 640 840 0 0 {name=l_RSN_B lab=VSS}
T {4.9k flattens gm from T2 to T30} 770 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 840 0 0 {name=RRN W=2 L=29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 810 0 0 {name=l_RRN_P lab=rn}
C {lab_pin.sym} 1220 870 0 0 {name=l_RRN_M lab=VSS}
C {lab_pin.sym} 1200 840 0 0 {name=l_RRN_B lab=VSS}
T {4.9k flattens gm from T2 to T30} 1330 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 840 0 0 {name=RRP W=2 L=29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 810 0 0 {name=l_RRP_P lab=rp}
C {lab_pin.sym} 1780 870 0 0 {name=l_RRP_M lab=VSS}
C {lab_pin.sym} 1760 840 0 0 {name=l_RRP_B lab=VSS}
T {4.9k flattens gm from T2 to T30} 1890 830 0 0 0.2 0.2 {}
T {integration caps} 0 1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1220 0 0 {name=CIN model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1190 0 0 {name=l_CIN_c0 lab=fn}
C {lab_pin.sym} 100 1250 0 0 {name=l_CIN_c1 lab=VSS}
T {30 fF lets the degenerated sources settle before the latch fires} 210 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1220 0 0 {name=CIP model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 1190 0 0 {name=l_CIP_c0 lab=fp}
C {lab_pin.sym} 660 1250 0 0 {name=l_CIP_c1 lab=VSS}
T {30 fF lets the degenerated sources settle before the latch fires} 770 1210 0 0 0.2 0.2 {}
T {evaluation switches} 0 1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1600 0 0 {name=MEN L=0.5 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1570 0 1 {name=l_MEN_D lab=fn}
C {lab_pin.sym} 80 1600 0 0 {name=l_MEN_G lab=CLK}
C {lab_pin.sym} 120 1630 0 1 {name=l_MEN_S lab=dn}
C {lab_pin.sym} 120 1600 0 1 {name=l_MEN_B lab=VSS}
T {low Vt for matching, dn and dp stay at VSS in reset} 210 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1600 0 0 {name=MEP L=0.5 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1570 0 1 {name=l_MEP_D lab=fp}
C {lab_pin.sym} 640 1600 0 0 {name=l_MEP_G lab=CLK}
C {lab_pin.sym} 680 1630 0 1 {name=l_MEP_S lab=dp}
C {lab_pin.sym} 680 1600 0 1 {name=l_MEP_B lab=VSS}
T {low Vt for matching, dn and dp stay at VSS in reset} 770 1590 0 0 0.2 0.2 {}
T {latch} 0 1900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1980 0 0 {name=MNN L=0.5 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1950 0 1 {name=l_MNN_D lab=xn}
C {lab_pin.sym} 80 1980 0 0 {name=l_MNN_G lab=xp}
C {lab_pin.sym} 120 2010 0 1 {name=l_MNN_S lab=fn}
C {lab_pin.sym} 120 1980 0 1 {name=l_MNN_B lab=VSS}
T {refers 1:1 to the input, sized for matching} 210 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1980 0 0 {name=MNP L=0.5 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 1950 0 1 {name=l_MNP_D lab=xp}
C {lab_pin.sym} 640 1980 0 0 {name=l_MNP_G lab=xn}
C {lab_pin.sym} 680 2010 0 1 {name=l_MNP_S lab=fp}
C {lab_pin.sym} 680 1980 0 1 {name=l_MNP_B lab=VSS}
T {refers 1:1 to the input, sized for matching} 770 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1980 0 0 {name=MPN L=0.15 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 2010 0 1 {name=l_MPN_D lab=xn}
C {lab_pin.sym} 1200 1980 0 0 {name=l_MPN_G lab=xp}
C {lab_pin.sym} 1240 1950 0 1 {name=l_MPN_S lab=VDD}
C {lab_pin.sym} 1240 1980 0 1 {name=l_MPN_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1980 0 0 {name=MPP L=0.15 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2010 0 1 {name=l_MPP_D lab=xp}
C {lab_pin.sym} 1760 1980 0 0 {name=l_MPP_G lab=xn}
C {lab_pin.sym} 1800 1950 0 1 {name=l_MPP_S lab=VDD}
C {lab_pin.sym} 1800 1980 0 1 {name=l_MPP_B lab=VDD}
T {reset} 0 2280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2360 0 0 {name=MRXN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2390 0 1 {name=l_MRXN_D lab=xn}
C {lab_pin.sym} 80 2360 0 0 {name=l_MRXN_G lab=CLK}
C {lab_pin.sym} 120 2330 0 1 {name=l_MRXN_S lab=VDD}
C {lab_pin.sym} 120 2360 0 1 {name=l_MRXN_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 2360 0 0 {name=MRXP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2390 0 1 {name=l_MRXP_D lab=xp}
C {lab_pin.sym} 640 2360 0 0 {name=l_MRXP_G lab=CLK}
C {lab_pin.sym} 680 2330 0 1 {name=l_MRXP_S lab=VDD}
C {lab_pin.sym} 680 2360 0 1 {name=l_MRXP_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2360 0 0 {name=MRFN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 2390 0 1 {name=l_MRFN_D lab=fn}
C {lab_pin.sym} 1200 2360 0 0 {name=l_MRFN_G lab=CLK}
C {lab_pin.sym} 1240 2330 0 1 {name=l_MRFN_S lab=VDD}
C {lab_pin.sym} 1240 2360 0 1 {name=l_MRFN_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1780 2360 0 0 {name=MRFP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2390 0 1 {name=l_MRFP_D lab=fp}
C {lab_pin.sym} 1760 2360 0 0 {name=l_MRFP_G lab=CLK}
C {lab_pin.sym} 1800 2330 0 1 {name=l_MRFP_S lab=VDD}
C {lab_pin.sym} 1800 2360 0 1 {name=l_MRFP_B lab=VDD}
T {output buffers} 0 2660 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 100 2740 0 0 {name=XBN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 2740 0 0 {name=l_XBN_A lab=xn}
C {lab_pin.sym} 140 2740 0 1 {name=l_XBN_Y lab=set}
T {state-independent load, a NAND input would give hysteresis} 210 2730 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 660 2740 0 0 {name=XBP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 2740 0 0 {name=l_XBP_A lab=xp}
C {lab_pin.sym} 700 2740 0 1 {name=l_XBP_Y lab=clear}
T {state-independent load, a NAND input would give hysteresis} 770 2730 0 0 0.2 0.2 {}
T {set-reset latch} 0 3040 0 0 0.4 0.4 {}
C {sky130_stdcells/nor2_1.sym} 100 3120 0 0 {name=XSET VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 40 3100 0 0 {name=l_XSET_A lab=set}
C {lab_pin.sym} 40 3140 0 0 {name=l_XSET_B lab=OUTP}
C {lab_pin.sym} 160 3120 0 1 {name=l_XSET_Y lab=OUTN}
C {sky130_stdcells/nor2_1.sym} 660 3120 0 0 {name=XCLR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 3100 0 0 {name=l_XCLR_A lab=clear}
C {lab_pin.sym} 600 3140 0 0 {name=l_XCLR_B lab=OUTN}
C {lab_pin.sym} 720 3120 0 1 {name=l_XCLR_Y lab=OUTP}
