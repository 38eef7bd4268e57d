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

## After

| Bench | tt | ss_cold | ff_hot | Budget | Run |
|---|---|---|---|---|---|
| `converter` | 29.1 | 37.8 | 27.7 | 20 | commit 8023765 with 4 warm-up cycles and vntol 1e-4, `signoff sim -j 1`, two runs at a time (37.1 at tt with the committed 10 warm-up cycles) |
| `sha_sfdr` | 23.87 | 27.07 | 22.33 | 10 | commit 07cd9fd, extracted front end (34.39 at tt on 8023765) |
| `mdac1_residue` | 8.67 | 11.10 | 8.12 | 5 | deck of commit 3deebed (14.58 at tt on 8023765) |
| `loops` | 1.44 | 1.65 | 1.38 | 3 | commit 9bff8a5 |
| `ota_settling` | 0.69 | | | 3 | commit 9bff8a5, 0.5 ns step |
| `subadc_thresholds` | 2.24 | | | 3 | commit 9bff8a5 |
| `switch_ron` | 0.11 | | | 3 | commit 9bff8a5, 100 ps step |
| `comparator_offset` | 2.52 | | | 5 | commit 978fb93, 50 ps step |

The runs on f153fba hold dfrtp_1 and dfrtn_1 registers (28 devices each) on the flash outputs, and the later ones dfxtp_1 (24 devices) with one clkinv_1 for the falling edge. The clock generator held 354 devices in these runs except the converter at ss_cold and `sha_sfdr`, which ran on the final 404-device one (commit 0846777 and later).

## Where the time goes

ngspice spends about 80% of its time evaluating devices, and the cost of a time point grows with the device count. On the first 2 us of the converter at tt with a 2 ns step, 2,614 time points took 305 s of analysis with 2,276 devices and 476 s with the 1,204 devices of 43 dfrtp_1 and dfrtn_1 registers added, so the registers on the flash outputs cost 56% (2,637 points and 6.8 Newton iterations a point in both runs). The 1,035 devices of the dfxtp_1 registers cost about 48% by the same measure.

Most points fall in the 5 ns after each clock edge (about 55 of them), where the clock generator, the switches, 43 comparators with their latches and the registers all change state. A longer `.tran` step only thins the quiet rest of the cycle (about 40 points at 2 ns, 15 at 4 ns). Looser tolerances change comparator decisions (`runs/settings.md`).

| Bench | Devices | Largest blocks |
|---|---|---|
| `converter` | 3,461 MOS | comparators 1,118, registers 1,035, DAC decoders 434, clock generator 404, MDACs 188, OTAs 174, front end 108 |
| `sha_sfdr` spectrum run | about 1,300 | FLASH1 420, clock generator 404, DAC decoders 217, SHA and MDAC1 OTAs 116, MDAC1 94 |
| `mdac1_residue` | about 1,930 | the two sub-ADCs 840, the two MDACs 636, clock generator 404 |

The converter, `sha_sfdr` and `mdac1_residue` therefore stay over their budgets with the registers in place. The planned own gates in the comparators and DAC decoders reduce the device count, and each 100 devices saved is worth 3 to 4% of these benches.
