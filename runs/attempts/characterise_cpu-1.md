# characterise CPU, attempt 1

Run: `signoff sim signoff/adc.toml characterise --corner tt` on the first form of `benches/characterise.py` (commit 1fff9c7 has its successor), stages deck alone, front end from its extracted layout, two runs of this worker at a time on a machine shared with other jobs.

| Deck | CPU minutes | Points | Cycles after the supply ramp |
|---|---|---|---|
| stages | 4.78 | 2,420 | 15 (13 conversions, the last 4 half periods stretched by 60 ns) |

Design as run: the SHA, stage 1 and stage 2 with the clock generator, FLASH3 as its input cap, registers left out, 4 ns step, reltol 1e-3, vntol 1e-4. The input was a PWL of one level a conversion with a slope of 10 mV/ns through its sampling edge, and two conversions at the end had every half period stretched by 60 ns, so that each amplify phase could be read at its normal end, half way and at the stretched end for the settling.

Analysis: the PWL corners (four a cycle on each input) and the stretched cycles add points, and the settling read this way was lost in the simulator's own scatter of about 0.1 mV on a settled residue (`mdac1_settling` read -0.0021). The first 0.6 us (supply ramp and idle) took 195 points, each clock cycle about 150. The sampling instant (0.198 ns) and the stage gains agreed with the later forms.

Next step: the converter's sine (no breakpoints), no stretched cycles, and the settling from the tail of the normal amplify phases.
