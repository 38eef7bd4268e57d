device stress deck with level 1 stand-ins for the kit devices
* kp is tiny so that the devices carry no current and every node is set by the resistors
.model sky130_fd_pr__nfet_01v8 nmos level=1 kp=1e-12
.model sky130_fd_pr__nfet_g5v0d10v5 nmos level=1 kp=1e-12

.subckt inner p q
r3 p deep 1k
r4 deep q 1k
m2 deep p q 0 sky130_fd_pr__nfet_01v8 w=1u l=1u
.ends

.subckt divider top bottom
r1 top mid 1k
r2 mid bottom 1k
m1 top mid bottom 0 sky130_fd_pr__nfet_g5v0d10v5 w=1u l=1u
x1 mid bottom inner
.ends

vhigh a 0 pwl(0 0 10n 3.3 20n 3.3)
vlow b 0 1.0
xdiv a b divider
m3 a b 0 0 sky130_fd_pr__nfet_01v8 w=1u l=1u

.control
tran 0.5n 20n
write stress.raw
.endc
.end
