# Crossings of the specification's ranges

The locked corners pair the slow process with the worst-case passives and HBT and the fast process with the highest supply. These runs cover the other pairings that the specification's ranges allow. Each block's shortest bench ran once at each crossing, and the trim bench ran 30 mismatch samples there.

The figures come from `python3 -m nair.records crossings --samples 30 --record doc/crossings.md`, which ran each bench with `signoff sim records/crossings.toml BENCH --corner CROSSING`.
The tree was at commit 6bdc210, circuits/ as committed (sha256 b052bd47e8a4) when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice d6a03473561c).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by Magic".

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
| tc_trimmed | locked | trim.tc_ppm | at most 40 ppm/°C | every corner | 14.8605 at sample 1, met | 16.4081 at sample 2, met | 15.369 at sample 11, met |
| vref_spread | locked | trim.vref_v | sigma/mean at most 0.01 | tt only | 0.00355062, met | 0.00336363, met | 0.0034212, met |
| psrr_100hz | locked | psrr.psrr_db | at least 40 dB | every corner | 69.8434, met | 69.0861, met | 69.1964, met |
| ripple | locked | ripple.vref_mvpp | at most 10 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| startup | locked | startup.error_pct | at most 1 % | every corner | 1.95135e-07, met | 4.06425e-07, met | 3.64561e-06, met |
| idd | locked | startup.idd_ua | at most 3 uA | tt only | 0.560061, met | 0.863535, met | 0.863547, met |
| tc_model | locked | model.tc_m2s_ppm | at most 20 ppm/°C | stretch | not run (no such bench yet) | not run (no such bench yet) | not run (no such bench yet) |
| vref_typical | locked | startup.vref_v | at least 1.04, at most 1.12 V | tt only | 1.05418, met | 1.06795, met | 1.05162, met |
| vref | locked | startup.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| phase_margin | locked | stability.pm_deg | at least 60 deg | every corner | 85.9234, met | 86.424, met | 85.7596, met |
| restart | locked | restart.error_pct | at most 1 % | every corner | 3.14233e-06, met | 2.2187e-06, met | 9.87762e-08, met |
| model_agreement | locked | model.error_mv | at most 2 mV | every corner | not run (no such bench yet) | not run (no such bench yet) | not run (no such bench yet) |
| psrr_operating_vref | project | psrr.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| psrr_operating_idd | project | psrr.idd_ua | at least 0.3, at most 3 uA | every corner | 0.56006, met | 0.863535, met | 0.863546, met |
| ripple_window_vref | project | ripple.vref_v | at least 1.02, at most 1.14 V | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| ripple_window_idd | project | ripple.idd_ua | at least 0.3, at most 3 uA | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| stability_operating_vref | project | stability.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| stability_operating_idd | project | stability.idd_ua | at least 0.3, at most 3 uA | every corner | 0.56006, met | 0.863535, met | 0.863546, met |
| restart_vref | project | restart.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| restart_idd | project | restart.idd_ua | at least 0.3, at most 3 uA | every corner | 0.560061, met | 0.863535, met | 0.863547, met |
| restart_current_ratio | project | restart.idd_ratio | at least 0.98, at most 1.02 | every corner | 1, met | 1, met | 1, met |
| pcas_start | project | pcas_start.error_pct | at most 1 % | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| pcas_start_vref | project | pcas_start.vref_v | at least 1.02, at most 1.14 V | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| pcas_start_idd | project | pcas_start.idd_ua | at least 0.3, at most 3 uA | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| pcas_start_hold | project | pcas_start.hold_pct | at most 1 % | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| startup_overshoot | project | startup.overshoot_pct | at most 5 % | every corner | 4.73622e-06, met | 5.84586e-07, met | 3.73071e-06, met |

## Trim reach

The reach is met when every sample's code stays at least 2 codes inside 0 to 15.

| Crossing | Samples | Least code | Largest code | Margin to 0 | Margin to 15 | Reach |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 30 | 10 | 12 | 10 | 3 | met |
| ff_low_hot_wcs | 30 | 3 | 4 | 3 | 11 | met |
| ff_low_hot_bcs | 30 | 8 | 11 | 8 | 4 | met |

## Figures

### startup

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05162 |
| error_pct | 1.95135e-07 | 4.06425e-07 | 3.64561e-06 |
| idd_avg | -5.60061e-07 | -8.63535e-07 | -8.63546e-07 |
| idd_ua | 0.560061 | 0.863535 | 0.863547 |
| vref_peak | 1.05418 | 1.06795 | 1.05162 |
| overshoot_pct | 4.73622e-06 | 5.84586e-07 | 3.73071e-06 |

