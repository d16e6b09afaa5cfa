# Crossings of the specification's ranges

The locked corners pair the slow process with the worst-case passives and HBT and the fast process with the highest supply. These runs cover the other pairings that the specification's ranges allow. Each block's shortest bench ran once at each crossing, and the trim bench ran 30 mismatch samples there.

The figures come from `python3 -m nair.records crossings --samples 30 --record doc/crossings.md --cores 2`, which ran each bench with `signoff sim records/crossings.toml BENCH --corner CROSSING`.
The tree was at commit 6a820db, circuits/ as committed (sha256 7138346cfa64) when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice 2a407a457609).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by the project".

**Result: every row that holds at every corner is met, and so is the trim reach.**

| Crossing | Process | VDD (V) | Temperature (°C) | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| ss_cold_bcs | ss | 3 | 0 | bcs | bcs | bcs |
| ff_low_hot_wcs | ff | 3 | 70 | wcs | wcs | wcs |
| ff_low_hot_bcs | ff | 3 | 70 | bcs | bcs | bcs |

## Rows

Each cell holds the worst value at the crossing and its verdict against the limit. A locked row comes from signoff/nair.limits.toml, a project row from signoff/nair.toml and a crossings row from records/crossings.toml, which adds the brown-out bench to these runs alone. A row held at the typical corner alone, or a stretch row, is judged for information and fails nothing.

