# converter CPU time, attempt 1

Run: `signoff sim signoff/adc.toml converter --corner tt -j 1` on commit 8023765 with the bench changed to 4 warm-up cycles and `.options reltol=2e-3 abstol=1e-10 vntol=1e-4 klu`, 4 ns step. The reference is the same commit as committed (10 warm-up cycles, reltol 1e-3), run the same way.

| Figure | Reference | Attempt | Tenth of margin |
|---|---|---|---|
| cpu_minutes | 37.13 | 27.59 | |
| Accepted time points | 12,119 | 7,934 | |
| Rejected time points | 3,294 | 1,337 | |
| Newton iterations | 83,477 | 63,420 | |
| sndr_db | 62.263 | 62.290 | 0.73 |
| sfdr_db | 68.953 | 71.014 | |
| startup_cycles | 2.0 | 4.0 | 0.60 |
| power_mw | 19.780 | 19.784 | 1.62 |
| nonoverlap_ns | 1.693 | 1.751 | 0.069 |
| flash1_before_amplify_ns | 1.516 | 1.584 | 0.122 |
| Codes that differ | | 3 of 64, each by 1 | |

Design as run: the merged design of commit 8023765 on the schematic, with the front end from its extracted layout, the OTA precharge on the power-on reset, and dfxtp_1 registers on the 43 flash outputs.

Analysis: the run meets neither the budget nor the rule on figures. The start-up count doubled because the MDAC2 output common mode at its first amplify phase read 18 mV off VCM against 1.3 mV in the reference, so the 10 mV check passed one cycle later at each of the first two checks. Cuts of the first 1.6 us place the cause in reltol: reltol 2e-3 alone gave 15 mV at the same check, while abstol 1e-10 alone left every phase-end value within 0.03 mV and the iteration count unchanged, so it saves nothing. The three codes that changed sit next to a stage threshold, and the SFDR of 64 samples moved 2 dB with them.

Next: keep reltol at 1e-3 and take only the changes that leave the start-up phases alone (fewer warm-up cycles, vntol), then try a longer largest step.
