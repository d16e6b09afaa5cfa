# Crossings of the specification's ranges

The locked corners pair the slow process with the worst-case passives and HBT and the fast process with the highest supply. These runs cover the other pairings that the specification's ranges allow. Each block's shortest bench ran once at each crossing, and the trim bench ran 30 mismatch samples there.

The figures come from `python3 -m nair.records crossings --samples 30 --record doc/crossings.md --cores 2`, which ran each bench with `signoff sim records/crossings.toml BENCH --corner CROSSING`.
The tree was at commit 49e0b47, circuits/ as committed (sha256 7ad8115ecdb3) when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice c41f815f5469).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by the project".

**Result: every row that holds at every corner is met, and so is the trim reach.**

| Crossing | Process | VDD (V) | Temperature (°C) | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| ss_cold_bcs | ss | 3 | 0 | bcs | bcs | bcs |
| ff_low_hot_wcs | ff | 3 | 70 | wcs | wcs | wcs |
| ff_low_hot_bcs | ff | 3 | 70 | bcs | bcs | bcs |

## Rows

Each cell holds the worst value at the crossing and its verdict against the limit. A locked row comes from signoff/nair.limits.toml, a project row from signoff/nair.toml and a crossings row from records/crossings.toml, which may add rows to these runs alone. A row held at the typical corner alone, or a stretch row, is judged for information and fails nothing.

