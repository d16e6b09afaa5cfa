# Trim at the tester's accuracy

The production trim reads d = V(70 °C) - V(27 °C) at code 8, maps it to a code and applies it. A tester that reads d wrong, or holds the part at other temperatures than the set points, can pick another code. The same 30 mismatch samples at tt were trimmed once with an exact tester and once with each stated error in each direction.

The figures come from `python3 -m nair.trim_tolerance --samples 30 --record doc/trim_tolerance.md --cores 1`, which ran `signoff sim records/trim_tolerance.toml BENCH --corner tt --samples 30` for each bench below and then characterised every code at tt without mismatch on the netlist of the error-free run (build/signoff/tolerance.tt.trim/netlists/nair_core.spice), with the trim's own characterisation.
The tree was at commit 6eaa1e6, circuits/ as committed (sha256 2b7630fc2936) when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice 21750822109e).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by the project".

**Result: every part stayed within one code of its error-free code, and mean + 2 sigma of the trimmed TC stayed within the limit in every run.**

## The production reading

You must read d and hold both set points within these bounds:

| Quantity | Stated error |
|---|---|
| d at code 8 | ±0.1 mV |
| Temperature of the part at 27 °C and at 70 °C | ±1 °C |

The map picks the code whose predicted d lies nearest to its target, so an error in d below the least step of d between neighbouring codes moves the code by one at most. The least step is 0.205 mV (code 14 to 15).

At code 8, VREF moves by +18.3 µV/°C at 27 °C and -49.8 µV/°C at 70 °C. A part that sits 1 °C above both set points is read with d off by -68.2 µV. Errors of up to 1 °C at each set point, in any direction, move d by at most 68.2 µV, the same figure here, because the two slopes have opposite signs.

Alone, the reading of d may be off by 0.205 mV, or each temperature by 3.0 °C. With both stated errors at once, d is off by at most 0.1 + 1 × 0.068 = 0.168 mV, which is 82 % of the least step.

One code away from the code of least box TC (code 7) adds at most 4.26 ppm/°C (code 6) on the typical part, far inside the 40 ppm/°C of row tc_trimmed.

### Characterisation

Every code at tt without mismatch, on the netlist named above.

| Code | VREF at 27 °C (V) | d (mV) | Step to the next code (mV) | V(70 °C) - V(0 °C) (mV) | Box TC (ppm/°C) | dVREF/dT at 27 °C (µV/°C) | dVREF/dT at 70 °C (µV/°C) |
|---|---|---|---|---|---|---|---|
| 0 | 1.03339 | -4.453 | 0.701 | -5.660 | 78.32 | -68.0 | -137.4 |
| 1 | 1.03854 | -3.752 | 0.599 | -4.526 | 62.30 | -51.8 | -121.1 |
| 2 | 1.04285 | -3.153 | 0.522 | -3.557 | 49.03 | -38.0 | -107.1 |
| 3 | 1.04657 | -2.631 | 0.463 | -2.712 | 38.62 | -26.0 | -94.7 |
| 4 | 1.04983 | -2.168 | 0.416 | -1.962 | 30.42 | -15.3 | -83.9 |
| 5 | 1.05274 | -1.753 | 0.377 | -1.289 | 23.90 | -5.7 | -74.2 |
| 6 | 1.05536 | -1.376 | 0.345 | -0.678 | 18.65 | +3.0 | -65.4 |
| 7 | 1.05775 | -1.031 | 0.318 | -0.119 | 14.39 | +11.0 | -57.3 |
| 8 | 1.05994 | -0.712 | 0.295 | +0.396 | 16.27 | +18.3 | -49.8 |
| 9 | 1.06197 | -0.417 | 0.275 | +0.874 | 19.89 | +25.1 | -43.0 |
| 10 | 1.06386 | -0.142 | 0.258 | +1.320 | 23.67 | +31.4 | -36.4 |
| 11 | 1.06562 | +0.115 | 0.242 | +1.737 | 27.48 | +37.5 | -30.3 |
| 12 | 1.06727 | +0.358 | 0.229 | +2.130 | 31.30 | +42.9 | -24.8 |
| 13 | 1.06883 | +0.586 | 0.217 | +2.500 | 35.13 | +48.3 | -19.4 |
| 14 | 1.07030 | +0.803 | 0.205 | +2.851 | 39.03 | +53.3 | -14.3 |
| 15 | 1.07169 | +1.008 |  | +3.184 | 42.87 | +58.0 | -9.5 |

