comparator offset on the outermost reference taps

.param first=0.448 second=0.448

vdd vdd 0 {vdd}
vrefp refp 0 1.156
vrefn refn 0 0.644
rrefp refp vrefp 20
rrefn refn vrefn 20
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 ladder

* signal at VCM, source of the SHA output with the MDAC1 sampling caps
vinp sinp 0 pwl(0 {0.9+first/2} 3n {0.9+first/2} 3.2n {0.9+second/2})
vinn sinn 0 pwl(0 {0.9-first/2} 3n {0.9-first/2} 3.2n {0.9-second/2})
rinp sinp inp 100
rinn sinn inn 100
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1

vclk sclk 0 pulse(0 {vdd} 1n 200p 200p 3.3n 5n)
rclk sclk clk 50

xdut inp inn t30 t2 clk outp outn vdd 0 comparator

* next stage
xloadp outp 0 0 vdd vdd loadp sky130_fd_sc_hd__inv_2
xloadn outn 0 0 vdd vdd loadn sky130_fd_sc_hd__inv_2

.control
let ideal = 0.448
let low = ideal - 0.128
let high = ideal + 0.128

* trip point by successive approximation, 0.06 mV resolution
let step = 0
while step < 12
  let mid = (low + high) / 2
  alterparam first = $&mid
  alterparam second = $&mid
  reset
  tran 50p 3.8n
  let last = length(time) - 1
  if v(outp)[last] > v(outn)[last]
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let trip = (low + high) / 2
let offset = 1000 * (trip - ideal)
echo "offset_mv = $&offset"

* decision with 1 mV overdrive after an opposite decision
let before = trip - 0.02
let after = trip + 0.001
alterparam first = $&before
alterparam second = $&after
reset
tran 10p 10n
let half = v(vdd)[0] / 2
meas tran clock when v(clk) = half rise = 2
meas tran charge integ i(vdd) from = 5n to = 10n
* first time after the edge with OUTP above half supply, so a missing decision reads as 10 ns
let late = time + 10e-9 * ((v(outp) lt half) + (time lt clock))
let decision = 1e9 * (vecmin(late) - clock)
let energy = -1e15 * charge * v(vdd)[0]
echo "decision_ns = $&decision"
echo "energy_fj = $&energy"
.endc

.end
