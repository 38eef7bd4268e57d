# CI runs

| Commit | Started | Minutes | Verdict | Notes |
|---|---|---|---|---|
| 0eebe09 | 2026-12-20 18:55 UTC | 58 | SIGNOFF FAIL | `.ci/run` on a clean clone with an empty HOME and a copy of shared/ beside it, 8 cores. 18 of 28 spec items passed. thin_device_voltage (2.62 V at tt) and converter_startup (10 cycles at tt) failed and were not yet in `signoff/pending`; they were added with their figures after this run. The other eight failures are the rows of parts not built (model, logic, flow), which were listed. |
| ab4a700 | 2026-12-20 19:56 UTC | 58 | SIGNOFF OPEN, exit 0 | the same figures; every failure is on `signoff/pending`. |

The run is over the 30-minute aim. The converter bench takes 33 to 39 CPU minutes a corner (`runs/converter_time.md`), the SHA spectrum bench and the residue bench each about 25 to 30, and signoff runs them side by side on the 8 cores.
