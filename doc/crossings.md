# Crossings of the specification's ranges

The locked corners pair the slow process with the worst-case passives and HBT and the fast process with the highest supply. These runs cover the other pairings that the specification's ranges allow. Each block's shortest bench ran once at each crossing, and the trim bench ran 30 mismatch samples there.

The figures come from `python3 -m nair.records crossings --samples 30 --record doc/crossings.md`, which ran each bench with `signoff sim records/crossings.toml BENCH --corner CROSSING`.
The tree was at commit dc510d6, circuits/ as committed (sha256 524e167f0863) and uncommitted changes in signoff/nair_core.toml when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Schematic of nair_core" (sha256 nair_core.schematic.spice 50ba33bf1baf).

**Result: every row that holds at every corner is met, and so is the trim reach.**

| Crossing | Process | VDD (V) | Temperature (°C) | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| ss_cold_bcs | ss | 3 | 0 | bcs | bcs | bcs |
| ff_low_hot_wcs | ff | 3 | 70 | wcs | wcs | wcs |
| ff_low_hot_bcs | ff | 3 | 70 | bcs | bcs | bcs |

## Rows

Each cell holds the worst value at the crossing and its verdict against the limit. A locked row comes from signoff/nair.limits.toml and a project row from signoff/nair.toml. A row held at the typical corner alone, or a stretch row, is judged for information and fails nothing.

| Row | File | Figure | Limit | Held at | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|---|---|---|---|
| tc_trimmed | locked | trim.tc_ppm | at most 40 ppm/°C | every corner | 14.8472 at sample 10, met | 16.5183 at sample 11, met | 15.1697 at sample 20, met |
| vref_spread | locked | trim.vref_v | sigma/mean at most 0.01 | tt only | 0.00354604, met | 0.00367479, met | 0.00338607, met |
| psrr_100hz | locked | psrr.psrr_db | at least 40 dB | every corner | 80.4053, met | 75.0652, met | 76.2593, met |
| ripple | locked | ripple.vref_mvpp | at most 10 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| startup | locked | startup.error_pct | at most 1 % | every corner | 2.75898e-07, met | 3.11779e-08, met | 1.8753e-07, met |
| idd | locked | startup.idd_ua | at most 3 uA | tt only | 0.527633, met | 0.848342, met | 0.848354, met |
| tc_model | locked | model.tc_m2s_ppm | at most 20 ppm/°C | stretch | not run (no such bench yet) | not run (no such bench yet) | not run (no such bench yet) |
| vref_typical | locked | startup.vref_v | at least 1.04, at most 1.12 V | tt only | 1.04622, met | 1.05964, met | 1.04327, met |
| vref | locked | startup.vref_v | at least 1.02, at most 1.14 V | every corner | 1.04622, met | 1.05964, met | 1.04327, met |
| phase_margin | locked | stability.pm_deg | at least 60 deg | every corner | 86.628, met | 87.0371, met | 86.4023, met |
| restart | locked | restart.error_pct | at most 1 % | every corner | 1.00565e-06, met | 1.58455e-07, met | 2.22406e-07, met |
| model_agreement | locked | model.error_mv | at most 2 mV | every corner | not run (no such bench yet) | not run (no such bench yet) | not run (no such bench yet) |
| psrr_operating_vref | project | psrr.vref_v | at least 1.02, at most 1.14 V | every corner | 1.04622, met | 1.05964, met | 1.04327, met |
| psrr_operating_idd | project | psrr.idd_ua | at least 0.3, at most 3 uA | every corner | 0.527632, met | 0.848341, met | 0.848353, met |
| ripple_window_vref | project | ripple.vref_v | at least 1.02, at most 1.14 V | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| ripple_window_idd | project | ripple.idd_ua | at least 0.3, at most 3 uA | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| stability_operating_vref | project | stability.vref_v | at least 1.02, at most 1.14 V | every corner | 1.04622, met | 1.05964, met | 1.04327, met |
| stability_operating_idd | project | stability.idd_ua | at least 0.3, at most 3 uA | every corner | 0.527632, met | 0.848341, met | 0.848353, met |
| restart_vref | project | restart.vref_v | at least 1.02, at most 1.14 V | every corner | 1.04622, met | 1.05964, met | 1.04327, met |
| restart_idd | project | restart.idd_ua | at least 0.3, at most 3 uA | every corner | 0.527633, met | 0.848342, met | 0.848354, met |
| restart_current_ratio | project | restart.idd_ratio | at least 0.98, at most 1.02 | every corner | 1, met | 1, met | 1, met |
| startup_overshoot | project | startup.overshoot_pct | at most 5 % | every corner | 2.07669e-06, met | 6.68361e-07, met | 1.40438e-06, met |

