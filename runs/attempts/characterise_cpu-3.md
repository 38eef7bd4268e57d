# characterise CPU, attempt 3

Run: the stages deck alone through a copy of `characterise.stages_deck` with the changed constants, ngspice with the header and cells that `signoff sim` wrote for tt, two runs at once on a machine shared with other jobs.

| Setting | CPU s | Points | sample_delay_ns | sha_gain | sha_offset_mv | mdac1_offset_mv |
|---|---|---|---|---|---|---|
| 2 warm-up + 5 conversions, ramp 0.25 us, first edge 0.35 us, 4 ns | 197.5 | 1,350 | 0.211 | 1.00083 | -0.003 | -0.17 |
| the same with an 8 ns largest step | 190.4 | 1,278 | 0.178 | 0.99960 | -0.072 | 0.75 |

Design as run: as in attempt 2, with the supply ramp and the idle time before the first edge shortened, and with 2 warm-up and 5 read conversions.

Analysis: the shorter ramp saved only 48 points (the idle part costs one point every 4 ns) and moved the sampling instant by 12 ps and the SHA gain by 4e-4 against the 64 conversions of the converter run, which points to a start-up that has not ended two cycles after the faster ramp. The 8 ns step saved 4% and moved the sampling instant by 33 ps and the MDAC1 offset by 0.9 mV, so it is rejected as it was for the converter. Both are dropped, and the converter's ramp is kept with 2 warm-up and 5 read conversions.

The bench then kept the converter's ramp with 2 warm-up and 5 read conversions, took its input from a 4.44 MHz sine that spreads the five conversions over the range, searched the thresholds in 7 steps and the mismatch in 6, and loaded the references with FLASH3's ladder (commit c7acce1). It took 3.69 CPU minutes at tt, 4.32 at ss_cold and 2.91 at ff_hot against 3 (`runs/cpu.md`), of which the stages deck took 3.25, 3.90 and 2.34.

The floor is the stages deck itself: every cycle switches the clock generator, both sub-ADCs, both sets of DAC decoders and three OTAs (about 2,200 devices, about 145 points a cycle), and the SHA and both MDACs cannot be measured without their loads and decisions. Ending the run after the last stage 1 residue, with MDAC2 read one conversion earlier, would save half a cycle (about 5%). Fewer devices in the comparators, the decoders or the clock generator, the levers named for `mdac1_residue`, are what is left.

Best figure: 3.69 CPU minutes at tt, 4.32 at ss_cold, 2.91 at ff_hot (commit c7acce1).
