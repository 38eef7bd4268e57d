# characterise CPU, attempt 3

Run: the stages deck alone through a copy of `characterise.stages_deck` with the changed constants, ngspice with the header and cells that `signoff sim` wrote for tt, two runs at once on a machine shared with other jobs.

| Setting | CPU s | Points | sample_delay_ns | sha_gain | sha_offset_mv | mdac1_offset_mv |
|---|---|---|---|---|---|---|
| 2 warm-up + 5 conversions, ramp 0.25 us, first edge 0.35 us, 4 ns | 197.5 | 1,350 | 0.211 | 1.00083 | -0.003 | -0.17 |
| the same with an 8 ns largest step | 190.4 | 1,278 | 0.178 | 0.99960 | -0.072 | 0.75 |

Design as run: as in attempt 2, with the supply ramp and the idle time before the first edge shortened, and with 2 warm-up and 5 read conversions.

Analysis: the shorter ramp saved only 48 points (the idle part costs one point every 4 ns) and moved the sampling instant by 11 ps and the SHA gain by 5e-4 against the 64 conversions of the converter run, because the front end has not settled in 2 cycles after a faster ramp. The 8 ns step saved 4% and moved the sampling instant by 33 ps and the MDAC1 offset by 0.9 mV, so it is rejected as it was for the converter. Both are dropped, and the converter's ramp is kept with 2 warm-up and 5 read conversions.

The bench then took 4.04 CPU minutes at tt, 4.62 at ss_cold and the figure in `runs/cpu.md` at ff_hot, against 3. The floor is the deck itself: every cycle switches the clock generator, both flashes, both sets of DAC decoders and three OTAs (about 2,200 devices, 140 points a cycle), and the SHA and both MDACs cannot be measured without their loads and decisions. Fewer devices in the comparators, the decoders or the clock generator (the levers named for `mdac1_residue`) are what is left.

Best figure: 4.04 CPU minutes at tt.
