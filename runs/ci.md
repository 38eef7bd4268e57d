# CI runs

| Commit | Started | Minutes | Verdict | Notes |
|---|---|---|---|---|
| 0eebe09 | 2026-12-20 18:55 UTC | 58 | SIGNOFF FAIL | `.ci/run` on a clean clone with an empty HOME and a copy of shared/ beside it, 8 cores. 18 of 28 spec items passed. thin_device_voltage (2.62 V at tt) and converter_startup (10 cycles at tt) failed and were not yet in `signoff/pending`; they were added with their figures after this run. The other eight failures are the rows of parts not built (model, logic, flow), which were listed. |
| ab4a700 | 2026-12-20 19:56 UTC | 58 | SIGNOFF OPEN, exit 0 | the same figures; every failure is on `signoff/pending`. |
| c3d89e3 | 2026-12-21 | 52 | SIGNOFF FAIL, exit 1 | the converter bench stopped on a missing vector (the boost capacitors probed through a hierarchy that the extracted front end does not have), and `sha_sfdr` at tt ran past its 50-minute limit with eight runs on the machine. |
| a8e1c11 | 2026-12-21 08:20 UTC | 71 | frontend SIGNOFF PASS; adc SIGNOFF OPEN, exit 0 | `.ci/run` on a clean clone with an empty HOME and `shared/` beside it, pinned to 4 cores (`taskset -c 0-3`) while `make crossings` ran on the other 4. 273 CPU minutes. adc: 22 of 31 spec items passed; the nine open items are `thin_device_voltage` and the eight rows of the model, logic and flow, all on `signoff/pending`. The ladder fault was caught. |
| d9e218f | 2026-12-21 09:40 UTC | 47 | frontend SIGNOFF PASS; adc SIGNOFF OPEN, exit 0 | `.ci/run` on a clean clone with an empty HOME and `shared/` beside it, 8 cores, nothing else running. 250 CPU minutes. The same figures as a8e1c11 in every row; 22 of 31 spec items passed, the nine open ones on `signoff/pending`. The ladder fault was caught. |

The runs are over the 30-minute aim and the 160-CPU-minute budget. The converter bench takes 28 to 38 CPU minutes a corner, the SHA spectrum bench 22 to 27 and the residue bench 8 to 11 (`runs/cpu.md`), and signoff runs them side by side.