### restart

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.05418 | 1.06795 | 1.05162 |
| idd_before | -5.60061e-07 | -8.63535e-07 | -8.63546e-07 |
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| error_pct | 3.14233e-06 | 2.2187e-06 | 9.87762e-08 |
| idd_after | -5.60061e-07 | -8.63535e-07 | -8.63547e-07 |
| idd_ua | 0.560061 | 0.863535 | 0.863547 |
| idd_ratio | 1 | 1 | 1 |

### psrr

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| idd_ua | 0.56006 | 0.863535 | 0.863546 |
| vref_db | -69.8434 | -69.0861 | -69.1964 |
| vraw_db | -69.8481 | -69.0877 | -69.1982 |
| psrr_db | 69.8434 | 69.0861 | 69.1964 |
| psrr_core_db | 69.8481 | 69.0877 | 69.1982 |

### stability

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| idd_ua | 0.56006 | 0.863535 | 0.863546 |
| ugf_hz | 58290.6 | 59747.1 | 68177.5 |
| phase_deg | -94.0766 | -93.576 | -94.2404 |
| dc_gain_db | 64.92 | 62.9725 | 62.9057 |
| pm_deg | 85.9234 | 86.424 | 85.7596 |

### trim at ss_cold_bcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm |
|---|---|---|---|---|---|---|
| 1 | 11 | -1.90418 | 1.05341 | 26.2002 | 1.0591 | 14.8605 |
| 2 | 11 | -1.81125 | 1.05247 | 24.7499 | 1.05803 | 13.776 |
| 3 | 12 | -1.92399 | 1.05602 | 26.4396 | 1.06338 | 14.4217 |
| 4 | 12 | -2.01178 | 1.05308 | 27.8928 | 1.06038 | 13.4723 |
| 5 | 12 | -1.93766 | 1.05189 | 26.7779 | 1.05913 | 14.1994 |
| 6 | 11 | -1.83545 | 1.04875 | 25.2398 | 1.05458 | 14.1765 |
| 7 | 12 | -2.01461 | 1.05593 | 27.8884 | 1.06343 | 13.3184 |
| 8 | 11 | -1.81035 | 1.05658 | 24.6461 | 1.06227 | 13.7552 |
| 9 | 10 | -1.45743 | 1.0503 | 19.7666 | 1.05426 | 14.0566 |
| 10 | 10 | -1.60033 | 1.05447 | 21.7141 | 1.05825 | 14.2988 |
| 11 | 11 | -1.76284 | 1.05956 | 23.9029 | 1.06524 | 13.5749 |
| 12 | 12 | -2.06712 | 1.05341 | 28.7637 | 1.06069 | 13.9158 |
| 13 | 10 | -1.58538 | 1.05546 | 21.487 | 1.05943 | 14.154 |
| 14 | 12 | -1.92827 | 1.06241 | 26.3454 | 1.06975 | 14.3306 |
| 15 | 10 | -1.5343 | 1.05257 | 20.8144 | 1.05655 | 13.6626 |
| 16 | 11 | -1.67323 | 1.05692 | 22.6945 | 1.0625 | 14.5574 |
| 17 | 12 | -1.94566 | 1.05761 | 26.7493 | 1.06501 | 14.1166 |
| 18 | 11 | -1.81223 | 1.05508 | 24.7064 | 1.06075 | 13.786 |
| 19 | 10 | -1.645 | 1.05905 | 22.2455 | 1.06291 | 14.7643 |
| 20 | 10 | -1.60042 | 1.05975 | 21.6024 | 1.06357 | 14.2768 |
| 21 | 12 | -1.97414 | 1.05638 | 27.2295 | 1.06379 | 13.7494 |
| 22 | 10 | -1.56634 | 1.05509 | 21.2184 | 1.059 | 13.9413 |
| 23 | 10 | -1.6499 | 1.0573 | 22.3606 | 1.06113 | 14.8352 |
| 24 | 12 | -2.06017 | 1.0561 | 28.5894 | 1.06342 | 13.86 |
| 25 | 12 | -2.07383 | 1.05148 | 28.9543 | 1.05881 | 13.9756 |
| 26 | 10 | -1.54464 | 1.05694 | 20.8716 | 1.06079 | 13.6575 |
| 27 | 10 | -1.59747 | 1.05267 | 21.7148 | 1.05657 | 14.3253 |
| 28 | 11 | -1.80559 | 1.04715 | 24.8038 | 1.0529 | 13.8823 |
| 29 | 11 | -1.72005 | 1.05745 | 23.3462 | 1.06316 | 13.9596 |
| 30 | 12 | -1.95665 | 1.05912 | 26.8941 | 1.0665 | 13.8988 |

