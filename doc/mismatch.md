# Trim over mismatch

The production trim was run on 300 mismatch samples at each locked corner. Each sample is one draw of the kit's mismatch with signoff's fixed seed for its number, read at code 8, given the code of the trim map and swept from 0 to 70 °C. The trim reads VREF alone, and VREF2 is judged at the code that VREF was given.

The figures come from `python3 -m nair.records mismatch --samples 300 --record doc/mismatch.md --cores 3`, which ran `signoff sim signoff/nair.toml trim --corner CORNER --samples 300` at each corner.
The tree was at commit 6a820db, circuits/ as committed (sha256 7138346cfa64) when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice 2a407a457609).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by the project".

Every interval is a 95 % confidence interval. The mean uses Student's t, sigma the chi-square distribution of the sample variance, and sigma/mean the chi-square interval of sigma over the sample mean, whose own error is neglected. Mean plus 2 sigma uses a percentile bootstrap of 10000 resamples with seed 1. Sigma is taken with n - 1.

**Result: every sample of every corner was read.**

## Box TC from 0 to 70 °C

Figures are in ppm/°C.

| Corner | Samples | Output | Code | Mean | Sigma | Mean + 2 sigma |
|---|---|---|---|---|---|---|
| tt | 300 | VREF | after trim | 14.45 (14.39 to 14.51) | 0.53 (0.49 to 0.58) | 15.52 (15.43 to 15.61) |
| tt | 300 | VREF | before trim | 16.62 (16.39 to 16.85) | 2.01 (1.86 to 2.18) | 20.64 (20.17 to 21.09) |
| tt | 300 | VREF2 | after trim | 20.09 (19.80 to 20.38) | 2.56 (2.37 to 2.78) | 25.20 (24.53 to 25.84) |
| ss_cold | 300 | VREF | after trim | 14.58 (14.50 to 14.66) | 0.67 (0.62 to 0.73) | 15.92 (15.81 to 16.03) |
| ss_cold | 300 | VREF | before trim | 30.49 (30.15 to 30.83) | 3.00 (2.78 to 3.26) | 36.49 (35.87 to 37.10) |
| ss_cold | 300 | VREF2 | after trim | 18.04 (17.72 to 18.36) | 2.83 (2.62 to 3.07) | 23.69 (23.03 to 24.36) |
| ff_hot | 300 | VREF | after trim | 14.45 (14.39 to 14.50) | 0.47 (0.43 to 0.51) | 15.38 (15.30 to 15.46) |
| ff_hot | 300 | VREF | before trim | 19.42 (19.15 to 19.70) | 2.40 (2.23 to 2.61) | 24.23 (23.76 to 24.68) |
| ff_hot | 300 | VREF2 | after trim | 24.20 (23.95 to 24.46) | 2.24 (2.07 to 2.43) | 28.68 (28.09 to 29.24) |

The row tc_trimmed holds every sample of VREF to at most 40 ppm/°C, and the row tc2 holds every sample of VREF2 to at most 40 ppm/°C.

| Corner | Largest TC of VREF after trim (ppm/°C) | Sample | Largest TC of VREF2 after trim (ppm/°C) | Sample |
|---|---|---|---|---|
| tt | 15.76 | 260 | 28.29 | 285 |
| ss_cold | 16.04 | 33 | 29.47 | 131 |
| ff_hot | 15.53 | 68 | 31.37 | 180 |

## Spread at 27 °C

Figures are sigma/mean in percent.

| Corner | Samples | VREF after trim (vref_v) | VREF before trim (vref_untrimmed_v) | VREF2 after trim (vref2_v) |
|---|---|---|---|---|
| tt | 300 | 0.295 (0.273 to 0.321) | 0.272 (0.251 to 0.295) | 0.596 (0.552 to 0.648) |
| ss_cold | 300 | 0.304 (0.282 to 0.331) | 0.268 (0.248 to 0.291) | 0.608 (0.563 to 0.661) |
| ff_hot | 300 | 0.306 (0.283 to 0.332) | 0.275 (0.255 to 0.299) | 0.599 (0.555 to 0.651) |

## Levels at 27 °C

Figures are in volts, over the samples of each corner.

| Corner | Samples | Output | Code | Mean | Least | Greatest |
|---|---|---|---|---|---|---|
| tt | 300 | VREF | after trim | 1.05804 | 1.04969 | 1.06759 |
| tt | 300 | VREF | before trim | 1.05978 | 1.05256 | 1.06997 |
| tt | 300 | VREF2 | after trim | 0.46933 | 0.46178 | 0.47648 |
| ss_cold | 300 | VREF | after trim | 1.05976 | 1.05145 | 1.06927 |
| ss_cold | 300 | VREF | before trim | 1.06864 | 1.06147 | 1.07878 |
| ss_cold | 300 | VREF2 | after trim | 0.46670 | 0.45885 | 0.47384 |
| ff_hot | 300 | VREF | after trim | 1.05618 | 1.04779 | 1.06502 |
| ff_hot | 300 | VREF | before trim | 1.05297 | 1.04570 | 1.06321 |
| ff_hot | 300 | VREF2 | after trim | 0.47205 | 0.46410 | 0.47887 |

## Trim codes

Each cell counts the samples that the map gave that code.

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | Samples at 0 | Samples at 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 0 | 0 | 31 | 176 | 90 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | none | none |
| ss_cold | 0 | 0 | 0 | 5 | 163 | 130 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | none | none |
| ff_hot | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 15 | 111 | 142 | 31 | 1 | 0 | 0 | 0 | none | none |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Corner | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| trim | tt | 0 | none | 487.8 | 4.88 | Configured netlists | `signoff sim -j 3 signoff/nair.toml trim --corner tt --samples 300 --out build/signoff/mismatch.tt.trim` |
| trim | ss_cold | 0 | none | 566.9 | 5.67 | Configured netlists | `signoff sim -j 3 signoff/nair.toml trim --corner ss_cold --samples 300 --out build/signoff/mismatch.ss_cold.trim` |
| trim | ff_hot | 0 | none | 448.3 | 4.48 | Configured netlists | `signoff sim -j 3 signoff/nair.toml trim --corner ff_hot --samples 300 --out build/signoff/mismatch.ff_hot.trim` |
