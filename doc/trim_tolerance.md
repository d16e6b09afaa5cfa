# Trim at the tester's accuracy

The production trim reads d = V(70 °C) - V(27 °C) at code 8, maps it to a code and applies it. A tester that reads d wrong, or holds the part at other temperatures than the set points, can pick another code. The same 30 mismatch samples at tt were trimmed once with an exact tester and once with each stated error in each direction.

The figures come from `python3 -m nair.records trim-tolerance --samples 30 --record doc/trim_tolerance.md`, which ran `signoff sim records/trim_tolerance.toml BENCH --corner tt --samples 30` for each bench below and then characterised every code at tt without mismatch on the netlist of the error-free run (build/signoff/tolerance.tt.trim/netlists/nair_core.spice), with the trim's own characterisation.
The tree was at commit 93ce5a5, circuits/ as committed (sha256 b052bd47e8a4) and uncommitted changes in nair/plots.py, nair/records.py, nair/trim.py, nair/drive.py, records/trim_tolerance.toml when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice d6a03473561c).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by Magic".

**Result: every part stayed within one code of its error-free code, and mean + 2 sigma of the trimmed TC stayed within the limit in every run.**

## The production reading

You must read d and hold both set points within these bounds:

| Quantity | Stated error |
|---|---|
| d at code 8 | ±0.1 mV |
| Temperature of the part at 27 °C and at 70 °C | ±1 °C |

The map picks the code whose predicted d lies nearest to its target, so an error in d below the least step of d between neighbouring codes moves the code by one at most. The least step is 0.205 mV (code 14 to 15).

At code 8, VREF moves by +18.3 µV/°C at 27 °C and -49.7 µV/°C at 70 °C. A part that sits 1 °C above both set points is read with d off by -68.0 µV. Errors of up to 1 °C at each set point, in any direction, move d by at most 68.0 µV, the same figure here, because the two slopes have opposite signs.

Alone, the reading of d may be off by 0.205 mV, or each temperature by 3.0 °C. With both stated errors at once, d is off by at most 0.1 + 1 × 0.068 = 0.168 mV, which is 82 % of the least step.

One code away from the code of least box TC (code 7) adds at most 4.26 ppm/°C (code 6) on the typical part, far inside the 40 ppm/°C of row tc_trimmed.

### Characterisation

Every code at tt without mismatch, on the netlist named above.

| Code | VREF at 27 °C (V) | d (mV) | Step to the next code (mV) | V(70 °C) - V(0 °C) (mV) | Box TC (ppm/°C) | dVREF/dT at 27 °C (µV/°C) | dVREF/dT at 70 °C (µV/°C) |
|---|---|---|---|---|---|---|---|
| 0 | 1.03339 | -4.450 | 0.701 | -5.658 | 78.29 | -68.0 | -137.3 |
| 1 | 1.03854 | -3.749 | 0.599 | -4.524 | 62.29 | -51.8 | -121.1 |
| 2 | 1.04285 | -3.151 | 0.522 | -3.556 | 49.00 | -38.0 | -106.8 |
| 3 | 1.04657 | -2.629 | 0.463 | -2.711 | 38.59 | -26.0 | -94.8 |
| 4 | 1.04983 | -2.166 | 0.415 | -1.960 | 30.39 | -15.3 | -83.7 |
| 5 | 1.05274 | -1.751 | 0.377 | -1.287 | 23.88 | -5.7 | -74.1 |
| 6 | 1.05536 | -1.374 | 0.345 | -0.677 | 18.62 | +3.0 | -65.2 |
| 7 | 1.05775 | -1.029 | 0.318 | -0.118 | 14.37 | +11.0 | -57.2 |
| 8 | 1.05994 | -0.711 | 0.295 | +0.398 | 16.27 | +18.3 | -49.7 |
| 9 | 1.06197 | -0.416 | 0.275 | +0.876 | 19.90 | +25.1 | -42.8 |
| 10 | 1.06386 | -0.141 | 0.258 | +1.321 | 23.67 | +31.5 | -36.4 |
| 11 | 1.06562 | +0.117 | 0.242 | +1.739 | 27.49 | +37.3 | -30.3 |
| 12 | 1.06727 | +0.359 | 0.229 | +2.131 | 31.31 | +43.0 | -24.8 |
| 13 | 1.06883 | +0.587 | 0.216 | +2.502 | 35.14 | +48.3 | -19.4 |
| 14 | 1.07030 | +0.804 | 0.205 | +2.852 | 39.05 | +53.2 | -14.3 |
| 15 | 1.07169 | +1.009 |  | +3.185 | 42.88 | +58.0 | -9.4 |