| Row | File | Figure | Limit | Held at | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|---|---|---|---|
| tc_trimmed | locked | trim.tc_ppm | at most 40 ppm/°C | every corner | 14.7759 at sample 16, met | 16.2151 at sample 4, met | 15.4932 at sample 15, met |
| vref_spread | locked | trim.vref_v | sigma/mean at most 0.01 | tt only | 0.00277182, met | 0.0033518, met | 0.00289091, met |
| psrr_100hz | locked | psrr.psrr_db | at least 40 dB | every corner | 65.9869, met | 67.1392, met | 66.9491, met |
| ripple | locked | ripple.vref_mvpp | at most 10 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| startup | locked | startup.error_pct | at most 1 % | every corner | 0.00161514, met | 3.71662e-07, met | 2.84327e-07, met |
| idd | locked | startup.idd_ua | at most 3 uA | tt only | 0.620497, met | 1.23445, met | 1.19753, met |
| tc_model | locked | model.tc_m2s_ppm | at most 20 ppm/°C | stretch | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| vref_typical | locked | startup.vref_v | at least 1.04, at most 1.12 V | tt only | 1.05418, met | 1.06795, met | 1.05162, met |
| vref | locked | startup.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| phase_margin | locked | stability.pm_deg | at least 60 deg | every corner | 86.2084, met | 86.8409, met | 86.3847, met |
| restart | locked | restart.error_pct | at most 1 % | every corner | 8.98124e-06, met | 2.82422e-08, met | 2.54616e-07, met |
| model_agreement | locked | model.error_mv | at most 2 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| vref2_typical | locked | startup.vref2_v | at least 0.4, at most 0.65 V | tt only | 0.464243, met | 0.476824, met | 0.469475, met |
| vref2 | locked | startup.vref2_v | at least 0.38, at most 0.68 V | every corner | 0.464243, met | 0.476824, met | 0.469475, met |
| phase_margin2 | locked | stability.pm2_deg | at least 60 deg | every corner | 86.1498, met | 86.9818, met | 86.6454, met |
| startup2 | locked | startup.error2_pct | at most 1 % | every corner | 0.441977, met | 4.53912e-07, met | 2.61078e-07, met |
| restart2 | locked | restart.error2_pct | at most 1 % | every corner | 0.00188632, met | 8.02668e-08, met | 2.73865e-07, met |
| psrr_operating_vref | project | psrr.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| psrr_operating_idd | project | psrr.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23445, met | 1.19753, met |
| ripple_window_vref | project | ripple.vref_v | at least 1.02, at most 1.14 V | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| ripple_window_idd | project | ripple.idd_ua | at least 0.3, at most 3 uA | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| stability_operating_vref | project | stability.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| stability_operating_idd | project | stability.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23445, met | 1.19753, met |
| restart_vref | project | restart.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| restart_idd | project | restart.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620497, met | 1.23445, met | 1.19753, met |
| restart_current_ratio | project | restart.idd_ratio | at least 0.98, at most 1.02 | every corner | 1, met | 1, met | 1, met |
| pcas_start | project | pcas_start.error_pct | at most 1 % | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| pcas_start_vref | project | pcas_start.vref_v | at least 1.02, at most 1.14 V | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| pcas_start_idd | project | pcas_start.idd_ua | at least 0.3, at most 3 uA | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| pcas_start_hold | project | pcas_start.hold_pct | at most 1 % | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| startup_overshoot | project | startup.overshoot_pct | at most 5 % | every corner | 0.238863, met | 7.80476e-07, met | 8.33635e-07, met |
| fastramp_vref | project | fastramp.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| fastramp_idd | project | fastramp.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620497, met | 1.23445, met | 1.19753, met |
| fastramp_overshoot | project | fastramp.overshoot_pct | at most 5 % | every corner | 0.238822, met | 4.58343e-07, met | 6.84416e-07, met |
| fastramp_error | project | fastramp.error_pct | at most 1 % | every corner | 0.000343648, met | 3.59689e-07, met | 9.19125e-09, met |
| fastramp_error2 | project | fastramp.error2_pct | at most 1 % | every corner | 0.0947722, met | 8.20905e-08, met | 9.51093e-08, met |
| tc2 | project | trim.tc2_ppm | at most 40 ppm/°C | every corner | 24.4625 at sample 5, met | 27.8397 at sample 24, met | 27.7612 at sample 27, met |
| vref2_spread | project | trim.vref2_v | sigma/mean at most 0.01 | tt only | 0.00645539, met | 0.00644896, met | 0.0061946, met |
| vref2_level_typical | project | startup.vref2_v | at least 0.4452, at most 0.492 V | tt only | 0.464243, met | 0.476824, met | 0.469475, met |
| vref2_level | project | startup.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464243, met | 0.476824, met | 0.469475, met |
| psrr2 | project | psrr.psrr2_db | at least 40 dB | every corner | 51.2821, met | 66.2024, met | 66.3835, met |
| ripple2 | project | ripple.vref2_mvpp | at most 10 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| overshoot2 | project | startup.overshoot2_pct | at most 5 % | every corner | 8.91593e-05, met | 8.58222e-07, met | 9.37632e-07, met |
| startup_vref2_ceiling | project | startup.vref2_peak_v | at most 1.32 V | every corner | 0.464243, met | 0.476824, met | 0.469475, met |
| restart_vref2_ceiling | project | restart.vref2_peak_v | at most 1.32 V | every corner | 0.474562, met | 0.477818, met | 0.470485, met |
| fastramp_vref2_ceiling | project | fastramp.vref2_peak_v | at most 1.32 V | every corner | 0.464243, met | 0.476824, met | 0.469475, met |
| psrr_operating_vref2 | project | psrr.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464243, met | 0.476824, met | 0.469475, met |
| ripple_window_vref2 | project | ripple.vref2_v | at least 0.4311, at most 0.5061 V | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| stability_operating_vref2 | project | stability.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464243, met | 0.476824, met | 0.469475, met |
| restart_vref2 | project | restart.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464243, met | 0.476824, met | 0.469475, met |
| pcas_start_vref2 | project | pcas_start.vref2_v | at least 0.4311, at most 0.5061 V | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| fastramp_vref2 | project | fastramp.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464243, met | 0.476824, met | 0.469475, met |
| brownout_vref2_ceiling | crossings | brownout.vref2_peak_v | at most 1.32 V | every corner | 0.483818, met | 0.477788, met | 0.472106, met |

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
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref_at_1ms | 1.0542 | 1.06795 | 1.05162 |
| error_pct | 0.00161514 | 3.71662e-07 | 2.84327e-07 |
| idd_avg | -6.20497e-07 | -1.23445e-06 | -1.19753e-06 |
| idd_ua | 0.620497 | 1.23445 | 1.19753 |
| vref_peak | 1.0567 | 1.06795 | 1.05162 |
| overshoot_pct | 0.238863 | 7.80476e-07 | 8.33635e-07 |
| vref2_v | 0.464243 | 0.476824 | 0.469475 |
| vref2_at_1ms | 0.462191 | 0.476824 | 0.469475 |
| error2_pct | 0.441977 | 4.53912e-07 | 2.61078e-07 |
| vref2_peak_v | 0.464243 | 0.476824 | 0.469475 |
| overshoot2_pct | 8.91593e-05 | 8.58222e-07 | 9.37632e-07 |

