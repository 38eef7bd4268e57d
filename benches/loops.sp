OTA loops in SHA hold, MDAC1 amplify and MDAC2 amplify

* supplies, references and bias
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.9
vcmi vcmi 0 0.6
vpha pha 0 {vdd}
vphab phab 0 0
vphr phr 0 0
vphrb phrb 0 {vdd}
isha vdd ibsha 40u
imdac1 vddm1 ibm1 40u
imdac2 vdd ibm2 40u
vddm1 vddm1 0 {vdd}

* The feedback caps leave the OTA inputs with no dc path. Each cap has a resistor of tau/C across it,
* so the network keeps its capacitive ratio at every frequency, and the dc nodes put the inputs at VCMI.
.param tau=1m
.param vxsha={(0.6*1.5 - 1.2*0.9)/0.3}
.param vxm1={(0.6*1.9 - 1.6*0.9)/0.3}
.param vxm2={(0.6*0.95 - 0.8*0.9)/0.15}
vxsha vxsha 0 {vxsha}
vxm1 vxm1 0 {vxm1}
vxm2 vxm2 0 {vxm2}

* sha hold
xsha shai shaj shaop shaon vcm ibsha pha phab phr phrb vss vdd vss ota
vshap shaop shalp dc 0 ac 1
vshan shaon shaln dc 0 ac 1 180
ishap vss shalp dc 0 ac 0
ishan vss shaln dc 0 ac 0 180
xshafp shai shabp sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 m=4
xshafn shaj shabn sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 m=4
xshapp shai vss sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 m=1
xshapn shaj vss sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 m=1
xshasp1 shabp vdd shaln vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xshasp2 shabp vss shaln vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xshasn1 shabn vdd shalp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xshasn2 shabn vss shalp vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xshalp shalp vss sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 m=1
xshaln shaln vss sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 m=1
rshafp shai shabp {tau/1.2p}
rshafn shaj shabn {tau/1.2p}
rshapp shai vxsha {tau/0.3p}
rshapn shaj vxsha {tau/0.3p}

* mdac1 amplify, in a copy of the ota whose reference amplifier input is a port
xm1 m1i m1j m1op m1on vcm ibm1 pha phab phr phrb vss vddm1 vss m1rout m1rin ota_open
vcref m1rout m1rin dc 0 ac 0
icref vss m1rin dc 0 ac 0
vm1p m1op m1lp dc 0 ac 1
vm1n m1on m1ln dc 0 ac 1 180
im1p vss m1lp dc 0 ac 0
im1n vss m1ln dc 0 ac 0 180
xm1fp m1i m1bp sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 m=1
xm1fn m1j m1bn sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 m=1
xm1sp1 m1bp vdd m1ln vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1sp2 m1bp vss m1ln vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm1sn1 m1bn vdd m1lp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1sn2 m1bn vss m1lp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm1dp m1i m1dp sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 m=7
xm1dn m1j m1dn sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 m=7
xm1rp1 m1dp vdd m1rp vss sky130_fd_pr__nfet_01v8_lvt W=7 L=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xm1rp2 m1dp vss m1rp vdd sky130_fd_pr__pfet_01v8_lvt W=14 L=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xm1rn1 m1dn vdd m1rn vss sky130_fd_pr__nfet_01v8_lvt W=7 L=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xm1rn2 m1dn vss m1rn vdd sky130_fd_pr__pfet_01v8_lvt W=14 L=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
vm1rp m1rp 0 0.9
vm1rn m1rn 0 0.9
xm1pp m1i vss sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 m=1
xm1pn m1j vss sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 m=1
xm1lp m1lp vss sky130_fd_pr__cap_mim_m3_1 W=21.06 L=21.06 m=1
xm1ln m1ln vss sky130_fd_pr__cap_mim_m3_1 W=21.06 L=21.06 m=1
rm1fp m1i m1bp {tau/0.2p}
rm1fn m1j m1bn {tau/0.2p}
rm1dp m1i m1dp {tau/1.4p}
rm1dn m1j m1dn {tau/1.4p}
rm1pp m1i vxm1 {tau/0.3p}
rm1pn m1j vxm1 {tau/0.3p}