| Row | File | Figure | Limit | Held at | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|---|---|---|---|
| tc_trimmed | locked | trim.tc_ppm | at most 40 ppm/°C | every corner | 14.7591 at sample 8, met | 16.4435 at sample 13, met | 15.4992 at sample 21, met |
| vref_spread | locked | trim.vref_v | sigma/mean at most 0.01 | tt only | 0.0019191, met | 0.002383, met | 0.00194154, met |
| psrr_100hz | locked | psrr.psrr_db | at least 40 dB | every corner | 66.2668, met | 67.4209, met | 67.3653, met |
| ripple | locked | ripple.vref_mvpp | at most 10 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| startup | locked | startup.error_pct | at most 1 % | every corner | 2.86992e-06, met | 7.33628e-05, met | 7.0696e-05, met |
| idd | locked | startup.idd_ua | at most 3 uA | tt only | 0.620496, met | 1.23443, met | 1.19751, met |
| tc_model | locked | model.tc_m2s_ppm | at most 20 ppm/°C | stretch | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| vref_typical | locked | startup.vref_v | at least 1.04, at most 1.12 V | tt only | 1.05418, met | 1.06795, met | 1.05162, met |
| vref | locked | startup.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| phase_margin | locked | stability.pm_deg | at least 60 deg | every corner | 84.946, met | 85.861, met | 85.3664, met |
| restart | locked | restart.error_pct | at most 1 % | every corner | 8.00982e-07, met | 0.000192064, met | 0.000190756, met |
| model_agreement | locked | model.error_mv | at most 2 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| vref2_typical | locked | startup.vref2_v | at least 0.4, at most 0.65 V | tt only | 0.464291, met | 0.476822, met | 0.469474, met |
| vref2 | locked | startup.vref2_v | at least 0.38, at most 0.68 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| phase_margin2 | locked | stability.pm2_deg | at least 60 deg | every corner | 85.0528, met | 86.7456, met | 86.3909, met |
| startup2 | locked | startup.error2_pct | at most 1 % | every corner | 5.41322e-05, met | 7.4622e-05, met | 7.17208e-05, met |
| restart2 | locked | restart.error2_pct | at most 1 % | every corner | 1.28065e-05, met | 0.000195369, met | 0.00019501, met |
| psrr_operating_vref | project | psrr.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| psrr_operating_idd | project | psrr.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23443, met | 1.19751, met |
| ripple_window_vref | project | ripple.vref_v | at least 1.02, at most 1.14 V | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| ripple_window_idd | project | ripple.idd_ua | at least 0.3, at most 3 uA | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| stability_operating_vref | project | stability.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| stability_operating_idd | project | stability.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23443, met | 1.19751, met |
| restart_vref | project | restart.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| restart_idd | project | restart.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23446, met | 1.19753, met |
| restart_current_ratio | project | restart.idd_ratio | at least 0.98, at most 1.02 | every corner | 1, met | 1.00003, met | 1.00003, met |
| pcas_start | project | pcas_start.error_pct | at most 1 % | every corner | 0, met | 9.36374e-05, met | 0, met |
| pcas_start_vref | project | pcas_start.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05161, met |
| pcas_start_idd | project | pcas_start.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23442, met | 1.1975, met |
| pcas_start_hold | project | pcas_start.hold_pct | at most 1 % | every corner | 0.0637667, met | 0.0543, met | 0.0540333, met |
| startup_overshoot | project | startup.overshoot_pct | at most 5 % | every corner | 0.0544908, met | 8.08168e-06, met | 7.91852e-06, met |
| fastramp_vref | project | fastramp.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05161, met |
| fastramp_idd | project | fastramp.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23442, met | 1.1975, met |
| fastramp_overshoot | project | fastramp.overshoot_pct | at most 5 % | every corner | 0.0561826, met | 1.22044e-05, met | 1.34651e-05, met |
| fastramp_error | project | fastramp.error_pct | at most 1 % | every corner | 8.92037e-07, met | 5.6916e-05, met | 5.23717e-05, met |
| fastramp_error2 | project | fastramp.error2_pct | at most 1 % | every corner | 6.67848e-05, met | 5.92386e-05, met | 5.36262e-05, met |
| tc2 | project | trim.tc2_ppm | at most 40 ppm/°C | every corner | 23.3603 at sample 5, met | 29.437 at sample 21, met | 27.7606 at sample 4, met |
| vref2_spread | project | trim.vref2_v | sigma/mean at most 0.01 | tt only | 0.00538185, met | 0.00559753, met | 0.00526621, met |
| vref2_level_typical | project | startup.vref2_v | at least 0.4452, at most 0.492 V | tt only | 0.464291, met | 0.476822, met | 0.469474, met |
| vref2_level | project | startup.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| psrr2 | project | psrr.psrr2_db | at least 40 dB | every corner | 55.6969, met | 66.0787, met | 66.2748, met |
| ripple2 | project | ripple.vref2_mvpp | at most 10 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| overshoot2 | project | startup.overshoot2_pct | at most 5 % | every corner | 0.000116374, met | 7.65413e-06, met | 7.88744e-06, met |
| startup_vref2_ceiling | project | startup.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| restart_vref2_ceiling | project | restart.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.477719, met | 0.47038, met |
| fastramp_vref2_ceiling | project | fastramp.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| psrr_operating_vref2 | project | psrr.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| ripple_window_vref2 | project | ripple.vref2_v | at least 0.4311, at most 0.5061 V | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| stability_operating_vref2 | project | stability.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| restart_vref2 | project | restart.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476823, met | 0.469474, met |
| pcas_start_vref2 | project | pcas_start.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469473, met |
| fastramp_vref2 | project | fastramp.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469473, met |
| dropout_overshoot | project | dropout.overshoot_pct | at most 5 % | every corner | 0.0556256, met | -2.11044e-05, met | -2.37159e-05, met |
| dropout_overshoot2 | project | dropout.overshoot2_pct | at most 5 % | every corner | 6.13783e-05, met | -2.26195e-05, met | -2.38015e-05, met |
| dropout_error | project | dropout.error_pct | at most 1 % | every corner | 5.09399e-06, met | 4.01798e-05, met | 3.85656e-05, met |
| dropout_error2 | project | dropout.error2_pct | at most 1 % | every corner | 1.64024e-05, met | 4.16282e-05, met | 3.94139e-05, met |
| dropout_vref2_ceiling | project | dropout.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.476822, met | 0.469473, met |
| dropout_vref | project | dropout.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05161, met |
| dropout_vref2 | project | dropout.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469473, met |
| dropout_idd | project | dropout.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23441, met | 1.19749, met |
| brownout_overshoot | project | brownout.overshoot_pct | at most 5 % | every corner | 0.401254, met | 1.08965, met | 1.74119, met |
| brownout_overshoot2 | project | brownout.overshoot2_pct | at most 5 % | every corner | 0.316104, met | 0.803485, met | 1.36689, met |
| brownout_error | project | brownout.error_pct | at most 1 % | every corner | 1.98614e-07, met | 0.000193496, met | 0.000191731, met |
| brownout_error2 | project | brownout.error2_pct | at most 1 % | every corner | 3.05865e-05, met | 0.000196745, met | 0.00019611, met |
| brownout_vref2_ceiling | project | brownout.vref2_peak_v | at most 1.32 V | every corner | 0.465759, met | 0.480653, met | 0.475891, met |
| brownout_vref | project | brownout.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| brownout_vref2 | project | brownout.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476823, met | 0.469474, met |
| brownout_idd | project | brownout.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23445, met | 1.19753, met |
| fastramp_overshoot2 | project | fastramp.overshoot2_pct | at most 5 % | every corner | 1.37139e-06, met | 1.1679e-05, met | 1.41805e-05, met |
| restart_overshoot | project | restart.overshoot_pct | at most 5 % | every corner | 0.0514997, met | 0.17431, met | 0.176952, met |
| restart_overshoot2 | project | restart.overshoot2_pct | at most 5 % | every corner | 6.13165e-05, met | 0.188053, met | 0.193067, met |
| pcas_start_overshoot | project | pcas_start.overshoot_pct | at most 5 % | every corner | 0.0560624, met | 0, met | 0, met |
| pcas_start_overshoot2 | project | pcas_start.overshoot2_pct | at most 5 % | every corner | 0.000107691, met | 2.09722e-05, met | 2.13005e-05, met |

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
| vref_at_1ms | 1.05418 | 1.06795 | 1.05161 |
| error_pct | 2.86992e-06 | 7.33628e-05 | 7.0696e-05 |
| idd_avg | -6.20496e-07 | -1.23443e-06 | -1.19751e-06 |
| idd_ua | 0.620496 | 1.23443 | 1.19751 |
| vref_peak | 1.05476 | 1.06795 | 1.05162 |
| overshoot_pct | 0.0544908 | 8.08168e-06 | 7.91852e-06 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| error2_pct | 5.41322e-05 | 7.4622e-05 | 7.17208e-05 |
| vref2_peak_v | 0.464291 | 0.476822 | 0.469474 |
| overshoot2_pct | 0.000116374 | 7.65413e-06 | 7.88744e-06 |
| vref2_at_500us | 0.4611 | 0.476822 | 0.469473 |
| error2_500us_pct | 0.687128 | 0.000120224 | 0.000112878 |