### restart

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.05418 | 1.06795 | 1.05162 |
| idd_before | -6.20497e-07 | -1.23445e-06 | -1.19753e-06 |
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| error_pct | 8.98124e-06 | 2.82422e-08 | 2.54616e-07 |
| idd_after | -6.20497e-07 | -1.23445e-06 | -1.19753e-06 |
| idd_ua | 0.620497 | 1.23445 | 1.19753 |
| idd_ratio | 1 | 1 | 1 |
| vref2_before | 0.464234 | 0.476824 | 0.469475 |
| vref2_v | 0.464243 | 0.476824 | 0.469475 |
| error2_pct | 0.00188632 | 8.02668e-08 | 2.73865e-07 |
| vref2_peak_v | 0.474562 | 0.477818 | 0.470485 |

### brownout

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.05418 | 1.06795 | 1.05162 |
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| error_pct | 8.95772e-06 | 1.80216e-07 | 2.87063e-09 |
| vref2_before | 0.464234 | 0.476824 | 0.469475 |
| vref2_v | 0.464243 | 0.476824 | 0.469475 |
| error2_pct | 0.00187846 | 1.49432e-07 | 4.8933e-08 |
| vref_peak_v | 1.059 | 1.07072 | 1.05932 |
| vref2_peak_v | 0.483818 | 0.477788 | 0.472106 |

### fastramp

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref_at_1ms | 1.05419 | 1.06795 | 1.05162 |
| error_pct | 0.000343648 | 3.59689e-07 | 9.19125e-09 |
| vref_peak | 1.0567 | 1.06795 | 1.05162 |
| overshoot_pct | 0.238822 | 4.58343e-07 | 6.84416e-07 |
| idd_avg | -6.20497e-07 | -1.23445e-06 | -1.19753e-06 |
| idd_ua | 0.620497 | 1.23445 | 1.19753 |
| vref2_v | 0.464243 | 0.476824 | 0.469475 |
| vref2_at_1ms | 0.463803 | 0.476824 | 0.469475 |
| error2_pct | 0.0947722 | 8.20905e-08 | 9.51093e-08 |
| vref2_peak_v | 0.464243 | 0.476824 | 0.469475 |

### psrr

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.464243 | 0.476824 | 0.469475 |
| idd_ua | 0.620496 | 1.23445 | 1.19753 |
| vref_db | -65.9869 | -67.1392 | -66.9491 |
| vraw_db | -65.9912 | -67.1423 | -66.952 |
| vref2_db | -51.2821 | -66.2024 | -66.3835 |
| psrr_db | 65.9869 | 67.1392 | 66.9491 |
| psrr_core_db | 65.9912 | 67.1423 | 66.952 |
| psrr2_db | 51.2821 | 66.2024 | 66.3835 |

