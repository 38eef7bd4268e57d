# vantage-pipe: 10-bit 10 MS/s pipelined ADC on SKY130

vantage-pipe is a 10-bit, 10 MS/s pipelined analog-to-digital converter for SKY130 at 1.8 V. A dedicated sample-and-hold amplifier (SHA) drives two 4-bit multiplying DAC stages with a gain of eight and a 4-bit flash, and digital correction logic (DCL) in SystemVerilog forms the output code. The input is sampled by an improved gate bootstrap: a bootstrapped thick-oxide NMOS in an isolated p-well, with its body on the input, beside a clocked low-Vt PMOS, so the on-resistance stays flat over the input range. Every device whose terminals can rise above VDD is a thick-oxide g5v0d10v5 device.

```
 VINP/VINN ─► SHA ─► MDAC1 (x8) ─► MDAC2 (x8) ─► FLASH3
              │        ▲  │          ▲  │           │
              └─► FLASH1 ─┘  └─► FLASH2 ─┘           │
                   14b          14b                15b
                    └────────────┴───────► DCL ◄────┘ ─► CODE[9:0]
 CLK ─► CLOCKGEN ─► PH1 PH1E PH2 PH2E and complements, CK1 CK2
```

The clock, the references (VREFP 1.156 V, VREFN 0.644 V, VCM 0.9 V), the OTA input common mode (VCMI 0.6 V) and one 40 uA bias current for each OTA come from the testbench.

## Results

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads), from one run of `signoff run signoff/adc.toml` on a clean clone of commit 0eebe09 (the CI run recorded in `runs/ci.md`). Nothing is drawn yet and the model is not built, so no figure comes from an extracted layout or from the model.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| SNDR, 64 transistor conversions (converter) | >= 55 dB | 61.9 dB | 61.5 dB | 62.5 dB | met |
| SFDR of the converter codes (information) | | 67.1 dB | 67.6 dB | 69.5 dB | |
| Power, converter (tt only) | <= 36 mW | 19.7 mW | 16.0 mW | 23.6 mW | met |
| Start-up (converter) | <= 8 cycles | 10.0 | 10.0 | 9.0 | open |
| SHA output SFDR, full scale (sha_sfdr) | >= 68 dB | 100.5 dB | 87.3 dB | 96.6 dB | met on the schematic, layout not drawn |
| Thin-device voltage in that run | <= 2.05 V | 2.62 V | 2.10 V | 2.52 V | open |
| OTA DC gain in the MDAC1 loop (loops) | >= 72 dB | 82.9 dB | 84.3 dB | 80.8 dB | met |
| Phase margin SHA / MDAC1 / MDAC2 | >= 60 deg | 73.5 / 93.2 / 93.3 | 62.4 / 105.5 / 102.4 | 70.3 / 90.8 / 91.3 | met |
| CM loop margin SHA / MDAC1 / MDAC2 | >= 45 deg | 93.5 / 97.6 / 99.1 | 80.3 / 90.3 / 93.6 | 101.0 / 104.8 / 105.9 | met |
| OTA swing at 72 dB, per side (project row) | >= 0.30 V | 0.50 V | 0.50 V | 0.50 V | met |
| MDAC1 residue error, every sub-range (mdac1_residue) | <= 3 mV | 0.39 mV | 1.28 mV | 0.57 mV | met |
| Comparator offset sigma, 40 samples, T2/T30 | <= 8 mV | 4.59 mV | 4.58 mV | 4.58 mV | met |
| FLASH1 systematic threshold error (project row) | <= 4 mV | 2.38 mV | 2.88 mV | 2.38 mV | met |
| Sampling switch Ron, largest / spread (project rows) | <= 40 / 5 ohm | 20.5 / 0.41 | 21.7 / 0.37 | 21.1 / 0.39 | met |
| MDAC1 settling error after a VR step (project row) | <= 0.7 mV | 0.04 mV | 0.17 mV | 0.04 mV | met |
| Model SNDR, model agreement, logic, flow | | | | | not built |

The SHA spectrum bench samples the SHA output at the end of each hold phase with MDAC1 and FLASH1 as its load. Transient simulation in ngspice is noiseless, so the SNDR figures hold no thermal noise. The noise estimate from `.noise` is not made yet.

Figures not yet met, and every part not built yet, are listed in `signoff/pending`, which CI prints.

## Getting started

The project needs the tools of the chip machine on PATH: ngspice, xschem, Magic, KLayout, Icarus Verilog and `signoff`, the sign-off command. It also needs the SKY130 kit under `$PDK_ROOT` and Python 3 with numpy, scipy and pytest, which the commands below install.

Run the converter at the typical corner and print its codes and SNDR. This also installs the Python packages, builds the netlists and draws the front end, and the simulation takes about 30 minutes on one core:

    make sim

Pass the tests (install, build the netlists and the layout, run pytest):

    make test

`make check` runs the sign-off over every corner, first `signoff run signoff/frontend.toml` (the drawn front end on its own: DRC, LVS and its switch rows) and then `signoff run signoff/adc.toml` (the converter). `signoff` is a tool the project needs. Its last line gives the verdict, and only SIGNOFF PASS is signed off. `.ci/run` runs `make test`, then both sign-offs, and prints `signoff/pending`.

Other targets: `make layout` draws the front end with Magic into `build/layout/`, `make layout-png` makes `doc/sha_frontend.png` from the GDS with KLayout, `make kit-stress CORNER=ff_hot` repeats the device-voltage run with every standard cell from its extracted layout, and `make crossings` runs the shortest bench of each block at the crossings of the supply, temperature and passive ranges (outside CI, results in `runs/crossings.md`).

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols, with the reason for each size beside its device |
| `spice/` | hand-written levels above the leaf cells: `sha`, `subadc`, `flash`, `stage`, `adc` |
| `layout/` | Magic script of the front end and the KLayout script of its picture |
| `rtl/dcl.sv` | digital correction logic |
| `benches/` | ngspice decks and command benches that signoff runs |
| `adc/` | measurement package (spectra, device stress, residue error, trip points, code alignment, raw files, netlists, Liberty) |
| `tests/` | pytest tests of the measurement package, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | design notes, the design review, the design failures and the layout picture |
| `runs/` | recorded runs: CI, CPU time, transient settings, crossings and the attempts at unmet rows |
