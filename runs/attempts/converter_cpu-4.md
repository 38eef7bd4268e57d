# converter CPU time, attempt 4

Run: `signoff sim signoff/adc.toml converter --corner CORNER --out /tmp/cpu4/CORNER` at tt, ss_cold and ff_hot, two runs at a time on a machine shared with other jobs (load average 3 to 5 on 8 cores). The tt and ss_cold runs stopped after the transistor run, because the bench had no folder for its characterisation decks (fixed in the same change). Their model figures come from the bench's own `model_codes` run afterwards on the same run folder. The reference is the CI run of commit d9e218f (same design, full dfxtp_1 registers, 8 cores with nothing else running).

The transistor CPU is ngspice's own `rusage` time of the converter deck, which read 34.16 minutes against 34.04 printed `cpu_minutes` in the reference at tt.

| Figure | tt reference | tt | ss_cold reference | ss_cold | ff_hot reference | ff_hot |
|---|---|---|---|---|---|---|
| Transistor run, CPU minutes | 34.16 | 26.79 | 43.26 | 32.26 | 30.89 | 22.11 |
| Newton iterations | 77,960 | 76,883 | 99,114 | 93,644 | 69,211 | 68,396 |
| Accepted time points | 10,442 | 10,450 | 11,407 | 11,361 | 9,994 | 10,005 |
| Analysis time per iteration | 26.0 ms | 20.7 ms | 26.0 ms | 20.5 ms | 26.5 ms | 19.2 ms |
| Characterisation and model, CPU minutes | | 3.39 | | 3.13 | | 2.69 |
| Whole bench, CPU minutes | | 30.18 | | 35.39 | | 24.79 (printed `cpu_minutes`) |

| Figure | Tenth of margin | tt reference | tt | ss_cold reference | ss_cold | ff_hot reference | ff_hot |
|---|---|---|---|---|---|---|---|
| sndr_db | 0.73, 0.60, 0.78 | 62.263 | 62.263 | 61.033 | 61.313 | 62.766 | 62.766 |
| sfdr_db | | 68.953 | 68.953 | 66.798 | 67.513 | 70.699 | 70.699 |
| startup_cycles | 0.60, 0.55, 0.50 | 2.0 | 2.0 | 2.5 | 4.0 | 3.0 | 3.0 |
| power_mw | 1.62, 2.00, 1.23 | 19.781 | 19.771 | 16.040 | 16.033 | 23.651 | 23.639 |
| nonoverlap_ns | 0.059, 0.184, 0.019 | 1.591 | 1.625 | 2.838 | 2.839 | 1.188 | 1.183 |
| ck2_after_ph2e_ns | | 0.384 | 0.390 | 0.726 | 0.724 | 0.311 | 0.311 |
| ck1_after_ph1e_ns | | 0.270 | 0.270 | 0.668 | 0.660 | 0.231 | 0.231 |
| flash1_before_amplify_ns | 0.115, 0.234, 0.082 | 1.451 | 1.449 | 2.638 | 2.621 | 1.121 | 1.102 |
| Codes that differ | | | none | | 3 of 64, each by 1 | | none |
| model_rms_lsb | | | 0.306 | | 0.468 | | 0.000 |

The reference run predates the model's characterisation in the bench, so it has no `model_rms_lsb`. At tt and ff_hot the codes are identical, so the figure is the same as it would be with the full registers. At ss_cold the model's codes differ from the reference codes by 0.484 LSB rms.

Design as run: the design of commit d9e218f (schematic blocks, front end from its extracted layout). In the bench each flash output drives the d pin stage of its register in place of the whole kit flip-flop: the kit's D-gated inverter (X5, pfet_01v8_hvt 0.42/0.15, and X21, nfet_01v8 0.42/0.15) and the master's transmission gate (X4 and X17) with its gates held as while the master is transparent. Every register keeps its clock pin inverter (X18 and X19) on the clock it sits on, and the 29 registers of the falling edge keep the kit clkinv_1 in front of them, so CLK carries the same gate load as before. This is 261 MOS devices in place of 1,035.

The d pin load was checked on its own before the converter runs: a small deck with the corner's header drove two kit dfxtp_1 cells and two d pin stages, each d pin through 5 kohm from a 300 ps step, once while the master is transparent (CLK low) and once while it holds. The charge drawn by each edge and the time at which the d pin crosses half the supply agree as follows.

| Corner | Charge per d edge, full flip-flop | Charge per d edge, d pin stage | Largest charge difference | Largest delay difference |
|---|---|---|---|---|
| tt | 1.961 to 1.963 fC | 1.962 to 1.969 fC | 0.4% | 1.3 ps |
| ss_cold | 1.615 to 1.617 fC | 1.617 fC | 0.1% | 0.1 ps |
| ff_hot | 2.331 to 2.334 fC | 2.334 to 2.335 fC | 0.1% | 2.4 ps |

Analysis: the transistor run takes 21 to 28% less CPU than the reference, with the same iteration counts within 6%. Over the first 0.82 us at ss_cold, which hold the supply ramp and two cycles, the cut took 98 CPU seconds against 161 with the full registers. Over the whole run the gain per iteration is smaller than the device count suggests (22% fewer devices, 48% of the time measured on the first 2 us), probably because the registers sit still between clock edges and cost less to evaluate than the analog devices.

At tt and ff_hot every code is identical and every figure moves by less than a tenth of its margin. The largest move, 0.034 ns of nonoverlap at tt, is a different cycle setting the minimum: over the 64 cycles the gap spans 1.59 to 2.00 ns in both runs, and its median moves by 0.003 ns.

At ss_cold `startup_cycles` moved from 2.5 to 4.0 against a tenth of margin of 0.55. The cause is the FLASH2 comparators, which make a decision during the supply ramp (at about 345 ns, with VDD near 1.1 V) on an input of almost nothing. The word they settle on is set by the slightest asymmetry, and MDAC2 starts its first amplify phase from it: its output common mode read -1.4 mV (reference) and 23.5 mV (this run) at the first check, and the check needs 10 mV. Cuts of the first 0.82 us at ss_cold show that the word is arbitrary with the full registers too:

| Deck, first 0.82 us at ss_cold | FLASH2 word at 599 ns | MDAC2 common mode, first two checks |
|---|---|---|
| full registers, as the reference | 11100111001100 | -1.41 mV, 0.76 mV |
| full registers, 3.9 ns step | 10000000111111 | -7.83 mV, -1.84 mV |
| full registers, vntol 1 uV | 00000000111111 | -7.42 mV, -1.54 mV |
| d pin stages without junction areas | 00110001111111 | 2.08 mV, 2.25 mV |
| d pin stages with the master node loaded by X6 and X7 | 00000001011111 | -6.97 mV, -1.36 mV |
| d pin stages, as committed | 00110110100000 | 23.46 mV, 11.29 mV |

The cuts of both decks reproduce their whole runs, and a step of 3.9 ns in place of 4 ns changes the word as much as the load model does. The move of `startup_cycles` at ss_cold is therefore not a property of the load model, and no load model can be expected to repeat the reference's word, since the whole flip-flop does not repeat it with a 3.9 ns step. The three codes that differ at ss_cold are each 1 LSB and move SNDR by 0.28 dB.

Next: the change is kept. The bench's `minutes = 70` stays, because it is already about twice the whole bench at ss_cold (35.39). The transistor run is still 2 to 12 minutes over the budget of 20 a corner. The start-up count depends on FLASH2's power-up word, which the design does not set, and holding the sub-ADC latches in a known state while RST is high would make the figure repeatable.
