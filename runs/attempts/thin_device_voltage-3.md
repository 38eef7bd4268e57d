# thin_device_voltage, attempt 3

A study on small decks at ff_hot (1.98 V, 105 C), with no change to the design. It asks whether another flip-flop of the kit can hold the correction logic registers under 2.05 V, and whether another cell at Xd1 and Xd2 brings the clock generator under it. Neither does.

## Runs

Every deck runs alone on one thread, with the model, temperature and seed lines of the signoff header for ff_hot, `method=gear`, `uic` and the supply ramped to 1.98 V in 10 ns. Standard cells come either from their extracted layout (`signoff extract signoff/adc.toml CELLS --to build/kitcells`, the extraction step of `make kit-stress`) or from the kit's SPICE. Two step settings are used:

| Setting | Transient | Clock period | Periods run | Read from |
|---|---|---|---|---|
| Bench | `.tran 0.5n`, as the `sha_sfdr` stress run | 100 ns | 4 or 5 | second period |
| Converged | `.tran 5p` with a 5 ps largest step | 20 ns | 3 | second period |

The short period at the 5 ps step cuts a deck to 2 to 5 CPU minutes. Every node settles well within its 10 ns half period, and on the dfxtp_1 deck the period moved no peak: it below read 2.2453 V with a 20 ns period and 2.2452 V with the bench period of 100 ns, both at 5 ps (482 CPU seconds for the latter).

Register deck. One FLASH1 comparator (the schematic `comparator`, as netlisted) drives the D input of the register under test from OUTP. Its inputs sit at 0.9 V and change sign every period (plus and minus 40 mV, 1 ns edges, a quarter period after CLK rises), so D rises every second period. Its clock is CK2 as the clock generator makes it at ff_hot (0.79 ns after CLK rises, 2.91 ns after CLK falls, from the clock deck below), given as a 150 ps pulse through 20 ohm. CLK is the bench clock (200 ps edges, 50 ohm). Fourteen registers of the type under test hang on one clkinv_1 from CLK, as `benches/stimulus.py` places them, and capture on the falling edge of CLK. The other thirteen have D tied to VDD or ground and load the clock only. Unused inputs are tied inactive (RESET_B, SET_B and DE high, SCE and SCD low). The negative-edge dfrtn_1 takes CLK directly.

Clock deck. The clock generator alone, as netlisted from `xschem/clockgen.sch`, cells from their extracted layout, driven by the bench clock, with the lumped loads of attempt 2 (PH1 200 fF, PH1B 700 fF, PH1E 150 fF, PH1EB 500 fF, PH2 250 fF, PH2B 800 fF, PH2E 50 fF, PH2EB 20 fF, CK1 150 fF, CK2 300 fF).

Start-up check. The `sha_sfdr` stress deck at tt, stopped at 400 ns, with the kit's SPICE for the standard cells (as `signoff sim` runs it), for each clock generator tried.

## Figures

Largest voltage between two terminals of a 1.8 V device of the register under test, in volts, at ff_hot. Every worst device is the clocked PMOS of the master latch feedback, drain to source, except in dfsbp_1, where it is the same device of the slave latch.

| Cell | Extracted, bench | Kit SPICE, bench | Extracted, 5 ps | Worst device (extracted) |
|---|---|---|---|---|
| dfxtp_1 | 2.281 | 2.345 | 2.245 | X2 |
| dfxtp_2 | 2.281 | 2.345 | | X3 |
| dfxtp_4 | 2.275 | 2.334 | | X11 |
| dfxbp_1 | 2.281 | 2.331 | | X2 |
| dfrtp_1 | 2.251 | 2.325 | | X3 |
| dfrtn_1 | 2.248 | 2.325 | | X3 |
| dfrbp_1 | 2.250 | 2.325 | | X5 |
| dfstp_1 | 2.231 | 2.303 | | X10 |
| dfsbp_1 | 2.258 | 2.302 | | X4 |
| dfbbp_1 | 2.134 | 2.166 | 2.165 | X25 |
| edfxtp_1 | 2.206 | 2.254 | | X16 |
| sdfxtp_1 | 2.180 | 2.277 | 2.230 | X10 |
| sdfrtp_1 | 2.228 | 2.242 | | X18 |

Empty cells were not run. The kit SPICE of dfxtp_1 reads 2.335 V at 5 ps. The registers with a tied D, which see the clock only, read 2.05 to 2.08 V (kit SPICE, bench setting) and 2.07 to 2.12 V at 5 ps (extracted, in the dfxtp_1, sdfxtp_1 and dfbbp_1 decks).

Capture moved to the rising edge of CLK (dfxtp_1 clocked from CLK itself, so that D changes while the master latch is closed): 2.260 V extracted and 2.319 V kit SPICE at the bench setting, 2.266 V extracted at 5 ps. The peak moves to the falling edge of CLK, where the master opens on the new D.

A master-slave flip-flop of our own with transmission-gate feedback in both latches (feedback inverters always driven, so no node floats), drawn only in the local deck from thin devices with junction areas (NMOS 0.42 um, PMOS 0.84 um, feedback inverters and gates 0.42 um), placed in the same deck as the register under test and as its thirteen loads: 2.062 V at the bench setting and 2.089 V at 5 ps. Its worst device is the NMOS of the master latch inverter (drain to gate) at the clock edge, the overshoot of an ordinary node at low fan-out. With both feedback inverters doubled (NMOS 0.84 um, PMOS 1.68 um), which loads the latch inverter outputs more, it read 2.052 V at the bench setting and 2.070 V at 5 ps, the worst device then being the NMOS of the master feedback inverter (drain to source).

