# Crossings

The shortest bench of each block was run once at each crossing of the specification's ranges, outside CI,
on the schematic with the front end from its extracted layout, by `make crossings` on commit 6c3dbd8. This file is written by `benches/crossings_report.py`
from that run:

    signoff sim benches/crossings.toml converter switch_ron loops comparator_offset subadc_thresholds mdac1_residue --corner ss_hot_low,ff_hot_low,ss_passives_low,ff_passives_high

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 105 C | high |
| ff_hot_low | ff | 1.62 V | 105 C | low |
| ss_passives_low | ss | 1.8 V | 27 C | low |
| ff_passives_high | ff | 1.8 V | 27 C | high |

| Bench | Blocks |
|---|---|
| `converter` | clockgen under its real loads, with the whole converter |
| `switch_ron` | bootstrap_switch |
| `loops` | ota |
| `comparator_offset` | comparator |
| `subadc_thresholds` | ladder, comparator |
| `mdac1_residue` | mdac1 with its DAC decoder, FLASH1 timing against clockgen |

Not run in this pass: `sha_sfdr` (sha_frontend).

## Figures at each crossing

| Row | Unit | ss_hot_low | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| converter_function_tt | dB | 63.503 | 62.271 | 62.086 | 61.87 |
| converter_function | dB | 63.503 | 62.271 | 62.086 | 61.87 |
| converter_startup | cycles | 2 | 4 | 3 | 2 |
| converter_power | mW | 16.688 | 18.028 | 19.673 | 20.033 |
| ota_dc_gain | dB | 79.297 | 78.082 | 83.967 | 81.745 |
| ota_phase_margin | deg | 96.542 | 92.095 | 92.926 | 93.642 |
| sha_phase_margin | deg | 68.832 | 67.288 | 65.647 | 80.329 |
| mdac2_phase_margin | deg | 95.772 | 92.119 | 92.697 | 93.847 |
| cmfb_sha_phase_margin | deg | 86.735 | 98.207 | 89.951 | 96.363 |
| cmfb_mdac1_phase_margin | deg | 92.246 | 102.17 | 94.265 | 100.61 |
| cmfb_mdac2_phase_margin | deg | 94.427 | 102.97 | 95.554 | 102.55 |
| cmfb_reference_phase_margin | deg | 83.81 | 82.596 | 82.813 | 82.806 |
| mdac1_residue | mV | 1.364 | 0.725 | 0.871 | 0.662 |
| comparator_offset (sigma of 40 samples) | mV | 5.3711 | 5.4229 | 5.2615 | 4.9652 |
| ota_swing | V | 0.43184 | 0.39088 | 0.67122 | 0.63202 |
| subadc_threshold_error | mV | 2.625 | 2.125 | 2.625 | 2.625 |
| sampling_switch_ron | ohm | 32.465 | 27.343 | 22.521 | 18.623 |
| sampling_switch_ron_variation | ohm | 0.83043 | 0.51815 | 0.37045 | 0.42114 |
| clock_nonoverlap | ns | 2.37 | 1.497 | 1.985 | 1.294 |
| flash1_before_amplify | ns | 2.423 | 1.268 | 1.942 | 1.194 |
| flash1_before_amplify_residue | ns | 2.243 | 1.281 | 1.776 | 1.116 |

## Rows against the specification's limits

The worst figure of each row over the crossings, as signoff judged it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR of the transistor-level converter codes, 64 coherent conversions near Nyquist | at least 55 | 61.87 | dB | ff_passives_high | 61.87 | 63.503 | met on the schematic |
| SNDR of the transistor-level converter codes at every corner | at least 55 | 61.87 | dB | ff_passives_high | 61.87 | 63.503 | met on the schematic |
| conversion cycles from the supply ramp until every OTA output common mode and both bootstrap capacitors have settled | at most 8 | 4 | cycles | ff_hot_low | 2 | 4 | met on the schematic |
| average power drawn from the supply, references and bias inputs | at most 36 | 20.033 | mW | ff_passives_high | 16.688 | 20.033 | met on the schematic |
| rms difference between model and transistor codes over the same 64 conversions | at most 1 |  | LSB |  |  |  | not measured |
| OTA DC gain inside the MDAC1 amplify-phase loop | at least 72 | 78.082 | dB | ff_hot_low | 78.082 | 83.967 | met on the schematic |
| differential loop phase margin, MDAC1 amplify phase | at least 60 | 92.095 | deg | ff_hot_low | 92.095 | 96.542 | met on the schematic |
| differential loop phase margin, SHA hold phase | at least 60 | 65.647 | deg | ss_passives_low | 65.647 | 80.329 | met on the schematic |
| differential loop phase margin, MDAC2 amplify phase | at least 60 | 92.119 | deg | ff_hot_low | 92.119 | 95.772 | met on the schematic |
| common-mode loop phase margin, SHA hold phase | at least 45 | 86.735 | deg | ss_hot_low | 86.735 | 98.207 | met on the schematic |
| common-mode loop phase margin, MDAC1 amplify phase | at least 45 | 92.246 | deg | ss_hot_low | 92.246 | 102.17 | met on the schematic |
| common-mode loop phase margin, MDAC2 amplify phase | at least 45 | 94.427 | deg | ss_hot_low | 94.427 | 102.97 | met on the schematic |
| phase margin of the amplifier that holds the CMFB replica output at VCM | at least 45 | 82.596 | deg | ff_hot_low | 82.596 | 83.81 | met on the schematic |
| largest differential residue error at the end of the MDAC1 amplify phase, every sub-range | at most 3 | 1.364 | mV | ss_hot_low | 0.662 | 1.364 | met on the schematic |
| flash comparator input offset, untrimmed, fixed-seed mismatch | at most 8 | 5.4229 | mV | ff_hot_low, sigma of 40 samples | 4.9652 | 5.4229 | met on the schematic |
| output swing per side around VCM over which the OTA DC gain stays at or above 72 dB | at least 0.3 | 0.39088 | V | ff_hot_low | 0.39088 | 0.67122 | met on the schematic |
| largest systematic threshold error of every FLASH1 comparator on its own taps, signal common mode at VCM +/- 10 mV | at most 4 | 2.625 | mV | ss_hot_low | 2.125 | 2.625 | met on the schematic |
| largest on-resistance of the bootstrapped CMOS sampling switch over inputs from 0.644 to 1.156 V | at most 40 | 32.465 | ohm | ss_hot_low | 18.623 | 32.465 | met on the schematic |
| spread of the sampling switch on-resistance over inputs from 0.644 to 1.156 V | at most 5 | 0.83043 | ohm | ss_hot_low | 0.37045 | 0.83043 | met on the schematic |
| time from either late phase falling to the other early phase rising, under the converter's own loads | at least 1 | 1.294 | ns | ff_passives_high | 1.294 | 2.37 | met on the schematic |
| time from the last FLASH1 output change after PH2E falls to the start of the MDAC1 amplify phase | at least 0.3 | 1.194 | ns | ff_passives_high | 1.194 | 2.423 | met on the schematic |
| time from the last FLASH1 output change after PH2E falls to the start of the MDAC1 amplify phase, residue bench | at least 0.3 | 1.116 | ns | ff_passives_high | 1.116 | 2.243 | met on the schematic |

