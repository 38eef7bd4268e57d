# Crossings

The shortest bench of each block was run once at each crossing of the specification's ranges, outside CI,
on the schematic, by `make crossings` on commit 2f0060c. This file is written by `benches/crossings_report.py`
from that run:

    signoff sim benches/crossings.toml switch_ron loops comparator_offset subadc_thresholds --corner ss_hot_low,ff_hot_low,ss_passives_low,ff_passives_high

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 105 C | high |
| ff_hot_low | ff | 1.62 V | 105 C | low |
| ss_passives_low | ss | 1.8 V | 27 C | low |
| ff_passives_high | ff | 1.8 V | 27 C | high |

| Bench | Blocks |
|---|---|
| `switch_ron` | bootstrap_switch |
| `loops` | ota |
| `comparator_offset` | comparator |
| `subadc_thresholds` | ladder, comparator |

Not run in this pass: `mdac1_residue` (mdac1 with its DAC decoder), `sha_sfdr` (sha_frontend), `converter` (clockgen, mdac2, the whole converter).

## Figures at each crossing

| Row | Unit | ss_hot_low | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| ota_dc_gain | dB | 79.297 | 78.083 | 83.967 | 81.745 |
| ota_phase_margin | deg | 96.552 | 92.106 | 92.936 | 93.648 |
| sha_phase_margin | deg | 68.878 | 67.334 | 65.694 | 80.364 |
| mdac2_phase_margin | deg | 95.781 | 92.129 | 92.706 | 93.852 |
| cmfb_sha_phase_margin | deg | 86.724 | 98.189 | 89.931 | 96.352 |
| cmfb_mdac1_phase_margin | deg | 92.245 | 102.15 | 94.249 | 100.61 |
| cmfb_mdac2_phase_margin | deg | 94.44 | 102.96 | 95.55 | 102.56 |
| cmfb_reference_phase_margin | deg | 83.823 | 82.611 | 82.83 | 82.818 |
| comparator_offset (sigma of 40 samples) | mV | 4.745 | 4.7781 | 4.6847 | 4.5224 |
| ota_swing | V | 0.43244 | 0.39153 | 0.67122 | 0.63204 |
| subadc_threshold_error | mV | 3.125 | 2.125 | 2.625 | 2.875 |
| sampling_switch_ron | ohm | 32.573 | 27.432 | 22.592 | 18.656 |
| sampling_switch_ron_variation | ohm | 0.81791 | 0.50481 | 0.33638 | 0.39862 |

## Rows against the specification's limits

The worst figure of each row over the crossings, as signoff judged it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA DC gain inside the MDAC1 amplify-phase loop | at least 72 | 78.083 | dB | ff_hot_low | 78.083 | 83.967 | met on the schematic |
| differential loop phase margin, MDAC1 amplify phase | at least 60 | 92.106 | deg | ff_hot_low | 92.106 | 96.552 | met on the schematic |
| differential loop phase margin, SHA hold phase | at least 60 | 65.694 | deg | ss_passives_low | 65.694 | 80.364 | met on the schematic |
| differential loop phase margin, MDAC2 amplify phase | at least 60 | 92.129 | deg | ff_hot_low | 92.129 | 95.781 | met on the schematic |
| common-mode loop phase margin, SHA hold phase | at least 45 | 86.724 | deg | ss_hot_low | 86.724 | 98.189 | met on the schematic |
| common-mode loop phase margin, MDAC1 amplify phase | at least 45 | 92.245 | deg | ss_hot_low | 92.245 | 102.15 | met on the schematic |
| common-mode loop phase margin, MDAC2 amplify phase | at least 45 | 94.44 | deg | ss_hot_low | 94.44 | 102.96 | met on the schematic |
| phase margin of the amplifier that holds the CMFB replica output at VCM | at least 45 | 82.611 | deg | ff_hot_low | 82.611 | 83.823 | met on the schematic |
| flash comparator input offset, untrimmed, fixed-seed mismatch | at most 8 | 4.7781 | mV | ff_hot_low, sigma of 40 samples | 4.5224 | 4.7781 | met on the schematic |
| output swing per side around VCM over which the OTA DC gain stays at or above 72 dB | at least 0.3 | 0.39153 | V | ff_hot_low | 0.39153 | 0.67122 | met on the schematic |
| largest systematic threshold error of every FLASH1 comparator on its own taps, signal common mode at VCM +/- 10 mV | at most 4 | 3.125 | mV | ss_hot_low | 2.125 | 3.125 | met on the schematic |
| largest on-resistance of the bootstrapped CMOS sampling switch over inputs from 0.644 to 1.156 V | at most 40 | 32.573 | ohm | ss_hot_low | 18.656 | 32.573 | met on the schematic |
| spread of the sampling switch on-resistance over inputs from 0.644 to 1.156 V | at most 5 | 0.81791 | ohm | ss_hot_low | 0.33638 | 0.81791 | met on the schematic |

