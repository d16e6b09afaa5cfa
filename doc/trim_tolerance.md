# Trim at the tester's accuracy

The production trim reads d = V(70 °C) - V(27 °C) at code 8, maps it to a code and applies it. A tester that reads d wrong, or holds the part at other temperatures than the set points, can pick another code. The same 30 mismatch samples at tt were trimmed once with an exact tester and once with each stated error in each direction.

The figures come from `python3 -m nair.trim_tolerance --samples 30 --record doc/trim_tolerance.md --cores 1`, which ran `signoff sim records/trim_tolerance.toml BENCH --corner tt --samples 30` for each bench below and then characterised every code at tt without mismatch on the netlist of the error-free run (build/signoff/tolerance.tt.trim/netlists/nair_core.spice), with the trim's own characterisation.
The tree was at commit f508221, circuits/ as committed (sha256 f1d8e79142be) and uncommitted changes in signoff/pending when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice 096975b2c7aa).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by the project".

**Result: every part stayed within one code of its error-free code, and mean + 2 sigma of the trimmed TC stayed within the limit in every run.**

## The production reading

You must read d and hold both set points within these bounds:

| Quantity | Stated error |
|---|---|
| d at code 8 | ±0.1 mV |
| Temperature of the part at 27 °C and at 70 °C | ±1 °C |

The map picks the code whose predicted d lies nearest to its target, so an error in d below the least step of d between neighbouring codes moves the code by one at most. The least step is 0.206 mV (code 14 to 15).

At code 8, VREF moves by +18.2 µV/°C at 27 °C and -49.7 µV/°C at 70 °C. A part that sits 1 °C above both set points is read with d off by -67.9 µV. Errors of up to 1 °C at each set point, in any direction, move d by at most 67.9 µV, the same figure here, because the two slopes have opposite signs.

Alone, the reading of d may be off by 0.206 mV, or each temperature by 3.0 °C. With both stated errors at once, d is off by at most 0.1 + 1 × 0.068 = 0.168 mV, which is 82 % of the least step.

One code away from the code of least box TC (code 7) adds at most 4.26 ppm/°C (code 6) on the typical part, far inside the 40 ppm/°C of row tc_trimmed.

### Characterisation

Every code at tt without mismatch, on the netlist named above.

| Code | VREF at 27 °C (V) | d (mV) | Step to the next code (mV) | V(70 °C) - V(0 °C) (mV) | Box TC (ppm/°C) | dVREF/dT at 27 °C (µV/°C) | dVREF/dT at 70 °C (µV/°C) |
|---|---|---|---|---|---|---|---|
| 0 | 1.03339 | -4.453 | 0.701 | -5.660 | 78.32 | -68.0 | -137.6 |
| 1 | 1.03854 | -3.752 | 0.599 | -4.526 | 62.31 | -51.8 | -121.1 |
| 2 | 1.04285 | -3.153 | 0.522 | -3.557 | 49.03 | -38.1 | -106.9 |
| 3 | 1.04657 | -2.631 | 0.463 | -2.712 | 38.62 | -26.0 | -94.9 |
| 4 | 1.04983 | -2.168 | 0.416 | -1.962 | 30.42 | -15.3 | -83.9 |
| 5 | 1.05274 | -1.753 | 0.377 | -1.289 | 23.90 | -5.7 | -74.2 |
| 6 | 1.05536 | -1.376 | 0.345 | -0.679 | 18.65 | +3.0 | -65.5 |
| 7 | 1.05775 | -1.031 | 0.318 | -0.119 | 14.39 | +10.9 | -57.4 |
| 8 | 1.05994 | -0.712 | 0.295 | +0.396 | 16.27 | +18.2 | -49.7 |
| 9 | 1.06197 | -0.417 | 0.275 | +0.874 | 19.89 | +25.1 | -43.0 |
| 10 | 1.06386 | -0.142 | 0.258 | +1.320 | 23.67 | +31.4 | -36.5 |
| 11 | 1.06562 | +0.115 | 0.242 | +1.737 | 27.48 | +37.4 | -30.4 |
| 12 | 1.06727 | +0.357 | 0.229 | +2.130 | 31.30 | +43.0 | -24.8 |
| 13 | 1.06883 | +0.586 | 0.217 | +2.500 | 35.13 | +48.3 | -19.4 |
| 14 | 1.07030 | +0.803 | 0.206 | +2.851 | 39.04 | +53.3 | -14.3 |
| 15 | 1.07169 | +1.008 |  | +3.184 | 42.87 | +58.0 | -9.4 |

