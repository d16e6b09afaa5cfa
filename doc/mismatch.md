# Trim over mismatch

The production trim was run on 300 mismatch samples at each locked corner. Each sample is one draw of the kit's mismatch with signoff's fixed seed for its number, read at code 8, given the code of the trim map and swept from 0 to 70 °C. The trim reads VREF alone, and VREF2 is judged at code 8 and at the code that VREF was given.

The figures come from `python3 -m nair.mismatch --samples 300 --record doc/mismatch.md --cores 2`, which ran `signoff sim signoff/nair.toml trim --corner CORNER --samples 300` at each corner.
The tree was at commit 6eaa1e6, circuits/ as committed (sha256 2b7630fc2936) when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice 21750822109e).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by the project".

Every interval is a 95 % confidence interval. The mean uses Student's t, sigma the chi-square distribution of the sample variance, and sigma/mean the chi-square interval of sigma over the sample mean, whose own error is neglected. Mean plus 2 sigma uses a percentile bootstrap of 10000 resamples with seed 1. Sigma is taken with n - 1.

**Result: every sample of every corner was read.**

## Box TC from 0 to 70 °C

Figures are in ppm/°C.

| Corner | Samples | Output | Code | Mean | Sigma | Mean + 2 sigma |
|---|---|---|---|---|---|---|
| tt | 300 | VREF | after trim | 14.47 (14.41 to 14.52) | 0.50 (0.46 to 0.54) | 15.46 (15.38 to 15.54) |
| tt | 300 | VREF | before trim | 16.36 (16.14 to 16.58) | 1.92 (1.78 to 2.08) | 20.19 (19.69 to 20.69) |
| tt | 300 | VREF2 | after trim | 20.33 (20.06 to 20.60) | 2.37 (2.19 to 2.58) | 25.07 (24.52 to 25.62) |
| tt | 300 | VREF2 | before trim | 22.61 (22.21 to 23.00) | 3.46 (3.20 to 3.76) | 29.52 (28.87 to 30.15) |
| ss_cold | 300 | VREF | after trim | 14.69 (14.61 to 14.77) | 0.71 (0.66 to 0.77) | 16.11 (15.99 to 16.21) |
| ss_cold | 300 | VREF | before trim | 30.18 (29.86 to 30.49) | 2.77 (2.57 to 3.02) | 35.73 (35.05 to 36.38) |
| ss_cold | 300 | VREF2 | after trim | 18.07 (17.74 to 18.39) | 2.90 (2.68 to 3.15) | 23.86 (23.18 to 24.50) |
| ss_cold | 300 | VREF2 | before trim | 28.34 (27.94 to 28.74) | 3.52 (3.26 to 3.83) | 35.39 (34.71 to 36.02) |
| ff_hot | 300 | VREF | after trim | 14.54 (14.49 to 14.59) | 0.45 (0.41 to 0.48) | 15.43 (15.36 to 15.50) |
| ff_hot | 300 | VREF | before trim | 19.71 (19.46 to 19.95) | 2.19 (2.03 to 2.38) | 24.09 (23.66 to 24.48) |
| ff_hot | 300 | VREF2 | after trim | 24.22 (23.95 to 24.48) | 2.32 (2.15 to 2.52) | 28.86 (28.20 to 29.50) |
| ff_hot | 300 | VREF2 | before trim | 26.35 (25.92 to 26.77) | 3.73 (3.45 to 4.05) | 33.80 (32.82 to 34.75) |

The row tc_trimmed holds every sample of VREF to at most 40 ppm/°C, and the row tc2 holds every sample of VREF2 to at most 40 ppm/°C.

| Corner | Largest TC of VREF after trim (ppm/°C) | Sample | Largest TC of VREF2 after trim (ppm/°C) | Sample |
|---|---|---|---|---|
| tt | 15.51 | 177 | 27.42 | 136 |
| ss_cold | 16.38 | 220 | 27.06 | 271 |
| ff_hot | 15.52 | 70 | 33.49 | 136 |

## Spread at 27 °C

Figures are sigma/mean in percent.

| Corner | Samples | VREF after trim (vref_v) | VREF before trim (vref_untrimmed_v) | VREF2 after trim (vref2_v) | VREF2 before trim (vref2_untrimmed_v) |
|---|---|---|---|---|---|
| tt | 300 | 0.320 (0.296 to 0.348) | 0.292 (0.270 to 0.317) | 0.565 (0.523 to 0.614) | 0.538 (0.498 to 0.585) |
| ss_cold | 300 | 0.326 (0.302 to 0.354) | 0.288 (0.266 to 0.313) | 0.561 (0.519 to 0.609) | 0.539 (0.499 to 0.586) |
| ff_hot | 300 | 0.320 (0.297 to 0.348) | 0.295 (0.273 to 0.321) | 0.549 (0.508 to 0.597) | 0.530 (0.491 to 0.576) |

## Levels at 27 °C

Figures are in volts, over the samples of each corner.

| Corner | Samples | Output | Code | Mean | Least | Greatest |
|---|---|---|---|---|---|---|
| tt | 300 | VREF | after trim | 1.05822 | 1.04975 | 1.06742 |
| tt | 300 | VREF | before trim | 1.05986 | 1.05236 | 1.06875 |
| tt | 300 | VREF2 | after trim | 0.46943 | 0.46018 | 0.47673 |
| tt | 300 | VREF2 | before trim | 0.47017 | 0.46222 | 0.47703 |
| ss_cold | 300 | VREF | after trim | 1.05998 | 1.05084 | 1.06900 |
| ss_cold | 300 | VREF | before trim | 1.06871 | 1.06124 | 1.07755 |
| ss_cold | 300 | VREF2 | after trim | 0.46684 | 0.45839 | 0.47376 |
| ss_cold | 300 | VREF2 | before trim | 0.47077 | 0.46283 | 0.47763 |
| ff_hot | 300 | VREF | after trim | 1.05647 | 1.04753 | 1.06605 |
| ff_hot | 300 | VREF | before trim | 1.05305 | 1.04554 | 1.06200 |
| ff_hot | 300 | VREF2 | after trim | 0.47220 | 0.46272 | 0.47916 |
| ff_hot | 300 | VREF2 | before trim | 0.47064 | 0.46272 | 0.47744 |

## Trim codes

Each cell counts the samples that the map gave that code.

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | Samples at 0 | Samples at 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 0 | 0 | 26 | 173 | 99 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | none | none |
| ss_cold | 0 | 0 | 0 | 4 | 150 | 145 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | none | none |
| ff_hot | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 10 | 82 | 182 | 26 | 0 | 0 | 0 | 0 | none | none |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Corner | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| trim | tt | 0 | none | 820.6 | 5.47 | Configured netlists | `signoff sim -j 2 signoff/nair.toml trim --corner tt --samples 300 --out build/signoff/mismatch.tt.trim` |
| trim | ss_cold | 0 | none | 970.8 | 6.47 | Configured netlists | `signoff sim -j 2 signoff/nair.toml trim --corner ss_cold --samples 300 --out build/signoff/mismatch.ss_cold.trim` |
| trim | ff_hot | 0 | none | 825.4 | 5.50 | Configured netlists | `signoff sim -j 2 signoff/nair.toml trim --corner ff_hot --samples 300 --out build/signoff/mismatch.ff_hot.trim` |