The map fitted to these codes and the map that the trim uses:

| Map | slope_mv | offset_codes | target_mv |
|---|---|---|---|
| fitted | 4.067 | 5.3 | -0.956 |
| DESIGN_MAP | 4.067 | 5.3 | -0.956 |

## Runs at the stated errors

A positive temperature error puts the part above both set points. Codes moved counts the samples whose code differs from the error-free run. A clipped sample asked for more than half a code past 0 or past 15 and was given the end code. TC figures are the box TC after trim from 0 to 70 °C in ppm/°C, with 95 % intervals as in the mismatch record.

| Bench | Reading error (mV) | Temperature error (°C) | Codes moved | Moved more than one code | Moved against the error | Clipped | Mean TC | Sigma | Mean + 2 sigma |
|---|---|---|---|---|---|---|---|---|---|
| trim | 0 | 0 | 0 | none | none | none | 14.54 (14.32 to 14.76) | 0.59 (0.47 to 0.79) | 15.72 (15.41 to 15.96) |
| trim_reading_high | +0.1 | 0 | 15 | none | none | none | 15.07 (14.70 to 15.44) | 0.99 (0.79 to 1.33) | 17.06 (16.54 to 17.43) |
| trim_reading_low | -0.1 | 0 | 5 | none | none | none | 14.71 (14.42 to 15.01) | 0.79 (0.63 to 1.07) | 16.30 (15.76 to 16.71) |
| trim_part_warm | 0 | +1 | 4 | none | none | none | 14.66 (14.38 to 14.93) | 0.74 (0.59 to 1.00) | 16.14 (15.64 to 16.53) |
| trim_part_cold | 0 | -1 | 12 | none | none | none | 14.84 (14.52 to 15.17) | 0.87 (0.69 to 1.17) | 16.58 (16.08 to 16.92) |

Samples whose code moved, with the code without and with the error:

| Bench | Samples |
|---|---|
| trim_reading_high | 3 (8 to 7), 4 (8 to 7), 5 (8 to 7), 7 (8 to 7), 10 (7 to 6), 13 (7 to 6), 14 (8 to 7), 16 (7 to 6), 17 (8 to 7), 19 (7 to 6), 20 (7 to 6), 21 (8 to 7), 23 (7 to 6), 27 (7 to 6), 30 (8 to 7) |
| trim_reading_low | 1 (7 to 8), 6 (7 to 8), 15 (6 to 7), 22 (6 to 7), 26 (6 to 7) |
| trim_part_warm | 1 (7 to 8), 15 (6 to 7), 22 (6 to 7), 26 (6 to 7) |
| trim_part_cold | 3 (8 to 7), 5 (8 to 7), 10 (7 to 6), 13 (7 to 6), 14 (8 to 7), 17 (8 to 7), 19 (7 to 6), 20 (7 to 6), 21 (8 to 7), 23 (7 to 6), 27 (7 to 6), 30 (8 to 7) |

## Samples

Each cell holds the code and the box TC after trim (ppm/°C).

