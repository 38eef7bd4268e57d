# converter CPU time, attempt 2

Run: `signoff sim signoff/adc.toml converter --corner tt -j 1` on commit 8023765 with the bench changed to 4 warm-up cycles, `.options reltol=1e-3 vntol=1e-4 klu` and an 8 ns step, against the same bench at 4 ns.

| Figure | 4 ns | 8 ns |
|---|---|---|
| cpu_minutes | 29.09 | 29.28 |
| Accepted time points | 11,238 | 10,767 |
| Rejected time points | 3,036 | 3,044 |
| Newton iterations | 74,182 | 72,885 |
| sndr_db | 62.263 | 62.263 |
| startup_cycles | 2.0 | 2.0 |
| ck2_after_ph2e_ns | 0.389 | 0.382 |
| flash1_before_amplify_ns | 1.514 | 1.514 |

Every other figure and all 64 codes were equal.

Design as run: as in attempt 1.

Analysis: the longer step removes about 6 points from the quiet part of each cycle, 4% of the points, but only 1.7% of the iterations, because the points it removes took under three iterations each against 6.6 on average. The CPU time did not fall, and the 4 ns step stays. After attempt 1 and the cuts in `runs/settings.md`, no tolerance is left that saves time without moving the start-up count: reltol and trtol move the MDAC2 common mode at its first amplify phase, and abstol, itl4 and the step save nothing.

Next: cut the work of each time point, which grows with the device count. The run holds 3,461 MOS devices, of which 1,118 are in the 43 comparators and 1,035 in the 43 registers and their clock inverter.
