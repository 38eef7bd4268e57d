# Transient settings

ngspice never takes a time step longer than the `.tran` step or a fiftieth of the span, whichever is smaller, so a short step forces points through the quiet part of every cycle. The error control (reltol, trtol, chgtol) sets the step at the clock edges, where most of the points and Newton iterations are. Each bench below was run at the setting it keeps and at one other. A setting is kept only where no figure moved by more than a tenth of its margin, the distance from the figure to its limit. Every run is on the schematic, at tt, with one thread.

Two settings hold for every bench. ngspice runs with `set num_threads=1`, because its default of two threads spent 8% more CPU on the converter for the same result. The command benches write a `.spiceinit` with `ngbehavior=hsa` into their run folder, as signoff does for the decks, because without a compatibility mode ngspice took 175 s to read the converter netlist against 12 s.

## Converter

The converter runs 4 cycles between its first clock edge and its 64-sample record, with a 4 ns largest step, reltol 1e-3, vntol 1e-4 and trapezoidal integration. The settings were compared on commit 8023765 at tt, with the front end from its extracted layout and the dfxtp_1 registers on every flash output.

Each setting was first screened on the first 1.6 us of the committed deck (supply ramp, 0.1 us idle, 10 cycles) against the committed setting, which has 10 warm-up cycles and the default vntol of 1 uV. The phase-end change is the largest difference at the end of any hold or amplify phase from the fourth cycle on. The bits column counts the latched flash bits (430 in the cut) that differ from the fourth cycle on. The MDAC2 common mode is its error at the first check that `startup_cycles` makes, where the reference reads -1.29 mV.

| Setting | Analysis CPU | Accepted points | Rejected points | Newton iterations | Phase-end change | Bits | MDAC2 common mode | Result |
|---|---|---|---|---|---|---|---|---|
| reltol 1e-3, 4 ns | 355 s | 1,739 | 436 | 12,150 | reference | reference | -1.29 mV | |
| vntol 1e-4 | 339 s | 1,743 | 428 | 11,779 | 0.010 mV | same | -1.29 mV | kept |
| vntol 1e-4, itl4 40 | 354 s | 1,743 | 428 | 11,779 | 0.010 mV | same | -1.29 mV | no saving |
| vntol 1e-4, abstol 1e-10 | 271 s | 1,740 | 436 | 11,730 | 0.029 mV | same | -1.29 mV | no saving |
| vntol 1e-4, 8 ns | 323 s | 1,636 | 449 | 11,691 | 1.04 mV (MDAC2), 0.17 mV (SHA) | same | -1.32 mV | full run |
| vntol 1e-4, trtol 10 | 241 s | 1,457 | 291 | 10,328 | one FLASH2 decision | 10 differ | 16.7 mV | rejected |
| vntol 1e-4, reltol 2e-3 | 265 s | 1,259 | 181 | 9,836 | one FLASH1 decision | 28 differ | 14.8 mV | rejected |
| vntol 1e-4, reltol 2e-3, abstol 1e-10 | 292 s | 1,273 | 186 | 9,914 | one FLASH1 decision | 28 differ | 18.0 mV | full run |

The analysis CPU of the same work moved by up to 20% with the load from other jobs (the itl4 and abstol cuts took as many iterations as the vntol cut), so the point and iteration counts are the measure here. A looser Newton or truncation tolerance (reltol, trtol) moved the MDAC2 common mode at its first amplify phase by 15 to 18 mV, which delays `startup_cycles` by one or two cycles against a tenth of margin of 0.6, and changed a stage decision and one code. abstol and itl4 left the counts within 0.5%, and itl4 at 40 changed nothing at all, so the rejected points come from the truncation error and not from Newton failures.

The kept setting and the two candidates were then run in full at tt with `signoff sim signoff/adc.toml converter --corner tt -j 1`. The codes of a 4-cycle warm-up were compared sample by sample with the reference record rotated by six samples, because the input repeats every 64 cycles.

| Figure | Reference | Kept | Kept with 8 ns | reltol 2e-3, abstol 1e-10 | Tenth of margin |
|---|---|---|---|---|---|
| cpu_minutes | 37.13 | 29.09 | 29.28 | 27.59 | |
| Accepted points | 12,119 | 11,238 | 10,767 | 7,934 | |
| Rejected points | 3,294 | 3,036 | 3,044 | 1,337 | |
| Newton iterations | 83,477 | 74,182 | 72,885 | 63,420 | |
| sndr_db | 62.263 | 62.263 | 62.263 | 62.290 | 0.73 |
| sfdr_db | 68.953 | 68.953 | 68.953 | 71.014 | |
| startup_cycles | 2.0 | 2.0 | 2.0 | 4.0 | 0.60 |
| power_mw | 19.780 | 19.780 | 19.780 | 19.784 | 1.62 |
| nonoverlap_ns | 1.693 | 1.693 | 1.693 | 1.751 | 0.069 |
| ck2_after_ph2e_ns | 0.388 | 0.389 | 0.382 | 0.408 | |
| ck1_after_ph1e_ns | 0.270 | 0.270 | 0.270 | 0.241 | |
| flash1_before_amplify_ns | 1.516 | 1.514 | 1.514 | 1.584 | 0.122 |
| Codes that differ | | none | none | 3, by 1 LSB each | |

The shorter warm-up removes 6 of 87 cycles and vntol 1e-4 about 4% of the iterations, and neither moved a figure or a code. The converter settles 2 to 2.5 cycles after the ramp, and `startup_cycles` checks every phase of the run, so a start-up of 8 cycles still reads in full. The 8 ns step saved under 2% of the iterations and no CPU, so the step stays at 4 ns.

### Step and integration method

On earlier commits, the converter was compared on its first 2 us (supply ramp, 0.1 us idle, 14 cycles) at tt, with the registers on every flash output, from the deck that `benches/converter.py` writes. The reference is the former setting, a 0.5 ns step with reltol 1e-3 and trapezoidal integration. The changes are the largest difference at the end of each hold or amplify phase after the first cycle.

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