The map fitted to these codes and the map that the trim uses:

| Map | slope_mv | offset_codes | target_mv |
|---|---|---|---|
| fitted | 4.068 | 5.3 | -0.957 |
| DESIGN_MAP | 4.068 | 5.3 | -0.957 |

## Runs at the stated errors

A positive temperature error puts the part above both set points. Codes moved counts the samples whose code differs from the error-free run. A clipped sample asked for more than half a code past 0 or past 15 and was given the end code. TC figures are the box TC after trim from 0 to 70 °C in ppm/°C, with 95 % intervals as in the mismatch record.

| Bench | Reading error (mV) | Temperature error (°C) | Codes moved | Moved more than one code | Moved against the error | Clipped | Mean TC | Sigma | Mean + 2 sigma |
|---|---|---|---|---|---|---|---|---|---|
| trim | 0 | 0 | 0 | none | none | none | 14.44 (14.24 to 14.64) | 0.53 (0.42 to 0.71) | 15.51 (15.20 to 15.73) |
| trim_reading_high | +0.1 | 0 | 6 | none | none | none | 14.72 (14.38 to 15.06) | 0.91 (0.73 to 1.23) | 16.54 (15.77 to 17.16) |
| trim_reading_low | -0.1 | 0 | 12 | none | none | none | 14.89 (14.54 to 15.24) | 0.94 (0.75 to 1.27) | 16.77 (16.24 to 17.13) |
| trim_part_warm | 0 | +1 | 9 | none | none | none | 14.69 (14.38 to 15.00) | 0.82 (0.65 to 1.10) | 16.33 (15.81 to 16.70) |
| trim_part_cold | 0 | -1 | 2 | none | none | none | 14.46 (14.25 to 14.67) | 0.56 (0.44 to 0.75) | 15.57 (15.23 to 15.82) |

Samples whose code moved, with the code without and with the error:

| Bench | Samples |
|---|---|
| trim_reading_high | 10 (8 to 7), 15 (7 to 6), 17 (7 to 6), 19 (8 to 7), 24 (7 to 6), 30 (8 to 7) |
| trim_reading_low | 1 (6 to 7), 2 (7 to 8), 4 (7 to 8), 9 (7 to 8), 11 (6 to 7), 13 (7 to 8), 14 (7 to 8), 16 (7 to 8), 18 (7 to 8), 20 (7 to 8), 22 (7 to 8), 27 (6 to 7) |
| trim_part_warm | 1 (6 to 7), 2 (7 to 8), 4 (7 to 8), 9 (7 to 8), 11 (6 to 7), 13 (7 to 8), 14 (7 to 8), 18 (7 to 8), 27 (6 to 7) |
| trim_part_cold | 10 (8 to 7), 19 (8 to 7) |

## Samples

Each cell holds the code and the box TC after trim (ppm/°C).

