# LO feedthrough over mismatch

A short case of the mismatch record for the plot script's parser.

| Item | Value |
|---|---|
| Command | `signoff sim signoff/submon.toml loft --corner tt --samples 5 -j 2 --out build/mismatch` |
| Commit | 1234abc |
| Samples with a figure | 5 of 5 |

## Samples

| Sample | Seed | LO feedthrough (dBV) |
|---|---|---|
| 1 | 1 | -82.02 |
| 2 | 2 | -61.50 |
| 3 | 3 | -70.25 |
| 4 | 4 | -93.31 |
| 5 | 7 | -66.75 |

## signoff's summary

```
loft tt mismatch: loft_dbv=-93.31..-61.5
Not a sign-off. Schematic of bias, lo_buffer, out_driver; runs in build/mismatch/spec
```
