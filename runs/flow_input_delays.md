# Flash input delays of the correction logic

The input delays in `flow/dcl.sdc` were measured on the transistor waves that the converter bench wrote in the CI run of commit d9e218f (`runs/ci.md`), at ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 105 C). With `RUN` the `build/signoff/adc/spec/converter` folder of the clone that CI ran in, the command was

    python3 flow/input_delays.py RUN/ss_cold/converter.raw 1.62 RUN/ff_hot/converter.raw 1.98

Every vdd/2 crossing of a latch output from the fifth rising edge of CLK to the end of the run (67 cycles, 1.0 to 7.72 us) is timed from the nearest CLK edge of its group, measured at the CLK pin (`v(clk)`). FLASH1 (`s1p1` to `s1n7`) and FLASH3 (`b1` to `b15`) count from the rising edge, and FLASH2 (`s2p1` to `s2n7`) from the falling edge. Crossings are interpolated linearly between time points.

| Group | Edge | ss_cold earliest | ss_cold latest | ff_hot earliest | ff_hot latest |
|---|---|---|---|---|---|
| FLASH1 | rising | 1.399 ns | 1.880 ns | 0.662 ns | 0.936 ns |
| FLASH3 | rising | 1.386 ns | 1.870 ns | 0.679 ns | 0.911 ns |
| FLASH2 | falling | 1.630 ns | 2.350 ns | 0.788 ns | 1.046 ns |

The SDC takes the latest change at ss_cold as the maximum input delay and the earliest at ff_hot as the minimum. FLASH1 and FLASH3 share one pair of figures, the worse of the two.

| Inputs | Edge | -max | -min |
|---|---|---|---|
| `stage1_p`, `stage1_n`, `stage3` | rising | 1.880 ns | 0.662 ns |
| `stage2_p`, `stage2_n` | falling | 2.350 ns | 0.788 ns |

At tt the same script gives 1.245 ns (FLASH1 latest), 1.215 ns (FLASH3 latest) and 1.286 ns (FLASH2 latest), between the two corners.

In the window, the simulator's time step at every crossing is at most 0.17 ns (median about 0.1 ns), so the interpolation adds a few picoseconds at most. The latest FLASH2 change at ss_cold (2.350 ns) stands alone, the next being 2.175 ns, and comes from a decision with little overdrive. A smaller overdrive than any of these 64 conversions gives a later change, which the half period between decision and capture absorbs (47.6 ns of setup slack on these inputs in the flow).