| Sample | d without error (mV) | trim | trim_reading_high | trim_reading_low | trim_part_warm | trim_part_cold |
|---|---|---|---|---|---|---|
| 1 | -0.447 | 6, 15.27 | 6, 15.27 | 7, 15.59 | 7, 15.59 | 6, 15.27 |
| 2 | -0.737 | 7, 14.57 | 7, 14.57 | 8, 16.06 | 8, 16.06 | 7, 14.57 |
| 3 | -0.939 | 8, 13.66 | 8, 13.66 | 8, 13.66 | 8, 13.66 | 8, 13.66 |
| 4 | -0.770 | 7, 14.96 | 7, 14.96 | 8, 15.71 | 8, 15.71 | 7, 14.96 |
| 5 | -0.643 | 7, 13.71 | 7, 13.71 | 7, 13.71 | 7, 13.71 | 7, 13.71 |
| 6 | -0.687 | 7, 14.26 | 7, 14.26 | 7, 14.26 | 7, 14.26 | 7, 14.26 |
| 7 | -0.973 | 8, 13.74 | 8, 13.74 | 8, 13.74 | 8, 13.74 | 8, 13.74 |
| 8 | -0.665 | 7, 13.82 | 7, 13.82 | 7, 13.82 | 7, 13.82 | 7, 13.82 |
| 9 | -0.751 | 7, 14.81 | 7, 14.81 | 8, 15.81 | 8, 15.81 | 7, 14.81 |
| 10 | -0.801 | 8, 15.19 | 7, 15.40 | 8, 15.19 | 8, 15.19 | 7, 15.40 |
| 11 | -0.439 | 6, 15.21 | 6, 15.21 | 7, 16.07 | 7, 16.07 | 6, 15.21 |
| 12 | -0.666 | 7, 13.82 | 7, 13.82 | 7, 13.82 | 7, 13.82 | 7, 13.82 |
| 13 | -0.758 | 7, 14.80 | 7, 14.80 | 8, 15.59 | 8, 15.59 | 7, 14.80 |
| 14 | -0.741 | 7, 14.69 | 7, 14.69 | 8, 15.86 | 8, 15.86 | 7, 14.69 |
| 15 | -0.544 | 7, 14.75 | 6, 16.68 | 7, 14.75 | 7, 14.75 | 7, 14.75 |
| 16 | -0.703 | 7, 14.20 | 7, 14.20 | 8, 16.47 | 7, 14.20 | 7, 14.20 |
| 17 | -0.547 | 7, 14.88 | 6, 16.48 | 7, 14.88 | 7, 14.88 | 7, 14.88 |
| 18 | -0.754 | 7, 14.90 | 7, 14.90 | 8, 15.61 | 8, 15.61 | 7, 14.90 |
| 19 | -0.802 | 8, 15.11 | 7, 15.38 | 8, 15.11 | 8, 15.11 | 7, 15.38 |
| 20 | -0.715 | 7, 14.39 | 7, 14.39 | 8, 16.23 | 7, 14.39 | 7, 14.39 |
| 21 | -0.581 | 7, 14.12 | 7, 14.12 | 7, 14.12 | 7, 14.12 | 7, 14.12 |
| 22 | -0.707 | 7, 14.30 | 7, 14.30 | 8, 16.22 | 7, 14.30 | 7, 14.30 |
| 23 | -0.651 | 7, 13.77 | 7, 13.77 | 7, 13.77 | 7, 13.77 | 7, 13.77 |
| 24 | -0.556 | 7, 14.55 | 6, 16.64 | 7, 14.55 | 7, 14.55 | 7, 14.55 |
| 25 | -0.568 | 7, 14.44 | 7, 14.44 | 7, 14.44 | 7, 14.44 | 7, 14.44 |
| 26 | -0.978 | 8, 13.72 | 8, 13.72 | 8, 13.72 | 8, 13.72 | 8, 13.72 |
| 27 | -0.448 | 6, 15.33 | 6, 15.33 | 7, 15.60 | 7, 15.60 | 6, 15.33 |
| 28 | -0.681 | 7, 14.16 | 7, 14.16 | 7, 14.16 | 7, 14.16 | 7, 14.16 |
| 29 | -0.613 | 7, 13.88 | 7, 13.88 | 7, 13.88 | 7, 13.88 | 7, 13.88 |
| 30 | -0.872 | 8, 14.30 | 7, 16.39 | 8, 14.30 | 8, 14.30 | 8, 14.30 |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Corner | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| trim | tt | 0 | none | 152.1 | 5.07 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim --corner tt --samples 30 --out build/signoff/tolerance.tt.trim` |
| trim_reading_high | tt | 0 | none | 159.4 | 5.31 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim_reading_high --corner tt --samples 30 --out build/signoff/tolerance.tt.trim_reading_high` |
| trim_reading_low | tt | 0 | none | 125.3 | 4.18 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim_reading_low --corner tt --samples 30 --out build/signoff/tolerance.tt.trim_reading_low` |
| trim_part_warm | tt | 0 | none | 188.2 | 6.27 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim_part_warm --corner tt --samples 30 --out build/signoff/tolerance.tt.trim_part_warm` |
| trim_part_cold | tt | 0 | none | 272.2 | 9.07 | Configured netlists | `signoff sim -j 1 records/trim_tolerance.toml trim_part_cold --corner tt --samples 30 --out build/signoff/tolerance.tt.trim_part_cold` |
