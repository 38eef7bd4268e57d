# sha_sfdr CPU, attempt 1

Run: `signoff sim signoff/adc.toml sha_sfdr --corner CORNER` on commit 07cd9fd, extracted front end, one run at each corner. The CPU figure is the bench's own `cpu_minutes` (spectrum and stress runs together).

| Corner | cpu_minutes | sfdr_db | sndr_db | thin_vmax_v |
|---|---|---|---|---|
| tt | 23.87 | 84.227 | 76.149 | 2.2988 |
| ss_cold | 27.07 | 77.122 | 71.205 | 2.0563 |
| ff_hot | 22.33 | 93.817 | 87.295 | 2.3375 |

The former bench took 34.39 minutes at tt on commit 8023765 and read 85.311 dB. At ss_cold its spectrum run alone took 32.09 minutes and read 77.752 dB (see `runs/settings.md`).

Design as run: the SHA (extracted front end and its OTA) drives stage 1 (MDAC1, its OTA, seven DAC decoders and FLASH1) with the clock generator, about 1,300 devices. The spectrum run covers the ramp and 134 clock cycles at a 4 ns step with reltol 1e-3 and has no registers on FLASH1. The stress run (8 cycles, 0.5 ns, gear, every node saved) is as before and keeps the registers.

Analysis: at tt the spectrum run takes about 20 minutes and the stress run about 4. Leaving out the registers saved 23% of the spectrum run and the shorter warm-up 4%. A 3.2 us cut of the spectrum run spends 5,200 time points (one in five rejected) and 26,000 Newton iterations at about 10 ms each, nearly all in the 5 ns after each clock edge. The rest of the cycle is already at the 4 ns step limit.

Next: looser tolerances, which cut the rejected points and the iterations at the clock edges.