### stability

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.464243 | 0.476824 | 0.469475 |
| idd_ua | 0.620496 | 1.23445 | 1.19753 |
| ugf2_hz | 26557.4 | 30080.1 | 33083 |
| phase2_deg | -93.8502 | -93.0182 | -93.3546 |
| dc_gain2_db | 61.1934 | 59.9765 | 59.8963 |
| pm2_deg | 86.1498 | 86.9818 | 86.6454 |
| ugf_hz | 58966.4 | 60478.8 | 69255 |
| phase_deg | -93.7916 | -93.1591 | -93.6153 |
| dc_gain_db | 64.92 | 62.9725 | 62.9057 |
| pm_deg | 86.2084 | 86.8409 | 86.3847 |

### trim at ss_cold_bcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 11 | -1.67673 | 1.0528 | 22.8378 | 1.05835 | 14.4569 | 0.4639 | 18.9617 |
| 2 | 11 | -1.68211 | 1.05753 | 22.8081 | 1.06321 | 14.3828 | 0.471886 | 17.3547 |
| 3 | 12 | -2.03232 | 1.05102 | 28.2642 | 1.05838 | 13.6184 | 0.46168 | 15.106 |
| 4 | 11 | -1.79879 | 1.05553 | 24.5071 | 1.06119 | 13.6207 | 0.466513 | 17.4366 |
| 5 | 11 | -1.8869 | 1.0562 | 25.821 | 1.062 | 14.6527 | 0.467329 | 24.4625 |
| 6 | 12 | -1.94886 | 1.05542 | 26.8437 | 1.06283 | 14.1276 | 0.470777 | 14.4743 |
| 7 | 11 | -1.8682 | 1.05818 | 25.5235 | 1.06395 | 14.3849 | 0.465998 | 14.2234 |
| 8 | 13 | -2.15506 | 1.05511 | 30.1017 | 1.06404 | 14.2746 | 0.470445 | 14.3522 |
| 9 | 12 | -2.10727 | 1.05226 | 29.4396 | 1.05962 | 14.3664 | 0.462068 | 14.7852 |
| 10 | 11 | -1.82179 | 1.05648 | 24.8261 | 1.06215 | 13.8803 | 0.465731 | 17.1011 |
| 11 | 10 | -1.59866 | 1.05459 | 21.6896 | 1.05836 | 14.2979 | 0.461493 | 14.5929 |
| 12 | 11 | -1.75296 | 1.05375 | 23.9003 | 1.05939 | 13.5249 | 0.468641 | 19.2199 |
| 13 | 11 | -1.73419 | 1.05527 | 23.5937 | 1.06086 | 13.8432 | 0.46623 | 17.6227 |
| 14 | 11 | -1.85194 | 1.05155 | 25.4491 | 1.05725 | 14.296 | 0.467013 | 19.3656 |
| 15 | 11 | -1.76702 | 1.05414 | 24.081 | 1.05978 | 13.6845 | 0.467612 | 18.3835 |
| 16 | 11 | -1.90066 | 1.05687 | 26.0544 | 1.06269 | 14.7759 | 0.470177 | 17.2365 |
| 17 | 12 | -1.93561 | 1.05625 | 26.6155 | 1.06345 | 14.2756 | 0.462248 | 14.472 |
| 18 | 11 | -1.76485 | 1.05608 | 24.0173 | 1.06176 | 13.2955 | 0.47022 | 17.8297 |
| 19 | 11 | -1.86977 | 1.0508 | 25.7213 | 1.05658 | 14.513 | 0.466775 | 22.0666 |
| 20 | 11 | -1.67312 | 1.05413 | 22.7544 | 1.05977 | 14.487 | 0.469832 | 17.225 |
| 21 | 11 | -1.86495 | 1.0589 | 25.4328 | 1.0646 | 14.3032 | 0.46838 | 16.1078 |
| 22 | 10 | -1.61338 | 1.05363 | 21.9152 | 1.05751 | 14.521 | 0.465589 | 22.0707 |
| 23 | 12 | -2.00629 | 1.05607 | 27.764 | 1.06329 | 13.3155 | 0.468877 | 16.7621 |
| 24 | 11 | -1.73137 | 1.05101 | 23.6496 | 1.05662 | 13.9457 | 0.464836 | 20.9292 |
| 25 | 12 | -1.92853 | 1.06219 | 26.3512 | 1.06963 | 14.2393 | 0.471443 | 17.0502 |
| 26 | 12 | -1.98671 | 1.0564 | 27.4212 | 1.06373 | 13.6876 | 0.470274 | 16.7871 |
| 27 | 11 | -1.88402 | 1.0572 | 25.7911 | 1.0628 | 14.527 | 0.470611 | 23.6934 |
| 28 | 11 | -1.71976 | 1.05506 | 23.393 | 1.06069 | 14.0993 | 0.468532 | 20.691 |
| 29 | 11 | -1.68824 | 1.05317 | 22.9828 | 1.05892 | 14.4961 | 0.46708 | 17.9281 |
| 30 | 11 | -1.87977 | 1.05909 | 25.6372 | 1.06477 | 14.5121 | 0.470313 | 19.2703 |

