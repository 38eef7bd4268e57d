# vantage-pipe: 10-bit 10 MS/s pipelined ADC on SKY130

vantage-pipe is a 10-bit, 10 MS/s pipelined analog-to-digital converter for SKY130 at 1.8 V. A dedicated sample-and-hold amplifier (SHA) drives two 4-bit multiplying DAC stages with a gain of eight and a 4-bit flash, and digital correction logic (DCL) in SystemVerilog forms the output code. The input is sampled by an improved gate bootstrap: a bootstrapped thick-oxide NMOS in an isolated p-well, with its body on the input, beside a clocked low-Vt PMOS, so the on-resistance stays flat over the input range and no thin device sees more than VDD.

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

RESULTS_TABLE

Figures not yet met, and every part not built yet, are listed in `signoff/pending`, which CI prints.

## Getting started

The project needs the tools of the chip machine on PATH (ngspice, xschem, Icarus Verilog, and `signoff`, the sign-off command), the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest (installed by the commands below).

Run the converter at the typical corner and print its codes and SNDR (this also installs the Python packages and builds the netlists):

    make sim

Pass the tests (install, check that every schematic is drawn from its source, build the netlists, run pytest):

    make test

`make check` runs the sign-off, `signoff run signoff/adc.toml`, over every corner. `signoff` is a tool the project needs. Its last line gives the verdict, and only SIGNOFF PASS is signed off. `.ci/run` runs `make test`, then the whole sign-off, and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/src/` | leaf cells as annotated SPICE subcircuits, the reviewed source of each schematic |
| `xschem/` | xschem schematics and symbols drawn from them by `tools/spice_to_xschem.py` (`make schematics`) |
| `spice/` | hand-written levels above the leaf cells: `sha`, `subadc`, `flash`, `stage`, `adc` |
| `rtl/dcl.sv` | digital correction logic |
| `benches/` | ngspice decks and command benches that signoff runs |
| `adc/` | measurement package (spectra, device stress, residue error, trip points, code alignment, raw files, Liberty) |
| `tests/` | pytest tests of the measurement package |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design notes, the design review and the design failures |
| `runs/` | recorded runs |