| Sample | d without error (mV) | trim | trim_reading_high | trim_reading_low | trim_part_warm | trim_part_cold |
|---|---|---|---|---|---|---|
| 1 | -0.780 | 7, 15.12 | 7, 15.12 | 8, 15.40 | 8, 15.40 | 7, 15.12 |
| 2 | -0.689 | 7, 14.03 | 7, 14.03 | 7, 14.03 | 7, 14.03 | 7, 14.03 |
| 3 | -0.807 | 8, 15.14 | 7, 15.38 | 8, 15.14 | 8, 15.14 | 7, 15.38 |
| 4 | -0.892 | 8, 14.28 | 7, 16.65 | 8, 14.28 | 8, 14.28 | 8, 14.28 |
| 5 | -0.816 | 8, 14.97 | 7, 15.46 | 8, 14.97 | 8, 14.97 | 7, 15.46 |
| 6 | -0.712 | 7, 14.52 | 7, 14.52 | 8, 16.21 | 7, 14.52 | 7, 14.52 |
| 7 | -0.894 | 8, 14.05 | 7, 16.49 | 8, 14.05 | 8, 14.05 | 8, 14.05 |
| 8 | -0.689 | 7, 14.15 | 7, 14.15 | 7, 14.15 | 7, 14.15 | 7, 14.15 |
| 9 | -0.330 | 6, 14.06 | 6, 14.06 | 6, 14.06 | 6, 14.06 | 6, 14.06 |
| 10 | -0.477 | 7, 15.60 | 6, 15.49 | 7, 15.60 | 7, 15.60 | 6, 15.49 |
| 11 | -0.644 | 7, 13.61 | 7, 13.61 | 7, 13.61 | 7, 13.61 | 7, 13.61 |
| 12 | -0.951 | 8, 13.60 | 8, 13.60 | 8, 13.60 | 8, 13.60 | 8, 13.60 |
| 13 | -0.468 | 7, 15.21 | 6, 15.61 | 7, 15.21 | 7, 15.21 | 6, 15.61 |
| 14 | -0.814 | 8, 14.98 | 7, 15.43 | 8, 14.98 | 8, 14.98 | 7, 15.43 |
| 15 | -0.410 | 6, 14.95 | 6, 14.95 | 7, 16.06 | 7, 16.06 | 6, 14.95 |
| 16 | -0.556 | 7, 14.54 | 6, 16.63 | 7, 14.54 | 7, 14.54 | 7, 14.54 |
| 17 | -0.832 | 8, 14.79 | 7, 15.73 | 8, 14.79 | 8, 14.79 | 7, 15.73 |
| 18 | -0.693 | 7, 14.16 | 7, 14.16 | 7, 14.16 | 7, 14.16 | 7, 14.16 |
| 19 | -0.526 | 7, 14.90 | 6, 16.20 | 7, 14.90 | 7, 14.90 | 6, 16.20 |
| 20 | -0.481 | 7, 15.40 | 6, 15.62 | 7, 15.40 | 7, 15.40 | 6, 15.62 |
| 21 | -0.857 | 8, 14.51 | 7, 16.10 | 8, 14.51 | 8, 14.51 | 7, 16.10 |
| 22 | -0.444 | 6, 15.16 | 6, 15.16 | 7, 15.85 | 7, 15.85 | 6, 15.16 |
| 23 | -0.529 | 7, 14.58 | 6, 16.38 | 7, 14.58 | 7, 14.58 | 6, 16.38 |
| 24 | -0.941 | 8, 13.61 | 8, 13.61 | 8, 13.61 | 8, 13.61 | 8, 13.61 |
| 25 | -0.954 | 8, 13.53 | 8, 13.53 | 8, 13.53 | 8, 13.53 | 8, 13.53 |
| 26 | -0.421 | 6, 14.89 | 6, 14.89 | 7, 16.13 | 7, 16.13 | 6, 14.89 |
| 27 | -0.479 | 7, 15.28 | 6, 15.69 | 7, 15.28 | 7, 15.28 | 6, 15.69 |
| 28 | -0.680 | 7, 14.21 | 7, 14.21 | 7, 14.21 | 7, 14.21 | 7, 14.21 |
| 29 | -0.597 | 7, 13.93 | 7, 13.93 | 7, 13.93 | 7, 13.93 | 7, 13.93 |
| 30 | -0.843 | 8, 14.58 | 7, 15.79 | 8, 14.58 | 8, 14.58 | 7, 15.79 |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Corner | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| trim | tt | 0 | none | 237.0 | 7.90 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim --corner tt --samples 30 --out build/signoff/tolerance.tt.trim` |
| trim_reading_high | tt | 0 | none | 259.7 | 8.66 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim_reading_high --corner tt --samples 30 --out build/signoff/tolerance.tt.trim_reading_high` |
| trim_reading_low | tt | 0 | none | 209.1 | 6.97 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim_reading_low --corner tt --samples 30 --out build/signoff/tolerance.tt.trim_reading_low` |
| trim_part_warm | tt | 0 | none | 273.6 | 9.12 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim_part_warm --corner tt --samples 30 --out build/signoff/tolerance.tt.trim_part_warm` |
| trim_part_cold | tt | 0 | none | 316.8 | 10.56 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim_part_cold --corner tt --samples 30 --out build/signoff/tolerance.tt.trim_part_cold` |