### restart

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.05418 | 1.06795 | 1.05161 |
| idd_before | -6.20496e-07 | -1.23442e-06 | -1.1975e-06 |
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| error_pct | 8.00982e-07 | 0.000192064 | 0.000190756 |
| idd_after | -6.20496e-07 | -1.23446e-06 | -1.19753e-06 |
| idd_ua | 0.620496 | 1.23446 | 1.19753 |
| idd_ratio | 1 | 1.00003 | 1.00003 |
| vref2_before | 0.464291 | 0.476822 | 0.469473 |
| vref2_v | 0.464291 | 0.476823 | 0.469474 |
| error2_pct | 1.28065e-05 | 0.000195369 | 0.00019501 |
| vref2_peak_v | 0.464291 | 0.477719 | 0.47038 |
| vref_peak | 1.05472 | 1.06981 | 1.05348 |
| overshoot_pct | 0.0514997 | 0.17431 | 0.176952 |
| vref2_peak | 0.464291 | 0.477719 | 0.47038 |
| overshoot2_pct | 6.13165e-05 | 0.188053 | 0.193067 |

### dropout

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.05418 | 1.06795 | 1.05161 |
| vref2_before | 0.464291 | 0.476822 | 0.469473 |
| vref_peak1 | 1.05477 | 1.06795 | 1.05161 |
| vref_peak2 | 1.05477 | 1.06795 | 1.05161 |
| vref_peak3 | 1.05477 | 1.06795 | 1.05161 |
| overshoot_pct | 0.0556256 | -2.11044e-05 | -2.37159e-05 |
| vref2_peak1 | 0.460197 | 0.476822 | 0.469473 |
| vref2_peak2 | 0.460109 | 0.476822 | 0.469473 |
| vref2_peak3 | 0.464291 | 0.476822 | 0.469473 |
| overshoot2_pct | 6.13783e-05 | -2.26195e-05 | -2.38015e-05 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05161 |
| error_pct | 5.09399e-06 | 4.01798e-05 | 3.85656e-05 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| error2_pct | 1.64024e-05 | 4.16282e-05 | 3.94139e-05 |
| vref2_500us1 | 0.460128 | 0.476822 | 0.469473 |
| vref2_500us2 | 0.460028 | 0.476822 | 0.469473 |
| vref2_500us3 | 0.460139 | 0.476822 | 0.469473 |
| error2_500us_pct | 0.918067 | 9.48029e-05 | 8.95893e-05 |
| vref2_peak_v | 0.464291 | 0.476822 | 0.469473 |
| vref_v | 1.05418 | 1.06795 | 1.05161 |
| vref2_v | 0.464291 | 0.476822 | 0.469473 |
| idd_avg | -6.20496e-07 | -1.23441e-06 | -1.19749e-06 |
| idd_ua | 0.620496 | 1.23441 | 1.19749 |

