# Bench CPU time

Every figure is the CPU time of one corner on one thread, in minutes. The converter and `sha_sfdr` print their own `cpu_minutes`. The decks were timed with `/usr/bin/time -f %U` around `signoff sim signoff/adc.toml BENCH --corner CORNER`, which adds about 2 s of signoff's own. `comparator_offset` counts its 40 samples together.

## Before

| Bench | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| `converter` | 35.6 | 38.8 | 33.0 | `signoff run signoff/adc.toml`, commit 0eebe09, 8 jobs on 8 cores |
| `sha_sfdr` | 25 to 30 | 25 to 30 | 25 to 30 | same run |
| `mdac1_residue` | 25 to 30 | 25 to 30 | 25 to 30 | same run |
| `loops` | 0.69 | | | `signoff sim`, commit 3f8341d |
| `ota_settling` | 1.82 | | | `signoff sim`, commit 9bff8a5 |
| `subadc_thresholds` | 2.24 | | | same |
| `switch_ron` | 0.19 | | | same |
| `comparator_offset` | 2.95 | | | `signoff sim -j 1`, commit 978fb93 |

## Whole run on d9e218f

`.ci/run` on commit d9e218f, 8 cores with nothing else running (`runs/ci.md`). The converter and `sha_sfdr` print their CPU minutes. For the decks, the figure is the time from the deck's creation to its last log line, in minutes, which matches the CPU time of a one-thread run on an unloaded core within about 2% (the converter read 34.17 against 34.04 printed at tt).

| Bench | tt | ss_cold | ff_hot | Sum | Budget a corner |
|---|---|---|---|---|---|
| `converter` | 34.04 | 43.10 | 30.77 | 107.9 | 20 |
| `sha_sfdr` | 27.46 | 31.83 | 25.69 | 85.0 | 10 |
| `mdac1_residue` | 11.19 | 12.51 | 8.14 | 31.8 | 5 |
| `comparator_offset` (40 samples) | 1.73 | 1.53 | 1.69 | 5.0 | 5 |
| `subadc_thresholds` | 1.29 | 1.55 | 1.79 | 4.6 | 3 |
| `loops` | 1.30 | 1.83 | 1.40 | 4.5 | 3 |
| `ota_settling` | 0.45 | 0.52 | 0.52 | 1.5 | 3 |
| `switch_ron` | 0.07 | 0.04 | 0.04 | 0.2 | 3 |

