# Model parameters against the converter

The `characterise` bench (`benches/characterise.py`) gives the real-number model its parameters at the corner of the bench that calls it, from four decks:

- stages: the SHA, stage 1 and stage 2 with the clock generator from the supply ramp, stage 2 loaded by FLASH3's input caps and its ladder, two warm-up conversions and five read conversions of a 4.44 MHz sine of 0.25 V a side;
- thresholds: the 15 FLASH3 comparators on their own ladder taps, each with its own input, searched together in 7 steps of successive approximation;
- mismatch: 16 comparator instances on one tap pair with the kit's mismatch on and the header's fixed seed, searched in 6 steps;
- noise: `.noise` of the OTA loops of the `loops` bench, and the sampling caps of the netlist for kT/C.

The SHA and stage figures were checked against the whole-converter run of CI on commit d9e218f (front end from its extracted layout, 64 conversions of the 4.84 MHz sine from the fifth cycle on). `benches/characterise_check.py` applies the same measurement to that run, and predicts each stage output of it from the bench's parameters, with every block fed what the transistors fed it.

    signoff sim signoff/adc.toml characterise --corner CORNER --out OUT
    python3 benches/characterise_check.py RUN/converter.raw VDD OUT/spec/characterise/CORNER/parameters.txt

The bench figures are from commit c7acce1 (schematic blocks, front end from its extracted layout).

## Stage parameters

| Parameter | tt bench | tt converter | ss_cold bench | ss_cold converter | ff_hot bench | ff_hot converter |
|---|---|---|---|---|---|---|
| `sample_delay_ns` | 0.198 | 0.199 | 0.219 | 0.217 | 0.192 | 0.193 |
| `sha_gain` | 1.00052 | 1.00047 | 1.00025 | 1.00031 | 1.00011 | 1.00011 |
| `sha_offset_mv` | 0.029 | -0.005 | -0.008 | -0.003 | -0.011 | -0.008 |
| `mdac1_gain` | 8.0072 | 8.0103 | 7.9956 | 7.9932 | 8.0067 | 8.0047 |
| `mdac1_reference_mv` | 511.56 | 511.74 | 510.78 | 510.60 | 511.23 | 511.10 |
| `mdac1_offset_mv` | -0.261 | -0.007 | 0.152 | -0.011 | -0.001 | -0.004 |
| `mdac1_settling` | 5.7e-05 | 4.0e-05 | 7.3e-05 | 6.2e-05 | 3.7e-05 | 4.0e-05 |
| `mdac2_gain` | 7.9654 | 7.9781 | 7.8555 | 7.8560 | 7.9738 | 7.9812 |
| `mdac2_reference_mv` | 509.90 | 510.65 | 502.88 | 502.80 | 509.99 | 510.43 |
| `mdac2_offset_mv` | -0.110 | -0.014 | 2.891 | -0.675 | 0.196 | 0.078 |
| `mdac2_settling` | 1.4e-04 | 1.6e-04 | 5.7e-04 | 1.9e-04 | 1.7e-04 | 1.5e-04 |

The sampling instant is the time after the CLK pin's falling edge at which the source voltage (ahead of the 25 ohm source resistance) equals what the SHA holds, with the SHA gain and offset taken out. It lies 0.19 to 0.22 ns after the edge at every corner in both runs, which is before PH1E crosses half the supply (0.41 to 0.64 ns after the edge), early in the PH1E edge.

## Prediction of the converter run

Rms error over the 64 conversions between each output of the converter run and the bench's parameters applied to the input that block received, at the block's output and referred to the converter input (1 LSB = 1 mV, through gains of 1, 8 and 64).

| Output | tt | ss_cold | ff_hot |
|---|---|---|---|
| SHA, input read at CLK falling + `sample_delay_ns` | 0.064 mV, 0.064 LSB | 0.089 mV, 0.089 LSB | 0.015 mV, 0.015 LSB |
| SHA, input read at CLK falling | 2.15 mV, 2.15 LSB | 2.33 mV, 2.33 LSB | 2.07 mV, 2.07 LSB |
| MDAC1 residue | 0.53 mV, 0.067 LSB | 0.71 mV, 0.089 LSB | 0.11 mV, 0.013 LSB |
| MDAC2 residue | 0.39 mV, 0.006 LSB | 13.5 mV, 0.21 LSB | 0.49 mV, 0.008 LSB |

