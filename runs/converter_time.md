# Converter bench run time

The converter bench (`benches/converter.py`) simulates 80 clock cycles of the whole converter on transistors (a 0.5 us supply ramp, 10 cycles of start-up, 64 conversions and 3 cycles of latency) in one ngspice process on one thread. Its `minutes` in `signoff/adc.toml` is 90, set from the CPU times below.

| Corner | CPU minutes | Run |
|---|---|---|
| tt | 35.6 | `signoff run signoff/adc.toml`, commit 0eebe09, 8 jobs sharing 8 cores |
| ss_cold | 38.8 | same run |
| ff_hot | 33.0 | same run |

The budget is 15 minutes a corner, so the bench is over it by about 2.5 times. ngspice's statistics over the first 0.75 us (ramp and one cycle, tt) give 13,441 equations, about 3.7 Newton iterations a time point, 75% of the time in device evaluation and about 290 time points a clock cycle once the clock runs. The netlist holds 2,392 transistors: 1,376 in the 43 comparators (12 of them in each comparator's standard cells), 448 in the two DAC decoders and 470 in the clock generator, whose clkinv_16 and clkbuf_16 cells hold 40 devices each.

What will cut it, none enough alone:

- Gear integration at a relative tolerance of 3e-4 had not finished after 30 minutes; trapezoidal integration at 1e-3 with KLU gives the times above. Trapezoidal integration rings on the stiff reference nodes, which the residue bench averages out.
- A decoder of NAND3, NOR3 and inverters without the XOR2 and NAND2 saves 8 transistors a unit, 112 in all.
- Clock drivers built from inv cells in place of clkinv and clkbuf cells save about 80 transistors.
- A 0.1 us supply ramp saves about 5% of the simulated time.
- The 64 conversions can be split into two runs after a shared start-up, which halves the wall time but not the CPU time.
