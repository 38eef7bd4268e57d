# converter_startup, attempt 1

Run: `signoff run signoff/adc.toml` on commit 0eebe09, bench `converter`, schematic.

| Corner | startup_cycles |
|---|---|
| tt | 10.0 |
| ss_cold | 10.0 |

Design as run: SC CMFB with 150 fF sense and 300 fF refresh capacitors, refresh reference from a replica of the output stage. The bench clock starts 0.1 us after the end of the 0.5 us supply ramp.

Analysis: the output common modes start about 0.54 V below VCM at the first clock and the error falls by about 0.45 a cycle (SHA: -538, -259, -111, -48, -21, -9.6 mV at the ends of its first hold phases at tt). MDAC1 and MDAC2 begin converging two to three cycles later. The standalone `ota_settling` bench, whose clocks run during the ramp, settles in 2 to 5 cycles.

Next: precharge the sense capacitors to VCM during the ramp, or keep the CMFB refresh running while the supply ramps.