## Trim reach

The reach is met when every sample's code stays at least 2 codes inside 0 to 15.

| Crossing | Samples | Least code | Largest code | Margin to 0 | Margin to 15 | Reach |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 30 | 10 | 13 | 10 | 2 | met |
| ff_low_hot_wcs | 30 | 3 | 4 | 3 | 11 | met |
| ff_low_hot_bcs | 30 | 9 | 11 | 9 | 4 | met |

## Figures

### startup

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.04622 | 1.05964 | 1.04327 |
| vref_at_1ms | 1.04622 | 1.05964 | 1.04327 |
| error_pct | 2.75898e-07 | 3.11779e-08 | 1.8753e-07 |
| idd_avg | -5.27633e-07 | -8.48342e-07 | -8.48353e-07 |
| idd_ua | 0.527633 | 0.848342 | 0.848354 |
| vref_peak | 1.04622 | 1.05964 | 1.04327 |
| overshoot_pct | 2.07669e-06 | 6.68361e-07 | 1.40438e-06 |

### restart

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.04622 | 1.05964 | 1.04327 |
| idd_before | -5.27633e-07 | -8.48342e-07 | -8.48353e-07 |
| vref_v | 1.04622 | 1.05964 | 1.04327 |
| error_pct | 1.00565e-06 | 1.58455e-07 | 2.22406e-07 |
| idd_after | -5.27633e-07 | -8.48342e-07 | -8.48353e-07 |
| idd_ua | 0.527633 | 0.848342 | 0.848354 |
| idd_ratio | 1 | 1 | 1 |

### psrr

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.04622 | 1.05964 | 1.04327 |
| idd_ua | 0.527632 | 0.848341 | 0.848353 |
| vref_db | -80.4053 | -75.0652 | -76.2593 |
| vraw_db | -80.4088 | -75.0642 | -76.2589 |
| psrr_db | 80.4053 | 75.0652 | 76.2593 |
| psrr_core_db | 80.4088 | 75.0642 | 76.2589 |

### stability

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.04622 | 1.05964 | 1.04327 |
| idd_ua | 0.527632 | 0.848341 | 0.848353 |
| ugf_hz | 53934.9 | 58045.7 | 66378.2 |
| phase_deg | -93.372 | -92.9629 | -93.5977 |
| dc_gain_db | 65.53 | 63.437 | 63.3737 |
| pm_deg | 86.628 | 87.0371 | 86.4023 |

