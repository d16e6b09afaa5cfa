# Trim over mismatch

The production trim was run on 300 mismatch samples at each locked corner. Each sample is one draw of the kit's mismatch with signoff's fixed seed for its number, read at code 8, given the code of the trim map and swept from 0 to 70 °C.

The figures come from `python3 -m nair.records mismatch --samples 300 --record doc/mismatch.md`, which ran `signoff sim signoff/nair.toml trim --corner CORNER --samples 300` at each corner.
The tree was at commit 337a197, circuits/ as committed (sha256 b052bd47e8a4) when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice d6a03473561c).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by Magic".

Every interval is a 95 % confidence interval. The mean uses Student's t, sigma the chi-square distribution of the sample variance, and sigma/mean the chi-square interval of sigma over the sample mean, whose own error is neglected. Mean plus 2 sigma uses a percentile bootstrap of 10000 resamples with seed 1. Sigma is taken with n - 1.

**Result: every sample of every corner was read.**

## Box TC from 0 to 70 °C

Figures are in ppm/°C.

| Corner | Samples | Code | Mean | Sigma | Mean + 2 sigma |
|---|---|---|---|---|---|
| tt | 300 | after trim | 14.44 (14.38 to 14.50) | 0.54 (0.50 to 0.59) | 15.52 (15.43 to 15.60) |
| tt | 300 | before trim | 16.50 (16.29 to 16.72) | 1.89 (1.75 to 2.06) | 20.29 (19.83 to 20.76) |
| ss_cold | 300 | after trim | 14.73 (14.65 to 14.81) | 0.70 (0.65 to 0.76) | 16.14 (16.03 to 16.23) |
| ss_cold | 300 | before trim | 30.36 (30.05 to 30.68) | 2.78 (2.58 to 3.03) | 35.93 (35.30 to 36.55) |
| ff_hot | 300 | after trim | 14.58 (14.53 to 14.63) | 0.44 (0.40 to 0.47) | 15.46 (15.38 to 15.53) |
| ff_hot | 300 | before trim | 19.52 (19.27 to 19.78) | 2.23 (2.07 to 2.43) | 23.99 (23.50 to 24.46) |

The row tc_trimmed holds every sample to at most 40 ppm/°C.

| Corner | Largest TC after trim (ppm/°C) | Sample |
|---|---|---|
| tt | 15.60 | 10 |
| ss_cold | 16.22 | 264 |
| ff_hot | 15.77 | 183 |

## VREF spread at 27 °C

Figures are sigma/mean in percent.

| Corner | Samples | After trim (vref_v) | Before trim (vref_untrimmed_v) |
|---|---|---|---|
| tt | 300 | 0.312 (0.289 to 0.339) | 0.279 (0.259 to 0.304) |
| ss_cold | 300 | 0.314 (0.291 to 0.342) | 0.275 (0.255 to 0.299) |
| ff_hot | 300 | 0.306 (0.283 to 0.333) | 0.283 (0.262 to 0.307) |

## VREF at 27 °C

Figures are in volts, over the samples of each corner.

| Corner | Samples | Code | Mean | Least | Greatest |
|---|---|---|---|---|---|
| tt | 300 | after trim | 1.05833 | 1.05015 | 1.06830 |
| tt | 300 | before trim | 1.06010 | 1.05016 | 1.06830 |
| ss_cold | 300 | after trim | 1.06013 | 1.05116 | 1.06987 |
| ss_cold | 300 | before trim | 1.06895 | 1.05905 | 1.07709 |
| ff_hot | 300 | after trim | 1.05667 | 1.04727 | 1.06553 |
| ff_hot | 300 | before trim | 1.05329 | 1.04332 | 1.06155 |

## Trim codes

Each cell counts the samples that the map gave that code.

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | Samples at 0 | Samples at 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 0 | 0 | 26 | 191 | 79 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | none | none |
| ss_cold | 0 | 0 | 0 | 3 | 162 | 133 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | none | none |
| ff_hot | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 8 | 96 | 167 | 28 | 1 | 0 | 0 | 0 | none | none |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Corner | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| trim | tt | 0 | none | 1270.6 | 8.47 | Configured netlists | `signoff sim -j 2 signoff/nair.toml trim --corner tt --samples 300 --out build/signoff/mismatch.tt.trim` |
| trim | ss_cold | 0 | none | 1374.1 | 9.16 | Configured netlists | `signoff sim -j 2 signoff/nair.toml trim --corner ss_cold --samples 300 --out build/signoff/mismatch.ss_cold.trim` |
| trim | ff_hot | 0 | none | 1352.4 | 9.02 | Configured netlists | `signoff sim -j 2 signoff/nair.toml trim --corner ff_hot --samples 300 --out build/signoff/mismatch.ff_hot.trim` |