* mdac2 amplify
xm2 m2i m2j m2op m2on vcm ibm2 pha phab phr phrb vss vdd vss ota
vm2p m2op m2lp dc 0 ac 1
vm2n m2on m2ln dc 0 ac 1 180
im2p vss m2lp dc 0 ac 0
im2n vss m2ln dc 0 ac 0 180
xm2fp m2i m2bp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m=1
xm2fn m2j m2bn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m=1
xm2sp1 m2bp vdd m2ln vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2sp2 m2bp vss m2ln vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2sn1 m2bn vdd m2lp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2sn2 m2bn vss m2lp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2dp m2i m2dp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m=7
xm2dn m2j m2dn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m=7
xm2rp1 m2dp vdd m2rp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2rp2 m2dp vss m2rp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm2rn1 m2dn vdd m2rn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2rn2 m2dn vss m2rn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vm2rp m2rp 0 0.9
vm2rn m2rn 0 0.9
xm2pp m2i vss sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 m=1
xm2pn m2j vss sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 m=1
xm2lp m2lp vss sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 m=1
xm2ln m2ln vss sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 m=1
rm2fp m2i m2bp {tau/0.1p}
rm2fn m2j m2bn {tau/0.1p}
rm2dp m2i m2dp {tau/0.7p}
rm2dn m2j m2dn {tau/0.7p}
rm2pp m2i vxm2 {tau/0.15p}
rm2pn m2j vxm2 {tau/0.15p}

* The common-mode control node holds only caps in the active phase. A 100 Mohm tie to the level the
* refresh caps would leave on it gives .op its value, and its pole (near 1 kHz) is far under the band.
rsha xsha.cmc shacm 100meg
bsha shacm 0 v=(v(shaop)+v(shaon))/2-v(vcm)+v(xsha.bref)
rm1 xm1.cmc m1cm 100meg
bm1 m1cm 0 v=(v(m1op)+v(m1on))/2-v(vcm)+v(xm1.bref)
rm2 xm2.cmc m2cm 100meg
bm2 m2cm 0 v=(v(m2op)+v(m2on))/2-v(vcm)+v(xm2.bref)

* The common-mode loop closes inside the cell through the sense and refresh caps. A current source
* across each cap equals a series source of I/(jwC) in that branch, so currents in proportion to the caps
* make one Tian voltage injection at the control node. Copies of the cell's sense and refresh caps give jwC.
isha1 shaop xsha.cmc dc 0 ac 0
isha2 shaon xsha.cmc dc 0 ac 0
isha3 xsha.rtp xsha.rbp dc 0 ac 0
isha4 xsha.rtn xsha.rbn dc 0 ac 0
isha5 vss xsha.cmc dc 0 ac 0
im11 m1op xm1.cmc dc 0 ac 0
im12 m1on xm1.cmc dc 0 ac 0
im13 xm1.rtp xm1.rbp dc 0 ac 0
im14 xm1.rtn xm1.rbn dc 0 ac 0
im15 vss xm1.cmc dc 0 ac 0
im21 m2op xm2.cmc dc 0 ac 0
im22 m2on xm2.cmc dc 0 ac 0
im23 xm2.rtp xm2.rbp dc 0 ac 0
im24 xm2.rtn xm2.rbn dc 0 ac 0
im25 vss xm2.cmc dc 0 ac 0
vsense sense 0 dc 0 ac 1
xsense sense 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 m=1
vrefresh refresh 0 dc 0 ac 1
xrefresh refresh 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 m=1

.control
set num_threads=1

* operating point and power of one amplifier
op
let power = {vdd}*(-i(vddm1)+40e-6)*1e3
echo "power_mw = $&power"