### trim at ss_cold_bcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm |
|---|---|---|---|---|---|---|
| 1 | 10 | -1.56312 | 1.04222 | 21.4345 | 1.04616 | 14.1256 |
| 2 | 12 | -1.97277 | 1.05381 | 27.2624 | 1.06118 | 13.95 |
| 3 | 12 | -2.03497 | 1.04622 | 28.4488 | 1.05362 | 13.6405 |
| 4 | 12 | -1.96335 | 1.04539 | 27.3259 | 1.05279 | 14.1297 |
| 5 | 11 | -1.82201 | 1.04478 | 25.1055 | 1.05057 | 14.0374 |
| 6 | 11 | -1.67515 | 1.04522 | 22.9812 | 1.05083 | 14.637 |
| 7 | 12 | -2.11679 | 1.04587 | 29.7703 | 1.05324 | 14.522 |
| 8 | 11 | -1.86452 | 1.03991 | 25.8896 | 1.04565 | 14.6121 |
| 9 | 11 | -1.83589 | 1.04681 | 25.288 | 1.05256 | 14.1426 |
| 10 | 10 | -1.6327 | 1.04226 | 22.4407 | 1.04617 | 14.8472 |
| 11 | 11 | -1.81547 | 1.04627 | 24.9872 | 1.05205 | 13.912 |
| 12 | 12 | -1.93138 | 1.04879 | 26.7329 | 1.0561 | 14.4829 |
| 13 | 12 | -2.06581 | 1.04889 | 28.8779 | 1.0563 | 13.9635 |
| 14 | 13 | -2.16656 | 1.04492 | 30.5664 | 1.05386 | 14.4187 |
| 15 | 12 | -1.97608 | 1.04934 | 27.4264 | 1.05673 | 13.9741 |
| 16 | 13 | -2.14269 | 1.04671 | 30.1473 | 1.05554 | 14.675 |
| 17 | 12 | -1.9114 | 1.04867 | 26.4505 | 1.05602 | 14.4306 |
| 18 | 12 | -2.02315 | 1.0471 | 28.2681 | 1.05457 | 13.5068 |
| 19 | 12 | -1.94713 | 1.04531 | 27.106 | 1.05257 | 14.1137 |
| 20 | 12 | -2.06665 | 1.04361 | 29.0382 | 1.05097 | 13.9963 |
| 21 | 12 | -1.98909 | 1.04467 | 27.7927 | 1.05213 | 13.6486 |
| 22 | 11 | -1.8931 | 1.04587 | 26.2155 | 1.05163 | 14.7903 |
| 23 | 11 | -1.89937 | 1.05187 | 26.1682 | 1.0576 | 14.7586 |
| 24 | 12 | -1.96831 | 1.0518 | 27.2526 | 1.05923 | 13.9168 |
| 25 | 12 | -2.07596 | 1.04546 | 29.1272 | 1.05291 | 14.1393 |
| 26 | 12 | -1.93962 | 1.05018 | 26.8386 | 1.05753 | 14.2752 |
| 27 | 11 | -1.76474 | 1.04376 | 24.2898 | 1.04929 | 13.827 |
| 28 | 11 | -1.71576 | 1.04664 | 23.5245 | 1.05236 | 14.1913 |
| 29 | 11 | -1.7187 | 1.04367 | 23.6415 | 1.04926 | 14.1101 |
| 30 | 11 | -1.86417 | 1.04423 | 25.8214 | 1.04998 | 14.4184 |

