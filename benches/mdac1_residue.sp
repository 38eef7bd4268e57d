mdac1 residue at the end of the amplify phase, every sub-range after the opposite end of the range
.include ../spice/stage.spice
.include ../spice/subadc.spice

vsupply vdd 0 pwl(0 0 100n {vdd})
ibias1 vdd ibias1 pwl(0 0 100n 40u)
ibias2 vdd ibias2 pwl(0 0 100n 40u)

* references through their source resistance
vrefp refp_source 0 1.156
vrefn refn_source 0 0.644
vcm cm_source 0 0.9
vcmi cmi_source 0 0.6
rrefp refp_source refp 5
rrefn refn_source refn 5
rcm cm_source cm 5
rcmi cmi_source cmi 5

* clock, 200 ps edges through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 2.999e-07 200p 200p 49.8n 100n)
rclock clock_source clk 50
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ck1 ck2 vdd 0 clockgen

* written by benches/residue_inputs.py: two inputs 5 mV inside the edges of every
* sub-range, each after one from the opposite end of the range, changed 10 ns into PH1
vinp inp_source 0 pwl( 0 0.9 3.1e-07 0.90000 3.105e-07 1.15000 1.11e-06 1.15000 1.1105e-06 0.64650
+ 1.21e-06 0.64650 1.2105e-06 0.91350 1.31e-06 0.91350 1.3105e-06 0.68950
+ 1.41e-06 0.68950 1.4105e-06 0.91850 1.51e-06 0.91850 1.5105e-06 0.69450
+ 1.61e-06 0.69450 1.6105e-06 0.94550 1.71e-06 0.94550 1.7105e-06 0.72150
+ 1.81e-06 0.72150 1.8105e-06 0.95050 1.91e-06 0.95050 1.9105e-06 0.72650
+ 2.01e-06 0.72650 2.0105e-06 0.97750 2.11e-06 0.97750 2.1105e-06 0.75350
+ 2.21e-06 0.75350 2.2105e-06 0.98250 2.31e-06 0.98250 2.3105e-06 0.75850
+ 2.41e-06 0.75850 2.4105e-06 1.00950 2.51e-06 1.00950 2.5105e-06 0.78550
+ 2.61e-06 0.78550 2.6105e-06 1.01450 2.71e-06 1.01450 2.7105e-06 0.79050
+ 2.81e-06 0.79050 2.8105e-06 1.04150 2.91e-06 1.04150 2.9105e-06 0.81750
+ 3.01e-06 0.81750 3.0105e-06 1.04650 3.11e-06 1.04650 3.1105e-06 0.82250
+ 3.21e-06 0.82250 3.2105e-06 1.07350 3.31e-06 1.07350 3.3105e-06 0.84950
+ 3.41e-06 0.84950 3.4105e-06 1.07850 3.51e-06 1.07850 3.5105e-06 0.85450
+ 3.61e-06 0.85450 3.6105e-06 1.10550 3.71e-06 1.10550 3.7105e-06 0.88150
+ 3.81e-06 0.88150 3.8105e-06 1.11050 3.91e-06 1.11050 3.9105e-06 0.88650
+ 4.01e-06 0.88650 4.0105e-06 1.15350)
vinn inn_source 0 pwl( 0 0.9 3.1e-07 0.90000 3.105e-07 0.65000 1.11e-06 0.65000 1.1105e-06 1.15350
+ 1.21e-06 1.15350 1.2105e-06 0.88650 1.31e-06 0.88650 1.3105e-06 1.11050
+ 1.41e-06 1.11050 1.4105e-06 0.88150 1.51e-06 0.88150 1.5105e-06 1.10550
+ 1.61e-06 1.10550 1.6105e-06 0.85450 1.71e-06 0.85450 1.7105e-06 1.07850
+ 1.81e-06 1.07850 1.8105e-06 0.84950 1.91e-06 0.84950 1.9105e-06 1.07350
+ 2.01e-06 1.07350 2.0105e-06 0.82250 2.11e-06 0.82250 2.1105e-06 1.04650
+ 2.21e-06 1.04650 2.2105e-06 0.81750 2.31e-06 0.81750 2.3105e-06 1.04150
+ 2.41e-06 1.04150 2.4105e-06 0.79050 2.51e-06 0.79050 2.5105e-06 1.01450
+ 2.61e-06 1.01450 2.6105e-06 0.78550 2.71e-06 0.78550 2.7105e-06 1.00950
+ 2.81e-06 1.00950 2.8105e-06 0.75850 2.91e-06 0.75850 2.9105e-06 0.98250
+ 3.01e-06 0.98250 3.0105e-06 0.75350 3.11e-06 0.75350 3.1105e-06 0.97750
+ 3.21e-06 0.97750 3.2105e-06 0.72650 3.31e-06 0.72650 3.3105e-06 0.95050
+ 3.41e-06 0.95050 3.4105e-06 0.72150 3.51e-06 0.72150 3.5105e-06 0.94550
+ 3.61e-06 0.94550 3.6105e-06 0.69450 3.71e-06 0.69450 3.7105e-06 0.91850
+ 3.81e-06 0.91850 3.8105e-06 0.68950 3.91e-06 0.68950 3.9105e-06 0.91350
+ 4.01e-06 0.91350 4.0105e-06 0.64650)
rinp inp_source inp 50
rinn inn_source inn 50

