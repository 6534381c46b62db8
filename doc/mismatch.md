# LO feedthrough over mismatch

The LO feedthrough bench (loft) was run on 100 fixed-seed mismatch samples at tt, with the LO at 0 dBm and the probe idle. Each sample is one draw of the kit's mismatch models, selected by its seed. The figure is the 140 MHz level at IFOUT in dBV rms, held to at most -40 dBV by the specification's row lo_feedthrough_mismatch. signoff's summary at the end names the netlists that were simulated.

This file is written by doc/mismatch_record.py from the run.

| Item | Value |
|---|---|
| Command | `signoff sim signoff/submon.toml loft --corner tt --samples 100 -j 4 --out build/mismatch` |
| Commit | 24ef1d1 |
| Date | 2026-12-22 23:56 UTC |
| Seeds | 1 to 100 |
| Samples with a figure | 100 of 100 |
| Mean | -73.25 dBV |
| Sigma | 8.74 dB |
| Worst | -57.38 dBV, sample 72, seed 72 |
| Over -40 dBV | 0 |

Every sample ran and met the row.

## Samples

| Sample | Seed | LO feedthrough (dBV) |
|---|---|---|
| 1 | 1 | -80.08 |
| 2 | 2 | -76.42 |
| 3 | 3 | -81.82 |
| 4 | 4 | -64.50 |
| 5 | 5 | -66.75 |
| 6 | 6 | -88.52 |
| 7 | 7 | -77.61 |
| 8 | 8 | -68.57 |
| 9 | 9 | -63.38 |
| 10 | 10 | -69.28 |
| 11 | 11 | -64.94 |
| 12 | 12 | -73.79 |
| 13 | 13 | -91.14 |
| 14 | 14 | -73.75 |
| 15 | 15 | -62.98 |
| 16 | 16 | -69.99 |
| 17 | 17 | -66.28 |
| 18 | 18 | -60.36 |
| 19 | 19 | -73.75 |
| 20 | 20 | -66.40 |
| 21 | 21 | -74.91 |
| 22 | 22 | -81.89 |
| 23 | 23 | -67.54 |
| 24 | 24 | -68.94 |
| 25 | 25 | -81.67 |
| 26 | 26 | -61.04 |
| 27 | 27 | -81.08 |
| 28 | 28 | -77.29 |
| 29 | 29 | -76.40 |
| 30 | 30 | -62.58 |
| 31 | 31 | -79.83 |
| 32 | 32 | -86.63 |
| 33 | 33 | -66.32 |
| 34 | 34 | -72.42 |
| 35 | 35 | -66.58 |
| 36 | 36 | -69.23 |
| 37 | 37 | -58.55 |
| 38 | 38 | -81.02 |
| 39 | 39 | -66.76 |
| 40 | 40 | -70.04 |
| 41 | 41 | -81.06 |
| 42 | 42 | -72.00 |
| 43 | 43 | -90.08 |
| 44 | 44 | -72.04 |
| 45 | 45 | -75.93 |
| 46 | 46 | -87.79 |
| 47 | 47 | -68.44 |
| 48 | 48 | -61.12 |
| 49 | 49 | -67.66 |
| 50 | 50 | -84.86 |
| 51 | 51 | -78.00 |
| 52 | 52 | -83.79 |
| 53 | 53 | -63.30 |
| 54 | 54 | -68.33 |
| 55 | 55 | -92.39 |
| 56 | 56 | -74.37 |
| 57 | 57 | -79.69 |
| 58 | 58 | -78.42 |
| 59 | 59 | -72.75 |
| 60 | 60 | -81.65 |
| 61 | 61 | -64.41 |
| 62 | 62 | -67.83 |
| 63 | 63 | -64.90 |
| 64 | 64 | -76.80 |
| 65 | 65 | -62.58 |
| 66 | 66 | -65.81 |
| 67 | 67 | -94.70 |
| 68 | 68 | -82.12 |
| 69 | 69 | -64.73 |
| 70 | 70 | -61.65 |
| 71 | 71 | -73.61 |
| 72 | 72 | -57.38 |
| 73 | 73 | -67.33 |
| 74 | 74 | -77.03 |
| 75 | 75 | -81.72 |
| 76 | 76 | -62.84 |
| 77 | 77 | -78.00 |
| 78 | 78 | -67.34 |
| 79 | 79 | -76.49 |
| 80 | 80 | -62.46 |
| 81 | 81 | -67.93 |
| 82 | 82 | -76.68 |
| 83 | 83 | -68.62 |
| 84 | 84 | -84.98 |
| 85 | 85 | -78.02 |
| 86 | 86 | -75.86 |
| 87 | 87 | -72.17 |
| 88 | 88 | -64.01 |
| 89 | 89 | -63.28 |
| 90 | 90 | -64.21 |
| 91 | 91 | -92.90 |
| 92 | 92 | -71.61 |
| 93 | 93 | -69.06 |
| 94 | 94 | -59.82 |
| 95 | 95 | -72.95 |
| 96 | 96 | -79.27 |
| 97 | 97 | -78.07 |
| 98 | 98 | -78.38 |
| 99 | 99 | -83.33 |
| 100 | 100 | -88.98 |

## signoff's summary

```
loft tt: loft_dbv=-82.945
loft tt mismatch: loft_dbv=-94.704..-57.384(sigma 8.74)
row lo_feedthrough, met on the schematic: -82.9452 dBV (at most -40) at tt
row lo_feedthrough_mismatch, met on the schematic: -57.3837 dBV (at most -40) at tt sample 72; 100 values from -94.704 to -57.384
row lo_feedthrough_stretch, met on the schematic: -82.9452 dBV (at most -50) at tt
Not a sign-off. Schematic of bias, lo_buffer, out_driver; runs in build/mismatch/spec
```