### brownout

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.05418 | 1.06795 | 1.05161 |
| vref2_before | 0.464291 | 0.476822 | 0.469473 |
| vref_peak1 | 1.05841 | 1.07959 | 1.06993 |
| vref_peak2 | 1.05457 | 1.07249 | 1.05629 |
| overshoot_pct | 0.401254 | 1.08965 | 1.74119 |
| vref2_peak1 | 0.465759 | 0.480653 | 0.475891 |
| vref2_peak2 | 0.464291 | 0.478102 | 0.471023 |
| overshoot2_pct | 0.316104 | 0.803485 | 1.36689 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05162 |
| error_pct | 1.98614e-07 | 0.000193496 | 0.000191731 |
| vref2_at_1ms | 0.464291 | 0.476823 | 0.469474 |
| error2_pct | 3.05865e-05 | 0.000196745 | 0.00019611 |
| vref_peak_v | 1.05841 | 1.07959 | 1.06993 |
| vref2_peak_v | 0.465759 | 0.480653 | 0.475891 |
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.464291 | 0.476823 | 0.469474 |
| idd_avg | -6.20496e-07 | -1.23446e-06 | -1.19753e-06 |
| idd_ua | 0.620496 | 1.23445 | 1.19753 |

### fastramp

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05161 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05161 |
| error_pct | 8.92037e-07 | 5.6916e-05 | 5.23717e-05 |
| vref_peak | 1.05477 | 1.06795 | 1.05161 |
| overshoot_pct | 0.0561826 | 1.22044e-05 | 1.34651e-05 |
| idd_avg | -6.20496e-07 | -1.23442e-06 | -1.1975e-06 |
| idd_ua | 0.620496 | 1.23442 | 1.1975 |
| vref2_v | 0.464291 | 0.476822 | 0.469473 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| error2_pct | 6.67848e-05 | 5.92386e-05 | 5.36262e-05 |
| vref2_peak_v | 0.464291 | 0.476822 | 0.469474 |
| overshoot2_pct | 1.37139e-06 | 1.1679e-05 | 1.41805e-05 |
| vref2_at_500us | 0.460366 | 0.476822 | 0.469473 |
| error2_500us_pct | 0.845338 | 0.000115365 | 0.000108261 |

### pcas_start

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| pcas_held_v | 2.99809 | 2.99837 | 2.99838 |
| vdd_v | 3 | 3 | 3 |
| hold_pct | 0.0637667 | 0.0543 | 0.0540333 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05161 |
| vref_v | 1.05418 | 1.06795 | 1.05161 |
| error_pct | 0 | 9.36374e-05 | 0 |
| overshoot_pct | 0.0560624 | 0 | 0 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| vref2_v | 0.464291 | 0.476822 | 0.469473 |
| error2_pct | 4.30765e-05 | 4.19444e-05 | 4.26009e-05 |
| overshoot2_pct | 0.000107691 | 2.09722e-05 | 2.13005e-05 |
| idd_ua | 0.620496 | 1.23442 | 1.1975 |

### psrr

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| idd_ua | 0.620496 | 1.23443 | 1.19751 |
| vref_db | -66.2668 | -67.4209 | -67.3653 |
| vraw_db | -66.2684 | -67.4204 | -67.3649 |
| vref2_db | -55.6969 | -66.0787 | -66.2748 |
| psrr_db | 66.2668 | 67.4209 | 67.3653 |
| psrr_core_db | 66.2684 | 67.4204 | 67.3649 |
| psrr2_db | 55.6969 | 66.0787 | 66.2748 |

