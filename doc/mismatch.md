# Trim over mismatch

The production trim was run on 300 mismatch samples at each locked corner. Each sample is one draw of the kit's mismatch with signoff's fixed seed for its number, read at code 8, given the code of the trim map and swept from 0 to 70 °C. The trim reads VREF alone, and VREF2 is judged at the code that VREF was given.

The figures come from `python3 -m nair.records mismatch --samples 300 --record doc/mismatch.md --cores 2`, which ran `signoff sim signoff/nair.toml trim --corner CORNER --samples 300` at each corner.
The tree was at commit 49e0b47, circuits/ as committed (sha256 7ad8115ecdb3) when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice c41f815f5469).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by the project".

Every interval is a 95 % confidence interval. The mean uses Student's t, sigma the chi-square distribution of the sample variance, and sigma/mean the chi-square interval of sigma over the sample mean, whose own error is neglected. Mean plus 2 sigma uses a percentile bootstrap of 10000 resamples with seed 1. Sigma is taken with n - 1.

**Result: every sample of every corner was read.**

## Box TC from 0 to 70 °C

Figures are in ppm/°C.

| Corner | Samples | Output | Code | Mean | Sigma | Mean + 2 sigma |
|---|---|---|---|---|---|---|
| tt | 300 | VREF | after trim | 14.41 (14.35 to 14.46) | 0.50 (0.46 to 0.54) | 15.40 (15.31 to 15.49) |
| tt | 300 | VREF | before trim | 16.43 (16.22 to 16.64) | 1.85 (1.71 to 2.01) | 20.13 (19.68 to 20.56) |
| tt | 300 | VREF2 | after trim | 20.14 (19.85 to 20.42) | 2.52 (2.33 to 2.74) | 25.17 (24.56 to 25.78) |
| ss_cold | 300 | VREF | after trim | 14.68 (14.60 to 14.76) | 0.69 (0.64 to 0.75) | 16.06 (15.95 to 16.16) |
| ss_cold | 300 | VREF | before trim | 30.27 (29.97 to 30.58) | 2.70 (2.50 to 2.93) | 35.67 (35.06 to 36.25) |
| ss_cold | 300 | VREF2 | after trim | 18.22 (17.89 to 18.55) | 2.92 (2.70 to 3.17) | 24.05 (23.36 to 24.69) |
| ff_hot | 300 | VREF | after trim | 14.56 (14.50 to 14.61) | 0.46 (0.43 to 0.50) | 15.48 (15.40 to 15.54) |
| ff_hot | 300 | VREF | before trim | 19.61 (19.36 to 19.85) | 2.17 (2.01 to 2.36) | 23.94 (23.51 to 24.34) |
| ff_hot | 300 | VREF2 | after trim | 24.29 (24.02 to 24.56) | 2.34 (2.17 to 2.55) | 28.97 (28.37 to 29.54) |

The row tc_trimmed holds every sample of VREF to at most 40 ppm/°C, and the row tc2 holds every sample of VREF2 to at most 40 ppm/°C.

| Corner | Largest TC of VREF after trim (ppm/°C) | Sample | Largest TC of VREF2 after trim (ppm/°C) | Sample |
|---|---|---|---|---|
| tt | 15.61 | 127 | 27.99 | 264 |
| ss_cold | 16.11 | 114 | 28.07 | 202 |
| ff_hot | 15.54 | 106 | 31.54 | 47 |

## Spread at 27 °C

Figures are sigma/mean in percent.

| Corner | Samples | VREF after trim (vref_v) | VREF before trim (vref_untrimmed_v) | VREF2 after trim (vref2_v) |
|---|---|---|---|---|
| tt | 300 | 0.293 (0.271 to 0.318) | 0.258 (0.239 to 0.281) | 0.588 (0.544 to 0.639) |
| ss_cold | 300 | 0.302 (0.280 to 0.329) | 0.254 (0.236 to 0.277) | 0.593 (0.549 to 0.645) |
| ff_hot | 300 | 0.301 (0.279 to 0.328) | 0.261 (0.242 to 0.284) | 0.580 (0.537 to 0.631) |

## Levels at 27 °C

Figures are in volts, over the samples of each corner.

| Corner | Samples | Output | Code | Mean | Least | Greatest |
|---|---|---|---|---|---|---|
| tt | 300 | VREF | after trim | 1.05824 | 1.04934 | 1.07134 |
| tt | 300 | VREF | before trim | 1.05996 | 1.05286 | 1.07134 |
| tt | 300 | VREF2 | after trim | 0.46932 | 0.46186 | 0.47589 |
| ss_cold | 300 | VREF | after trim | 1.06001 | 1.05158 | 1.07277 |
| ss_cold | 300 | VREF | before trim | 1.06882 | 1.06176 | 1.08011 |
| ss_cold | 300 | VREF2 | after trim | 0.46675 | 0.45947 | 0.47372 |
| ff_hot | 300 | VREF | after trim | 1.05646 | 1.04807 | 1.07024 |
| ff_hot | 300 | VREF | before trim | 1.05315 | 1.04600 | 1.06461 |
| ff_hot | 300 | VREF2 | after trim | 0.47208 | 0.46462 | 0.47852 |

## Trim codes

Each cell counts the samples that the map gave that code.

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | Samples at 0 | Samples at 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 0 | 0 | 23 | 187 | 89 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | none | none |
| ss_cold | 0 | 0 | 0 | 1 | 162 | 136 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | none | none |
| ff_hot | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 10 | 101 | 162 | 27 | 0 | 0 | 0 | 0 | none | none |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Corner | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| trim | tt | 0 | none | 809.6 | 5.40 | Configured netlists | `signoff sim -j 2 signoff/nair.toml trim --corner tt --samples 300 --out build/signoff/mismatch.tt.trim` |
| trim | ss_cold | 0 | none | 1143.1 | 7.62 | Configured netlists | `signoff sim -j 2 signoff/nair.toml trim --corner ss_cold --samples 300 --out build/signoff/mismatch.ss_cold.trim` |
| trim | ff_hot | 0 | none | 991.5 | 6.61 | Configured netlists | `signoff sim -j 2 signoff/nair.toml trim --corner ff_hot --samples 300 --out build/signoff/mismatch.ff_hot.trim` |
