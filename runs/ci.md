# CI runs

| Commit | Started | Minutes | Verdict | Notes |
|---|---|---|---|---|
| 0eebe09 | 2026-12-20 18:55 UTC | 58 | SIGNOFF FAIL | `.ci/run` on a clean clone with an empty HOME and a copy of shared/ beside it, 8 cores. 18 of 28 spec items passed. thin_device_voltage (2.62 V at tt) and converter_startup (10 cycles at tt) failed and were not yet in `signoff/pending`; they were added with their figures after this run. The other eight failures are the rows of parts not built (model, logic, flow), which were listed. |
| ab4a700 | 2026-12-20 19:56 UTC | 58 | SIGNOFF OPEN, exit 0 | the same figures; every failure is on `signoff/pending`. |
| c3d89e3 | 2026-12-21 | 52 | SIGNOFF FAIL, exit 1 | the converter bench stopped on a missing vector (the boost capacitors probed through a hierarchy that the extracted front end does not have), and `sha_sfdr` at tt ran past its 50-minute limit with eight runs on the machine. |
| a8e1c11 | 2026-12-21 08:20 UTC | 71 | frontend SIGNOFF PASS; adc SIGNOFF OPEN, exit 0 | `.ci/run` on a clean clone with an empty HOME and `shared/` beside it, pinned to 4 cores (`taskset -c 0-3`) while `make crossings` ran on the other 4. 273 CPU minutes. adc: 22 of 31 spec items passed; the nine open items are `thin_device_voltage` and the eight rows of the model, logic and flow, all on `signoff/pending`. The ladder fault was caught. |
| d9e218f | 2026-12-21 09:40 UTC | 47 | frontend SIGNOFF PASS; adc SIGNOFF OPEN, exit 0 | `.ci/run` on a clean clone with an empty HOME and `shared/` beside it, 8 cores, nothing else running. 250 CPU minutes. The same figures as a8e1c11 in every row; 22 of 31 spec items passed, the nine open ones on `signoff/pending`. The ladder fault was caught. |
| f05ad96 | 2026-12-21 13:36 UTC | stopped at 42 | stopped | the lower-noise amplifier of `runs/attempts/model_sndr-2.md`. Every converter, `sha_sfdr`, model and residue run had finished when the run was stopped: `frontend_sfdr` read 68.7 / 65.9 / 83.3 dB and missed its limit at ss_cold (`runs/attempts/model_sndr-3.md`). The first-cut amplifier was restored. |
| e2e03a5 | 2026-12-21 14:18 UTC | 43 | frontend SIGNOFF PASS; adc SIGNOFF OPEN, exit 0 | `.ci/run` on a clean clone with an empty HOME and `shared/` beside it, 8 cores; an 8-CPU-minute block power run shared the machine for its first 25 minutes. 263 CPU minutes (`/usr/bin/time -v`, user and system). adc: 30 of 32 spec items passed; the two open ones, `thin_device_voltage` and `model_sndr` at ff_hot, are on `signoff/pending`. The three adc faults (ladder segment, MDAC1 flip capacitors, FLASH2 capture edge) and the layout fault were caught. |
| e50b5fb | 2026-12-21 15:06 UTC | 43 | frontend SIGNOFF PASS; adc SIGNOFF OPEN, exit 0 | `.ci/run` on a clean clone with an empty HOME and `shared/` beside it, 8 cores, nothing else running. 263 CPU minutes. Every figure equal to the run on e2e03a5 (the commits between change only documents and records); 30 of 32 spec items passed, the two open ones on `signoff/pending`, and every fault caught. |
| 81b1dac | 2026-12-21 18:57 UTC | 35 | frontend SIGNOFF PASS; adc SIGNOFF OPEN, exit 0 | `.ci/run` on a clean clone with an empty HOME and `shared/` beside it, 8 cores; two other simulations shared the machine for its first 12 minutes. 179 CPU minutes (`/usr/bin/time -v`, user and system). The clock generator's MIM-cap feedback delay, the 16-input residue bench and the SHA record from rising edge 4. adc: 31 of 33 spec items passed; the two open ones, `thin_device_voltage` and `model_sndr` at ff_hot, are on `signoff/pending`. The three adc faults and the layout fault were caught. The SHA output SFDR read 71.5 / 70.0 / 90.8 dB against 78.8 / 71.4 / 92.1 dB before (`doc/failures.rst`). |
| 470f5be | 2026-12-21 19:43 UTC | 47 | frontend SIGNOFF PASS; adc SIGNOFF OPEN, exit 0 | `.ci/run` on a clean clone with an empty HOME and `shared/` beside it, 8 cores, nothing else running. 269 CPU minutes. The clock generator's delay cells restored after the review of the MIM-cap delay, with the 16-input residue bench and the SHA record from rising edge 4. Converter and model figures equal to the run on e50b5fb (the converter took the same 76,883 Newton iterations at tt, at 8% more time each), SHA output SFDR 78.8 / 71.4 / 92.1 dB, residue error 0.45 / 1.07 / 0.59 mV. adc: 31 of 33 spec items passed; the two open ones are on `signoff/pending`, and every fault was caught. |
| 058001b | 2026-12-21 20:35 UTC | 43 | frontend SIGNOFF PASS; adc SIGNOFF OPEN, exit 0 | `.ci/run` on a clean clone with an empty HOME and `shared/` beside it, 8 cores, nothing else running. 260 CPU minutes. The residue input steps written by one function (decks unchanged); every figure equal to the run on 470f5be, 31 of 33 spec items passed, the two open ones on `signoff/pending`, every fault caught. Later commits change only documents and records. |
| 10291df | 2026-12-22 06:53 UTC | 30 | frontend SIGNOFF PASS; adc SIGNOFF OPEN, exit 0 | `.ci/run` on a clean clone with an empty HOME and `shared/` beside it, 8 cores, nothing else running, on a fresh machine. 174 CPU minutes (`/usr/bin/time -v`, user and system). The design and benches of 058001b, with two corrections to the documents; every figure equal to the run on 058001b, and the converter took the same 76,883 Newton iterations at tt in 32% less time. adc: 31 of 33 spec items passed, the two open ones on `signoff/pending`, every fault caught. |
| 083927e | 2026-12-22 07:35 UTC | 24 | frontend SIGNOFF PASS; adc SIGNOFF OPEN, exit 0 | `.ci/run` on a clean clone with an empty HOME and `shared/` beside it, 8 cores, nothing else running. 136 CPU minutes (`/usr/bin/time -v`, user and system). The design and benches of 058001b, with documents and records corrected; every figure equal to the run on 10291df, and the converter took the same 76,883 Newton iterations at tt in 21% less time. adc: 31 of 33 spec items passed, the two open ones on `signoff/pending`, every fault caught. |

The run on 083927e took 24 minutes on 8 cores and 136 CPU minutes, inside the 160-minute budget, for the same work as the runs on 10291df (30 minutes, 174 CPU minutes, an hour earlier on the same machine) and 058001b (43 minutes, 260 CPU minutes, on another machine). The converter bench took 16 to 21 CPU minutes a corner with its characterisation, the SHA spectrum bench 14 to 18, the residue bench 3 to 4 and the model bench about 2 (`runs/cpu.md`), and signoff runs them side by side. On 2 cores of that speed the same work would take at least 68 minutes, inside CI's 120-minute limit, but on the machine of the run on 058001b at least 130. The run on 81b1dac, with a MIM-cap delay in the clock generator, took 179 CPU minutes on that slower machine (at least 90 minutes on 2 cores), but that delay was taken out after its review (`doc/design_review.rst`, fourth round).