### trim at ff_low_hot_wcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 3 | 0.837193 | 1.06542 | 40.1991 | 1.05174 | 14.9093 | 0.467324 | 24.9857 |
| 2 | 3 | 0.828028 | 1.07024 | 39.8734 | 1.05702 | 15.0278 | 0.475693 | 25.0236 |
| 3 | 4 | 0.483516 | 1.06367 | 34.0574 | 1.05377 | 13.9069 | 0.466461 | 24.9623 |
| 4 | 4 | 0.712985 | 1.06822 | 37.7479 | 1.05827 | 16.2151 | 0.471907 | 23.7882 |
| 5 | 4 | 0.620216 | 1.06893 | 36.3104 | 1.05908 | 15.3523 | 0.472334 | 26.1229 |
| 6 | 4 | 0.551783 | 1.06816 | 35.0198 | 1.05823 | 14.6155 | 0.475434 | 23.6154 |
| 7 | 4 | 0.635059 | 1.07092 | 36.1798 | 1.06079 | 15.3991 | 0.471484 | 27.7951 |
| 8 | 4 | 0.348632 | 1.06784 | 31.4943 | 1.05783 | 15.3566 | 0.474437 | 22.4742 |
| 9 | 4 | 0.404826 | 1.06492 | 32.4746 | 1.0548 | 14.5931 | 0.466833 | 25.4641 |
| 10 | 4 | 0.685544 | 1.06919 | 37.2476 | 1.05896 | 15.882 | 0.471036 | 24.142 |
| 11 | 3 | 0.908413 | 1.06725 | 41.482 | 1.05354 | 14.1297 | 0.46626 | 26.7447 |
| 12 | 3 | 0.761484 | 1.06642 | 38.691 | 1.05303 | 15.9072 | 0.472199 | 25.4224 |
| 13 | 3 | 0.772177 | 1.06797 | 38.9667 | 1.0546 | 15.8092 | 0.470019 | 24.5137 |
| 14 | 4 | 0.659724 | 1.0642 | 36.7367 | 1.05386 | 15.6248 | 0.472087 | 21.4138 |
| 15 | 3 | 0.73889 | 1.06684 | 38.4896 | 1.05344 | 16.1437 | 0.471233 | 25.2031 |
| 16 | 4 | 0.612316 | 1.06957 | 35.9555 | 1.0597 | 15.017 | 0.475596 | 23.5485 |
| 17 | 4 | 0.576946 | 1.06896 | 35.3627 | 1.05857 | 14.8693 | 0.466766 | 24.9001 |
| 18 | 3 | 0.747174 | 1.06877 | 38.3141 | 1.05537 | 16.1014 | 0.473835 | 25.1723 |
| 19 | 4 | 0.634675 | 1.06348 | 36.5064 | 1.05384 | 15.3167 | 0.471936 | 23.8263 |
| 20 | 3 | 0.842548 | 1.06678 | 40.2725 | 1.05323 | 14.9602 | 0.473478 | 23.8394 |
| 21 | 4 | 0.637057 | 1.07167 | 36.3437 | 1.06132 | 15.5536 | 0.473843 | 25.7122 |
| 22 | 3 | 0.892913 | 1.0663 | 41.3616 | 1.05321 | 14.5369 | 0.47008 | 26.4843 |
| 23 | 4 | 0.500946 | 1.06878 | 33.8784 | 1.05838 | 13.8889 | 0.473343 | 21.9057 |
| 24 | 3 | 0.78521 | 1.06365 | 39.3627 | 1.05007 | 15.6278 | 0.468234 | 27.8397 |
| 25 | 4 | 0.57545 | 1.07497 | 35.1802 | 1.06501 | 14.6648 | 0.475981 | 22.8315 |
| 26 | 4 | 0.519885 | 1.06912 | 34.3662 | 1.059 | 14.2279 | 0.474665 | 21.2932 |
| 27 | 4 | 0.616389 | 1.06993 | 35.9551 | 1.05988 | 15.235 | 0.475682 | 26.3452 |
| 28 | 3 | 0.791092 | 1.06774 | 39.3993 | 1.0544 | 15.5082 | 0.472145 | 27.8261 |
| 29 | 3 | 0.821094 | 1.06582 | 40.16 | 1.0526 | 15.3664 | 0.470806 | 24.1354 |
| 30 | 4 | 0.623016 | 1.07184 | 36.2753 | 1.06182 | 15.4129 | 0.475551 | 21.043 |