### stability

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| idd_ua | 0.620496 | 1.23443 | 1.19751 |
| ugf2_hz | 26135.1 | 30072.5 | 33068.9 |
| phase2_deg | -94.9472 | -93.2544 | -93.6091 |
| dc_gain2_db | 61.194 | 59.9766 | 59.8962 |
| pm2_deg | 85.0528 | 86.7456 | 86.3909 |
| ugf_hz | 57085.8 | 58730.2 | 67208.2 |
| phase_deg | -95.054 | -94.139 | -94.6336 |
| dc_gain_db | 64.9013 | 62.9694 | 62.9004 |
| pm_deg | 84.946 | 85.861 | 85.3664 |

### trim at ss_cold_bcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 11 | -1.74317 | 1.05423 | 23.7455 | 1.05989 | 13.7842 | 0.467975 | 14.3338 |
| 2 | 12 | -1.96709 | 1.0564 | 27.1393 | 1.06376 | 13.7363 | 0.469623 | 14.9637 |
| 3 | 11 | -1.86787 | 1.05391 | 25.6312 | 1.05949 | 14.4003 | 0.464977 | 18.1103 |
| 4 | 12 | -1.9222 | 1.05439 | 26.4348 | 1.06162 | 14.5672 | 0.464556 | 15.0917 |
| 5 | 11 | -1.80127 | 1.05515 | 24.5449 | 1.06079 | 13.6472 | 0.466682 | 23.3603 |
| 6 | 10 | -1.5751 | 1.0551 | 21.3373 | 1.05889 | 14.0421 | 0.463824 | 18.4274 |
| 7 | 13 | -2.14506 | 1.05466 | 29.938 | 1.06351 | 14.5693 | 0.467976 | 17.4893 |
| 8 | 11 | -1.66486 | 1.05472 | 22.6172 | 1.06049 | 14.7591 | 0.466629 | 15.1273 |
| 9 | 11 | -1.67943 | 1.05644 | 22.7986 | 1.06209 | 14.3357 | 0.469122 | 18.0175 |
| 10 | 11 | -1.83795 | 1.0575 | 25.0452 | 1.0632 | 14.0519 | 0.468264 | 16.5688 |
| 11 | 10 | -1.61184 | 1.05684 | 21.8257 | 1.06065 | 14.4005 | 0.468066 | 19.5905 |
| 12 | 11 | -1.8253 | 1.05396 | 24.9578 | 1.05961 | 13.9431 | 0.466923 | 19.2321 |
| 13 | 11 | -1.79834 | 1.05781 | 24.4407 | 1.06351 | 13.6024 | 0.470814 | 17.2733 |
| 14 | 11 | -1.85864 | 1.05158 | 25.5232 | 1.05728 | 14.3396 | 0.463026 | 15.6124 |
| 15 | 11 | -1.75714 | 1.05268 | 23.9742 | 1.05838 | 13.7606 | 0.469771 | 16.0301 |
| 16 | 12 | -2.00265 | 1.05757 | 27.6281 | 1.06493 | 13.5736 | 0.468201 | 14.2275 |
| 17 | 11 | -1.78679 | 1.05729 | 24.2989 | 1.06311 | 13.5219 | 0.46751 | 14.9827 |
| 18 | 12 | -1.97012 | 1.05362 | 27.2607 | 1.06091 | 13.7253 | 0.469865 | 14.404 |
| 19 | 11 | -1.86147 | 1.05743 | 25.4108 | 1.06311 | 14.32 | 0.472414 | 19.3815 |
| 20 | 11 | -1.75241 | 1.05412 | 23.8687 | 1.05982 | 13.9438 | 0.463276 | 16.4256 |
| 21 | 11 | -1.77234 | 1.05388 | 24.1586 | 1.05963 | 13.7018 | 0.466821 | 22.1745 |
| 22 | 11 | -1.84347 | 1.05351 | 25.2197 | 1.05929 | 14.2023 | 0.470319 | 18.5616 |
| 23 | 11 | -1.73159 | 1.05633 | 23.5331 | 1.06215 | 13.8435 | 0.467907 | 13.6877 |
| 24 | 10 | -1.5643 | 1.0559 | 21.1761 | 1.05982 | 13.9369 | 0.465765 | 17.0503 |
| 25 | 12 | -1.91202 | 1.05844 | 26.1842 | 1.06575 | 14.5735 | 0.469476 | 16.7709 |
| 26 | 12 | -2.01922 | 1.05257 | 28.0559 | 1.05986 | 13.3811 | 0.470261 | 16.8641 |
| 27 | 10 | -1.63593 | 1.05689 | 22.1726 | 1.06079 | 14.6628 | 0.470546 | 19.661 |
| 28 | 11 | -1.6883 | 1.05458 | 22.9604 | 1.06019 | 14.3234 | 0.462668 | 15.843 |
| 29 | 11 | -1.80523 | 1.0551 | 24.6089 | 1.06079 | 13.6924 | 0.466194 | 17.3131 |
| 30 | 11 | -1.77686 | 1.05311 | 24.2472 | 1.05879 | 13.4761 | 0.465735 | 17.3111 |

