bootstrap switch on-resistance, boost and thin-device stress over the input range

* one switch with its own input, clock resistors, well junction, 1.2 pF load and test current
.subckt switch_slice ph1_source ph1b_source vdd vcmi level=0.9
vin in_source 0 {level}
rin in_source in 50
rph1 ph1_source ph1 100
rph1b ph1b_source ph1b 100
xd in out ph1 ph1b vdd 0 bootstrap_switch
dwell in vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=238.6 pj=61.8
xload vcmi out sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=4 m=4
itest out 0 pulse(0 100u 120n 500p 500p 28n 1)
.ends

vsupply vdd 0 {vdd}
vcmi vcmi 0 0.9

* clocks, 10 MHz, PH1 high 47 ns
vph1 ph1_source 0 pulse(0 {vdd} 2n 200p 200p 47n 100n)
vph1b ph1b_source 0 pulse({vdd} 0 2n 200p 200p 47n 100n)

* inputs from VREFN to VREFP
xs1 ph1_source ph1b_source vdd vcmi switch_slice level=0.644
xs2 ph1_source ph1b_source vdd vcmi switch_slice level=0.708
xs3 ph1_source ph1b_source vdd vcmi switch_slice level=0.772
xs4 ph1_source ph1b_source vdd vcmi switch_slice level=0.836
xs5 ph1_source ph1b_source vdd vcmi switch_slice level=0.900
xs6 ph1_source ph1b_source vdd vcmi switch_slice level=0.964
xs7 ph1_source ph1b_source vdd vcmi switch_slice level=1.028
xs8 ph1_source ph1b_source vdd vcmi switch_slice level=1.092
xs9 ph1_source ph1b_source vdd vcmi switch_slice level=1.156

.control
set num_threads=1
tran 100p 200n

let ron_max = 0
let ron_min = 1e9
let boost_min = 10
let thin_max = 0

* the test current flows from 120 ns to 148 ns, in the second track phase
foreach k 1 2 3 4 5 6 7 8 9
  let drop = v(xs{$k}.in) - v(xs{$k}.out)
  meas tran drop_idle find drop at=118n
  meas tran drop_test find drop at=147.5n
  let ron = (drop_test - drop_idle) / 100u
  if ron > ron_max
    let ron_max = ron
  end
  if ron < ron_min
    let ron_min = ron
  end

  let boost = v(xs{$k}.xd.g) - v(xs{$k}.in)
  meas tran boost_track min boost from=110n to=148n
  if boost_track < boost_min
    let boost_min = boost_track
  end

  * terminal pairs of the thin devices MP, M10, M12 and MB
  let in = v(xs{$k}.in)
  let out = v(xs{$k}.out)
  let ph1 = v(xs{$k}.ph1)
  let ph1b = v(xs{$k}.ph1b)
  let bot = v(xs{$k}.xd.bot)
  let supply = v(vdd)
  let stress = abs(out - ph1b)
  let pair = abs(out - in)
  let stress = (stress + pair + abs(stress - pair)) / 2
  let pair = abs(out - supply)
  let stress = (stress + pair + abs(stress - pair)) / 2
  let pair = abs(ph1b - in)
  let stress = (stress + pair + abs(stress - pair)) / 2
  let pair = abs(ph1b - supply)
  let stress = (stress + pair + abs(stress - pair)) / 2
  let pair = abs(in - supply)
  let stress = (stress + pair + abs(stress - pair)) / 2
  let pair = abs(bot - ph1b)
  let stress = (stress + pair + abs(stress - pair)) / 2
  let pair = abs(bot)
  let stress = (stress + pair + abs(stress - pair)) / 2
  let pair = abs(ph1b)
  let stress = (stress + pair + abs(stress - pair)) / 2
  let pair = abs(bot - in)
  let stress = (stress + pair + abs(stress - pair)) / 2
  let pair = abs(bot - supply)
  let stress = (stress + pair + abs(stress - pair)) / 2
  let pair = abs(bot - ph1)
  let stress = (stress + pair + abs(stress - pair)) / 2
  let pair = abs(ph1 - in)
  let stress = (stress + pair + abs(stress - pair)) / 2
  let pair = abs(ph1)
  let stress = (stress + pair + abs(stress - pair)) / 2
  let pair = abs(in)
  let stress = (stress + pair + abs(stress - pair)) / 2
  if vecmax(stress) > thin_max
    let thin_max = vecmax(stress)
  end
end

let ron_var = ron_max - ron_min
echo "ron_max_ohm = $&ron_max"
echo "ron_var_ohm = $&ron_var"
echo "boost_v = $&boost_min"
echo "thin_vmax_v = $&thin_max"
.endc

.end