### trim at ff_low_hot_wcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm |
|---|---|---|---|---|---|---|
| 1 | 3 | 0.973902 | 1.0545 | 43.3039 | 1.04123 | 14.2994 |
| 2 | 4 | 0.544165 | 1.06633 | 34.8724 | 1.05621 | 14.3943 |
| 3 | 4 | 0.487607 | 1.05864 | 34.1843 | 1.04846 | 13.9566 |
| 4 | 4 | 0.565506 | 1.05778 | 35.612 | 1.04766 | 14.7666 |
| 5 | 4 | 0.707408 | 1.05716 | 38.1465 | 1.04719 | 16.2785 |
| 6 | 3 | 0.851717 | 1.05762 | 40.6787 | 1.04432 | 14.904 |
| 7 | 4 | 0.406542 | 1.05832 | 32.6523 | 1.0483 | 14.7985 |
| 8 | 4 | 0.677033 | 1.05222 | 37.7784 | 1.04236 | 15.9747 |
| 9 | 4 | 0.698739 | 1.05919 | 37.8002 | 1.04886 | 16.2157 |
| 10 | 3 | 0.910362 | 1.05457 | 41.8351 | 1.04109 | 14.4492 |
| 11 | 4 | 0.720788 | 1.05862 | 38.1377 | 1.04851 | 16.5183 |
| 12 | 4 | 0.601449 | 1.06119 | 36.0901 | 1.05088 | 15.3369 |
| 13 | 4 | 0.462357 | 1.06132 | 33.52 | 1.05133 | 14.1944 |
| 14 | 4 | 0.359867 | 1.05733 | 32.1314 | 1.04732 | 15.3443 |
| 15 | 4 | 0.548119 | 1.06181 | 35.1305 | 1.05185 | 14.4965 |
| 16 | 4 | 0.389021 | 1.05913 | 32.4366 | 1.04887 | 14.8785 |
| 17 | 4 | 0.624351 | 1.06107 | 36.2513 | 1.05091 | 15.1542 |
| 18 | 4 | 0.503758 | 1.05951 | 34.2023 | 1.04971 | 13.7468 |
| 19 | 4 | 0.58654 | 1.05767 | 35.6886 | 1.04742 | 14.905 |
| 20 | 4 | 0.472334 | 1.05596 | 33.9183 | 1.04577 | 13.9989 |
| 21 | 4 | 0.543008 | 1.05705 | 34.9565 | 1.04724 | 14.2484 |
| 22 | 4 | 0.630678 | 1.05828 | 36.5738 | 1.04834 | 15.3861 |
| 23 | 4 | 0.619808 | 1.06435 | 36.1169 | 1.05415 | 15.0961 |
| 24 | 4 | 0.545198 | 1.0643 | 34.9099 | 1.05431 | 14.3156 |
| 25 | 4 | 0.454466 | 1.05786 | 33.5677 | 1.04812 | 14.424 |
| 26 | 4 | 0.590043 | 1.06261 | 35.7253 | 1.05263 | 14.8353 |
| 27 | 3 | 0.768249 | 1.05614 | 39.4031 | 1.04233 | 15.8322 |
| 28 | 3 | 0.815021 | 1.05903 | 40.0885 | 1.04566 | 15.5904 |
| 29 | 3 | 0.811668 | 1.05602 | 39.9647 | 1.04254 | 15.3328 |
| 30 | 4 | 0.654759 | 1.05663 | 36.9093 | 1.04649 | 15.6243 |