### trim at ff_low_hot_wcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 3 | 0.770427 | 1.06689 | 38.9549 | 1.05346 | 15.6852 | 0.471852 | 23.3143 |
| 2 | 4 | 0.528797 | 1.06915 | 34.347 | 1.05907 | 14.0507 | 0.474266 | 22.9447 |
| 3 | 4 | 0.63707 | 1.06663 | 36.3056 | 1.05642 | 15.3681 | 0.470222 | 23.1578 |
| 4 | 4 | 0.582536 | 1.0671 | 35.6411 | 1.05676 | 15.0403 | 0.469325 | 29.3198 |
| 5 | 4 | 0.707548 | 1.06786 | 37.8312 | 1.05779 | 16.3162 | 0.471567 | 25.7772 |
| 6 | 3 | 0.941721 | 1.06774 | 42.2755 | 1.05403 | 14.1749 | 0.468292 | 21.6008 |
| 7 | 4 | 0.361931 | 1.06741 | 31.8574 | 1.05718 | 15.1326 | 0.471651 | 24.4187 |
| 8 | 3 | 0.841409 | 1.06742 | 40.4496 | 1.05426 | 15.0829 | 0.470413 | 22.0197 |
| 9 | 3 | 0.829956 | 1.06915 | 39.873 | 1.05569 | 14.9815 | 0.472652 | 24.8289 |
| 10 | 4 | 0.66654 | 1.07023 | 36.9812 | 1.05977 | 15.9603 | 0.473507 | 25.1802 |
| 11 | 3 | 0.896652 | 1.06954 | 41.317 | 1.05601 | 14.315 | 0.472521 | 23.9803 |
| 12 | 4 | 0.681997 | 1.06665 | 37.2 | 1.05653 | 15.8288 | 0.472029 | 21.458 |
| 13 | 4 | 0.706455 | 1.07055 | 37.7859 | 1.06045 | 16.4435 | 0.476075 | 22.8048 |
| 14 | 4 | 0.652351 | 1.06424 | 36.8412 | 1.05422 | 15.6019 | 0.468467 | 27.1259 |
| 15 | 3 | 0.754799 | 1.06535 | 38.9002 | 1.05211 | 15.9703 | 0.473535 | 22.7396 |
| 16 | 4 | 0.491254 | 1.07036 | 33.9641 | 1.06014 | 13.9345 | 0.472856 | 24.8409 |
| 17 | 4 | 0.718884 | 1.07001 | 37.8458 | 1.05985 | 16.4083 | 0.472788 | 26.376 |
| 18 | 4 | 0.54085 | 1.0663 | 34.6064 | 1.0561 | 14.2592 | 0.474355 | 23.858 |
| 19 | 4 | 0.645681 | 1.07015 | 36.6211 | 1.06022 | 15.6178 | 0.477558 | 21.9316 |
| 20 | 3 | 0.760873 | 1.0668 | 39.0778 | 1.05339 | 15.8692 | 0.467062 | 22.1277 |
| 21 | 3 | 0.731805 | 1.06659 | 38.537 | 1.05348 | 16.4016 | 0.470337 | 29.437 |
| 22 | 4 | 0.669009 | 1.06619 | 37.2 | 1.05594 | 15.9462 | 0.475383 | 22.1966 |
| 23 | 3 | 0.763185 | 1.06907 | 38.8433 | 1.05592 | 15.9024 | 0.472031 | 23.2951 |
| 24 | 3 | 0.943183 | 1.06859 | 42.0652 | 1.05556 | 14.0088 | 0.470416 | 21.6973 |
| 25 | 4 | 0.595408 | 1.07119 | 35.6311 | 1.0609 | 15.1009 | 0.473796 | 22.1527 |
| 26 | 4 | 0.488575 | 1.06524 | 33.823 | 1.05527 | 13.8226 | 0.474764 | 21.1331 |
| 27 | 3 | 0.871637 | 1.06958 | 40.6605 | 1.05644 | 14.617 | 0.475076 | 24.1186 |
| 28 | 3 | 0.819368 | 1.06724 | 39.8346 | 1.05391 | 15.2613 | 0.466498 | 21.0506 |
| 29 | 4 | 0.703714 | 1.0678 | 37.5846 | 1.05777 | 16.0548 | 0.471499 | 23.2974 |
| 30 | 3 | 0.732048 | 1.06581 | 38.3589 | 1.05257 | 16.4349 | 0.469505 | 23.9881 |

