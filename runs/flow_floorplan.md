# Floorplan of the correction logic

`rtl/dcl.sv` was taken through the stock flow on sky130hd at three core utilisations, each by `python3 flow/run.py /tmp/flow/FOLDER CORE_UTILIZATION=N`, which overrides the utilisation of `flow/config.mk` and leaves the rest of it as committed (aspect ratio 1, place density 0.6, `OR_SEED` at its default). The design has 299 cells after routing, fill, decap and tap cells aside, and 3,513 um2 of cells after synthesis, 95 of them registers.

| Utilisation | Die | Router violations by iteration | Final violations | Slack slow | Slack fast | CPU minutes |
|---|---|---|---|---|---|---|
| 40% | 95.72 x 95.72 um | 31, 0 | 0 | 1.263 ns | 0.112 ns | 4.37 |
| 55% | 81.92 x 81.92 um | 46, 2, 2, 0 | 0 | 1.245 ns | 0.106 ns | 5.17 |
| 70% | 72.84 x 72.84 um | 69, 20, 2, 0 | 0 | 1.281 ns | 0.116 ns | 5.46 |

The 40% figures come from `signoff sim signoff/adc.toml flow --corner tt` on commit 710afb5, which routed at 40%, alone on the machine. The 55% and 70% runs ran together on a machine with three other workers, so their CPU minutes read about 20% high. Every run left no routing, antenna or unrouted-net violation.

The flow uses 55%. It routes clean after three repair iterations, leaves room before the 70% point, and takes 27% less area than 40%. The slack moves by less than 40 ps over the three points because every flash input is captured half a period after its decision, and the worst figures come from the output hold budget and the reset bound, which placement barely touches.
