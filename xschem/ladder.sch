v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VREFP}
C {iopin.sym} -300 40 0 0 {name=p1 lab=VREFN}
C {iopin.sym} -300 80 0 0 {name=p2 lab=T1}
C {iopin.sym} -300 120 0 0 {name=p3 lab=T2}
C {iopin.sym} -300 160 0 0 {name=p4 lab=T3}
C {iopin.sym} -300 200 0 0 {name=p5 lab=T4}
C {iopin.sym} -300 240 0 0 {name=p6 lab=T5}
C {iopin.sym} -300 280 0 0 {name=p7 lab=T6}
C {iopin.sym} -300 320 0 0 {name=p8 lab=T7}
C {iopin.sym} -300 360 0 0 {name=p9 lab=T8}
C {iopin.sym} -300 400 0 0 {name=p10 lab=T9}
C {iopin.sym} -300 440 0 0 {name=p11 lab=T10}
C {iopin.sym} -300 480 0 0 {name=p12 lab=T11}
C {iopin.sym} -300 520 0 0 {name=p13 lab=T12}
C {iopin.sym} -300 560 0 0 {name=p14 lab=T13}
C {iopin.sym} -300 600 0 0 {name=p15 lab=T14}
C {iopin.sym} -300 640 0 0 {name=p16 lab=T15}
C {iopin.sym} -300 680 0 0 {name=p17 lab=T16}
C {iopin.sym} -300 720 0 0 {name=p18 lab=T17}
C {iopin.sym} -300 760 0 0 {name=p19 lab=T18}
C {iopin.sym} -300 800 0 0 {name=p20 lab=T19}
C {iopin.sym} -300 840 0 0 {name=p21 lab=T20}
C {iopin.sym} -300 880 0 0 {name=p22 lab=T21}
C {iopin.sym} -300 920 0 0 {name=p23 lab=T22}
C {iopin.sym} -300 960 0 0 {name=p24 lab=T23}
C {iopin.sym} -300 1000 0 0 {name=p25 lab=T24}
C {iopin.sym} -300 1040 0 0 {name=p26 lab=T25}
C {iopin.sym} -300 1080 0 0 {name=p27 lab=T26}
C {iopin.sym} -300 1120 0 0 {name=p28 lab=T27}
C {iopin.sym} -300 1160 0 0 {name=p29 lab=T28}
C {iopin.sym} -300 1200 0 0 {name=p30 lab=T29}
C {iopin.sym} -300 1240 0 0 {name=p31 lab=T30}
C {iopin.sym} -300 1280 0 0 {name=p32 lab=T31}
C {iopin.sym} -300 1320 0 0 {name=p33 lab=VSS}
T {segments} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 100 80 0 0 {name=R1 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 50 0 0 {name=l_R1_P lab=T1}
C {lab_pin.sym} 100 110 0 0 {name=l_R1_M lab=VREFN}
C {lab_pin.sym} 80 80 0 0 {name=l_R1_B lab=VSS}
T {500 ohm, 20 ohm of reference source shifts the outermost taps by 1 mV} 210 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 80 0 0 {name=R2 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 50 0 0 {name=l_R2_P lab=T2}
C {lab_pin.sym} 660 110 0 0 {name=l_R2_M lab=T1}
C {lab_pin.sym} 640 80 0 0 {name=l_R2_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 80 0 0 {name=R3 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 50 0 0 {name=l_R3_P lab=T3}
C {lab_pin.sym} 1220 110 0 0 {name=l_R3_M lab=T2}
C {lab_pin.sym} 1200 80 0 0 {name=l_R3_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1780 80 0 0 {name=R4 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 50 0 0 {name=l_R4_P lab=T4}
C {lab_pin.sym} 1780 110 0 0 {name=l_R4_M lab=T3}
C {lab_pin.sym} 1760 80 0 0 {name=l_R4_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 380 0 0 {name=R5 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 350 0 0 {name=l_R5_P lab=T5}
C {lab_pin.sym} 100 410 0 0 {name=l_R5_M lab=T4}
C {lab_pin.sym} 80 380 0 0 {name=l_R5_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 380 0 0 {name=R6 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 350 0 0 {name=l_R6_P lab=T6}
C {lab_pin.sym} 660 410 0 0 {name=l_R6_M lab=T5}
C {lab_pin.sym} 640 380 0 0 {name=l_R6_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 380 0 0 {name=R7 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 350 0 0 {name=l_R7_P lab=T7}
C {lab_pin.sym} 1220 410 0 0 {name=l_R7_M lab=T6}
C {lab_pin.sym} 1200 380 0 0 {name=l_R7_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1780 380 0 0 {name=R8 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 350 0 0 {name=l_R8_P lab=T8}
C {lab_pin.sym} 1780 410 0 0 {name=l_R8_M lab=T7}
C {lab_pin.sym} 1760 380 0 0 {name=l_R8_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 680 0 0 {name=R9 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 650 0 0 {name=l_R9_P lab=T9}
C {lab_pin.sym} 100 710 0 0 {name=l_R9_M lab=T8}
C {lab_pin.sym} 80 680 0 0 {name=l_R9_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 680 0 0 {name=R10 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 650 0 0 {name=l_R10_P lab=T10}
C {lab_pin.sym} 660 710 0 0 {name=l_R10_M lab=T9}
C {lab_pin.sym} 640 680 0 0 {name=l_R10_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 680 0 0 {name=R11 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 650 0 0 {name=l_R11_P lab=T11}
C {lab_pin.sym} 1220 710 0 0 {name=l_R11_M lab=T10}
C {lab_pin.sym} 1200 680 0 0 {name=l_R11_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1780 680 0 0 {name=R12 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 650 0 0 {name=l_R12_P lab=T12}
C {lab_pin.sym} 1780 710 0 0 {name=l_R12_M lab=T11}
C {lab_pin.sym} 1760 680 0 0 {name=l_R12_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 980 0 0 {name=R13 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 950 0 0 {name=l_R13_P lab=T13}
C {lab_pin.sym} 100 1010 0 0 {name=l_R13_M lab=T12}
C {lab_pin.sym} 80 980 0 0 {name=l_R13_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 980 0 0 {name=R14 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 950 0 0 {name=l_R14_P lab=T14}
C {lab_pin.sym} 660 1010 0 0 {name=l_R14_M lab=T13}
C {lab_pin.sym} 640 980 0 0 {name=l_R14_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 980 0 0 {name=R15 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 950 0 0 {name=l_R15_P lab=T15}
C {lab_pin.sym} 1220 1010 0 0 {name=l_R15_M lab=T14}
C {lab_pin.sym} 1200 980 0 0 {name=l_R15_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1780 980 0 0 {name=R16 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 950 0 0 {name=l_R16_P lab=T16}
C {lab_pin.sym} 1780 1010 0 0 {name=l_R16_M lab=T15}
C {lab_pin.sym} 1760 980 0 0 {name=l_R16_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 1280 0 0 {name=R17 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1250 0 0 {name=l_R17_P lab=T17}
C {lab_pin.sym} 100 1310 0 0 {name=l_R17_M lab=T16}
C {lab_pin.sym} 80 1280 0 0 {name=l_R17_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 1280 0 0 {name=R18 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 1250 0 0 {name=l_R18_P lab=T18}
C {lab_pin.sym} 660 1310 0 0 {name=l_R18_M lab=T17}
C {lab_pin.sym} 640 1280 0 0 {name=l_R18_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 1280 0 0 {name=R19 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1250 0 0 {name=l_R19_P lab=T19}
C {lab_pin.sym} 1220 1310 0 0 {name=l_R19_M lab=T18}
C {lab_pin.sym} 1200 1280 0 0 {name=l_R19_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1780 1280 0 0 {name=R20 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 1250 0 0 {name=l_R20_P lab=T20}
C {lab_pin.sym} 1780 1310 0 0 {name=l_R20_M lab=T19}
C {lab_pin.sym} 1760 1280 0 0 {name=l_R20_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 1580 0 0 {name=R21 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1550 0 0 {name=l_R21_P lab=T21}
C {lab_pin.sym} 100 1610 0 0 {name=l_R21_M lab=T20}
C {lab_pin.sym} 80 1580 0 0 {name=l_R21_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 1580 0 0 {name=R22 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 1550 0 0 {name=l_R22_P lab=T22}
C {lab_pin.sym} 660 1610 0 0 {name=l_R22_M lab=T21}
C {lab_pin.sym} 640 1580 0 0 {name=l_R22_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 1580 0 0 {name=R23 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1550 0 0 {name=l_R23_P lab=T23}
C {lab_pin.sym} 1220 1610 0 0 {name=l_R23_M lab=T22}
C {lab_pin.sym} 1200 1580 0 0 {name=l_R23_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1780 1580 0 0 {name=R24 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 1550 0 0 {name=l_R24_P lab=T24}
C {lab_pin.sym} 1780 1610 0 0 {name=l_R24_M lab=T23}
C {lab_pin.sym} 1760 1580 0 0 {name=l_R24_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 1880 0 0 {name=R25 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1850 0 0 {name=l_R25_P lab=T25}
C {lab_pin.sym} 100 1910 0 0 {name=l_R25_M lab=T24}
C {lab_pin.sym} 80 1880 0 0 {name=l_R25_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 1880 0 0 {name=R26 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 1850 0 0 {name=l_R26_P lab=T26}
C {lab_pin.sym} 660 1910 0 0 {name=l_R26_M lab=T25}
C {lab_pin.sym} 640 1880 0 0 {name=l_R26_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 1880 0 0 {name=R27 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1850 0 0 {name=l_R27_P lab=T27}
C {lab_pin.sym} 1220 1910 0 0 {name=l_R27_M lab=T26}
C {lab_pin.sym} 1200 1880 0 0 {name=l_R27_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1780 1880 0 0 {name=R28 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 1850 0 0 {name=l_R28_P lab=T28}
C {lab_pin.sym} 1780 1910 0 0 {name=l_R28_M lab=T27}
C {lab_pin.sym} 1760 1880 0 0 {name=l_R28_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 2180 0 0 {name=R29 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 2150 0 0 {name=l_R29_P lab=T29}
C {lab_pin.sym} 100 2210 0 0 {name=l_R29_M lab=T28}
C {lab_pin.sym} 80 2180 0 0 {name=l_R29_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 2180 0 0 {name=R30 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 2150 0 0 {name=l_R30_P lab=T30}
C {lab_pin.sym} 660 2210 0 0 {name=l_R30_M lab=T29}
C {lab_pin.sym} 640 2180 0 0 {name=l_R30_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 2180 0 0 {name=R31 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2150 0 0 {name=l_R31_P lab=T31}
C {lab_pin.sym} 1220 2210 0 0 {name=l_R31_M lab=T30}
C {lab_pin.sym} 1200 2180 0 0 {name=l_R31_B lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1780 2180 0 0 {name=R32 W=4 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 2150 0 0 {name=l_R32_P lab=VREFP}
C {lab_pin.sym} 1780 2210 0 0 {name=l_R32_M lab=T31}
C {lab_pin.sym} 1760 2180 0 0 {name=l_R32_B lab=VSS}
