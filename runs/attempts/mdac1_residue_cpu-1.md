# mdac1_residue CPU, attempt 1

Run: `signoff sim signoff/adc.toml mdac1_residue --corner CORNER` under `/usr/bin/time -f %U`, schematic, one run at each corner on the deck of commit 3deebed. An identical copy of the deck, run at tt through a second configuration before the commit, took 9.58 minutes and printed the same figures, so the spread from the other jobs on the machine is about 10%.

| Corner | CPU minutes | error_mv | worst_input_mv | flash1_before_amplify_ns |
|---|---|---|---|---|
| tt | 8.67 | 0.497 | -507.01 | 1.423 |
| ss_cold | 11.10 | 1.057 | 155 | 2.348 |
| ff_hot | 8.12 | 0.591 | -507 | 1.172 |

The former deck took 14.58 CPU minutes at tt on commit 8023765 and read 0.481 mV.

Design as run: stage 1 driven from the two input sources through 50 ohm, loaded by stage 2 (MDAC2, its OTA and FLASH2) and the FLASH3 input caps, with the clock generator. The supply ramps in 0.5 us, the power-on reset holds every OTA output at VCM until 0.65 us, and the clock starts at 0.6 us. Three warm-up cycles replay the last three inputs of the test order, then the 30 test inputs follow, 33 cycles in all. No correction logic registers. 4 ns step, reltol 1e-3, trapezoidal integration.

Analysis: the 14 FLASH1 registers alone cost 94 s at tt (669 s with them against 575 s without any register), and the start-up from the power-on reset saves five warm-up cycles. The rest is the cost of about 1,930 devices over 33 cycles, about 180 time points a cycle, most of them in the 5 ns after each clock edge, where the clock generator, 28 comparators, 14 DAC decoders and both OTAs change state together.

Next: looser tolerances, which cut the points at the clock edges.