The map fitted to these codes and the map that the trim uses:

| Map | slope_mv | offset_codes | target_mv |
|---|---|---|---|
| fitted | 4.068 | 5.3 | -0.957 |
| DESIGN_MAP | 4.068 | 5.3 | -0.957 |

## Runs at the stated errors

A positive temperature error puts the part above both set points. Codes moved counts the samples whose code differs from the error-free run. A clipped sample asked for more than half a code past 0 or past 15 and was given the end code. TC figures are the box TC after trim from 0 to 70 °C in ppm/°C, with 95 % intervals as in the mismatch record.

| Bench | Reading error (mV) | Temperature error (°C) | Codes moved | Moved more than one code | Moved against the error | Clipped | Mean TC | Sigma | Mean + 2 sigma |
|---|---|---|---|---|---|---|---|---|---|
| trim | 0 | 0 | 0 | none | none | none | 14.29 (14.11 to 14.47) | 0.49 (0.39 to 0.65) | 15.26 (14.98 to 15.46) |
| trim_reading_high | +0.1 | 0 | 12 | none | none | none | 14.91 (14.47 to 15.35) | 1.18 (0.94 to 1.58) | 17.26 (16.55 to 17.73) |
| trim_reading_low | -0.1 | 0 | 4 | none | none | none | 14.47 (14.18 to 14.76) | 0.78 (0.62 to 1.05) | 16.03 (15.34 to 16.58) |
| trim_part_warm | 0 | +1 | 2 | none | none | none | 14.35 (14.12 to 14.57) | 0.60 (0.48 to 0.81) | 15.56 (15.06 to 15.98) |
| trim_part_cold | 0 | -1 | 7 | none | none | none | 14.58 (14.23 to 14.93) | 0.94 (0.75 to 1.26) | 16.46 (15.66 to 17.03) |

Samples whose code moved, with the code without and with the error:

| Bench | Samples |
|---|---|
| trim_reading_high | 2 (7 to 6), 5 (7 to 6), 7 (7 to 6), 9 (8 to 7), 14 (8 to 7), 18 (7 to 6), 19 (7 to 6), 21 (7 to 6), 22 (8 to 7), 25 (8 to 7), 27 (8 to 7), 29 (8 to 7) |
| trim_reading_low | 6 (7 to 8), 20 (7 to 8), 23 (7 to 8), 30 (7 to 8) |
| trim_part_warm | 20 (7 to 8), 23 (7 to 8) |
| trim_part_cold | 2 (7 to 6), 5 (7 to 6), 7 (7 to 6), 9 (8 to 7), 21 (7 to 6), 25 (8 to 7), 27 (8 to 7) |

## Samples

Each cell holds the code and the box TC after trim (ppm/°C).