* differential loops, Tian voltage run
ac dec 20 10 1e10
let tv_sha = -(v(shaop)-v(shaon))/(v(shalp)-v(shaln))
let tv_mdac1 = -(v(m1op)-v(m1on))/(v(m1lp)-v(m1ln))
let tv_mdac2 = -(v(m2op)-v(m2on))/(v(m2lp)-v(m2ln))
let amp = (v(m1op)-v(m1on))/(v(m1i)-v(m1j))
let gain = db(amp[0])
let ratio = mag(i(vrefresh)[0])/mag(i(vsense)[0])
set ratio = "$&ratio"
echo "gain_mdac1_db = $&gain"
foreach source vshap vshan vm1p vm1n vm2p vm2n
  alter $source acmag=0
end
foreach source ishap ishan im1p im1n im2p im2n
  alter $source acmag=1
end

* differential loops, Tian current run
ac dec 20 10 1e10
let ti_sha = -(i(vshap)-i(vshan))/(i(vshap)-i(vshan)+2)
let ti_mdac1 = -(i(vm1p)-i(vm1n))/(i(vm1p)-i(vm1n)+2)
let ti_mdac2 = -(i(vm2p)-i(vm2n))/(i(vm2p)-i(vm2n)+2)
let t_sha = (ac1.tv_sha*ti_sha-1)/(ac1.tv_sha+ti_sha+2)
let t_mdac1 = (ac1.tv_mdac1*ti_mdac1-1)/(ac1.tv_mdac1+ti_mdac1+2)
let t_mdac2 = (ac1.tv_mdac2*ti_mdac2-1)/(ac1.tv_mdac2+ti_mdac2+2)
let amp = ac1.amp
foreach loop sha mdac1 mdac2
  let tm = mag(t_{$loop})
  let tp = cph(t_{$loop})*180/pi
  let n = length(tm)
  let k = 1
  let fc = 0
  let pc = 0
  while k lt n
    if tm[k] lt 1
      if fc eq 0
        let x = ln(tm[k-1])/(ln(tm[k-1])-ln(tm[k]))
        let fc = exp(ln(real(frequency[k-1]))+x*(ln(real(frequency[k]))-ln(real(frequency[k-1]))))
        let pc = tp[k-1]+x*(tp[k]-tp[k-1])
        let gbw = fc*(mag(amp[k-1])+x*(mag(amp[k])-mag(amp[k-1])))/1e6
      end
    end
    let k = k + 1
  end
  let pm = 180+pc
  echo "pm_{$loop}_deg = $&pm"
end
echo "gbw_mhz = $&gbw"
foreach source ishap ishan im1p im1n im2p im2n
  alter $source acmag=0
end
foreach source isha1 isha2 im11 im12 im21 im22
  alter $source acmag=1
end
foreach source isha3 isha4 im13 im14 im23 im24
  alter $source acmag=$ratio
end

* common-mode loops, voltage run across the caps
ac dec 20 1e5 1e10
let y = -i(vsense)
let tv_sha = -(v(xsha.cmc)-1/y)/v(xsha.cmc)
let tv_mdac1 = -(v(xm1.cmc)-1/y)/v(xm1.cmc)
let tv_mdac2 = -(v(xm2.cmc)-1/y)/v(xm2.cmc)
foreach source isha1 isha2 isha3 isha4 im11 im12 im13 im14 im21 im22 im23 im24
  alter $source acmag=0
end
foreach source isha5 im15 im25
  alter $source acmag=1
end

* common-mode loops, current run into the control node
ac dec 20 1e5 1e10
let y = -i(vsense)
let yr = -i(vrefresh)
let ir_sha = y*(v(shaop)+v(shaon)-2*v(xsha.cmc))+yr*(v(xsha.rtp)-v(xsha.rbp)+v(xsha.rtn)-v(xsha.rbn))
let ir_mdac1 = y*(v(m1op)+v(m1on)-2*v(xm1.cmc))+yr*(v(xm1.rtp)-v(xm1.rbp)+v(xm1.rtn)-v(xm1.rbn))
let ir_mdac2 = y*(v(m2op)+v(m2on)-2*v(xm2.cmc))+yr*(v(xm2.rtp)-v(xm2.rbp)+v(xm2.rtn)-v(xm2.rbn))
foreach loop sha mdac1 mdac2
  let ti = -ir_{$loop}/(ir_{$loop}+1)
  let tt = (ac3.tv_{$loop}*ti-1)/(ac3.tv_{$loop}+ti+2)
  let tm = mag(tt)
  let tp = cph(tt)*180/pi
  let n = length(tm)
  let k = 1
  let fc = 0
  let pc = 0
  while k lt n
    if tm[k] lt 1
      if fc eq 0
        let x = ln(tm[k-1])/(ln(tm[k-1])-ln(tm[k]))
        let fc = 1
        let pc = tp[k-1]+x*(tp[k]-tp[k-1])
      end
    end
    let k = k + 1
  end
  let pm = 180+pc
  echo "cm_pm_{$loop}_deg = $&pm"