### trim at ff_low_hot_bcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 9 | -1.36444 | 1.05269 | 18.575 | 1.05464 | 14.8802 | 0.472391 | 23.9145 |
| 2 | 10 | -1.60635 | 1.05495 | 21.7725 | 1.05881 | 14.4409 | 0.474144 | 21.7124 |
| 3 | 10 | -1.49758 | 1.05243 | 20.2792 | 1.05627 | 14.0493 | 0.470153 | 21.8169 |
| 4 | 10 | -1.55252 | 1.0529 | 21.0391 | 1.05687 | 13.9482 | 0.469376 | 27.7606 |
| 5 | 10 | -1.42769 | 1.05366 | 19.3609 | 1.05751 | 15.1117 | 0.471441 | 27.0778 |
| 6 | 9 | -1.19295 | 1.05354 | 16.4044 | 1.05553 | 14.7525 | 0.468973 | 22.0844 |
| 7 | 11 | -1.77368 | 1.05321 | 24.1751 | 1.05871 | 14.1665 | 0.472344 | 22.9387 |
| 8 | 9 | -1.29353 | 1.05323 | 17.6807 | 1.05533 | 14.1914 | 0.470904 | 21.5348 |
| 9 | 9 | -1.30575 | 1.05495 | 17.7905 | 1.05702 | 14.209 | 0.473256 | 24.1603 |
| 10 | 10 | -1.4688 | 1.05603 | 19.8349 | 1.06003 | 14.5057 | 0.473627 | 23.5303 |
| 11 | 9 | -1.23864 | 1.05535 | 16.9498 | 1.05732 | 14.1727 | 0.473114 | 23.333 |
| 12 | 10 | -1.45315 | 1.05245 | 19.6952 | 1.05634 | 14.5915 | 0.471943 | 21.9398 |
| 13 | 10 | -1.42911 | 1.05635 | 19.3319 | 1.06022 | 15.0937 | 0.475969 | 21.5084 |
| 14 | 10 | -1.48217 | 1.05004 | 20.1136 | 1.05401 | 14.3832 | 0.468372 | 25.7203 |
| 15 | 9 | -1.38012 | 1.05115 | 18.8119 | 1.05314 | 15.1444 | 0.474004 | 22.0763 |
| 16 | 10 | -1.64434 | 1.05616 | 22.2762 | 1.06011 | 14.8529 | 0.472844 | 23.4327 |
| 17 | 10 | -1.41633 | 1.05581 | 19.1723 | 1.05981 | 14.9732 | 0.472772 | 24.7833 |
| 18 | 10 | -1.59412 | 1.05211 | 21.659 | 1.05595 | 14.3814 | 0.474285 | 22.4735 |
| 19 | 10 | -1.48988 | 1.05595 | 20.1026 | 1.05993 | 14.3149 | 0.477425 | 23.1472 |
| 20 | 9 | -1.37421 | 1.0526 | 18.7155 | 1.05463 | 15.0169 | 0.467627 | 21.6774 |
| 21 | 10 | -1.40289 | 1.05239 | 19.0796 | 1.05639 | 15.4992 | 0.471655 | 25.2788 |
| 22 | 10 | -1.46626 | 1.05199 | 19.8807 | 1.05599 | 14.6464 | 0.475406 | 20.9788 |
| 23 | 9 | -1.37214 | 1.05487 | 18.6392 | 1.05695 | 14.9783 | 0.472501 | 24.0701 |
| 24 | 9 | -1.19233 | 1.05439 | 16.3706 | 1.05645 | 14.5153 | 0.470821 | 22.5849 |
| 25 | 10 | -1.54071 | 1.05699 | 20.7931 | 1.06094 | 13.7581 | 0.473815 | 23.4935 |
| 26 | 10 | -1.64614 | 1.05104 | 22.4195 | 1.05499 | 14.9474 | 0.474633 | 22.2194 |
| 27 | 9 | -1.26362 | 1.05538 | 17.2547 | 1.05747 | 13.7713 | 0.475544 | 23.4014 |
| 28 | 9 | -1.31513 | 1.05304 | 17.9446 | 1.05509 | 14.3634 | 0.467037 | 21.823 |
| 29 | 10 | -1.43129 | 1.0536 | 19.3971 | 1.05755 | 14.8392 | 0.4714 | 22.0931 |
| 30 | 10 | -1.40277 | 1.05161 | 19.0818 | 1.05546 | 15.3533 | 0.470821 | 22.4945 |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Crossing | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| startup | ss_cold_bcs | 0 | none | 51.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.startup` |
| startup | ff_low_hot_wcs | 0 | none | 47.8 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.startup` |
| startup | ff_low_hot_bcs | 0 | none | 57.5 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.startup` |
| restart | ss_cold_bcs | 0 | none | 103.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.restart` |
| restart | ff_low_hot_wcs | 0 | none | 98.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.restart` |
| restart | ff_low_hot_bcs | 0 | none | 87.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.restart` |
| dropout | ss_cold_bcs | 0 | none | 108.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dropout --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.dropout` |
| dropout | ff_low_hot_wcs | 0 | none | 83.8 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dropout --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.dropout` |
| dropout | ff_low_hot_bcs | 0 | none | 80.1 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dropout --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.dropout` |
| brownout | ss_cold_bcs | 0 | none | 56.5 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.brownout` |
| brownout | ff_low_hot_wcs | 0 | none | 58.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.brownout` |
| brownout | ff_low_hot_bcs | 0 | none | 59.8 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.brownout` |
| fastramp | ss_cold_bcs | 0 | none | 14.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.fastramp` |
| fastramp | ff_low_hot_wcs | 0 | none | 10.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.fastramp` |
| fastramp | ff_low_hot_bcs | 0 | none | 13.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.fastramp` |
| pcas_start | ss_cold_bcs | 0 | none | 85.6 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml pcas_start --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.pcas_start` |
| pcas_start | ff_low_hot_wcs | 0 | none | 87.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml pcas_start --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.pcas_start` |
| pcas_start | ff_low_hot_bcs | 0 | none | 89.8 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml pcas_start --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.pcas_start` |
| psrr | ss_cold_bcs | 0 | none | 79.1 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.psrr` |
| psrr | ff_low_hot_wcs | 0 | none | 91.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.psrr` |
| psrr | ff_low_hot_bcs | 0 | none | 96.2 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.psrr` |
| stability | ss_cold_bcs | 0 | none | 144.1 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.stability` |
| stability | ff_low_hot_wcs | 0 | none | 150.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.stability` |
| stability | ff_low_hot_bcs | 0 | none | 144.2 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.stability` |
| trim | ss_cold_bcs | 0 | none | 164.7 | 5.49 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ss_cold_bcs --samples 30 --out build/signoff/crossings.ss_cold_bcs.trim` |
| trim | ff_low_hot_wcs | 0 | none | 147.5 | 4.92 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ff_low_hot_wcs --samples 30 --out build/signoff/crossings.ff_low_hot_wcs.trim` |
| trim | ff_low_hot_bcs | 0 | none | 163.9 | 5.46 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ff_low_hot_bcs --samples 30 --out build/signoff/crossings.ff_low_hot_bcs.trim` |