| Sample | d without error (mV) | trim | trim_reading_high | trim_reading_low | trim_part_warm | trim_part_cold |
|---|---|---|---|---|---|---|
| 1 | -0.651 | 7, 13.68 | 7, 13.68 | 7, 13.68 | 7, 13.68 | 7, 13.68 |
| 2 | -0.493 | 7, 15.25 | 6, 15.74 | 7, 15.25 | 7, 15.25 | 6, 15.74 |
| 3 | -0.698 | 7, 14.24 | 7, 14.24 | 7, 14.24 | 7, 14.24 | 7, 14.24 |
| 4 | -0.599 | 7, 13.97 | 7, 13.97 | 7, 13.97 | 7, 13.97 | 7, 13.97 |
| 5 | -0.535 | 7, 14.70 | 6, 16.36 | 7, 14.70 | 7, 14.70 | 6, 16.36 |
| 6 | -0.716 | 7, 14.48 | 7, 14.48 | 8, 16.22 | 7, 14.48 | 7, 14.48 |
| 7 | -0.518 | 7, 14.95 | 6, 16.43 | 7, 14.95 | 7, 14.95 | 6, 16.43 |
| 8 | -0.937 | 8, 13.79 | 8, 13.79 | 8, 13.79 | 8, 13.79 | 8, 13.79 |
| 9 | -0.819 | 8, 14.81 | 7, 15.64 | 8, 14.81 | 8, 14.81 | 7, 15.64 |
| 10 | -0.933 | 8, 13.61 | 8, 13.61 | 8, 13.61 | 8, 13.61 | 8, 13.61 |
| 11 | -0.597 | 7, 14.14 | 7, 14.14 | 7, 14.14 | 7, 14.14 | 7, 14.14 |
| 12 | -0.672 | 7, 14.00 | 7, 14.00 | 7, 14.00 | 7, 14.00 | 7, 14.00 |
| 13 | -0.631 | 7, 13.69 | 7, 13.69 | 7, 13.69 | 7, 13.69 | 7, 13.69 |
| 14 | -0.877 | 8, 14.60 | 7, 16.30 | 8, 14.60 | 8, 14.60 | 8, 14.60 |
| 15 | -0.927 | 8, 13.90 | 8, 13.90 | 8, 13.90 | 8, 13.90 | 8, 13.90 |
| 16 | -0.948 | 8, 13.71 | 8, 13.71 | 8, 13.71 | 8, 13.71 | 8, 13.71 |
| 17 | -0.631 | 7, 13.60 | 7, 13.60 | 7, 13.60 | 7, 13.60 | 7, 13.60 |
| 18 | -0.545 | 7, 14.53 | 6, 16.58 | 7, 14.53 | 7, 14.53 | 7, 14.53 |
| 19 | -0.547 | 7, 14.52 | 6, 16.60 | 7, 14.52 | 7, 14.52 | 7, 14.52 |
| 20 | -0.742 | 7, 14.74 | 7, 14.74 | 8, 15.90 | 8, 15.90 | 7, 14.74 |
| 21 | -0.534 | 7, 14.82 | 6, 16.41 | 7, 14.82 | 7, 14.82 | 6, 16.41 |
| 22 | -0.896 | 8, 14.44 | 7, 16.58 | 8, 14.44 | 8, 14.44 | 8, 14.44 |
| 23 | -0.769 | 7, 14.99 | 7, 14.99 | 8, 15.68 | 8, 15.68 | 7, 14.99 |
| 24 | -0.926 | 8, 13.93 | 8, 13.93 | 8, 13.93 | 8, 13.93 | 8, 13.93 |
| 25 | -0.854 | 8, 14.65 | 7, 15.98 | 8, 14.65 | 8, 14.65 | 7, 15.98 |
| 26 | -0.645 | 7, 13.69 | 7, 13.69 | 7, 13.69 | 7, 13.69 | 7, 13.69 |
| 27 | -0.851 | 8, 14.76 | 7, 16.16 | 8, 14.76 | 8, 14.76 | 7, 16.16 |
| 28 | -0.935 | 8, 13.72 | 8, 13.72 | 8, 13.72 | 8, 13.72 | 8, 13.72 |
| 29 | -0.874 | 8, 14.31 | 7, 16.30 | 8, 14.31 | 8, 14.31 | 8, 14.31 |
| 30 | -0.702 | 7, 14.39 | 7, 14.39 | 8, 16.38 | 7, 14.39 | 7, 14.39 |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Corner | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| trim | tt | 0 | none | 157.7 | 5.26 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim --corner tt --samples 30 --out build/signoff/tolerance.tt.trim` |
| trim_reading_high | tt | 0 | none | 165.1 | 5.50 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim_reading_high --corner tt --samples 30 --out build/signoff/tolerance.tt.trim_reading_high` |
| trim_reading_low | tt | 0 | none | 134.6 | 4.49 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim_reading_low --corner tt --samples 30 --out build/signoff/tolerance.tt.trim_reading_low` |
| trim_part_warm | tt | 0 | none | 190.6 | 6.35 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim_part_warm --corner tt --samples 30 --out build/signoff/tolerance.tt.trim_part_warm` |
| trim_part_cold | tt | 0 | none | 205.6 | 6.85 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim_part_cold --corner tt --samples 30 --out build/signoff/tolerance.tt.trim_part_cold` |
