# model_sndr, attempt 2

Run: commit 139b47f, schematic, with `benches/model.py` making its `characterise` folder before use (the one-line change of commit 39338d6).

    signoff sim signoff/adc.toml loops --corner tt,ss_cold,ff_hot -j 2 --out /tmp/otanoise/loops2
    signoff sim signoff/adc.toml ota_settling --corner tt,ss_cold,ff_hot -j 2 --out /tmp/otanoise/settle2
    signoff sim signoff/adc.toml model --corner CORNER --out /tmp/otanoise/model2_CORNER
    signoff sim signoff/adc.toml mdac1_residue --corner CORNER --out /tmp/otanoise/res2_CORNER

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `model.sndr_db` | 57.901 | 57.766 | 57.124 |
| `model_noise_uv` | 338.9 | 348.8 | 389.4 |
| `model_noise_sha_uv` | 310.5 | 328.1 | 355.9 |
| `model_noise_mdac1_uv` | 134.1 | 116.8 | 156.1 |
| `model_mdac1_settling` | 2.7e-05 | 6.2e-05 | 3.8e-05 |
| `model_mdac2_gain` | 7.973 | 7.831 | 7.970 |
| `loops.gain_mdac1_db` | 82.83 | 85.16 | 79.86 |
| `loops.pm_sha_deg` | 80.25 | 62.47 | 77.96 |
| `loops.pm_mdac1_deg` | 94.76 | 107.77 | 91.96 |
| `loops.pm_mdac2_deg` | 94.36 | 103.36 | 92.12 |
| `loops.pm_cmref_deg` | 82.85 | 83.93 | 82.50 |
| `loops.swing_v` | 0.654 | 0.571 | 0.651 |
| `loops.power_mw` (one amplifier) | 6.46 | 5.37 | 7.54 |
| `ota_settling.settle_error_mv` | 0.031 | 0.126 | 0.035 |
| `mdac1_residue.error_mv` | 0.699 | 1.18 | not run |

The common-mode loop margins were 95.1 / 83.5 / 102.0 deg (SHA), 99.4 / 90.9 / 106.1 deg (MDAC1) and 100.8 / 93.5 / 107.1 deg (MDAC2) at tt / ss_cold / ff_hot.

Design as run: attempt 1 with the top sources MPT1/2 at W=120 (120 uA), the PMOS cascodes MPC1/2 at W=100, the NMOS cascodes MNC1/2 at W=30 and the sinks MS* at W=14.4, each widened with its current so that xp, foldp and topp keep their levels.

Analysis: model_sndr is met at every corner with at least 2.1 dB of margin, and the 58 dB stretch is missed by 0.1 dB at tt, 0.2 dB at ss_cold and 0.9 dB at ff_hot. MDAC2's fitted gain at ss_cold is back to 7.83 (7.856 before). The noise is 23% to 30% lower than before (475 / 455 / 558 uV). The sinks carry 371 uA a side (203 uA before), so they are still the largest part of the OTA noise, but it is now referred through an input gm of about 3 mS. The power of one amplifier rose by 0.65 mW at tt, about 2 mW for the three.

Next step: for the stretch, the sinks' noise at ff_hot is the part to cut, which needs either less top current with a slew that still serves MDAC2 at ss_cold, or a lower gm/Id in the sinks and in M5 together with more M5 current for the SHA's second pole.
