sampling switch on-resistance of the drawn front end over the input range

* one front end, both inputs through their source resistance and the flip switches held closed,
* so a test current drawn from each output returns through its own sampler
.subckt front_slice ph1 ph1b vdd vcmi levelp=0.9 leveln=0.9
vinp inp_source 0 {levelp}
vinn inn_source 0 {leveln}
rinp inp_source inp 25
rinn inn_source inn 25
xfe inp inn topp topn outp outn vcmi ph1 ph1b ph1 ph1b vdd 0 vdd 0 sha_frontend
dwellp inp vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=238.6 pj=61.8
dwelln inn vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=238.6 pj=61.8
itestp outp 0 pulse(0 100u 120n 500p 500p 28n 1)
itestn outn 0 pulse(0 100u 120n 500p 500p 28n 1)
.ends

vsupply vdd 0 {vdd}
vcmi vcmi 0 0.6

* clocks, 10 MHz, PH1 high 47 ns
vph1 ph1_source 0 pulse(0 {vdd} 2n 200p 200p 47n 100n)
vph1b ph1b_source 0 pulse({vdd} 0 2n 200p 200p 47n 100n)
rph1 ph1_source ph1 50
rph1b ph1b_source ph1b 50

* the p input from VREFN to VREFP, the n input the other way
xs1 ph1 ph1b vdd vcmi front_slice levelp=0.644 leveln=1.156
xs2 ph1 ph1b vdd vcmi front_slice levelp=0.708 leveln=1.092
xs3 ph1 ph1b vdd vcmi front_slice levelp=0.772 leveln=1.028
xs4 ph1 ph1b vdd vcmi front_slice levelp=0.836 leveln=0.964
xs5 ph1 ph1b vdd vcmi front_slice levelp=0.900 leveln=0.900
xs6 ph1 ph1b vdd vcmi front_slice levelp=0.964 leveln=0.836
xs7 ph1 ph1b vdd vcmi front_slice levelp=1.028 leveln=0.772
xs8 ph1 ph1b vdd vcmi front_slice levelp=1.092 leveln=0.708
xs9 ph1 ph1b vdd vcmi front_slice levelp=1.156 leveln=0.644

.control
set num_threads=1
tran 0.1n 150n

let p_max = 0
let p_min = 1e9
let n_max = 0
let n_min = 1e9

* the test current flows from 120 ns to 148 ns, in the second track phase
foreach k 1 2 3 4 5 6 7 8 9
  let drop = v(xs{$k}.inp) - v(xs{$k}.xfe.botp)
  meas tran drop_idle find drop at=118n
  meas tran drop_test find drop at=147.5n
  let ron = (drop_test - drop_idle) / 100u
  if ron > p_max
    let p_max = ron
  end
  if ron < p_min
    let p_min = ron
  end
  let drop = v(xs{$k}.inn) - v(xs{$k}.xfe.botn)
  meas tran drop_idle find drop at=118n
  meas tran drop_test find drop at=147.5n
  let ron = (drop_test - drop_idle) / 100u
  if ron > n_max
    let n_max = ron
  end
  if ron < n_min
    let n_min = ron
  end
end

let ron_max = (p_max + n_max + abs(p_max - n_max)) / 2
let p_spread = p_max - p_min
let n_spread = n_max - n_min
let ron_var = (p_spread + n_spread + abs(p_spread - n_spread)) / 2
echo "ron_p_max_ohm = $&p_max"
echo "ron_n_max_ohm = $&n_max"
echo "ron_max_ohm = $&ron_max"
echo "ron_var_ohm = $&ron_var"
.endc

.end
