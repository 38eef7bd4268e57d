# Time step of the front-end on-resistance bench

`benches/frontend_ron.sp` runs nine copies of the extracted `sha_frontend` (both samplers at nine inputs from 0.644 to 1.156 V) through two clock cycles. Its `.tran` step was chosen from the same deck run at two settings, at tt, on the extracted netlist that `signoff run signoff/frontend.toml` wrote (`build/signoff/frontend/spec/frontend_ron/tt/run.sp`, run again with `ngspice -b` and the step changed by hand).

| `.tran` | ron_max_ohm | ron_var_ohm | CPU seconds |
|---|---|---|---|
| 20p 200n | 20.043 | 0.360 | 190 |
| 0.1n 150n | 20.055 | 0.399 | 69 |

The largest on-resistance moves by 0.06% and the spread by 0.04 ohm against a limit of 5 ohm, so the bench uses 0.1 ns up to 150 ns. The test current flows from 120 to 148 ns and both drops are read at fixed times, so nothing after 150 ns is needed.

CPU time of the bench as committed, from `/usr/bin/time` around `signoff sim signoff/frontend.toml frontend_ron --corner CORNER`, two runs at a time on the shared machine:

| Corner | CPU seconds |
|---|---|
| tt | 73.7 |
| ss_cold | 73.8 |
| ff_hot | 58.4 |
