# sha_sfdr CPU, attempt 2

Run: the spectrum deck of commit 8023765 at tt without the FLASH1 registers, cut to its first 3.2 us (26 rising edges), run with ngspice directly with `.options reltol=2e-3 abstol=1e-10 klu` and with the kept reltol 1e-3. Extracted front end.

| Setting | Analysis CPU | Time points, rejected | Newton iterations |
|---|---|---|---|
| reltol 1e-3 (attempt 1) | 276 s | 4127, 1075 | 26,253 |
| reltol 2e-3, abstol 1e-10 | 200 s | 2917, 454 | 19,901 |

Design as run: as in attempt 1.

Analysis: the looser tolerance saves 28% of the spectrum run, which would bring the bench to about 18 minutes at tt. The held samples of the two runs differ by up to 566 uV in the first cycles and still by 30 to 40 uV after 20 cycles, against 15.8 uV between two runs that differ only in the registers. The slow part of the start-up takes another course, and a record that starts 6 cycles after the ramp would carry that difference into the spectrum, so the setting is rejected.

Next: a longer `.tran` step, which thins the quiet part of each cycle.
