# thin_device_voltage, attempt 2

Runs, schematic with the front end from its extracted layout, one corner each:

- `signoff sim signoff/adc.toml kit_stress --corner CORNER` after the extraction step of `make kit-stress`, with every standard cell of the run (clock generator and correction logic registers) from its extracted layout.
- The stress run of `sha_sfdr` alone (the deck of `sha_sfdr.circuit` with its own `.tran 0.5n`, gear and `.save all`), standard cells from the kit's SPICE, reported as `sha_sfdr` reports it, through `signoff sim` on a local copy of the configuration with one more command bench. The spectrum run of `sha_sfdr` was not repeated.
- `signoff sim signoff/adc.toml converter --corner CORNER` for the clock rows.

## Figures

Largest voltage between two terminals of a 1.8 V device, in volts, by group. The clock generator of the previous commit is given for comparison.

| Corner | Clock generator, extracted cells | Clock generator, kit SPICE | Registers, extracted | Registers, kit SPICE | Own cells |
|---|---|---|---|---|---|
| tt, previous clock generator | | 2.16 | | 2.299 | 1.870 |
| ff_hot, previous clock generator | 2.276 | 2.31 | | | 2.04 |
| tt | 1.979 | 2.017 | 2.096 | 2.311 | 1.864 |
| ss_cold | 1.850 | 1.921 | 1.955 | 2.048 | 1.737 |
| ff_hot | 2.133 | 2.161 | 2.236 | 2.342 | 2.040 |

At ff_hot the worst clock device is now in the clkdlybuf4s25_1 at Xd2 (its inner node a_355_47 at -0.15 V, extracted), and the worst in the feedback paths reads 2.08 V. Empty cells were not read from the earlier runs. The worst register device is the PMOS X2 of the dfxtp_1 master latch at the falling clock edge, at every corner and in both models. The worst own device at ff_hot is xs1.xsub.xn4.xmnn (drain to body), in the FLASH1 comparators.

Clock rows from the converter, run with dlymetal6s6s_1 also in place of Xd1 and Xd2 (the design before the last change below):

| Corner | nonoverlap_ns | flash1_before_amplify_ns | startup_cycles | sndr_db | power_mw | CPU minutes |
|---|---|---|---|---|---|---|
| tt | 1.585 | 1.456 | 2.0 | 62.77 | 19.78 | 37.9 |
| ss_cold | 2.821 | 2.539 | 2.5 | 61.25 | 16.04 | 43.7 |
| ff_hot | 1.188 | 1.053 | 2.0 | 62.77 | 23.65 | 33.7 |

On the committed design (clkdlybuf4s25_1 at Xd1 and Xd2) only the first 2 us of the converter deck were run at ff_hot, with the edge order taken from the fifth cycle on: nonoverlap_ns 1.226, flash1_before_amplify_ns 1.153. Xd1 and Xd2 are not in the non-overlap path (PH1 falling, feedback, NOR2, PH2E rising), and they only delay the rise of the late phase, which adds to flash1_before_amplify_ns. The same cut on the design of the table read 1.202 and 1.077 ns at ff_hot, 0.014 and 0.024 ns above its full run.

## Design as run

Each feedback path of the non-overlap core holds five dlymetal6s6s_1 in place of four clkdlybuf4s50_1. Every other cell is unchanged, Xd1 and Xd2 included (clkdlybuf4s25_1). The clock generator holds 460 devices, against 404 before.

## Analysis

The clkdlybuf4s50_1 is an inverter of short devices, two inverters of 0.5 um long devices (0.82 um PMOS, 0.65 um NMOS) and a short output inverter. At ff_hot the first inverter switches its output (a_27_47) in about 0.15 ns. That edge couples through the gate-channel capacitance of the long second stage onto its output (a_283_47), which rises to 2.19 V before it falls. Its fall, again in about 0.15 ns, couples through the third stage onto a_390_47, which the weak long PMOS cannot hold, and a_390_47 goes to -0.30 V. The PMOS X2 then has 2.28 V from drain to source and the output PMOS X4 the same from gate to source. The coupling scales with the gate area of the driving stage over the capacitance of the node it drives, so the long-channel cells are the worst (clkdlybuf4s50 2.25 V, dlygate4sd3 2.20 V, clkdlybuf4s25 2.10 V in a chain of four at ff_hot, extracted, 0.5 ns step).

The effect is physical. In a local deck of four clkdlybuf4s50_1 in series, extracted, driven by a clkinv_8 with 250 fF like PH2, at ff_hot, the worst device read 2.247 V at the bench setting (0.5 ns step, gear), 2.280 V at a 5 ps largest step with gear and 2.280 V at 5 ps with trapezoidal integration and reltol 1e-4.

Short-channel delay cells in the same chain read 2.03 to 2.05 V at the bench setting (dlygate4sd1_1, dlygate4sd2_1, clkdlybuf4s15_1, dlymetal6s6s_1), the level of a plain inverter. dlymetal6s6s_1 gives the most delay per device on the falling edge that sets the non-overlap, so five of them replace the four clkdlybuf4s50_1. The same cell in place of Xd1 and Xd2 read 2.08 V, but with it (and with dlygate4sd1_1, dlygate4sd2_1, clkdlybuf4s15_1, clkdlybuf4s18_1 or dlymetal6s4s_1) the `sha_sfdr` stress run at tt stops at 236 ns, during the supply ramp, with a time step too small at PH1. With the clkdlybuf4s25_1 kept there it runs, so Xd1 and Xd2 stay.

The bench setting reads every such peak low. On a chain of clkinv_1 at fan-out 1 (extracted, ff_hot) the worst device reads 2.035 V at the bench setting, 2.074 V at a 20 ps largest step, 2.105 V at 5 ps and 2.111 V at 2 ps. With every node at fan-out 1, 2, 3 and 4 it reads 2.130, 2.059, 2.032 and 2.019 V at 5 ps. The clock generator alone with lumped loads (extracted cells, ff_hot) reads 2.056 V at the bench setting and 2.110 V at 5 ps with dlymetal6s6s_1 in the feedback paths and at Xd1 and Xd2. The limit of 2.05 V is 70 mV above the ff_hot supply. Any standard cell with an inner node at fan-out 1 (every buffer, delay cell and flip-flop of the kit) exceeds it at a converged step, and reads under it at the bench setting only where the step misses the peak.

The registers are above the limit on their own. At the falling clock edge the master latch node a_561_413 of the dfxtp_1 is isolated between two off PMOS devices and is lifted by the rising D input to 2.24 V (extracted, ff_hot), where it stays until the next edge.

## Next

Build the delay and buffer stages of the clock generator from single-stage cells at a fan-out of 3 or more on every node, which the 5 ps runs put at 2.03 V, and keep the device count within the converter's CPU budget. The stress run needs a largest step of about 5 ps to resolve the peaks. The correction logic registers need a flip-flop without an isolated stack node in the master latch.