end

* reference amplifier loop, opened at the gate of MRA1, with the refresh switches open (state 0) and closed (state 1)
foreach source isha5 im15 im25
  alter $source acmag=0
end
let supply = {vdd}
set supply = "$&supply"
set cmref = 180
foreach state 0 1
  if $state gt 0
    alter vpha dc=0
    alter vphab dc=$supply
    alter vphr dc=$supply
    alter vphrb dc=0
  end
  alter vcref acmag=1
  alter icref acmag=0
  ac dec 40 1e3 1e10
  let tv_ref = -v(m1rout)/v(m1rin)
  set voltage_run = $curplot
  alter vcref acmag=0
  alter icref acmag=1
  ac dec 40 1e3 1e10
  let ti_ref = -i(vcref)/(i(vcref)+1)
  let tt = ({$voltage_run}.tv_ref*ti_ref-1)/({$voltage_run}.tv_ref+ti_ref+2)
  let tm = mag(tt)
  let tp = cph(tt)*180/pi
  let n = length(tm)
  let k = 1
  let fc = 0
  let pc = 0
  while k lt n
    if tm[k] lt 1
      if fc eq 0
        let x = ln(tm[k-1])/(ln(tm[k-1])-ln(tm[k]))
        let fc = exp(ln(real(frequency[k-1]))+x*(ln(real(frequency[k]))-ln(real(frequency[k-1]))))/1e6
        let pc = tp[k-1]+x*(tp[k]-tp[k-1])
      end
    end
    let k = k + 1
  end
  let low = db(tm[0])
  let pm = 180+pc
  echo "cmref_state{$state}_gain_db = $&low"
  echo "cmref_state{$state}_crossover_mhz = $&fc"
  echo "cmref_state{$state}_pm_deg = $&pm"
  if fc eq 0
    echo "error: the reference loop gain never falls to one"
    let pm = -1000
  end
  let worse = pm lt $cmref
  if worse
    set cmref = "$&pm"
  end
  alter icref acmag=0
end
alter vpha dc=$supply
alter vphab dc=0
alter vphr dc=0
alter vphrb dc=$supply
echo "pm_cmref_deg = $cmref"

* swing of mdac1: step the reference level of the dac caps so the output walks away from VCM,
* and read the amplifier gain at each point until it falls under 72 dB
alter vm1p acmag=1
alter vm1n acmag=1
foreach direction 1 -1
  set last = 0
  set lastgain = 100
  set edge = 0
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
    let offset = $direction*$step*0.0036
    let high = 0.9+offset
    let low = 0.9-offset
    alter vm1rp dc=$&high
    alter vm1rn dc=$&low
    op
    let outside = abs(v(m1op)-v(m1on))/2
    set outside = "$&outside"
    ac lin 1 10 10
    let g = db(mag((v(m1op)-v(m1on))/(v(m1i)-v(m1j))))
    if $edge eq 0
      if g lt 72
        let cross = $last + ($outside - $last)*($lastgain - 72)/($lastgain - g)
        set edge = "$&cross"
      end
    end
    set last = $outside
    set lastgain = "$&g"
    destroy all
  end
  if $edge eq 0
    echo "error: the gain stays at or above 72 dB to the end of the sweep, $last V"
    set edge = -1
  end
  if $direction gt 0
    set up = $edge
  else
    set down = $edge
  end
end
let swing = $up
if $down lt $up
  let swing = $down
end
echo "swing_v = $&swing"
.endc
.end
