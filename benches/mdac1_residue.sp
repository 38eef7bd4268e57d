mdac1 residue at the end of the amplify phase, every sub-range after the opposite extreme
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
* sub-range, each after an input of the opposite extreme, changed 10 ns into PH1
vinp inp_source 0 pwl( 0 0.9 3.1e-07 0.90000 3.105e-07 0.90000 4.1e-07 0.90000 4.105e-07 0.90000
+ 5.1e-07 0.90000 5.105e-07 0.90000 6.1e-07 0.90000 6.105e-07 0.90000
+ 7.1e-07 0.90000 7.105e-07 0.90000 8.1e-07 0.90000 8.105e-07 0.90000
+ 9.1e-07 0.90000 9.105e-07 0.90000 1.01e-06 0.90000 1.01e-06 0.90000
+ 1.11e-06 0.90000 1.11e-06 1.15000 1.21e-06 1.15000 1.21e-06 0.64650
+ 1.31e-06 0.64650 1.31e-06 1.15000 1.41e-06 1.15000 1.411e-06 0.68950
+ 1.51e-06 0.68950 1.51e-06 1.15000 1.61e-06 1.15000 1.61e-06 0.69450
+ 1.71e-06 0.69450 1.71e-06 1.15000 1.81e-06 1.15000 1.811e-06 0.72150
+ 1.91e-06 0.72150 1.91e-06 1.15000 2.01e-06 1.15000 2.01e-06 0.72650
+ 2.11e-06 0.72650 2.11e-06 1.15000 2.21e-06 1.15000 2.21e-06 0.75350
+ 2.31e-06 0.75350 2.31e-06 1.15000 2.41e-06 1.15000 2.41e-06 0.75850
+ 2.51e-06 0.75850 2.51e-06 1.15000 2.61e-06 1.15000 2.61e-06 0.78550
+ 2.71e-06 0.78550 2.71e-06 1.15000 2.81e-06 1.15000 2.81e-06 0.79050
+ 2.91e-06 0.79050 2.91e-06 1.15000 3.01e-06 1.15000 3.01e-06 0.81750
+ 3.11e-06 0.81750 3.11e-06 1.15000 3.21e-06 1.15000 3.21e-06 0.82250
+ 3.31e-06 0.82250 3.31e-06 1.15000 3.41e-06 1.15000 3.41e-06 0.84950
+ 3.51e-06 0.84950 3.51e-06 1.15000 3.61e-06 1.15000 3.61e-06 0.85450
+ 3.71e-06 0.85450 3.71e-06 1.15000 3.81e-06 1.15000 3.81e-06 0.88150
+ 3.91e-06 0.88150 3.911e-06 1.15000 4.01e-06 1.15000 4.01e-06 0.88650
+ 4.11e-06 0.88650 4.11e-06 0.65000 4.21e-06 0.65000 4.21e-06 0.91350
+ 4.31e-06 0.91350 4.31e-06 0.65000 4.41e-06 0.65000 4.41e-06 0.91850
+ 4.51e-06 0.91850 4.51e-06 0.65000 4.61e-06 0.65000 4.61e-06 0.94550
+ 4.71e-06 0.94550 4.711e-06 0.65000 4.81e-06 0.65000 4.81e-06 0.95050
+ 4.91e-06 0.95050 4.91e-06 0.65000 5.01e-06 0.65000 5.01e-06 0.97750
+ 5.11e-06 0.97750 5.11e-06 0.65000 5.21e-06 0.65000 5.21e-06 0.98250
+ 5.31e-06 0.98250 5.31e-06 0.65000 5.41e-06 0.65000 5.41e-06 1.00950
+ 5.51e-06 1.00950 5.51e-06 0.65000 5.61e-06 0.65000 5.61e-06 1.01450
+ 5.71e-06 1.01450 5.71e-06 0.65000 5.81e-06 0.65000 5.81e-06 1.04150
+ 5.91e-06 1.04150 5.91e-06 0.65000 6.01e-06 0.65000 6.01e-06 1.04650
+ 6.11e-06 1.04650 6.11e-06 0.65000 6.21e-06 0.65000 6.21e-06 1.07350
+ 6.31e-06 1.07350 6.31e-06 0.65000 6.41e-06 0.65000 6.41e-06 1.07850
+ 6.51e-06 1.07850 6.51e-06 0.65000 6.61e-06 0.65000 6.61e-06 1.10550
+ 6.71e-06 1.10550 6.71e-06 0.65000 6.81e-06 0.65000 6.81e-06 1.11050
+ 6.91e-06 1.11050 6.91e-06 0.65000 7.01e-06 0.65000 7.01e-06 1.15350)
vinn inn_source 0 pwl( 0 0.9 3.1e-07 0.90000 3.105e-07 0.90000 4.1e-07 0.90000 4.105e-07 0.90000
+ 5.1e-07 0.90000 5.105e-07 0.90000 6.1e-07 0.90000 6.105e-07 0.90000
+ 7.1e-07 0.90000 7.105e-07 0.90000 8.1e-07 0.90000 8.105e-07 0.90000
+ 9.1e-07 0.90000 9.105e-07 0.90000 1.01e-06 0.90000 1.01e-06 0.90000
+ 1.11e-06 0.90000 1.11e-06 0.65000 1.21e-06 0.65000 1.21e-06 1.15350
+ 1.31e-06 1.15350 1.31e-06 0.65000 1.41e-06 0.65000 1.411e-06 1.11050
+ 1.51e-06 1.11050 1.51e-06 0.65000 1.61e-06 0.65000 1.61e-06 1.10550
+ 1.71e-06 1.10550 1.71e-06 0.65000 1.81e-06 0.65000 1.811e-06 1.07850
+ 1.91e-06 1.07850 1.91e-06 0.65000 2.01e-06 0.65000 2.01e-06 1.07350
+ 2.11e-06 1.07350 2.11e-06 0.65000 2.21e-06 0.65000 2.21e-06 1.04650
+ 2.31e-06 1.04650 2.31e-06 0.65000 2.41e-06 0.65000 2.41e-06 1.04150
+ 2.51e-06 1.04150 2.51e-06 0.65000 2.61e-06 0.65000 2.61e-06 1.01450
+ 2.71e-06 1.01450 2.71e-06 0.65000 2.81e-06 0.65000 2.81e-06 1.00950
+ 2.91e-06 1.00950 2.91e-06 0.65000 3.01e-06 0.65000 3.01e-06 0.98250
+ 3.11e-06 0.98250 3.11e-06 0.65000 3.21e-06 0.65000 3.21e-06 0.97750
+ 3.31e-06 0.97750 3.31e-06 0.65000 3.41e-06 0.65000 3.41e-06 0.95050
+ 3.51e-06 0.95050 3.51e-06 0.65000 3.61e-06 0.65000 3.61e-06 0.94550
+ 3.71e-06 0.94550 3.71e-06 0.65000 3.81e-06 0.65000 3.81e-06 0.91850
+ 3.91e-06 0.91850 3.911e-06 0.65000 4.01e-06 0.65000 4.01e-06 0.91350
+ 4.11e-06 0.91350 4.11e-06 1.15000 4.21e-06 1.15000 4.21e-06 0.88650
+ 4.31e-06 0.88650 4.31e-06 1.15000 4.41e-06 1.15000 4.41e-06 0.88150
+ 4.51e-06 0.88150 4.51e-06 1.15000 4.61e-06 1.15000 4.61e-06 0.85450
+ 4.71e-06 0.85450 4.711e-06 1.15000 4.81e-06 1.15000 4.81e-06 0.84950
+ 4.91e-06 0.84950 4.91e-06 1.15000 5.01e-06 1.15000 5.01e-06 0.82250
+ 5.11e-06 0.82250 5.11e-06 1.15000 5.21e-06 1.15000 5.21e-06 0.81750
+ 5.31e-06 0.81750 5.31e-06 1.15000 5.41e-06 1.15000 5.41e-06 0.79050
+ 5.51e-06 0.79050 5.51e-06 1.15000 5.61e-06 1.15000 5.61e-06 0.78550
+ 5.71e-06 0.78550 5.71e-06 1.15000 5.81e-06 1.15000 5.81e-06 0.75850
+ 5.91e-06 0.75850 5.91e-06 1.15000 6.01e-06 1.15000 6.01e-06 0.75350
+ 6.11e-06 0.75350 6.11e-06 1.15000 6.21e-06 1.15000 6.21e-06 0.72650
+ 6.31e-06 0.72650 6.31e-06 1.15000 6.41e-06 1.15000 6.41e-06 0.72150
+ 6.51e-06 0.72150 6.51e-06 1.15000 6.61e-06 1.15000 6.61e-06 0.69450
+ 6.71e-06 0.69450 6.71e-06 1.15000 6.81e-06 1.15000 6.81e-06 0.68950
+ 6.91e-06 0.68950 6.91e-06 1.15000 7.01e-06 1.15000 7.01e-06 0.64650)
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

.options reltol=1e-3 klu
.tran 0.5n 7.205e-06 uic
.save v(clk) v(inp) v(inn) v(r1p) v(r1n) v(refp) v(refn) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.control
run
write residue.raw
.endc
.end