### trim at ff_low_hot_bcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm |
|---|---|---|---|---|---|---|
| 1 | 9 | -1.16576 | 1.04027 | 16.2639 | 1.04228 | 15.1284 |
| 2 | 10 | -1.59758 | 1.0521 | 21.7015 | 1.05605 | 14.4114 |
| 3 | 10 | -1.65296 | 1.04442 | 22.6524 | 1.04831 | 15.1291 |
| 4 | 10 | -1.57484 | 1.04356 | 21.5482 | 1.04753 | 14.3217 |
| 5 | 10 | -1.43306 | 1.04293 | 19.6284 | 1.04694 | 15.0644 |
| 6 | 9 | -1.28865 | 1.0434 | 17.7671 | 1.0454 | 14.1583 |
| 7 | 11 | -1.73414 | 1.0441 | 23.8287 | 1.04976 | 14.4489 |
| 8 | 10 | -1.46302 | 1.038 | 20.1067 | 1.04196 | 14.8093 |
| 9 | 10 | -1.44208 | 1.04496 | 19.6984 | 1.04889 | 14.8552 |
| 10 | 9 | -1.23017 | 1.04035 | 17.0724 | 1.04236 | 14.1271 |
| 11 | 10 | -1.41961 | 1.04439 | 19.4169 | 1.0484 | 14.9933 |
| 12 | 10 | -1.53936 | 1.04696 | 20.9715 | 1.05085 | 13.8919 |
| 13 | 11 | -1.67875 | 1.0471 | 22.9686 | 1.05279 | 15.0375 |
| 14 | 11 | -1.7807 | 1.04311 | 24.5079 | 1.0488 | 14.1319 |
| 15 | 10 | -1.59304 | 1.04758 | 21.728 | 1.05154 | 14.4419 |
| 16 | 11 | -1.75194 | 1.0449 | 24.0595 | 1.05056 | 14.3185 |
| 17 | 10 | -1.51698 | 1.04684 | 20.6638 | 1.05078 | 13.8882 |
| 18 | 10 | -1.63662 | 1.04529 | 22.4073 | 1.0492 | 14.9016 |
| 19 | 10 | -1.55357 | 1.04345 | 21.2566 | 1.0474 | 14.029 |
| 20 | 11 | -1.66805 | 1.04173 | 22.9293 | 1.04748 | 15.1697 |
| 21 | 10 | -1.59755 | 1.04282 | 21.9002 | 1.04683 | 14.5309 |
| 22 | 10 | -1.5097 | 1.04406 | 20.6101 | 1.04802 | 14.1241 |
| 23 | 10 | -1.52134 | 1.05013 | 20.6598 | 1.05406 | 13.8906 |
| 24 | 10 | -1.59587 | 1.05008 | 21.721 | 1.0539 | 14.4017 |
| 25 | 11 | -1.6862 | 1.04364 | 23.1478 | 1.04943 | 14.9617 |
| 26 | 10 | -1.55072 | 1.04838 | 21.1116 | 1.05225 | 13.9441 |
| 27 | 9 | -1.37232 | 1.04191 | 18.8745 | 1.04387 | 15.0981 |
| 28 | 9 | -1.3249 | 1.04481 | 18.2124 | 1.04687 | 14.6214 |
| 29 | 9 | -1.32811 | 1.0418 | 18.2995 | 1.04376 | 14.6636 |
| 30 | 10 | -1.48496 | 1.0424 | 20.2961 | 1.04635 | 14.2884 |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Crossing | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| startup | ss_cold_bcs | 0 | none | 3.9 |  | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml startup --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.startup` |
| startup | ff_low_hot_wcs | 0 | none | 3.1 |  | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml startup --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.startup` |
| startup | ff_low_hot_bcs | 0 | none | 2.9 |  | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml startup --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.startup` |
| restart | ss_cold_bcs | 0 | none | 4.4 |  | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml restart --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.restart` |
| restart | ff_low_hot_wcs | 0 | none | 4.1 |  | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml restart --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.restart` |
| restart | ff_low_hot_bcs | 0 | none | 4.2 |  | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml restart --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.restart` |
| psrr | ss_cold_bcs | 0 | none | 19.9 |  | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml psrr --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.psrr` |
| psrr | ff_low_hot_wcs | 0 | none | 20.1 |  | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml psrr --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.psrr` |
| psrr | ff_low_hot_bcs | 0 | none | 19.5 |  | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml psrr --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.psrr` |
| stability | ss_cold_bcs | 0 | none | 22.2 |  | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml stability --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.stability` |
| stability | ff_low_hot_wcs | 0 | none | 22.0 |  | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml stability --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.stability` |
| stability | ff_low_hot_bcs | 0 | none | 21.5 |  | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml stability --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.stability` |
| trim | ss_cold_bcs | 0 | none | 47.2 | 1.57 | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml trim --corner ss_cold_bcs --samples 30 --out build/signoff/crossings.ss_cold_bcs.trim` |
| trim | ff_low_hot_wcs | 0 | none | 46.7 | 1.56 | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml trim --corner ff_low_hot_wcs --samples 30 --out build/signoff/crossings.ff_low_hot_wcs.trim` |
| trim | ff_low_hot_bcs | 0 | none | 43.3 | 1.44 | Schematic of nair_core | `signoff sim -j 1 records/crossings.toml trim --corner ff_low_hot_bcs --samples 30 --out build/signoff/crossings.ff_low_hot_bcs.trim` |
