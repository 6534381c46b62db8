# LO feedthrough over mismatch

The LO feedthrough bench (loft) was run on 100 fixed-seed mismatch samples at tt, with the LO at 0 dBm and the probe idle. Each sample is one draw of the kit's mismatch models, selected by its seed. The figure is the 140 MHz level at IFOUT in dBV rms, held to at most -40 dBV by the specification's row lo_feedthrough_mismatch. signoff's summary at the end names the netlists that were simulated.

This file is written by doc/mismatch_record.py from the run.

| Item | Value |
|---|---|
| Command | `signoff sim signoff/submon.toml loft --corner tt --samples 100 -j 4 --out build/mismatch` |
| Commit | 6a8eab6 |
| Date | 2026-12-23 01:03 UTC |
| Seeds | 1 to 100 |
| Samples with a figure | 100 of 100 |
| Mean | -74.70 dBV |
| Sigma | 8.69 dB |
| Worst | -58.85 dBV, sample 72, seed 72 |
| Over -40 dBV | 0 |

Every sample ran and met the row.

## Samples

| Sample | Seed | LO feedthrough (dBV) |
|---|---|---|
| 1 | 1 | -82.02 |
| 2 | 2 | -77.60 |
| 3 | 3 | -83.85 |
| 4 | 4 | -66.01 |
| 5 | 5 | -68.05 |
| 6 | 6 | -89.05 |
| 7 | 7 | -78.73 |
| 8 | 8 | -70.17 |
| 9 | 9 | -64.95 |
| 10 | 10 | -70.61 |
| 11 | 11 | -66.50 |
| 12 | 12 | -75.50 |
| 13 | 13 | -93.31 |
| 14 | 14 | -75.42 |
| 15 | 15 | -64.49 |
| 16 | 16 | -71.56 |
| 17 | 17 | -67.81 |
| 18 | 18 | -61.79 |
| 19 | 19 | -74.95 |
| 20 | 20 | -67.94 |
| 21 | 21 | -76.23 |
| 22 | 22 | -83.91 |
| 23 | 23 | -69.03 |
| 24 | 24 | -70.57 |
| 25 | 25 | -82.65 |
| 26 | 26 | -62.49 |
| 27 | 27 | -82.14 |
| 28 | 28 | -78.38 |
| 29 | 29 | -78.16 |
| 30 | 30 | -64.08 |
| 31 | 31 | -81.72 |
| 32 | 32 | -88.99 |
| 33 | 33 | -67.93 |
| 34 | 34 | -73.65 |
| 35 | 35 | -67.98 |
| 36 | 36 | -70.86 |
| 37 | 37 | -60.03 |
| 38 | 38 | -81.99 |
| 39 | 39 | -68.25 |
| 40 | 40 | -71.41 |
| 41 | 41 | -81.98 |
| 42 | 42 | -73.59 |
| 43 | 43 | -92.33 |
| 44 | 44 | -73.70 |
| 45 | 45 | -77.68 |
| 46 | 46 | -88.21 |
| 47 | 47 | -69.78 |
| 48 | 48 | -62.60 |
| 49 | 49 | -69.25 |
| 50 | 50 | -85.67 |
| 51 | 51 | -79.01 |
| 52 | 52 | -85.95 |
| 53 | 53 | -64.84 |
| 54 | 54 | -69.54 |
| 55 | 55 | -92.79 |
| 56 | 56 | -75.59 |
| 57 | 57 | -81.58 |
| 58 | 58 | -79.61 |
| 59 | 59 | -73.95 |
| 60 | 60 | -82.54 |
| 61 | 61 | -65.96 |
| 62 | 62 | -69.38 |
| 63 | 63 | -66.41 |
| 64 | 64 | -78.61 |
| 65 | 65 | -64.09 |
| 66 | 66 | -67.36 |
| 67 | 67 | -94.70 |
| 68 | 68 | -82.89 |
| 69 | 69 | -66.17 |
| 70 | 70 | -63.12 |
| 71 | 71 | -74.82 |
| 72 | 72 | -58.85 |
| 73 | 73 | -68.72 |
| 74 | 74 | -78.79 |
| 75 | 75 | -83.72 |
| 76 | 76 | -64.35 |
| 77 | 77 | -79.83 |
| 78 | 78 | -68.86 |
| 79 | 79 | -78.25 |
| 80 | 80 | -63.84 |
| 81 | 81 | -69.20 |
| 82 | 82 | -78.44 |
| 83 | 83 | -70.23 |
| 84 | 84 | -85.70 |
| 85 | 85 | -79.83 |
| 86 | 86 | -77.12 |
| 87 | 87 | -73.40 |
| 88 | 88 | -65.34 |
| 89 | 89 | -64.78 |
| 90 | 90 | -65.56 |
| 91 | 91 | -93.17 |
| 92 | 92 | -73.22 |
| 93 | 93 | -70.62 |
| 94 | 94 | -61.27 |
| 95 | 95 | -74.58 |
| 96 | 96 | -81.13 |
| 97 | 97 | -79.15 |
| 98 | 98 | -80.22 |
| 99 | 99 | -85.45 |
| 100 | 100 | -91.71 |

## signoff's summary

```
loft tt: loft_dbv=-85.028
loft tt mismatch: loft_dbv=-94.703..-58.847(sigma 8.69)
row lo_feedthrough, met on the schematic: -85.028 dBV (at most -40) at tt
row lo_feedthrough_mismatch, met on the schematic: -58.8475 dBV (at most -40) at tt sample 72; 100 values from -94.703 to -58.847
row lo_feedthrough_stretch, met on the schematic: -85.028 dBV (at most -50) at tt
Not a sign-off. Schematic of bias, lo_buffer, out_driver; runs in build/mismatch/spec
```
