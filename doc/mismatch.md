# LO feedthrough over mismatch

The LO feedthrough bench (loft) was run on 100 fixed-seed mismatch samples at tt, with the LO at 0 dBm and the probe idle. Each sample is one draw of the kit's mismatch models, selected by its seed. The figure is the 140 MHz level at IFOUT in dBV rms, held to at most -40 dBV by the specification's row lo_feedthrough_mismatch. signoff's summary at the end names the netlists that were simulated.

This file is written by doc/mismatch_record.py from the run.

| Item | Value |
|---|---|
| Command | `signoff sim signoff/submon.toml loft --corner tt --samples 100 -j 4 --out build/mismatch` |
| Commit | dbe934c with uncommitted changes |
| Date | 2026-12-23 22:08 UTC |
| Seeds | 1 to 100 |
| Samples with a figure | 100 of 100 |
| Mean | -73.67 dBV |
| Sigma | 8.85 dB |
| Worst | -59.87 dBV, sample 2, seed 2 |
| Over -40 dBV | 0 |

Every sample ran and met the row.

## Samples

| Sample | Seed | LO feedthrough (dBV) |
|---|---|---|
| 1 | 1 | -66.88 |
| 2 | 2 | -59.87 |
| 3 | 3 | -69.20 |
| 4 | 4 | -69.95 |
| 5 | 5 | -63.39 |
| 6 | 6 | -80.89 |
| 7 | 7 | -71.79 |
| 8 | 8 | -70.42 |
| 9 | 9 | -66.22 |
| 10 | 10 | -72.44 |
| 11 | 11 | -66.69 |
| 12 | 12 | -64.68 |
| 13 | 13 | -82.49 |
| 14 | 14 | -68.38 |
| 15 | 15 | -76.11 |
| 16 | 16 | -91.81 |
| 17 | 17 | -64.05 |
| 18 | 18 | -73.48 |
| 19 | 19 | -79.55 |
| 20 | 20 | -76.98 |
| 21 | 21 | -83.47 |
| 22 | 22 | -74.35 |
| 23 | 23 | -62.54 |
| 24 | 24 | -66.52 |
| 25 | 25 | -103.48 |
| 26 | 26 | -76.26 |
| 27 | 27 | -78.69 |
| 28 | 28 | -71.01 |
| 29 | 29 | -70.89 |
| 30 | 30 | -67.88 |
| 31 | 31 | -69.36 |
| 32 | 32 | -68.34 |
| 33 | 33 | -84.60 |
| 34 | 34 | -76.22 |
| 35 | 35 | -78.13 |
| 36 | 36 | -79.03 |
| 37 | 37 | -80.67 |
| 38 | 38 | -67.19 |
| 39 | 39 | -95.89 |
| 40 | 40 | -94.45 |
| 41 | 41 | -77.06 |
| 42 | 42 | -62.89 |
| 43 | 43 | -62.86 |
| 44 | 44 | -73.03 |
| 45 | 45 | -71.03 |
| 46 | 46 | -69.98 |
| 47 | 47 | -67.15 |
| 48 | 48 | -80.94 |
| 49 | 49 | -60.36 |
| 50 | 50 | -65.54 |
| 51 | 51 | -78.96 |
| 52 | 52 | -81.38 |
| 53 | 53 | -64.45 |
| 54 | 54 | -66.89 |
| 55 | 55 | -79.88 |
| 56 | 56 | -61.58 |
| 57 | 57 | -76.32 |
| 58 | 58 | -62.81 |
| 59 | 59 | -75.68 |
| 60 | 60 | -87.20 |
| 61 | 61 | -73.67 |
| 62 | 62 | -75.06 |
| 63 | 63 | -66.68 |
| 64 | 64 | -73.96 |
| 65 | 65 | -79.79 |
| 66 | 66 | -68.69 |
| 67 | 67 | -65.33 |
| 68 | 68 | -78.17 |
| 69 | 69 | -72.28 |
| 70 | 70 | -70.29 |
| 71 | 71 | -83.73 |
| 72 | 72 | -67.39 |
| 73 | 73 | -84.69 |
| 74 | 74 | -68.28 |
| 75 | 75 | -88.56 |
| 76 | 76 | -91.40 |
| 77 | 77 | -69.95 |
| 78 | 78 | -70.78 |
| 79 | 79 | -86.91 |
| 80 | 80 | -64.58 |
| 81 | 81 | -62.44 |
| 82 | 82 | -65.65 |
| 83 | 83 | -95.48 |
| 84 | 84 | -89.36 |
| 85 | 85 | -67.60 |
| 86 | 86 | -72.34 |
| 87 | 87 | -75.31 |
| 88 | 88 | -73.80 |
| 89 | 89 | -75.57 |
| 90 | 90 | -76.29 |
| 91 | 91 | -67.26 |
| 92 | 92 | -73.21 |
| 93 | 93 | -77.99 |
| 94 | 94 | -64.61 |
| 95 | 95 | -66.69 |
| 96 | 96 | -65.34 |
| 97 | 97 | -83.30 |
| 98 | 98 | -66.92 |
| 99 | 99 | -71.00 |
| 100 | 100 | -66.69 |

## signoff's summary

```
loft tt: loft_dbv=-107.06
loft tt mismatch: loft_dbv=-103.48..-59.867(sigma 8.85)
row lo_feedthrough, met on the schematic: -107.0649 dBV (at most -40) at tt
row lo_feedthrough_mismatch, met on the schematic: -59.8674 dBV (at most -40) at tt sample 2; 100 values from -103.48 to -59.867
row lo_feedthrough_stretch, met on the schematic: -107.0649 dBV (at most -50) at tt
Not a sign-off. Schematic of bias, lo_buffer, out_driver; runs in build/mismatch/spec
```
