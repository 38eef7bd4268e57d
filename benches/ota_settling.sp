OTA settling and start-up in the MDAC1 amplify phase

.param dir=1
.param tramp=1u
.param tlong=2560n
.option reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

* supply, bias and references ramp together
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
ibias vdd ibias pwl(0 0 {tramp} 40u)
vcm vcm 0 pwl(0 0 {tramp} 0.9)
vcmi vcmi 0 pwl(0 0 {tramp} 0.6)
vrefp vrefp 0 pwl(0 0 {tramp} 1.156)
vrefn vrefn 0 pwl(0 0 {tramp} 0.644)
rsource vcm sha 50

* clock phases
* The phases swing with the supply during the ramp. The last amplify phase is held on from
* tlong, inside an amplify phase, so the output can settle fully for the reference value.
vunitr unitr 0 pulse(0 1 0 0.3n 0.3n 47n 100n)
vunite unite 0 pulse(0 1 0 0.3n 0.3n 46n 100n)
vunita unita 0 pulse(0 1 49.5n 0.3n 0.3n 47n 100n)
bphr phrs 0 v=v(vdd)*(time < tlong ? v(unitr) : 0)
bphrb phrbs 0 v=v(vdd)*(time < tlong ? 1-v(unitr) : 1)
bphe phes 0 v=v(vdd)*(time < tlong ? v(unite) : 0)
bpha phas 0 v=v(vdd)*(time < tlong ? v(unita) : 1)
bphab phabs 0 v=v(vdd)*(time < tlong ? 1-v(unita) : 0)
rphr phrs phr 50
rphrb phrbs phrb 50
rphe phes phe 50
rpha phas pha 50
rphab phabs phab 50

* amplifier
xota inp inn outp outn vcm ibias pha phab phr phrb vss vdd vss ota

* top plates
xtopp inp vss sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 m=1
xtopn inn vss sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 m=1
xvcmip inp phe vcmi vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcmin inn phe vcmi vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback caps, flipped to the opposite output
xfbp inp fbp sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 m=1
xfbn inn fbn sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 m=1
xfbsp1 fbp phr sha vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbsp2 fbp phrb sha vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbsn1 fbn phr sha vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbsn2 fbn phrb sha vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbap1 fbp pha outn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfbap2 fbp phab outn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfban1 fbn pha outp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfban2 fbn phab outp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* dac caps
* The first cap of each side goes to a reference and the other six to VCM, so the residue
* is a full VR with the input sampled at VCM. dir sets its sign.
.subckt daccap top ref sha phr phrb pha phab vdd vss
xcap top bottom sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 m=1
xsample1 bottom phr sha vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample2 bottom phrb sha vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1 bottom pha ref vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref2 bottom phab ref vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
bdacp dacp 0 v=dir > 0 ? v(vrefp) : v(vrefn)
bdacn dacn 0 v=dir > 0 ? v(vrefn) : v(vrefp)
xdp1 inp dacp sha phr phrb pha phab vdd vss daccap
xdp2 inp vcm sha phr phrb pha phab vdd vss daccap
xdp3 inp vcm sha phr phrb pha phab vdd vss daccap
xdp4 inp vcm sha phr phrb pha phab vdd vss daccap
xdp5 inp vcm sha phr phrb pha phab vdd vss daccap
xdp6 inp vcm sha phr phrb pha phab vdd vss daccap
xdp7 inp vcm sha phr phrb pha phab vdd vss daccap
xdn1 inn dacn sha phr phrb pha phab vdd vss daccap
xdn2 inn vcm sha phr phrb pha phab vdd vss daccap
xdn3 inn vcm sha phr phrb pha phab vdd vss daccap
xdn4 inn vcm sha phr phrb pha phab vdd vss daccap
xdn5 inn vcm sha phr phrb pha phab vdd vss daccap
xdn6 inn vcm sha phr phrb pha phab vdd vss daccap
xdn7 inn vcm sha phr phrb pha phab vdd vss daccap

* mdac2 and flash load
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m=8
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m=8
cwirep outp vss 100f
cwiren outn vss 100f

.control
set num_threads=1
save outp outn vcm pha
let tend = 3000e-9
let tlong = 2560e-9
let tramp = 1e-6
let window = 49.65e-9 + 44e-9
let cycles = 15
let ideal = 0.512
let worst_settle = 0
let worst_static = 0
let worst_cm = 0
let worst_cycles = 0

foreach direction 1 -1
  alterparam dir = $direction
  reset
  tran 20p 3000n 0 0.5n

* start-up, end of each active phase after the ramp
  let k = 1
  let last_miss = 0
  while k le cycles
    let at = tramp + (k - 1)*100e-9 + window
    meas tran outp_k find v(outp) at=$&at
    meas tran outn_k find v(outn) at=$&at
    let cm = abs((outp_k + outn_k)/2 - 0.9)
    if cm gt 0.01
      let last_miss = k
    end
    let k = k + 1
  end
  let startup = last_miss + 1
  if startup gt worst_cycles
    let worst_cycles = startup
  end

* common mode after start-up, last regular cycle
  let at = tlong - 60e-9 - 100e-9 + window
  meas tran outp_cm find v(outp) at=$&at
  meas tran outn_cm find v(outn) at=$&at
  let cm = abs((outp_cm + outn_cm)/2 - 0.9)*1e3
  if cm gt worst_cm
    let worst_cm = cm
  end

* settling against the long amplify phase
  let vd = v(outp) - v(outn)
  let at = tlong - 60e-9 + window
  meas tran vd_window find vd at=$&at
  meas tran vd_long find vd at=2990e-9
  let settle = abs(vd_window - vd_long)*1e3
  let static = abs(vd_long - $direction*ideal)*1e3
  echo "direction $direction: window $&vd_window long $&vd_long start-up $&startup cm $&cm mV"
  if settle gt worst_settle
    let worst_settle = settle
  end
  if static gt worst_static
    let worst_static = static
  end
end

echo "settle_error_mv = $&worst_settle"
echo "static_error_mv = $&worst_static"
echo "startup_cycles = $&worst_cycles"
echo "cm_error_mv = $&worst_cm"
.endc
.end
