# model_sndr, attempt 3

Run: `.ci/run` on a clean clone of commit f05ad96 (the amplifier of attempt 2, schematic blocks, front end from its extracted layout), 8 cores, stopped after every converter, `sha_sfdr`, model and residue run had finished, once `frontend_sfdr` had failed.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `model.sndr_db` (>= 55) | 57.90 | 57.77 | 57.12 |
| `sha_sfdr.sfdr_db` (>= 68) | 68.72 | 65.93 | 83.33 |
| `sha_sfdr.thin_vmax_v` | 2.289 | 2.048 | 2.343 |
| `converter.sndr_db` | 62.45 | 61.33 | 62.71 |
| `converter.model_rms_lsb` (<= 1) | 0.280 | 0.500 | 0.000 |
| `converter.power_mw` | 21.74 | 17.61 | 26.08 |
| `mdac1_residue.error_mv` | 0.699 | 1.180 | 0.671 |

The amplifier of attempt 2 meets the model SNDR at every corner, but the SHA output SFDR fell from 78.8 / 71.4 / 92.1 dB (CI of commit d9e218f, first-cut amplifier) to 68.7 / 65.9 / 83.3 dB, so `frontend_sfdr`, met before, is missed at ss_cold. The input pair is 2.8 times the gate area and the Miller capacitors twice the size, and the pull-up slew of the first stage fell from about 154 to 112 V/us. Which of these distorts the held SHA output was not separated in the time left.

Design kept: the first-cut amplifier (commit 5c19fd5), which meets `frontend_sfdr` and every amplifier row. The model SNDR is then 55.96 / 56.13 / 54.97 dB (characterisation of commit c7acce1 with the model of 2c264b0), missed at ff_hot by 0.03 dB, and stays in `signoff/pending` with that figure.

Next step: lower the sinks' noise without widening the input pair, for example longer sinks and second-stage devices in the same ratio at lower gm/Id, with `sha_sfdr` at ss_cold checked for each candidate beside the model and the loops.