### trim at ff_low_hot_bcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 9 | -1.29735 | 1.05122 | 17.7525 | 1.05321 | 14.179 | 0.467993 | 24.348 |
| 2 | 9 | -1.30744 | 1.05604 | 17.7976 | 1.05806 | 14.2554 | 0.476168 | 24.3853 |
| 3 | 10 | -1.65138 | 1.04947 | 22.5153 | 1.05338 | 15.0919 | 0.466283 | 23.6328 |
| 4 | 10 | -1.42227 | 1.05402 | 19.2783 | 1.05793 | 14.9562 | 0.471755 | 22.5164 |
| 5 | 10 | -1.51533 | 1.05473 | 20.4727 | 1.05869 | 14.1668 | 0.472158 | 27.4282 |
| 6 | 10 | -1.58334 | 1.05396 | 21.4578 | 1.05799 | 14.277 | 0.475323 | 22.2758 |
| 7 | 10 | -1.50036 | 1.05672 | 20.2341 | 1.06071 | 14.0027 | 0.471447 | 26.1687 |
| 8 | 11 | -1.78644 | 1.05364 | 24.3497 | 1.05941 | 13.7341 | 0.475156 | 22.4307 |
| 9 | 11 | -1.72965 | 1.05072 | 23.6119 | 1.05654 | 14.3248 | 0.467631 | 26.927 |
| 10 | 10 | -1.44959 | 1.05499 | 19.6078 | 1.05888 | 14.6547 | 0.470997 | 22.8299 |
| 11 | 9 | -1.22631 | 1.05306 | 16.8239 | 1.05507 | 14.1619 | 0.466959 | 27.3581 |
| 12 | 9 | -1.37366 | 1.05222 | 18.6972 | 1.05417 | 15.013 | 0.472716 | 24.5926 |
| 13 | 9 | -1.36296 | 1.05377 | 18.5381 | 1.05574 | 14.8951 | 0.470539 | 23.7596 |
| 14 | 10 | -1.4747 | 1.05 | 20.0075 | 1.05399 | 14.2066 | 0.472146 | 21.8683 |
| 15 | 10 | -1.39587 | 1.05264 | 18.9787 | 1.05651 | 15.4932 | 0.472631 | 21.6275 |
| 16 | 10 | -1.52332 | 1.05536 | 20.5781 | 1.05938 | 13.8578 | 0.47545 | 22.3941 |
| 17 | 10 | -1.55857 | 1.05476 | 21.0926 | 1.0588 | 14.0651 | 0.46687 | 23.2174 |
| 18 | 9 | -1.38818 | 1.05456 | 18.8357 | 1.05659 | 15.1831 | 0.474388 | 24.4076 |
| 19 | 10 | -1.49957 | 1.04928 | 20.364 | 1.05329 | 14.16 | 0.471685 | 25.0145 |
| 20 | 9 | -1.29259 | 1.05258 | 17.6687 | 1.05463 | 14.1419 | 0.474114 | 23.1981 |
| 21 | 10 | -1.49876 | 1.05747 | 20.1905 | 1.06138 | 14.2056 | 0.473871 | 24.14 |
| 22 | 9 | -1.24172 | 1.05211 | 17.0406 | 1.05415 | 14.1343 | 0.470507 | 25.5298 |
| 23 | 10 | -1.63458 | 1.05458 | 22.1806 | 1.05838 | 14.7265 | 0.473345 | 23.1116 |
| 24 | 9 | -1.34967 | 1.04945 | 18.4464 | 1.05145 | 14.8238 | 0.46886 | 27.0978 |
| 25 | 10 | -1.56062 | 1.06077 | 20.9997 | 1.06477 | 13.9293 | 0.475872 | 24.0301 |
| 26 | 10 | -1.61559 | 1.05492 | 21.8977 | 1.05879 | 14.5811 | 0.47457 | 22.5452 |
| 27 | 10 | -1.51891 | 1.05573 | 20.5128 | 1.05959 | 13.9283 | 0.475552 | 27.7612 |
| 28 | 9 | -1.3438 | 1.05354 | 18.3046 | 1.05558 | 14.6968 | 0.472681 | 27.0564 |
| 29 | 9 | -1.31329 | 1.05163 | 17.9604 | 1.05375 | 14.404 | 0.47133 | 23.3142 |
| 30 | 10 | -1.51255 | 1.05764 | 20.3754 | 1.06151 | 14.1928 | 0.47541 | 22.2226 |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Crossing | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| startup | ss_cold_bcs | 0 | none | 13.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.startup` |
| startup | ff_low_hot_wcs | 0 | none | 13.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.startup` |
| startup | ff_low_hot_bcs | 0 | none | 13.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.startup` |
| restart | ss_cold_bcs | 0 | none | 19.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.restart` |
| restart | ff_low_hot_wcs | 0 | none | 19.1 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.restart` |
| restart | ff_low_hot_bcs | 0 | none | 18.9 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.restart` |
| brownout | ss_cold_bcs | 0 | none | 13.2 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.brownout` |
| brownout | ff_low_hot_wcs | 0 | none | 12.5 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.brownout` |
| brownout | ff_low_hot_bcs | 0 | none | 13.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.brownout` |
| fastramp | ss_cold_bcs | 0 | none | 9.9 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.fastramp` |
| fastramp | ff_low_hot_wcs | 0 | none | 10.1 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.fastramp` |
| fastramp | ff_low_hot_bcs | 0 | none | 10.5 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.fastramp` |
| psrr | ss_cold_bcs | 0 | none | 83.4 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.psrr` |
| psrr | ff_low_hot_wcs | 0 | none | 83.1 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.psrr` |
| psrr | ff_low_hot_bcs | 0 | none | 90.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.psrr` |
| stability | ss_cold_bcs | 0 | none | 143.1 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.stability` |
| stability | ff_low_hot_wcs | 0 | none | 151.5 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.stability` |
| stability | ff_low_hot_bcs | 0 | none | 138.4 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.stability` |
| trim | ss_cold_bcs | 0 | none | 175.0 | 5.83 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ss_cold_bcs --samples 30 --out build/signoff/crossings.ss_cold_bcs.trim` |
| trim | ff_low_hot_wcs | 0 | none | 162.4 | 5.41 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ff_low_hot_wcs --samples 30 --out build/signoff/crossings.ff_low_hot_wcs.trim` |
| trim | ff_low_hot_bcs | 0 | none | 169.3 | 5.64 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ff_low_hot_bcs --samples 30 --out build/signoff/crossings.ff_low_hot_bcs.trim` |
