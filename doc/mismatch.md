# LO feedthrough over mismatch

The LO feedthrough bench (loft) was run on 100 fixed-seed mismatch samples at tt, with the LO at 0 dBm and the probe idle. Each sample is one draw of the kit's mismatch models, selected by its seed. The figure is the 140 MHz level at IFOUT in dBV rms, held to at most -40 dBV by the specification's row lo_feedthrough_mismatch. signoff's summary at the end names the netlists that were simulated.

This file is written by doc/mismatch_record.py from the run.

| Item | Value |
|---|---|
| Command | `signoff sim signoff/submon.toml loft --corner tt --samples 100 -j 6 --out build/mismatch` |
| Commit | 853f057 |
| Date | 2026-12-24 02:21 UTC |
| Seeds | 1 to 100 |
| Samples with a figure | 100 of 100 |
| Mean | -72.36 dBV |
| Sigma | 8.82 dB |
| Worst | -57.95 dBV, sample 19, seed 19 |
| Over -40 dBV | 0 |

Every sample ran and met the row.

## Samples

| Sample | Seed | LO feedthrough (dBV) |
|---|---|---|
| 1 | 1 | -74.99 |
| 2 | 2 | -88.64 |
| 3 | 3 | -99.54 |
| 4 | 4 | -94.22 |
| 5 | 5 | -65.56 |
| 6 | 6 | -64.76 |
| 7 | 7 | -68.17 |
| 8 | 8 | -77.64 |
| 9 | 9 | -70.05 |
| 10 | 10 | -66.55 |
| 11 | 11 | -84.18 |
| 12 | 12 | -64.86 |
| 13 | 13 | -68.75 |
| 14 | 14 | -61.67 |
| 15 | 15 | -72.80 |
| 16 | 16 | -77.04 |
| 17 | 17 | -62.38 |
| 18 | 18 | -63.79 |
| 19 | 19 | -57.95 |
| 20 | 20 | -87.50 |
| 21 | 21 | -80.78 |
| 22 | 22 | -67.06 |
| 23 | 23 | -73.44 |
| 24 | 24 | -76.92 |
| 25 | 25 | -71.02 |
| 26 | 26 | -80.82 |
| 27 | 27 | -67.20 |
| 28 | 28 | -68.56 |
| 29 | 29 | -70.05 |
| 30 | 30 | -69.18 |
| 31 | 31 | -67.41 |
| 32 | 32 | -86.58 |
| 33 | 33 | -68.98 |
| 34 | 34 | -87.53 |
| 35 | 35 | -64.66 |
| 36 | 36 | -92.74 |
| 37 | 37 | -64.96 |
| 38 | 38 | -68.14 |
| 39 | 39 | -60.43 |
| 40 | 40 | -63.88 |
| 41 | 41 | -66.57 |
| 42 | 42 | -64.03 |
| 43 | 43 | -82.82 |
| 44 | 44 | -68.95 |
| 45 | 45 | -65.27 |
| 46 | 46 | -74.80 |
| 47 | 47 | -99.05 |
| 48 | 48 | -72.51 |
| 49 | 49 | -62.87 |
| 50 | 50 | -86.26 |
| 51 | 51 | -74.46 |
| 52 | 52 | -68.35 |
| 53 | 53 | -69.53 |
| 54 | 54 | -76.21 |
| 55 | 55 | -67.35 |
| 56 | 56 | -76.85 |
| 57 | 57 | -70.50 |
| 58 | 58 | -68.38 |
| 59 | 59 | -66.52 |
| 60 | 60 | -68.09 |
| 61 | 61 | -80.25 |
| 62 | 62 | -71.25 |
| 63 | 63 | -67.25 |
| 64 | 64 | -70.82 |
| 65 | 65 | -80.39 |
| 66 | 66 | -68.73 |
| 67 | 67 | -100.33 |
| 68 | 68 | -63.49 |
| 69 | 69 | -75.10 |
| 70 | 70 | -83.03 |
| 71 | 71 | -84.73 |
| 72 | 72 | -73.53 |
| 73 | 73 | -65.28 |
| 74 | 74 | -70.44 |
| 75 | 75 | -72.57 |
| 76 | 76 | -76.73 |
| 77 | 77 | -68.03 |
| 78 | 78 | -68.58 |
| 79 | 79 | -68.71 |
| 80 | 80 | -64.97 |
| 81 | 81 | -79.39 |
| 82 | 82 | -73.34 |
| 83 | 83 | -74.75 |
| 84 | 84 | -67.69 |
| 85 | 85 | -74.22 |
| 86 | 86 | -66.08 |
| 87 | 87 | -66.67 |
| 88 | 88 | -66.73 |
| 89 | 89 | -74.11 |
| 90 | 90 | -63.78 |
| 91 | 91 | -74.14 |
| 92 | 92 | -65.74 |
| 93 | 93 | -69.87 |
| 94 | 94 | -62.35 |
| 95 | 95 | -71.71 |
| 96 | 96 | -65.11 |
| 97 | 97 | -60.55 |
| 98 | 98 | -69.50 |
| 99 | 99 | -67.52 |
| 100 | 100 | -77.83 |

## signoff's summary

```
loft tt: loft_dbv=-107.81
loft tt mismatch: loft_dbv=-100.33..-57.945(sigma 8.82)
row lo_feedthrough, met on the schematic: -107.8111 dBV (at most -40) at tt
row lo_feedthrough_mismatch, met on the schematic: -57.9454 dBV (at most -40) at tt sample 19; 100 values from -100.33 to -57.945
row lo_feedthrough_stretch, met on the schematic: -107.8111 dBV (at most -50) at tt
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, bias, probe_mux, lo_buffer, out_driver; runs in build/mismatch/spec
```