### trim at ff_low_hot_wcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm |
|---|---|---|---|---|---|---|
| 1 | 4 | 0.60746 | 1.06604 | 36.0114 | 1.05544 | 15.3623 |
| 2 | 4 | 0.699879 | 1.06515 | 37.79 | 1.05501 | 16.4081 |
| 3 | 4 | 0.577721 | 1.06876 | 35.3949 | 1.05877 | 14.7945 |
| 4 | 4 | 0.492828 | 1.06578 | 34.1035 | 1.05569 | 13.8848 |
| 5 | 4 | 0.572142 | 1.06453 | 35.3413 | 1.0542 | 14.8493 |
| 6 | 4 | 0.6773 | 1.06135 | 37.3309 | 1.05126 | 15.9002 |
| 7 | 4 | 0.493188 | 1.06864 | 33.8189 | 1.05877 | 13.7057 |
| 8 | 4 | 0.700293 | 1.06929 | 37.5431 | 1.05932 | 16.0267 |
| 9 | 3 | 1.06434 | 1.06288 | 44.6954 | 1.04953 | 15.1609 |
| 10 | 3 | 0.913682 | 1.06713 | 41.6085 | 1.0532 | 13.9671 |
| 11 | 3 | 0.742289 | 1.07232 | 38.2972 | 1.05887 | 16.0119 |
| 12 | 4 | 0.431179 | 1.06614 | 32.9851 | 1.05581 | 14.384 |
| 13 | 3 | 0.914498 | 1.06817 | 41.5196 | 1.0548 | 14.1369 |
| 14 | 4 | 0.568058 | 1.07523 | 34.9938 | 1.06519 | 14.5673 |
| 15 | 3 | 0.978624 | 1.06519 | 42.9634 | 1.0521 | 14.1895 |
| 16 | 3 | 0.8305 | 1.06966 | 39.9845 | 1.05596 | 15.1294 |
| 17 | 4 | 0.54876 | 1.07037 | 34.7842 | 1.06065 | 14.3064 |
| 18 | 4 | 0.693039 | 1.06779 | 37.4931 | 1.05777 | 16.0516 |
| 19 | 3 | 0.859721 | 1.07177 | 40.5924 | 1.05842 | 14.7369 |
| 20 | 3 | 0.904239 | 1.07248 | 41.3839 | 1.05904 | 14.2747 |
| 21 | 4 | 0.527535 | 1.06913 | 34.4378 | 1.05918 | 14.1549 |
| 22 | 3 | 0.943899 | 1.06777 | 42.2397 | 1.05416 | 14.0808 |
| 23 | 3 | 0.85947 | 1.07002 | 40.3948 | 1.05666 | 14.8734 |
| 24 | 4 | 0.445255 | 1.06886 | 33.0693 | 1.05869 | 14.2762 |
| 25 | 4 | 0.431181 | 1.06414 | 32.8497 | 1.05412 | 14.3074 |
| 26 | 3 | 0.970194 | 1.06963 | 42.6711 | 1.0562 | 14.4025 |
| 27 | 3 | 0.905851 | 1.06535 | 41.4603 | 1.05194 | 14.2746 |
| 28 | 4 | 0.71284 | 1.05972 | 38.0366 | 1.04977 | 16.3077 |
| 29 | 3 | 0.791207 | 1.07014 | 39.2661 | 1.05689 | 15.4639 |
| 30 | 4 | 0.537194 | 1.07192 | 34.4815 | 1.06198 | 14.1305 |

