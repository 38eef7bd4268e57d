.subckt clockgen CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CK1 CK2 VDD VSS
* clock input
Xin CLK VSS VSS VDD VDD clkn sky130_fd_sc_hd__clkinv_2 ; light load on the 50 ohm bench line
Xinb clkn VSS VSS VDD VDD clkp sky130_fd_sc_hd__clkinv_2
* non-overlap core
Xnor1 clkn fb2 VSS VSS VDD VDD a1 sky130_fd_sc_hd__nor2_2 ; PH1 while CLK high and PH2 off
Xnor2 clkp fb1 VSS VSS VDD VDD a2 sky130_fd_sc_hd__nor2_2 ; PH2 while CLK low and PH1 off
Xfb1 PH1 VSS VSS VDD VDD fb1d sky130_fd_sc_hd__clkdlybuf4s50_1 ; non-overlap, 1 ns or more at ff_hot
Xfb1b fb1d VSS VSS VDD VDD fb1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xfb2 PH2 VSS VSS VDD VDD fb2d sky130_fd_sc_hd__clkdlybuf4s50_1 ; non-overlap, 1 ns or more at ff_hot
Xfb2b fb2d VSS VSS VDD VDD fb2 sky130_fd_sc_hd__clkdlybuf4s50_1
* phase 1 early
Xe1a a1 VSS VSS VDD VDD e1n sky130_fd_sc_hd__clkinv_2
Xe1b e1n VSS VSS VDD VDD PH1E sky130_fd_sc_hd__clkinv_8 ; top-plate switches of SHA and MDAC2
Xe1c a1 VSS VSS VDD VDD e1nb sky130_fd_sc_hd__clkinv_2
Xe1d e1nb VSS VSS VDD VDD e1pb sky130_fd_sc_hd__clkinv_2
Xe1e e1pb VSS VSS VDD VDD PH1EB sky130_fd_sc_hd__clkinv_8 ; one small stage more, so PH1EB tracks PH1E
* phase 1 late
Xd1 a1 VSS VSS VDD VDD d1 sky130_fd_sc_hd__clkdlybuf4s25_1 ; PH1 falls about 1 ns after PH1E
Xl1a d1 VSS VSS VDD VDD l1n sky130_fd_sc_hd__clkinv_4
Xl1b l1n VSS VSS VDD VDD PH1 sky130_fd_sc_hd__clkinv_16 ; bootstraps, MDAC2 sampling, flip and CMFB switches
Xl1c d1 VSS VSS VDD VDD l1nb sky130_fd_sc_hd__clkinv_2
Xl1d l1nb VSS VSS VDD VDD l1pb sky130_fd_sc_hd__clkinv_4
Xl1e l1pb VSS VSS VDD VDD PH1B sky130_fd_sc_hd__clkinv_16
* phase 2 early
Xe2a a2 VSS VSS VDD VDD e2n sky130_fd_sc_hd__clkinv_2
Xe2b e2n VSS VSS VDD VDD PH2E sky130_fd_sc_hd__clkinv_8 ; top-plate switches of MDAC1
Xe2c a2 VSS VSS VDD VDD e2nb sky130_fd_sc_hd__clkinv_2
Xe2d e2nb VSS VSS VDD VDD e2pb sky130_fd_sc_hd__clkinv_2
Xe2e e2pb VSS VSS VDD VDD PH2EB sky130_fd_sc_hd__clkinv_8
* phase 2 late
Xd2 a2 VSS VSS VDD VDD d2 sky130_fd_sc_hd__clkdlybuf4s25_1 ; PH2 falls about 1 ns after PH2E
Xl2a d2 VSS VSS VDD VDD l2n sky130_fd_sc_hd__clkinv_4
Xl2b l2n VSS VSS VDD VDD PH2 sky130_fd_sc_hd__clkinv_16 ; SHA flip, MDAC1 sampling, MDAC2 amplify
Xl2c d2 VSS VSS VDD VDD l2nb sky130_fd_sc_hd__clkinv_2
Xl2d l2nb VSS VSS VDD VDD l2pb sky130_fd_sc_hd__clkinv_4
Xl2e l2pb VSS VSS VDD VDD PH2B sky130_fd_sc_hd__clkinv_16
* comparator clocks
Xk1a PH1EB VSS VSS VDD VDD k1 sky130_fd_sc_hd__clkdlybuf4s15_1 ; FLASH2 fires after the MDAC2 top plates open
Xk1b k1 VSS VSS VDD VDD CK1 sky130_fd_sc_hd__clkbuf_8 ; 14 comparators
Xk2a PH2EB VSS VSS VDD VDD k2 sky130_fd_sc_hd__clkdlybuf4s15_1 ; FLASH1 and FLASH3 fire after the MDAC1 top plates open
Xk2b k2 VSS VSS VDD VDD CK2 sky130_fd_sc_hd__clkbuf_16 ; 29 comparators
* wire loads
Cwire_ph1 PH1 VSS 60f
Cwire_ph1b PH1B VSS 60f
Cwire_ph2 PH2 VSS 60f
Cwire_ph2b PH2B VSS 60f
Cwire_ck1 CK1 VSS 40f
Cwire_ck2 CK2 VSS 60f
.ends
