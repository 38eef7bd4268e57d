# model_sndr, attempt 1

Run: commit 7657e21, schematic, with `benches/model.py` making its `characterise` folder before use (the one-line change of commit 39338d6).

    signoff sim signoff/adc.toml loops --corner tt,ss_cold,ff_hot -j 2 --out /tmp/otanoise/loops1
    signoff sim signoff/adc.toml ota_settling --corner tt,ss_cold,ff_hot -j 2 --out /tmp/otanoise/settle1
    signoff sim signoff/adc.toml model --corner CORNER --out /tmp/otanoise/model1_CORNER

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `model.sndr_db` | 58.305 | 55.143 | 57.547 |
| `model_noise_uv` | 312.6 | 315.9 | 358.7 |
| `model_noise_sha_uv` | 285.5 | 295.8 | 326.7 |
| `model_mdac1_settling` | 2.2e-04 | 3.1e-04 | 2.1e-04 |
| `model_mdac2_gain` | 7.938 | 6.870 | 7.963 |
| `model_mdac2_reference_mv` | 508.2 | 444.7 | 509.3 |
| `loops.pm_sha_deg` | 81.75 | 65.91 | 78.69 |
| `loops.power_mw` (one amplifier) | 6.24 | 5.18 | 7.29 |
| `ota_settling.settle_error_mv` | 0.054 | 0.165 | 0.070 |

Every loops row was met at every corner (gain 81.2 dB at ff_hot and more, swing 0.592 V at ss_cold and more).

Design as run: tail MT W=480 (twelve units, 0.49 mA), input pair M1/M2 L=0.35 W=256 nf=32, top sources MPT1/2 W=60 (60 uA), sinks MS* W=12, Miller caps CC1/2 23 x 23 um (1.07 pF), nulling resistors RZ1/2 L=1.2. The input gm rose from 1.29 to 3.04 mS at tt (3.06 mS in attempt 2), and the Miller caps and RZ were scaled so that the GBW and the zero stayed where they were.

Analysis: the noise fell by a third at every corner, but at ss_cold MDAC2's fitted gain fell from 7.856 to 6.870 and the model lost most of its margin without noise. With the noise parameters set to 1 uV, the parameters of this run give 56.5 dB at ss_cold against 61.2 dB for those of the design before (the model run on its own with an edited parameters file). The cut of the top sources to 60 uA on twice the Miller capacitance left 60 uA to pull up the first-stage output whose cascode turns off in a large step, so that side slews at 56 V/us against 154 V/us before. The `ota_settling` bench did not show it (0.165 mV at ss_cold against 0.169 mV for the design before, the same deck run on its own), because its step is smaller than the stage steps of the model. Runs of the characterise stages deck alone at ss_cold with the amplifier replaced showed that a larger Miller cap alone (0.52 to 1 pF, GBW halved) drops the MDAC2 gain to 7.18 and twice the input gm alone on the old caps to 7.48. With the top sources at 180 uA the gain came back to 7.55 (W=256) and 7.58 (W=128), and at 120 uA with W=256 to 7.82.

Next step: top sources at 120 uA (MPT1/2 W=120), the cascodes MPC1/2 and MNC1/2 and the sinks widened with the current they carry, so that each keeps its gate voltage.