Clock generator, extracted cells, worst 1.8 V device in volts:

| Design | Bench, 100 ns | Bench, 20 ns | 5 ps, 20 ns | Worst device at 5 ps | PH1 falls after PH1E | Non-overlap | tt stress run to 400 ns |
|---|---|---|---|---|---|---|---|
| As committed, clkdlybuf4s25_1 at Xd1 and Xd2 | 2.121 | 2.139 | 2.166 | xd1.x1 (d-s) | 0.200 ns | 1.885 ns | runs |
| clkinv_1 at Xd1 and Xd2 | 2.070 | | 2.110 | xfb1c.x0 (g-s) | 0.070 ns | 1.901 ns | runs |
| dlymetal6s6s_1 at Xd1 and Xd2 (attempt 2) | | | | | | | stops at 236 ns |

The timing columns are from the bench setting with the 100 ns period (non-overlap is the smaller of PH2 falling to PH1E rising and PH1 falling to PH2E rising, with the lumped loads, so it reads above the converter's figure). In the second design the clkinv_1 at Xd drives the clkinv_8 of PH1 and the clkinv_4 of the PH1B path directly (fan-out 12), and the two clkinv_2 that followed Xd are removed, which keeps the polarity of every phase. At the bench setting its worst devices are in the feedback paths (dlymetal6s6s_1 at 2.070 V and 2.061 V) and in the clkdlybuf4s15_1 of CK2 (2.070 V). The start-up deck with dlymetal6s6s_1 at Xd1 and Xd2 stops at 236.2 ns with a time step too small at PH1, as in attempt 2, so the check tells the two cases apart. Each start-up run took 39 to 56 CPU seconds.

## Design as run

The design of attempt 2, unchanged: five dlymetal6s6s_1 in each feedback path, clkdlybuf4s25_1 at Xd1 and Xd2, dfxtp_1 registers on one clkinv_1 in the `sha_sfdr` deck. The register and Xd variants above exist only in the local decks.

## Analysis

Every flip-flop of sky130_fd_sc_hd has the same master latch: a clocked transmission gate from the input, and a feedback path of a PMOS driven by the latch inverter in series with a clocked PMOS (and the NMOS mirror of it). While the master is open the clocked PMOS is off. When the master node falls, the latch inverter output rises and turns the feedback PMOS off as well, so the node between the two is left floating at VDD. The same rising edge couples through the gate-drain capacitance of the feedback PMOS and lifts that node above VDD. In dfxtp_1 (extracted, bench setting) D rises at 221.0 ns, the master node a_466_413 falls and a_634_159 rises within 0.3 ns, and a_561_413 goes to 2.26 V at 221.35 ns and is still at 2.16 V 2 ns later, against 0.0 V on a_466_413. The kit's SPICE reads higher because it gives the node no junction capacitance. The scan and enable flip-flops read a little lower because a multiplexer slows the master node, and dfbbp_1 lowest because its latch gate pulls up through two PMOS in series. None comes near 2.05 V, and the 5 ps runs read within 0.05 V of the bench setting, lower for dfxtp_1 and higher for sdfxtp_1 and dfbbp_1.

The lift follows any fall of the master node while the latch is open. It is the normal operation of the cell and not an effect of the edge placement, so moving the capture edge only moves the peak. No choice among the kit's flip-flops can meet the limit. A flip-flop without the floating node removes the 0.2 V lift but is then set, like every other gate, by the overshoot of a lightly loaded node at a fast edge (2.06 V at the bench setting, 2.09 V at 5 ps). The registers with a tied D show the same effect from the clock alone.

The clock generator is set by its multi-stage cells. With clkinv_1 at Xd1 and Xd2 the worst device moves to the dlymetal6s6s_1 of the feedback paths, whose inner nodes sit at fan-out 1 and read 2.11 V at 5 ps, as every such node does. The change also cuts the lag of PH1 behind PH1E to 0.07 ns, under the 0.1 ns the schematic asks for, so it is not taken. A clock generator under 2.05 V at a converged step needs every node at fan-out 3 or more. The feedback delay would then come from single inverters loaded by kit capacitors, and CK1 and CK2 would need single-stage drivers in place of clkdlybuf4s15_1, clkbuf_8 and clkbuf_16. That changes the non-overlap, the comparator clock timing and the device count of the converter, and it was not attempted in the time of this study.

## Next

A register cell of our own with transmission-gate feedback brings the registers from 2.25 V to 2.09 V at 5 ps, and to 2.07 V with doubled feedback inverters. Under 2.05 V it would also need every inner node at fan-out 3 or more, which for a flip-flop means larger inverters on the latch nodes or added load, and it would replace dfxtp_1 in the correction logic and in `benches/stimulus.py`. The clock generator needs single-stage cells at fan-out 3 or more on every node, as above. After three attempts the row stays pending with the best figure below.

## Best figure

2.34 V at ff_hot (the `sha_sfdr` stress run of attempt 2, kit SPICE), set by the dfxtp_1 registers. Their best alternative in the kit is dfbbp_1, at 2.13 V extracted and 2.17 V kit SPICE at the bench setting. The clock generator as committed reads 2.12 V at the bench setting and 2.17 V at 5 ps on its own deck, extracted cells.
