# sha_sfdr CPU, attempt 3

Run: the 3.2 us cut of attempt 2, reltol 1e-3, with a 10 ns step against the kept 4 ns. Extracted front end, tt.

| Step | Analysis CPU | Time points, rejected | Newton iterations |
|---|---|---|---|
| 4 ns (attempt 1) | 276 s | 4127, 1075 | 26,253 |
| 10 ns | 267 s | 3863, 1111 | 25,660 |

Design as run: as in attempt 1.

Analysis: the longer step saves 3%, because the quiet part of the cycle holds few points at 4 ns already. One held sample moved by 5.2 mV and others by up to 300 uV, so the step is rejected. The bench stays at attempt 1, 23.87 minutes at tt (27.07 at ss_cold, 22.33 at ff_hot) against 10. Within the rules of the bench the remaining cost is the device count of the real load: the clock generator (404 devices of kit cells, one device a finger), 14 comparators with their latches and seven DAC decoders switch at every edge, and none of them can be replaced by an ideal element.

Best figure: 23.87 CPU minutes at tt, attempt 1.
