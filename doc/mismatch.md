# Trim over mismatch

The production trim was run on 300 mismatch samples at each locked corner. Each sample is one draw of the kit's mismatch with signoff's fixed seed for its number, read at code 8, given the code of the trim map and swept from 0 to 70 °C. The trim reads VREF alone, and VREF2 is judged at code 8 and at the code that VREF was given.

The figures come from `python3 -m nair.mismatch --samples 300 --record doc/mismatch.md --cores 3`, which ran `signoff sim signoff/nair.toml trim --corner CORNER --samples 300` at each corner.
The tree was at commit f508221, circuits/ as committed (sha256 f1d8e79142be) and uncommitted changes in signoff/pending when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice 096975b2c7aa).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by the project".

Every interval is a 95 % confidence interval. The mean uses Student's t, sigma the chi-square distribution of the sample variance, and sigma/mean the chi-square interval of sigma over the sample mean, whose own error is neglected. Mean plus 2 sigma uses a percentile bootstrap of 10000 resamples with seed 1. Sigma is taken with n - 1.

**Result: every sample of every corner was read.**

## Box TC from 0 to 70 °C

Figures are in ppm/°C.

| Corner | Samples | Output | Code | Mean | Sigma | Mean + 2 sigma |
|---|---|---|---|---|---|---|
| tt | 300 | VREF | after trim | 14.44 (14.38 to 14.50) | 0.54 (0.50 to 0.58) | 15.51 (15.42 to 15.59) |
| tt | 300 | VREF | before trim | 16.32 (16.11 to 16.52) | 1.82 (1.68 to 1.98) | 19.95 (19.53 to 20.36) |
| tt | 300 | VREF2 | after trim | 20.36 (20.07 to 20.65) | 2.56 (2.37 to 2.78) | 25.48 (24.80 to 26.14) |
| tt | 300 | VREF2 | before trim | 22.58 (22.16 to 22.99) | 3.67 (3.40 to 3.99) | 29.92 (28.98 to 30.89) |
| ss_cold | 300 | VREF | after trim | 14.62 (14.53 to 14.70) | 0.71 (0.66 to 0.77) | 16.04 (15.91 to 16.15) |
| ss_cold | 300 | VREF | before trim | 30.07 (29.76 to 30.38) | 2.72 (2.52 to 2.96) | 35.52 (34.94 to 36.07) |
| ss_cold | 300 | VREF2 | after trim | 17.91 (17.60 to 18.23) | 2.77 (2.56 to 3.01) | 23.45 (22.77 to 24.12) |
| ss_cold | 300 | VREF2 | before trim | 28.38 (27.97 to 28.80) | 3.65 (3.38 to 3.96) | 35.67 (34.87 to 36.49) |
| ff_hot | 300 | VREF | after trim | 14.51 (14.46 to 14.57) | 0.45 (0.42 to 0.49) | 15.42 (15.35 to 15.50) |
| ff_hot | 300 | VREF | before trim | 19.78 (19.53 to 20.03) | 2.22 (2.06 to 2.42) | 24.23 (23.75 to 24.68) |
| ff_hot | 300 | VREF2 | after trim | 24.19 (23.92 to 24.46) | 2.37 (2.20 to 2.58) | 28.94 (28.26 to 29.63) |
| ff_hot | 300 | VREF2 | before trim | 26.51 (26.12 to 26.90) | 3.43 (3.18 to 3.73) | 33.37 (32.51 to 34.17) |

The row tc_trimmed holds every sample of VREF to at most 40 ppm/°C, and the row tc2 holds every sample of VREF2 to at most 40 ppm/°C.

| Corner | Largest TC of VREF after trim (ppm/°C) | Sample | Largest TC of VREF2 after trim (ppm/°C) | Sample |
|---|---|---|---|---|
| tt | 15.64 | 207 | 30.66 | 254 |
| ss_cold | 16.17 | 90 | 27.17 | 70 |
| ff_hot | 15.49 | 199 | 34.46 | 254 |

## Spread at 27 °C

Figures are sigma/mean in percent.

| Corner | Samples | VREF after trim (vref_v) | VREF before trim (vref_untrimmed_v) | VREF2 after trim (vref2_v) | VREF2 before trim (vref2_untrimmed_v) |
|---|---|---|---|---|---|
| tt | 300 | 0.309 (0.286 to 0.336) | 0.272 (0.252 to 0.296) | 0.573 (0.531 to 0.623) | 0.554 (0.512 to 0.602) |
| ss_cold | 300 | 0.321 (0.298 to 0.349) | 0.268 (0.248 to 0.292) | 0.593 (0.549 to 0.645) | 0.556 (0.515 to 0.604) |
| ff_hot | 300 | 0.313 (0.290 to 0.340) | 0.276 (0.255 to 0.300) | 0.569 (0.527 to 0.618) | 0.545 (0.504 to 0.592) |

## Levels at 27 °C

Figures are in volts, over the samples of each corner.

| Corner | Samples | Output | Code | Mean | Least | Greatest |
|---|---|---|---|---|---|---|
| tt | 300 | VREF | after trim | 1.05836 | 1.04883 | 1.06703 |
| tt | 300 | VREF | before trim | 1.05993 | 1.05103 | 1.06703 |
| tt | 300 | VREF2 | after trim | 0.46952 | 0.46161 | 0.47715 |
| tt | 300 | VREF2 | before trim | 0.47024 | 0.46263 | 0.47715 |
| ss_cold | 300 | VREF | after trim | 1.06013 | 1.04977 | 1.06839 |
| ss_cold | 300 | VREF | before trim | 1.06879 | 1.05993 | 1.07583 |
| ss_cold | 300 | VREF2 | after trim | 0.46694 | 0.45878 | 0.47442 |
| ss_cold | 300 | VREF2 | before trim | 0.47083 | 0.46331 | 0.47777 |
| ff_hot | 300 | VREF | after trim | 1.05657 | 1.04750 | 1.06472 |
| ff_hot | 300 | VREF | before trim | 1.05313 | 1.04418 | 1.06027 |
| ff_hot | 300 | VREF2 | after trim | 0.47227 | 0.46389 | 0.47933 |
| ff_hot | 300 | VREF2 | before trim | 0.47070 | 0.46296 | 0.47750 |

## Trim codes

Each cell counts the samples that the map gave that code.

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | Samples at 0 | Samples at 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 0 | 0 | 19 | 180 | 97 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | none | none |
| ss_cold | 0 | 0 | 0 | 2 | 149 | 145 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | none | none |
| ff_hot | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 7 | 96 | 159 | 37 | 1 | 0 | 0 | 0 | none | none |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Corner | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| trim | tt | 0 | none | 515.4 | 5.15 | Configured netlists | `signoff sim -j 3 signoff/nair.toml trim --corner tt --samples 300 --out build/signoff/mismatch.tt.trim` |
| trim | ss_cold | 0 | none | 602.4 | 6.02 | Configured netlists | `signoff sim -j 3 signoff/nair.toml trim --corner ss_cold --samples 300 --out build/signoff/mismatch.ss_cold.trim` |
| trim | ff_hot | 0 | none | 546.4 | 5.46 | Configured netlists | `signoff sim -j 3 signoff/nair.toml trim --corner ff_hot --samples 300 --out build/signoff/mismatch.ff_hot.trim` |