Without the sampling instant the SHA alone would cost 2.1 to 2.3 LSB rms. The stages deck first loaded stage 2 with FLASH3's input caps alone. Without the current of FLASH3's ladder in the 5 ohm reference sources, the MDAC1 reference read 0.4 to 0.5 mV high and the MDAC1 residues missed by 0.29 LSB rms at tt and ff_hot, so the ladder stays in the deck. Loading stage 2 with the whole of FLASH3 gave the same prediction at tt (0.064 LSB for MDAC1) at 26% more CPU.

## MDAC2 at ss_cold

At ss_cold the MDAC2 residue keeps part of the output it started its amplify phase from. A fit of the converter's 64 residues with that start as a fourth term gives 0.022 of it and leaves 5.7 mV rms, against 13.0 mV rms for the fit without it, and single residues miss the linear transfer by up to 22 mV (0.34 LSB at the input). FLASH2 has decided 2.35 ns before PH2 rises in that run, so the decision is not late. The residue still moves by up to 0.7 mV in the last 5 ns of the amplify phase (0.2 mV at tt), so the loop has a slow part that the model's settling fraction (taken from the tail at 25 to 10 ns before the end) does not hold. The model has no term for it, and its MDAC2 figures at ss_cold are a fit over whatever five conversions the deck reads.

## FLASH1 thresholds against the held SHA output

The thresholds are measured on the comparators' own taps, as the model asks. In the converter FLASH1 decides just after PH2E falls, while the SHA output swings outward before it returns to track. In the converter run the median of the SHA output over its held value, for held values beyond 200 mV, is 1.043 at tt, 1.052 at ss_cold and 1.079 at ff_hot at its peak, 0.25 to 0.5 ns after PH2E falls. Taken against the held value, the stage 1 decisions of the converter run at tt bracket the outer thresholds between -400 and -373 mV (N7, -415.7 mV on its taps) and between 400 and 404 mV (P7), and P4 between 211 and 217 mV (223.9 mV on its taps). At ss_cold and ff_hot the same brackets hold the tap values. These differences lie inside the redundancy, so they change no code, but a stage code of the model can differ from the transistors' near a threshold.

## Thresholds and comparator offset

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest FLASH1 and FLASH2 threshold error against (2k+1)·32 mV | 0.28 mV | 0.29 mV | 0.33 mV |
| largest FLASH3 threshold error against (k-7)·64 mV | 0.33 mV | 0.33 mV | 0.33 mV |
| `comparator_sigma_mv` (16 instances, seed of the header) | 3.53 | 3.51 | 3.66 |

The comparator itself trips within 0.05 mV of its tap difference, so nearly all of the threshold error is the ladder's bow. FLASH1 and FLASH2 are the same sub-ADC cell on the same references and share one set. Each takes its own tap difference from the ladder of the thresholds deck plus the comparator error interpolated between the FLASH3 comparators on either side.

## Noise estimate

| Part | tt | ss_cold | ff_hot |
|---|---|---|---|
| `noise_sha_uv` | 434 | 424 | 510 |
| `noise_mdac1_uv` | 192 | 164 | 223 |
| `noise_uv` | 475 | 455 | 558 |

At tt the SHA part is 83 uV of kT/C on its 1.20 pF sampling caps and 426 uV rms of OTA noise at the SHA output in hold. The OTA's output noise density falls from 26 nV/rtHz at 10 MHz to 13 nV/rtHz at 400 MHz and to 5 nV/rtHz at 1 GHz. The whole band up to 10 GHz is integrated, which takes the next stage's sampling network to be wider than the OTA. The MDAC1 part is 72 uV of kT/C on 1.6 pF and 1.42 mV rms of OTA noise at its output, divided by 8. ngspice has no periodic noise analysis, so the figures are an estimate from the loops held in their active phase. The resistors that give those loops their dc point are made noiseless.

## After the amplifier change

The figures above are from the first-cut amplifier. With the wider input pair and doubled Miller capacitors of commit 139b47f (`runs/attempts/model_sndr-2.md`), the model bench at each corner (`signoff sim signoff/adc.toml model --corner CORNER`, schematic blocks, extracted front end) gave:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `noise_sha_uv` | 310.5 | 328.1 | 355.9 |
| `noise_mdac1_uv` | 134.1 | 116.8 | 156.1 |
| `noise_uv` | 338.9 | 348.8 | 389.4 |
| `mdac2_gain` | 7.973 | 7.831 | 7.970 |
| model `sndr_db` | 57.90 | 57.77 | 57.12 |

At tt the SHA part is 83 uV of kT/C on 1.20 pF and 299 uV rms of amplifier noise at the SHA output. That amplifier cut the SHA output SFDR at ss_cold to 65.9 dB (`runs/attempts/model_sndr-3.md`), so the first-cut amplifier is kept and the figures of the sections above hold for it.
