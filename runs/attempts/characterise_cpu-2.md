# characterise CPU, attempt 2

Run: `signoff sim signoff/adc.toml characterise --corner tt`, all four decks, front end from its extracted layout, on a machine shared with other jobs.

| Deck | CPU minutes | Points |
|---|---|---|
| stages | about 3.7 | 1,666 (217 before the first clock edge, then 130 to 159 a cycle) |
| thresholds, mismatch, noise | about 0.5 | |
| all | 4.21 | |

Design as run: the stages deck of attempt 1 driven by the converter's own sine (0.25 V a side, 4.84 MHz), 3 warm-up and 6 read conversions, settling from four readings in the tail of each amplify phase. Comparator searches of 9 steps. sample_delay 0.1995 ns, sha_gain 1.00027, mdac1_gain 8.028, mdac2_gain 7.978.

Analysis: about 106 of the 140 points of every cycle fall in the 5 ns after each clock edge, where the clock generator, 28 comparators with their latches, 14 DAC decoders and both OTAs switch, at about 0.14 s a point for some 2,200 devices. The cost is set by the number of clock edges, so only fewer cycles or fewer devices save time.

Next step: 2 warm-up and 5 read conversions (the converter run gives the same figures from its third conversion on), a shorter supply ramp, a longer largest step, and 8-step comparator searches.