The benches sum to 241 CPU minutes, and the whole run (with the front end's sign-off and the ladder fault) took 250, against the budget of 160. The converter, `sha_sfdr` and `mdac1_residue` are over their own budgets, which stays open in `signoff/pending`.

## After

| Bench | tt | ss_cold | ff_hot | Budget | Run |
|---|---|---|---|---|---|
| `converter` | 29.1 | 37.8 | 27.7 | 20 | commit 8023765 with the bench of fe11102 (4 warm-up cycles, vntol 1e-4), `signoff sim -j 1`, two runs at a time (37.1 at tt with 10 warm-up cycles) |
| `converter`, in CI | 36.5 | 45.9 | 33.0 | 20 | `.ci/run` on commit a8e1c11 (460-device clock generator), 4 cores shared with a crossings run of 4 jobs, printed `cpu_minutes` |
| `converter`, d pin stages as the register load | 26.79 | 32.26 | 22.11 | 20 | transistor run of `signoff sim` on the bench of `runs/attempts/converter_cpu-4.md` (design of d9e218f), two runs at a time on a shared machine; the characterisation and model add 3.39 at tt, 3.13 at ss_cold and 2.69 at ff_hot |
| `converter`, clock feedback through a buffer and MIM cap | 18.73 | 23.77 | 23.64 | 20 | transistor run of `signoff sim` on commit ca25687 (`runs/attempts/converter_cpu-6.md`), two runs at a time on a shared machine, 16 to 19% fewer Newton iterations than the CI run of e50b5fb; the ff_hot run overlapped the 2 us cuts and read 13% more time per iteration than that CI run; the characterisation and model add 2.57 at tt, 3.99 at ss_cold and 3.01 at ff_hot |
| `sha_sfdr` | 23.87 | 27.07 | 22.33 | 10 | commit 07cd9fd, extracted front end (34.39 at tt on 8023765) |
| `sha_sfdr`, in CI | 29.9 | 36.3 | 28.3 | 10 | the same CI run |
| `sha_sfdr`, record from edge 4 | 30.78 | 35.61 | 25.86 | 10 | commit 350b52c, extracted front end, `signoff sim` two runs at a time with the machine at a load average of 5 to 7 (`runs/attempts/sha_sfdr_cpu-4.md`) |
| `mdac1_residue` | 8.67 | 11.10 | 8.12 | 5 | deck of commit 3deebed (14.58 at tt on 8023765) |
| `loops` | 1.44 | 1.65 | 1.38 | 3 | commit 9bff8a5 |
| `ota_settling` | 0.69 | | | 3 | commit 9bff8a5, 0.5 ns step |
| `subadc_thresholds` | 2.24 | | | 3 | commit 9bff8a5 |
| `switch_ron` | 0.11 | | | 3 | commit 9bff8a5, 100 ps step |
| `comparator_offset` | 2.52 | | | 5 | commit 978fb93, 50 ps step |
| `frontend_ron` (frontend.toml) | 1.23 | 1.23 | 0.97 | 3 | commit b1c840b, extracted front end |

The short benches together took 13.4 CPU minutes over the three corners (`signoff sim` of loops, ota_settling, subadc_thresholds, switch_ron and comparator_offset with `-j 2` on commit 8023765). The planted ladder fault repeats `subadc_thresholds` at the three corners. The whole CI run on commit a8e1c11 took 71 minutes on 4 cores and 273 CPU minutes, against the 160-minute budget, and its CPU figures are inflated by the other jobs on the machine (up to 20% for identical work). On a 2-core machine the same work would take about 110 to 135 minutes, so CI does not yet fit well inside its 120-minute limit there.

## Characterisation

The `characterise` bench prints the CPU minutes of each of its decks. The figures are from `signoff sim signoff/adc.toml characterise --corner CORNER` on commit c7acce1, front end from its extracted layout, two runs at a time on a machine shared with other jobs (load average 2 to 3 on 8 cores). The same stages deck took 2.79 and 3.25 CPU minutes at tt in two runs under different load.

| Deck | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| stages | 3.25 | 3.90 | 2.34 | |
| thresholds | 0.26 | 0.17 | 0.28 | |
| mismatch | 0.12 | 0.19 | 0.25 | |
| noise | 0.05 | 0.06 | 0.03 | |
| all (`cpu_minutes`) | 3.69 | 4.32 | 2.91 | 3 |

The stages deck runs about 1,390 points, 217 of them before the first clock edge and about 145 in each of 8 cycles, at about 0.12 to 0.14 s a point for some 2,200 devices. The bench is over its budget at tt and ss_cold after three attempts (`runs/attempts/characterise_cpu-1` to `-3`).

## Where the time goes

ngspice spends about 80% of its time evaluating devices, and the cost of a time point grows with the device count. On the first 2 us of the converter at tt with a 2 ns step, 2,614 time points took 305 s of analysis with 2,276 devices and 476 s with the 1,204 devices of 43 dfrtp_1 and dfrtn_1 registers added, so the registers on the flash outputs cost 56% (2,637 points and 6.8 Newton iterations a point in both runs). The 1,035 devices of the dfxtp_1 registers cost about 48% by the same measure.

Most points fall in the 5 ns after each clock edge (about 55 of them), where the clock generator, the switches, 43 comparators with their latches and the registers all change state. A longer `.tran` step only thins the quiet rest of the cycle (about 40 points at 2 ns, 15 at 4 ns). Looser tolerances change comparator decisions (`runs/settings.md`).

| Bench | Devices | Largest blocks |
|---|---|---|
| `converter` | 3,517 MOS | comparators 1,118, registers 1,035, clock generator 460, DAC decoders 434, MDACs 188, OTAs 174, front end 108 |
| `sha_sfdr` spectrum run | about 1,300 | FLASH1 420, clock generator 404, DAC decoders 217, SHA and MDAC1 OTAs 116, MDAC1 94 |
| `mdac1_residue` | about 1,930 | the two sub-ADCs 840, the two MDACs 636, clock generator 404 |

The converter, `sha_sfdr` and `mdac1_residue` therefore stay over their budgets, each after three attempts (`runs/attempts/`). Each 100 devices saved is worth 3 to 4% of these benches.

## Correction logic flow

The `flow` bench runs `rtl/dcl.sv` through the stock OpenROAD flow on one thread (`NUM_CORES = 1`) and then times it at each Liberty corner. Its `cpu_minutes` counts every child process of `flow/run.py`, the flow's own make included. The run was `signoff sim signoff/adc.toml flow --corner tt --out /tmp/flow/sim2` on the committed configuration (55% utilisation), with three other workers on the machine.

| Step | CPU seconds |
|---|---|
| Synthesis (Yosys with slang) | 6.6 |
| Floorplan, taps and power grid | 9.9 |
| Placement | 15.0 |
| Clock tree and its repair | 7.5 |
| Global route, with repair and antenna check | 99.0 |
| Detailed route | 125.7 |
| Fill, merge and final report | 14.8 |
| Printed `cpu_minutes`, with make and both OpenSTA sessions | 320 (5.33 minutes) |

Pin access takes 93 s of global routing and 95 s of detailed routing, two thirds of the run, for 257 pins in 37 distinct cell placements. The same configuration at 40% took 4.37 minutes alone on the machine, and `make flow` took 5.61 minutes beside the run above. The bench's `minutes = 15` leaves about three times the loaded figure.

## Whole run with the model

`.ci/run` on commit e2e03a5, 8 cores (`runs/ci.md`). The command benches print their CPU minutes; for the decks the figure is the time from the deck's creation to its last log line. The converter's flash outputs carry the D pin stage of their registers (`runs/attempts/converter_cpu-4.md`), and its figure includes the characterisation that follows the transistor run.

| Bench | tt | ss_cold | ff_hot | Sum | Budget a corner |
|---|---|---|---|---|---|
| `converter` (transistor run) | 28.25 | 33.31 | 25.72 | 87.3 | 20 |
| `converter` (whole bench) | 31.45 | 36.34 | 28.80 | 96.6 | 23 with the characterisation |
| `sha_sfdr` | 29.18 | 33.46 | 26.53 | 89.2 | 10 |
| `mdac1_residue` | 12.6 | 14.9 | 9.0 | 36.5 | 5 |
| `model` | 3.64 | 3.87 | 3.08 | 10.6 | 3 |
| `loops` | 1.5 | 2.0 | 1.6 | 5.1 | 3 |
| `subadc_thresholds` | 1.7 | 1.5 | 1.7 | 4.9 | 3 |
| `ota_settling` | 0.5 | 0.6 | 0.6 | 1.7 | 3 |
| `switch_ron` | 0.1 | 0.1 | 0.1 | 0.2 | 3 |
| `flow` (no corner) | 4.64 | | | 4.6 | |

The whole run took 263 CPU minutes against the budget of 160, with `comparator_offset`, `logic`, the front end's sign-off and the four faults (the ladder fault reruns `subadc_thresholds` at three corners, the MDAC1 fault the model bench at tt) making up the rest. The `sha_sfdr` and residue figures are higher than in the run on d9e218f with the same design of those benches, because the machine was fuller.

## Whole run with the MIM-cap clock delay (not kept)

`.ci/run` on commit 81b1dac, 8 cores, two other simulations on the machine for the first 12 minutes (`runs/ci.md`). The clock generator's feedback paths are a buffer ramping a MIM capacitor (`runs/attempts/converter_cpu-6.md`), `mdac1_residue` reads 16 inputs (`runs/attempts/mdac1_residue_cpu-4.md`), the SHA record starts at rising edge 4 (`runs/attempts/sha_sfdr_cpu-4.md`) and the ladder fault is judged at tt alone. The command benches print their CPU minutes; for the decks the figure is the time from the deck's creation to its last log line.

| Bench | tt | ss_cold | ff_hot | Sum | Budget a corner |
|---|---|---|---|---|---|
| `converter` (transistor run) | 19.78 | 24.67 | 18.36 | 62.8 | 20 |
| `converter` (whole bench) | 22.60 | 28.34 | 20.88 | 71.8 | 23 with the characterisation |
| `sha_sfdr` | 17.92 | 20.68 | 16.99 | 55.6 | 10 |
| `mdac1_residue` | 5.04 | 5.65 | 4.53 | 15.2 | 5 |
| `model` | 2.40 | 2.74 | 2.36 | 7.5 | 3 |
| `comparator_offset` (40 samples) | 1.73 | 1.84 | 1.87 | 5.4 | 5 |
| `loops` | 1.39 | 1.87 | 1.23 | 4.5 | 3 |
| `subadc_thresholds` | 1.57 | 1.48 | 1.45 | 4.5 | 3 |
| `ota_settling` | 0.54 | 0.58 | 0.60 | 1.7 | 3 |
| `switch_ron` | 0.05 | 0.05 | 0.05 | 0.2 | 3 |
| `flow` (no corner) | 4.51 | | | 4.5 | |

The whole run took 179 CPU minutes against the budget of 160, down from 263. The converter's transistor run meets its 20 minutes at tt and ff_hot and misses it at ss_cold, `sha_sfdr` is about twice its budget, and `mdac1_residue` is at its budget at tt and over it at ss_cold. The rest of the run is the front end's sign-off, the logic bench, `make test` and the four faults (the ladder fault reruns `subadc_thresholds` at tt, the MDAC1 fault the model bench at tt).

## Whole run with the delay cells restored

`.ci/run` on commit 470f5be, 8 cores, nothing else running (`runs/ci.md`). The clock generator has its five dlymetal6s6s_1 cells a path again, `mdac1_residue` reads 16 inputs and the SHA record starts at rising edge 4. The converter took the same 76,883 Newton iterations at tt as in the run on e50b5fb, at 23.6 ms each against 21.9 ms, so the machine ran about 8% slower in this run.

| Bench | tt | ss_cold | ff_hot | Sum | Budget a corner |
|---|---|---|---|---|---|
| `converter` (transistor run) | 30.43 | 36.69 | 27.41 | 94.5 | 20 |
| `converter` (whole bench) | 34.00 | 41.28 | 30.48 | 105.8 | 23 with the characterisation |
| `sha_sfdr` | 30.60 | 35.80 | 28.27 | 94.7 | 10 |
| `mdac1_residue` | 7.78 | 9.25 | 6.35 | 23.4 | 5 |
| `model` | 3.74 | 4.02 | 3.15 | 10.9 | 3 |
| `comparator_offset` (40 samples) | 2.06 | 1.84 | 1.87 | 5.8 | 5 |
| `loops` | 1.29 | 1.91 | 1.57 | 4.8 | 3 |
| `subadc_thresholds` | 1.57 | 1.75 | 1.76 | 5.1 | 3 |
| `ota_settling` | 0.63 | 0.59 | 0.62 | 1.8 | 3 |
| `switch_ron` | 0.06 | 0.07 | 0.06 | 0.2 | 3 |
| `flow` (no corner) | 5.51 | | | 5.5 | |

The whole run took 269 CPU minutes against the budget of 160. The residue bench fell by about 40% against the 30-input runs, and the ladder fault now costs one `subadc_thresholds` run in place of three, but the slower machine took up that saving. The MIM-cap clock delay of the run on 81b1dac is the largest cut measured (179 CPU minutes for the whole run), and it is not in the design.

## Whole run on 058001b

`.ci/run` on commit 058001b, the design and benches of 470f5be, 8 cores, nothing else running: 260 CPU minutes in all (`runs/ci.md`).

| Bench | tt | ss_cold | ff_hot | Sum | Budget a corner |
|---|---|---|---|---|---|
| `converter` (transistor run) | 30.11 | 35.33 | 27.49 | 92.9 | 20 |
| `converter` (whole bench) | 33.32 | 38.37 | 30.34 | 102.0 | 23 with the characterisation |
| `sha_sfdr` | 30.62 | 34.40 | 27.99 | 93.0 | 10 |
| `mdac1_residue` | 6.97 | 8.72 | 6.44 | 22.1 | 5 |
| `model` | 3.80 | 4.31 | 3.36 | 11.5 | 3 |
| `comparator_offset` (40 samples) | 2.23 | 1.97 | 2.16 | 6.4 | 5 |
| `loops` | 1.38 | 2.05 | 1.62 | 5.1 | 3 |
| `subadc_thresholds` | 1.65 | 1.51 | 1.49 | 4.7 | 3 |
| `ota_settling` | 0.65 | 0.66 | 0.65 | 2.0 | 3 |
| `switch_ron` | 0.05 | 0.06 | 0.06 | 0.2 | 3 |
| `flow` (no corner) | 5.33 | | | 5.3 | |

The sum is over the budget of 160 CPU minutes, which stays open in `signoff/pending`.

## Whole run on 10291df

`.ci/run` on commit 10291df, the design and benches of 058001b, 8 cores, nothing else running, on a fresh machine: 174 CPU minutes in all (`runs/ci.md`). The converter took the same 76,883 Newton iterations at tt as on 058001b in 32% less time, so the drop from 260 CPU minutes is the machine's speed, not the work. The decks are timed from the deck's creation to its last log line; the model and flow print their own figure.

| Bench | tt | ss_cold | ff_hot | Sum | Budget a corner |
|---|---|---|---|---|---|
| `converter` (transistor run) | 20.37 | 23.69 | 18.02 | 62.1 | 20 |
| `converter` (whole bench) | 22.65 | 26.85 | 20.20 | 69.7 | 23 with the characterisation |
| `sha_sfdr` | 20.48 | 23.18 | 18.47 | 62.1 | 10 |
| `mdac1_residue` | 4.08 | 5.18 | 4.07 | 13.3 | 5 |
| `model` | 2.80 | 3.26 | 2.53 | 8.6 | 3 |
| `comparator_offset` (40 samples) | 1.20 | 1.20 | 1.35 | 3.8 | 5 |
| `loops` | 0.69 | 0.75 | 0.75 | 2.2 | 3 |
| `subadc_thresholds` | 0.96 | 1.12 | 1.13 | 3.2 | 3 |
| `ota_settling` | 0.37 | 0.34 | 0.32 | 1.0 | 3 |
| `switch_ron` | 0.02 | 0.03 | 0.04 | 0.1 | 3 |
| `flow` (no corner) | 3.43 | | | 3.4 | |

The whole run is still over the budget of 160 CPU minutes, by 14, which stays open in `signoff/pending`: `sha_sfdr` is 1.8 to 2.3 times its budget, the converter's transistor run misses its 20 minutes at tt and ss_cold, and `mdac1_residue` and the model miss theirs at ss_cold. On 2 cores of this speed the run would take at least 87 minutes, inside CI's 120-minute limit; on the machine of the run on 058001b it would not.

## Last whole run

`.ci/run` on commit 083927e, the design and benches of 058001b, 8 cores, nothing else running: 136 CPU minutes in all (`runs/ci.md`). The converter took the same 76,883 Newton iterations at tt as on 10291df and 058001b; the machine ran them 21% faster than on 10291df, an hour earlier, and 46% faster than on 058001b. The decks are timed from the deck's creation to its last log line; the converter, `sha_sfdr`, the model and the flow print their own figure.

| Bench | tt | ss_cold | ff_hot | Sum | Budget a corner |
|---|---|---|---|---|---|
| `converter` (transistor run) | 16.06 | 18.93 | 14.15 | 49.1 | 20 |
| `converter` (whole bench) | 18.01 | 20.84 | 15.93 | 54.8 | 23 with the characterisation |
| `sha_sfdr` | 15.99 | 18.11 | 14.40 | 48.5 | 10 |
| `mdac1_residue` | 3.65 | 4.27 | 3.21 | 11.1 | 5 |
| `model` | 1.91 | 2.26 | 1.81 | 6.0 | 3 |
| `comparator_offset` (40 samples) | 0.96 | 1.00 | 0.97 | 2.9 | 5 |
| `loops` | 0.66 | 1.03 | 0.61 | 2.3 | 3 |
| `subadc_thresholds` | 0.68 | 0.68 | 0.66 | 2.0 | 3 |
| `ota_settling` | 0.35 | 0.35 | 0.33 | 1.0 | 3 |
| `switch_ron` | 0.02 | 0.03 | 0.04 | 0.1 | 3 |
| `flow` (no corner) | 2.45 | | | 2.5 | |

The whole run is inside the budget of 160 CPU minutes here, and every bench but `sha_sfdr` inside its own; `sha_sfdr` takes 1.4 to 1.8 times its 10 minutes, which stays open in `signoff/pending`. The same work took 174 CPU minutes an hour earlier on this machine and 260 on the machine of the run on 058001b, so the total is not inside the budget on every machine that CI may meet.
