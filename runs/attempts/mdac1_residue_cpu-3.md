# mdac1_residue CPU, attempt 3

Run: the deck of attempt 1 with `.options reltol=1e-3 trtol=20 klu` (default trtol 7), `signoff sim` at tt through a second configuration, under `/usr/bin/time -f %U`, schematic.

| Setting | CPU minutes | error_mv | worst_input_mv | flash1_before_amplify_ns |
|---|---|---|---|---|
| trtol 7 (copy of the attempt 1 deck) | 9.58 | 0.497 | -507.01 | 1.423 |
| trtol 20 | 6.23 | 17.602 | -509.16 | 1.387 |

Design as run: as in attempt 1.

Analysis: the larger truncation tolerance saves 35%, but the input read at the sampling edge moved by up to 2.2 mV (the kickback of the sampling switches is no longer resolved), three FLASH1 codes changed, and the first input reads a residue error of 17.6 mV. The setting is rejected, as trtol 20 was for the converter.

The bench stays at attempt 1: 8.67 CPU minutes at tt, 11.10 at ss_cold and 8.12 at ff_hot, against 5. The remaining cost is the load that the bench must carry: stage 2 (MDAC2, its OTA, seven DAC decoders and FLASH2) and the clock generator switch at every edge with stage 1, about 1,930 devices. Fewer devices in the comparators and decoders, or a clock generator with fewer fingers, are the levers left.

Best figure: 8.67 CPU minutes at tt, attempt 1.
