# Transient settings

ngspice never takes a time step longer than the `.tran` step or a fiftieth of the span, whichever is smaller, so a short step forces points through the quiet part of every cycle. The error control (reltol, trtol, chgtol) sets the step at the clock edges, where most of the points and Newton iterations are. Each bench below was run at the setting it keeps and at one other. A setting is kept only where no figure moved by more than a tenth of its margin, the distance from the figure to its limit. Every run is on the schematic, at tt, with one thread.

Two settings hold for every bench. ngspice runs with `set num_threads=1`, because its default of two threads spent 8% more CPU on the converter for the same result. The command benches write a `.spiceinit` with `ngbehavior=hsa` into their run folder, as signoff does for the decks, because without a compatibility mode ngspice took 175 s to read the converter netlist against 12 s.

## Converter

The converter was compared on its first 2 us (supply ramp, 0.1 us idle, 14 cycles) at tt, with the registers on every flash output, from the deck that `benches/converter.py` writes. The reference is the former setting, a 0.5 ns step with reltol 1e-3 and trapezoidal integration. The changes are the largest difference at the end of each hold or amplify phase after the first cycle.

| Setting | Analysis CPU | Points | Newton iterations | SHA change | MDAC1 change | Result |
|---|---|---|---|---|---|---|
| 0.5 ns, reltol 1e-3, trap | 675 s | 5266 | 24601 | reference | reference | |
| 2 ns | 476 s | 2637 | 17831 | 0.026 mV | 0.035 mV | same stage codes |
| 2 ns, reltol 2e-3, abstol 1e-10 | 341 s | 1986 | 14229 | 0.30 mV | one FLASH1 decision changed | rejected |
| 4 ns, trtol 20 | 405 s | 1428 | 13365 | 2.0 mV | three stage codes changed | rejected |

On an earlier cut (1.6 us, the former clock generator, no registers), gear integration at a 2 ns step took 15% more CPU than trapezoidal integration and moved the MDAC1 residue by 2 mV, and reltol 2e-3 moved it by 1.7 mV, so both stay at their defaults.

The kept 4 ns step was then compared with 2 ns on the final clock generator (commit 0846777) at ff_hot, again on the first 2 us with the registers in place. No comparator bit differed (516 latched bits), and the phase-end values and clock figures agreed:

| Figure | 4 ns | 2 ns | Tenth of margin |
|---|---|---|---|
| SHA hold value, largest change | 0.06 mV | reference | |
| MDAC1 residue, largest change | 0.06 mV | reference | 0.25 mV (mdac1_residue at ff_hot) |
| MDAC2 residue, largest change | 0.14 mV | reference | |
| nonoverlap_ns | 1.4248 | 1.4248 | 0.042 |
| flash1_before_amplify_ns | 1.170 | 1.175 | 0.087 |
| ck2_after_ph2e_ns | 0.349 | 0.363 | |
| Newton iterations | 15,884 | 16,279 | |
| Analysis CPU | 440 s | 387 s | |

The 4 ns step saves few iterations, because nearly all of them fall in the 5 ns after each clock edge, and the CPU times of the two runs differ by less than the spread that the other jobs on the machine cause. The converter, `sha_sfdr` and `mdac1_residue` keep 4 ns with reltol 1e-3 and trapezoidal integration.

## SHA spectrum

`sha_sfdr` reads the SHA output at the end of each hold phase, so the converter comparison above covers its setting: 4 ns, reltol 1e-3, trapezoidal integration for the 139-cycle spectrum run. Its 8-cycle stress run, which takes the largest voltage on every thin device, keeps the 0.5 ns step, because a peak between time points is lost and the run is short. The spectrum at tt read 85.1 dB on commit 42fe700 against 100.5 dB before, in a run that also changed the clock generator and added the registers, so the share of the step in that change is not known: a 2 ns spectrum on the same commit is still to be made.

## MDAC1 residue

`mdac1_residue` reads the MDAC1 output at the end of each amplify phase, with MDAC1 loaded by MDAC2 and FLASH2, as in the converter, so the converter comparison above covers its setting: 4 ns, reltol 1e-3, trapezoidal integration. A comparison on the residue bench itself, at 4 ns and 2 ns on one commit, was not run.

## Short benches

| Bench | Kept | Compared with | Figure | Kept value | Other value | Tenth of margin | CPU, kept and other |
|---|---|---|---|---|---|---|---|
| `switch_ron` | 100 ps step | 20 ps step | ron_max_ohm | 20.4768 | 20.4774 | 1.95 | 6.5 s, 11.4 s |
| | | | ron_var_ohm | 0.4164 | 0.4113 | 0.46 | |
| | | | thin_vmax_v | 1.8252 | 1.8281 | 0.022 | |
| `ota_settling` | 0.5 ns largest step | 0.1 ns | settle_error_mv | 0.0385 | 0.0393 | 0.066 | 41 s, 109 s |
| `subadc_thresholds` | 0.5 ns step | 1 ns step | error_mv | 2.375 | 2.375 | 0.16 | 135 s, 138 s |
| `comparator_offset` | 50 ps search step | 20 ps | offset_mv, sigma of 40 | 4.592 | 4.592 | 0.34 | 151 s, 177 s |

`loops` runs only `.op` and `.ac` and has no transient setting. At reltol 1e-4 against the default 1e-3 (commit 0846777 with a `.options` line added) every figure it prints agreed to the printed digits (pm_cmref_deg 82.831, swing_v 0.65429, gain_mdac1_db 82.916), so it keeps the default.

The threshold search in `subadc_thresholds` moved single trip points by at most 0.25 mV, its own resolution, and the 1 ns step saved no CPU, so the bench keeps 0.5 ns. The `comparator_offset` decision time at 1 mV overdrive read at most 0.545 ns against 0.535 ns.

The runs were made with `signoff sim signoff/adc.toml BENCH --corner tt` on commit 9bff8a5 (`switch_ron`, `ota_settling`, `subadc_thresholds`) and 978fb93 (`comparator_offset`), with the deck's `tran` line changed for the other setting.
