# converter CPU time, attempt 3

Run: `signoff sim signoff/adc.toml converter --corner CORNER -j 1` at tt, ss_cold and ff_hot, with the bench as committed on this branch: 4 warm-up cycles, `.options reltol=1e-3 vntol=1e-4 klu`, 4 ns step, trapezoidal integration. Two runs shared the machine with the other jobs at a time.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cpu_minutes | 29.09 | 37.83 | 27.68 |
| Accepted time points | 11,238 | 12,075 | 10,902 |
| Rejected time points | 3,036 | 3,751 | 2,601 |
| Newton iterations | 74,182 | 93,829 | 68,433 |
| sndr_db | 62.263 | 61.078 | 62.766 |
| sfdr_db | 68.953 | 66.957 | 70.699 |
| enob_bits | 10.050 | 9.853 | 10.134 |
| startup_cycles | 2.0 | 2.0 | 3.0 |
| power_mw | 19.780 | 16.040 | 23.647 |
| nonoverlap_ns | 1.693 | 2.865 | 1.360 |
| ck2_after_ph2e_ns | 0.389 | 0.725 | 0.311 |
| ck1_after_ph1e_ns | 0.270 | 0.653 | 0.231 |
| flash1_before_amplify_ns | 1.514 | 2.501 | 1.278 |
| setup_rise_ns | 0.628 | 2.937 | 0.395 |
| setup_fall_ns | 0.659 | 3.005 | 0.403 |

At tt every figure and all 64 codes equal those of the committed bench (37.13 CPU minutes), with the record rotated by the six cycles of warm-up removed.

Design as run: as in attempt 1.

Analysis: the run is 20 to 24% shorter than with the committed settings, and still 38 to 89% over the budget. The warm-up cut removes 6 of 87 cycles and vntol 1e-4 about 4% of the Newton iterations. What remains is about 140 accepted points a cycle, mostly in the few nanoseconds after each clock edge, at 6.6 iterations a point, and each iteration evaluates all 3,461 MOS devices. At ff_hot the MDAC1 output common mode sits 5 to 9 mV from VCM at the end of every amplify phase, within about 1 mV of the 10 mV start-up check, which sets the 3.0 cycles there.

Next: the budget needs about a third fewer evaluated devices or iterations. The blocks that are evaluated at every point are the 43 comparators (1,118 MOS) and the 43 registers (1,035 MOS), so a comparator with fewer devices (each now has 26 MOS and its own bias branch) is the remaining lever inside the design.
