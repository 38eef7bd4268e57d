# Long records

The files in `runs/records/` are generated and committed with their generators. They were made from the CI run on commit e2e03a5 (`runs/ci.md`), whose model bench wrote the model's parameters at each corner and whose `mdac1_residue` bench wrote the residue points:

    F=build/signoff/adc   # of the clean clone that CI ran in
    python3 benches/model_records.py runs/records tt=$F/spec/model/tt/parameters.txt ss_cold=$F/spec/model/ss_cold/parameters.txt ff_hot=$F/spec/model/ff_hot/parameters.txt
    python3 benches/residue_record.py runs/records/mdac1_residue.csv tt=$F/spec/mdac1_residue/tt/post.log ss_cold=$F/spec/mdac1_residue/ss_cold/post.log ff_hot=$F/spec/mdac1_residue/ff_hot/post.log
    signoff sim signoff/adc.toml power_blocks --corner tt --out build/records_power

`make records RECORDS_FROM=$F` runs the same three steps, and `make records` alone makes its own characterisation and residue runs first. `make datasheet` draws the plots in `doc/` from these files.

| File | Contents | Generator |
|---|---|---|
| `linearity.csv` | DNL and INL of codes 1 to 1022 at each corner, model with noise and mismatch, ramp of 2^17 samples from -530 to +530 mV | `benches/model_records.py` |
| `sndr_frequency.csv` | SNDR, SFDR and ENOB at six coherent input frequencies, 1 Vpp, 4096 samples, each corner | `benches/model_records.py` |
| `sndr_level.csv` | SNDR and SFDR at 4.92 MHz from -60 to -0.21 dBFS, each corner | `benches/model_records.py` |
| `spectrum_tt.csv` | the 4096 codes of the model at tt, 4.92 MHz, 1 Vpp | `benches/model_records.py` |
| `summary.txt` | largest DNL and INL, missing codes and lowest SNDR over frequency at each corner | `benches/model_records.py` |
| `mdac1_residue.csv` | the 30 residue points of `mdac1_residue` at each corner (schematic) | `benches/residue_record.py` |
| `power_tt.txt` | power of each block at tt, 12-cycle whole-converter run (schematic, extracted front end) | `benches/power_blocks.py` |

## Results

| Corner | Largest DNL | Largest INL | Missing codes | SNDR over frequency |
|---|---|---|---|---|
| tt | 0.41 LSB | 0.35 LSB | none | 55.90 to 56.15 dB |
| ss_cold | 0.44 LSB | 0.54 LSB | none | 56.17 to 56.31 dB |
| ff_hot | 0.40 LSB | 0.35 LSB | none | 54.91 to 55.04 dB |

At ff_hot the model misses 55 dB at three of the six frequencies (54.91 dB at 76 kHz, 54.92 dB at 2.49 MHz, 54.96 dB at 4.92 MHz), as it does in the `model` bench, because the noise estimate there is 558 uV rms. The SNDR hardly changes with frequency, since the model holds no distortion term: the front end's distortion is judged by `frontend_sfdr` on transistors, and the SFDR here comes from mismatch alone.