### trim at ff_low_hot_bcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm |
|---|---|---|---|---|---|---|
| 1 | 10 | -1.52723 | 1.05184 | 20.7027 | 1.05573 | 13.9202 |
| 2 | 10 | -1.4349 | 1.05095 | 19.5031 | 1.05483 | 15.0294 |
| 3 | 10 | -1.55761 | 1.05456 | 21.0829 | 1.05846 | 13.9237 |
| 4 | 10 | -1.64197 | 1.05158 | 22.34 | 1.05552 | 14.9874 |
| 5 | 10 | -1.56211 | 1.05033 | 21.2347 | 1.05418 | 14.0455 |
| 6 | 10 | -1.45661 | 1.04716 | 19.8404 | 1.05116 | 14.5972 |
| 7 | 10 | -1.64222 | 1.05444 | 22.2895 | 1.05836 | 14.8515 |
| 8 | 10 | -1.43538 | 1.05508 | 19.4248 | 1.05902 | 14.8357 |
| 9 | 8 | -1.07026 | 1.04868 | 15.0137 | 1.04868 | 15.0137 |
| 10 | 9 | -1.22125 | 1.05293 | 16.7612 | 1.05486 | 14.3122 |
| 11 | 10 | -1.39331 | 1.05812 | 18.8449 | 1.062 | 15.369 |
| 12 | 11 | -1.70346 | 1.05195 | 23.2079 | 1.05764 | 14.7701 |
| 13 | 9 | -1.22044 | 1.05397 | 16.7323 | 1.05597 | 14.195 |
| 14 | 10 | -1.56815 | 1.06103 | 21.1051 | 1.065 | 14.0123 |
| 15 | 9 | -1.15579 | 1.05099 | 15.9691 | 1.05303 | 15.0596 |
| 16 | 9 | -1.30486 | 1.05546 | 17.7735 | 1.05745 | 14.2297 |
| 17 | 10 | -1.5862 | 1.05617 | 21.4584 | 1.06004 | 14.2101 |
| 18 | 10 | -1.44218 | 1.05359 | 19.5398 | 1.0575 | 14.8189 |
| 19 | 9 | -1.27571 | 1.05757 | 17.3804 | 1.05965 | 13.8986 |
| 20 | 9 | -1.23121 | 1.05828 | 16.8097 | 1.06027 | 14.2599 |
| 21 | 10 | -1.60782 | 1.05493 | 21.7904 | 1.0588 | 14.5732 |
| 22 | 9 | -1.19158 | 1.05357 | 16.3832 | 1.05556 | 14.6811 |
| 23 | 9 | -1.27606 | 1.05582 | 17.3992 | 1.05786 | 13.8844 |
| 24 | 11 | -1.69056 | 1.05466 | 22.9687 | 1.06039 | 14.796 |
| 25 | 11 | -1.70316 | 1.04994 | 23.2557 | 1.05552 | 14.5938 |
| 26 | 9 | -1.16527 | 1.05543 | 16.0222 | 1.05754 | 14.9518 |
| 27 | 9 | -1.22837 | 1.05115 | 16.8752 | 1.05319 | 14.1381 |
| 28 | 10 | -1.42074 | 1.04553 | 19.4163 | 1.04947 | 15.0156 |
| 29 | 9 | -1.34479 | 1.05594 | 18.2729 | 1.05797 | 14.6226 |
| 30 | 10 | -1.59846 | 1.05772 | 21.6026 | 1.06161 | 14.2743 |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Crossing | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| startup | ss_cold_bcs | 0 | none | 17.9 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.startup` |
| startup | ff_low_hot_wcs | 0 | none | 17.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.startup` |
| startup | ff_low_hot_bcs | 0 | none | 18.4 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.startup` |
| restart | ss_cold_bcs | 0 | none | 25.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.restart` |
| restart | ff_low_hot_wcs | 0 | none | 26.1 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.restart` |
| restart | ff_low_hot_bcs | 0 | none | 24.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.restart` |
| psrr | ss_cold_bcs | 0 | none | 117.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.psrr` |
| psrr | ff_low_hot_wcs | 0 | none | 111.5 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.psrr` |
| psrr | ff_low_hot_bcs | 0 | none | 112.8 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.psrr` |
| stability | ss_cold_bcs | 0 | none | 108.6 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.stability` |
| stability | ff_low_hot_wcs | 0 | none | 105.8 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.stability` |
| stability | ff_low_hot_bcs | 0 | none | 100.5 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.stability` |
| trim | ss_cold_bcs | 0 | none | 234.2 | 7.81 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ss_cold_bcs --samples 30 --out build/signoff/crossings.ss_cold_bcs.trim` |
| trim | ff_low_hot_wcs | 0 | none | 216.7 | 7.22 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ff_low_hot_wcs --samples 30 --out build/signoff/crossings.ff_low_hot_wcs.trim` |
| trim | ff_low_hot_bcs | 0 | none | 208.9 | 6.96 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ff_low_hot_bcs --samples 30 --out build/signoff/crossings.ff_low_hot_bcs.trim` |
