systematic thresholds of the first-stage sub-ADC

.include spice/subadc.spice

.param cm=0.01
.param d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0 d8=0 d9=0 d10=0 d11=0 d12=0 d13=0 d14=0

vdd vdd 0 {vdd}
vrefp refp 0 1.156
vrefn refn 0 0.644
rrefp refp vrefp 20
rrefn refn vrefn 20

* one comparator under test in each cycle, source of the SHA output with the MDAC1 sampling caps
* The thresholds rise in steps of one spacing, and each step follows the decision at once, so that
* the signal and the ladder taps settle for 3.4 ns before the next edge.
vinp sinp 0 pwl(0 {0.9+cm+d1/2}
+ 4n {0.9+cm+d1/2} 4.1n {0.9+cm+d2/2}
+ 9n {0.9+cm+d2/2} 9.1n {0.9+cm+d3/2}
+ 14n {0.9+cm+d3/2} 14.1n {0.9+cm+d4/2}
+ 19n {0.9+cm+d4/2} 19.1n {0.9+cm+d5/2}
+ 24n {0.9+cm+d5/2} 24.1n {0.9+cm+d6/2}
+ 29n {0.9+cm+d6/2} 29.1n {0.9+cm+d7/2}
+ 34n {0.9+cm+d7/2} 34.1n {0.9+cm+d8/2}
+ 39n {0.9+cm+d8/2} 39.1n {0.9+cm+d9/2}
+ 44n {0.9+cm+d9/2} 44.1n {0.9+cm+d10/2}
+ 49n {0.9+cm+d10/2} 49.1n {0.9+cm+d11/2}
+ 54n {0.9+cm+d11/2} 54.1n {0.9+cm+d12/2}
+ 59n {0.9+cm+d12/2} 59.1n {0.9+cm+d13/2}
+ 64n {0.9+cm+d13/2} 64.1n {0.9+cm+d14/2}
+ 70n {0.9+cm+d14/2})
vinn sinn 0 pwl(0 {0.9+cm-d1/2}
+ 4n {0.9+cm-d1/2} 4.1n {0.9+cm-d2/2}
+ 9n {0.9+cm-d2/2} 9.1n {0.9+cm-d3/2}
+ 14n {0.9+cm-d3/2} 14.1n {0.9+cm-d4/2}
+ 19n {0.9+cm-d4/2} 19.1n {0.9+cm-d5/2}
+ 24n {0.9+cm-d5/2} 24.1n {0.9+cm-d6/2}
+ 29n {0.9+cm-d6/2} 29.1n {0.9+cm-d7/2}
+ 34n {0.9+cm-d7/2} 34.1n {0.9+cm-d8/2}
+ 39n {0.9+cm-d8/2} 39.1n {0.9+cm-d9/2}
+ 44n {0.9+cm-d9/2} 44.1n {0.9+cm-d10/2}
+ 49n {0.9+cm-d10/2} 49.1n {0.9+cm-d11/2}
+ 54n {0.9+cm-d11/2} 54.1n {0.9+cm-d12/2}
+ 59n {0.9+cm-d12/2} 59.1n {0.9+cm-d13/2}
+ 64n {0.9+cm-d13/2} 64.1n {0.9+cm-d14/2}
+ 70n {0.9+cm-d14/2})
rinp sinp inp 100
rinn sinn inn 100
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1

vclk sclk 0 pulse(0 {vdd} 2.5n 200p 200p 2.1n 5n)
rclk sclk clk 50

xsub inp inn vrefp vrefn clk p1 p2 p3 p4 p5 p6 p7 n1 n2 n3 n4 n5 n6 n7 vdd 0 subadc

* next stage
xloadp1 p1 0 0 vdd vdd loadp1 sky130_fd_sc_hd__inv_2
xloadp2 p2 0 0 vdd vdd loadp2 sky130_fd_sc_hd__inv_2
xloadp3 p3 0 0 vdd vdd loadp3 sky130_fd_sc_hd__inv_2
xloadp4 p4 0 0 vdd vdd loadp4 sky130_fd_sc_hd__inv_2
xloadp5 p5 0 0 vdd vdd loadp5 sky130_fd_sc_hd__inv_2
xloadp6 p6 0 0 vdd vdd loadp6 sky130_fd_sc_hd__inv_2
xloadp7 p7 0 0 vdd vdd loadp7 sky130_fd_sc_hd__inv_2
xloadn1 n1 0 0 vdd vdd loadn1 sky130_fd_sc_hd__inv_2
xloadn2 n2 0 0 vdd vdd loadn2 sky130_fd_sc_hd__inv_2
xloadn3 n3 0 0 vdd vdd loadn3 sky130_fd_sc_hd__inv_2
xloadn4 n4 0 0 vdd vdd loadn4 sky130_fd_sc_hd__inv_2
xloadn5 n5 0 0 vdd vdd loadn5 sky130_fd_sc_hd__inv_2
xloadn6 n6 0 0 vdd vdd loadn6 sky130_fd_sc_hd__inv_2
xloadn7 n7 0 0 vdd vdd loadn7 sky130_fd_sc_hd__inv_2

.save v(vdd) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)

.control
let ideal = vector(14)
let k = 0
while k < 14
  let ideal[k] = (2 * k - 13) * 0.032
  let k = k + 1
end
let worst = 0

foreach common 0.01 -0.01
  alterparam cm = $common
  let low = ideal - 0.008
  let high = ideal + 0.008

* successive approximation of all 14 trip points at once, 0.25 mV resolution
  let step = 0
  while step < 6
    let mid = (low + high) / 2
    let k = 0
    while k < 14
      let value = mid[k]
      let k = k + 1
      set param = "$&k"
      alterparam d$param = $&value
    end
    reset
    tran 0.5n 70n
    let half = v(vdd)[0] / 2
    let k = 0
    foreach out n7 n6 n5 n4 n3 n2 n1 p1 p2 p3 p4 p5 p6 p7
      let sample = 5e-9 * k + 4.6e-9
      let window = (time gt sample - 0.2e-9) and (time lt sample + 0.3e-9)
      let level = vecmax(v($out) * window)
      if level > half
        let high[k] = mid[k]
      else
        let low[k] = mid[k]
      end
      let k = k + 1
    end
    let step = step + 1
  end

  let error = abs((low + high) / 2 - ideal)

* a trip outside the search window reads as its edge, 8 mV
  let outside = error gt 0.0078
  let error = error + outside * (0.008 - error)
  let k = 0
  while k < 14
    if error[k] > worst
      let worst = error[k]
    end
    let k = k + 1
  end
  let trip = (low + high) / 2
  echo trips $&trip
end

let worst = 1000 * worst
echo "error_mv = $&worst"
.endc

.end