* stage 1 under test, loaded by stage 2 (MDAC2 and FLASH2)
xs1 inp inn r1p r1n refp refn cm cmi ibias1 ck2 p1 p2 p3 p4 p5 p6 p7 n1 n2 n3 n4 n5 n6 n7
+ ph2 ph2b ph2e ph2eb ph1 ph1b 0 vdd 0 stage1
xs2 r1p r1n r2p r2n refp refn cm cmi ibias2 ck1 q1 q2 q3 q4 q5 q6 q7 m1 m2 m3 m4 m5 m6 m7
+ ph1 ph1b ph1e ph1eb ph2 ph2b 0 vdd 0 stage2

* FLASH3 input load on stage 2
xloadp r2p 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xloadn r2n 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

* correction logic registers: FLASH1 on the falling edge, FLASH2 on the rising edge
xreg_clk_inverted clk 0 0 vdd vdd clk_inverted sky130_fd_sc_hd__clkinv_1
xreg_p1 clk_inverted p1 0 0 vdd vdd q_p1 sky130_fd_sc_hd__dfxtp_1
xreg_p2 clk_inverted p2 0 0 vdd vdd q_p2 sky130_fd_sc_hd__dfxtp_1
xreg_p3 clk_inverted p3 0 0 vdd vdd q_p3 sky130_fd_sc_hd__dfxtp_1
xreg_p4 clk_inverted p4 0 0 vdd vdd q_p4 sky130_fd_sc_hd__dfxtp_1
xreg_p5 clk_inverted p5 0 0 vdd vdd q_p5 sky130_fd_sc_hd__dfxtp_1
xreg_p6 clk_inverted p6 0 0 vdd vdd q_p6 sky130_fd_sc_hd__dfxtp_1
xreg_p7 clk_inverted p7 0 0 vdd vdd q_p7 sky130_fd_sc_hd__dfxtp_1
xreg_n1 clk_inverted n1 0 0 vdd vdd q_n1 sky130_fd_sc_hd__dfxtp_1
xreg_n2 clk_inverted n2 0 0 vdd vdd q_n2 sky130_fd_sc_hd__dfxtp_1
xreg_n3 clk_inverted n3 0 0 vdd vdd q_n3 sky130_fd_sc_hd__dfxtp_1
xreg_n4 clk_inverted n4 0 0 vdd vdd q_n4 sky130_fd_sc_hd__dfxtp_1
xreg_n5 clk_inverted n5 0 0 vdd vdd q_n5 sky130_fd_sc_hd__dfxtp_1
xreg_n6 clk_inverted n6 0 0 vdd vdd q_n6 sky130_fd_sc_hd__dfxtp_1
xreg_n7 clk_inverted n7 0 0 vdd vdd q_n7 sky130_fd_sc_hd__dfxtp_1
xreg_q1 clk q1 0 0 vdd vdd q_q1 sky130_fd_sc_hd__dfxtp_1
xreg_q2 clk q2 0 0 vdd vdd q_q2 sky130_fd_sc_hd__dfxtp_1
xreg_q3 clk q3 0 0 vdd vdd q_q3 sky130_fd_sc_hd__dfxtp_1
xreg_q4 clk q4 0 0 vdd vdd q_q4 sky130_fd_sc_hd__dfxtp_1
xreg_q5 clk q5 0 0 vdd vdd q_q5 sky130_fd_sc_hd__dfxtp_1
xreg_q6 clk q6 0 0 vdd vdd q_q6 sky130_fd_sc_hd__dfxtp_1
xreg_q7 clk q7 0 0 vdd vdd q_q7 sky130_fd_sc_hd__dfxtp_1
xreg_m1 clk m1 0 0 vdd vdd q_m1 sky130_fd_sc_hd__dfxtp_1
xreg_m2 clk m2 0 0 vdd vdd q_m2 sky130_fd_sc_hd__dfxtp_1
xreg_m3 clk m3 0 0 vdd vdd q_m3 sky130_fd_sc_hd__dfxtp_1
xreg_m4 clk m4 0 0 vdd vdd q_m4 sky130_fd_sc_hd__dfxtp_1
xreg_m5 clk m5 0 0 vdd vdd q_m5 sky130_fd_sc_hd__dfxtp_1
xreg_m6 clk m6 0 0 vdd vdd q_m6 sky130_fd_sc_hd__dfxtp_1
xreg_m7 clk m7 0 0 vdd vdd q_m7 sky130_fd_sc_hd__dfxtp_1

.options reltol=1e-3 klu
.tran 4n 4.205e-06 uic
.save v(clk) v(inp) v(inn) v(r1p) v(r1n) v(refp) v(refn) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.control
set num_threads=1
run
write residue.raw
.endc
.end
