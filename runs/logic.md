# Logic bench runs

The logic bench (`benches/logic.py`, `benches/logic_tb.sv`) runs `rtl/dcl.sv` in Icarus 13 behind the real-number model. The model is ideal apart from the FLASH1 and FLASH2 thresholds, which carry a fixed draw of sigma 6 mV (seed 2027, largest offset 14.562 mV). Every figure below comes from the RTL and the model. No transistor netlist is involved.

## Bench on the design

`signoff sim signoff/adc.toml logic --corner tt --out /tmp/logic/sim` on commit 4e53918, 4.1 s of CPU with signoff itself:

| Figure | Value | Row |
|---|---|---|
| failures | 0 | logic_failures, at most 0 |
| vectors | 7597 | logic_vectors, at least 4096 |
| reset_unknowns | 0 | logic_reset_unknowns, at most 0 |
| edge_vectors | 238 | none |
| power_up_unknowns | 10 | none |

The stimulus holds 7601 conversions: 14 beyond full scale, 112 around the stage 1 thresholds (nominal and as drawn), 1260 around the stage 2 thresholds referred to the input for every stage 1 code, a ramp of 4161 points from -519.9 to 520.1 mV, and 2054 random and fixed inputs within ±530 mV with two resets in flight among them. The 4 conversions whose codes were due while a reset was asserted or the pipeline restarted are not checked. The 238 edge vectors lie within 1 µV of a 1 mV code edge and are accepted with either neighbouring code. Code is unknown in all 10 bits before the first reset, which the bench reports and does not count.

## Changed design or model

Each run changes one thing against the bench above and uses the same testbench and stimulus. The RTL variants were scratch copies, none committed except the planted fault.

| Change | failures | reset_unknowns | Seen by |
|---|---|---|---|
| `tests/faults/dcl_stage2_edge.patch` (FLASH2 captured on the falling edge), through `signoff sim` in a patched copy of 4e53918 | 2463 | 0 | logic_failures |
| reset removed from the output register | 0 | 10 | logic_reset_unknowns |
| clip removed from the output register | 0 | 0 | nothing |
| FLASH1 and FLASH2 offsets scaled by 3 (largest 43.7 mV, outside the 32 mV redundancy) | 219 | 0 | logic_failures |
| nominal thresholds with `+mismatch=1`, `comparator_sigma_mv` 6, seeds 11, 12, 13, 21, 22 | 747 | 0 | logic_failures |

The clip cannot act. With d1 and d2 in -7..7 and d3 in 0..15, the sum 504 + 64·d1 + 8·d2 + d3 spans exactly 0..1023, so inputs beyond full scale test the saturation of the stage codes and no fault in the clip can be caught.

`+mismatch=1` also draws FLASH3 offsets and MIM unit errors, which move the code edges by a fraction of an LSB. The reference code is then no longer exact near an edge, so the bench places its offsets on FLASH1 and FLASH2 only, through the parameter file.
