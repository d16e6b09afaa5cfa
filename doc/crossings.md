# Crossings of the specification's ranges

The locked corners pair the slow process with the worst-case passives and HBT and the fast process with the highest supply. These runs cover the other pairings that the specification's ranges allow. Each block's shortest bench ran once at each crossing, and the trim bench ran 30 mismatch samples there.

The figures come from `python3 -m nair.crossings --samples 30 --record doc/crossings.md --cores 3`, which ran each bench with `signoff sim records/crossings.toml BENCH --corner CROSSING`.
The tree was at commit 7f60284, circuits/ as committed (sha256 f1d8e79142be) when the runs started, and at commit 33e0647, circuits/ as committed (sha256 f1d8e79142be) when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice 0fa6e2c6000c).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by the project".

**Result: failed, see the failures below.**

| Crossing | Process | AVDD (V) | Temperature (°C) | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| ss_cold_bcs | ss | 3 | 0 | bcs | bcs | bcs |
| ff_low_hot_wcs | ff | 3 | 70 | wcs | wcs | wcs |
| ff_low_hot_bcs | ff | 3 | 70 | bcs | bcs | bcs |

## Rows

Each cell holds the worst value at the crossing and its verdict against the limit. A locked row comes from signoff/nair.limits.toml, a project row from signoff/nair.toml and a crossings row from records/crossings.toml, which may add rows to these runs alone. A row held at the typical corner alone, or a stretch row, is judged for information and fails nothing.

| Row | File | Figure | Limit | Held at | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|---|---|---|---|
| tc_trimmed | locked | trim.tc_ppm | at most 40 ppm/°C | every corner | 14.9602 at sample 7, met | 16.364 at sample 12, met | 15.5516 at sample 26, met |
| vref_spread | locked | trim.vref_v | sigma/mean at most 0.01 | tt only | 0.00324633, met | 0.00342086, met | 0.00321753, met |
| psrr_100hz | locked | psrr.psrr_db | at least 40 dB | every corner | 68.2784, met | 68.3551, met | 68.1419, met |
| ripple | locked | ripple.vref_mvpp | at most 10 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| startup | locked | startup.error_pct | at most 1 % | every corner | 3.24002e-07, met | 6.89911e-05, met | 6.47624e-05, met |
| idd | locked | startup.idd_ua | at most 3 uA | tt only | 0.620496, met | 1.23444, met | 1.19752, met |
| tc_model | locked | model.tc_m2s_ppm | at most 20 ppm/°C | stretch | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| vref_typical | locked | startup.vref_v | at least 1.04, at most 1.12 V | tt only | 1.05418, met | 1.06795, met | 1.05162, met |
| vref | locked | startup.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| phase_margin | locked | stability.pm_deg | at least 60 deg | every corner | 84.8294, met | 85.7804, met | 85.254, met |
| restart | locked | restart.error_pct | at most 1 % | every corner | 4.33847e-06, met | 0.000187209, met | 0.000184431, met |
| model_agreement | locked | model.error_mv | at most 2 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| vref2_typical | locked | startup.vref2_v | at least 0.4, at most 0.65 V | tt only | 0.464291, met | 0.476822, met | 0.469474, met |
| vref2 | locked | startup.vref2_v | at least 0.38, at most 0.68 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| phase_margin2 | locked | stability.pm2_deg | at least 60 deg | every corner | 84.7594, met | 86.52, met | 86.1374, met |
| startup2 | locked | startup.error2_pct | at most 1 % | every corner | 1.29365e-05, met | 6.90942e-05, met | 6.59155e-05, met |
| restart2 | locked | restart.error2_pct | at most 1 % | every corner | 2.24438e-05, met | 0.000190423, met | 0.000188794, met |
| model_agreement2 | project | model.error2_mv | at most 2 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| psrr_operating_vref | project | psrr.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| psrr_operating_idd | project | psrr.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23444, met | 1.19752, met |
| ripple_window_vref | project | ripple.vref_v | at least 1.02, at most 1.14 V | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| ripple_window_idd | project | ripple.idd_ua | at least 0.3, at most 3 uA | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| stability_operating_vref | project | stability.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| stability_operating_idd | project | stability.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23444, met | 1.19752, met |
| restart_vref | project | restart.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| restart_idd | project | restart.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23447, met | 1.19754, met |
| restart_current_ratio | project | restart.idd_ratio | at least 0.98, at most 1.02 | every corner | 1, met | 1.00003, met | 1.00003, met |
| pcas_start | project | pcas_start.error_pct | at most 1 % | every corner | 0, met | 0, met | 0, met |
| pcas_start_vref | project | pcas_start.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05161, met |
| pcas_start_idd | project | pcas_start.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23443, met | 1.19751, met |
| pcas_start_hold | project | pcas_start.hold_pct | at most 1 % | every corner | 0.0841333, met | 0.182233, met | 0.182233, met |
| startup_overshoot | project | startup.overshoot_pct | at most 5 % | every corner | 0.0535208, met | 5.86163e-06, met | 9.24278e-06, met |
| fastramp_vref | project | fastramp.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| fastramp_idd | project | fastramp.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23444, met | 1.19751, met |
| fastramp_overshoot | project | fastramp.overshoot_pct | at most 5 % | every corner | 0.0536325, met | 9.47951e-06, met | 8.06576e-06, met |
| fastramp_error | project | fastramp.error_pct | at most 1 % | every corner | 9.82833e-07, met | 4.01858e-05, met | 3.63076e-05, met |
| fastramp_error2 | project | fastramp.error2_pct | at most 1 % | every corner | 1.78818e-05, met | 4.05591e-05, met | 3.73816e-05, met |
| tc2 | project | trim.tc2_ppm | at most 40 ppm/°C | every corner | 23.6314 at sample 16, met | 32.6558 at sample 12, met | 31.075 at sample 12, met |
| vref2_spread | project | trim.vref2_v | sigma/mean at most 0.01 | tt only | 0.00639136, met | 0.00651237, met | 0.00609218, met |
| vref2_level_typical | project | startup.vref2_v | at least 0.4452, at most 0.492 V | tt only | 0.464291, met | 0.476822, met | 0.469474, met |
| vref2_level | project | startup.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| psrr2 | project | psrr.psrr2_db | at least 40 dB | every corner | 57.2884, met | 66.2502, met | 66.461, met |
| ripple2 | project | ripple.vref2_mvpp | at most 10 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| overshoot2 | project | startup.overshoot2_pct | at most 5 % | every corner | 6.40863e-05, met | 5.81863e-06, met | 9.41233e-06, met |
| startup_vref2_ceiling | project | startup.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| restart_vref2_ceiling | project | restart.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.477624, met | 0.470284, met |
| fastramp_vref2_ceiling | project | fastramp.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| psrr_operating_vref2 | project | psrr.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| ripple_window_vref2 | project | ripple.vref2_v | at least 0.4311, at most 0.5061 V | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| stability_operating_vref2 | project | stability.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| restart_vref2 | project | restart.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476823, met | 0.469474, met |
| pcas_start_vref2 | project | pcas_start.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| fastramp_vref2 | project | fastramp.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| dropout_overshoot | project | dropout.overshoot_pct | at most 5 % | every corner | 0.0529774, met | -1.39755e-05, met | -1.15691e-05, met |
| dropout_overshoot2 | project | dropout.overshoot2_pct | at most 5 % | every corner | 4.01421e-05, met | -1.4155e-05, met | -1.17512e-05, met |
| dropout_error | project | dropout.error_pct | at most 1 % | every corner | 2.3755e-06, met | 2.58879e-05, met | 2.38148e-05, met |
| dropout_error2 | project | dropout.error2_pct | at most 1 % | every corner | 1.58989e-05, met | 2.63445e-05, met | 2.39143e-05, met |
| dropout_vref2_ceiling | project | dropout.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.476822, met | 0.469473, met |
| dropout_vref | project | dropout.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05161, met |
| dropout_vref2 | project | dropout.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469473, met |
| dropout_idd | project | dropout.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23443, met | 1.19751, met |
| brownout_overshoot | project | brownout.overshoot_pct | at most 5 % | every corner | 0.251153, met | 0.775337, met | 1.35723, met |
| brownout_overshoot2 | project | brownout.overshoot2_pct | at most 5 % | every corner | -8.3485e-06, met | 0.553634, met | 1.02773, met |
| brownout_shallow_overshoot | project | brownout.shallow_overshoot_pct | at most 5 % | every corner | 2.41256, met | 2.68904, met | 2.93569, met |
| brownout_shallow_overshoot2 | project | brownout.shallow_overshoot2_pct | at most 5 % | every corner | 5.07584, not met | 2.43953, met | 2.68853, met |
| brownout_error | project | brownout.error_pct | at most 1 % | every corner | 2.98062e-06, met | 0.000185282, met | 0.000185741, met |
| brownout_error2 | project | brownout.error2_pct | at most 1 % | every corner | 0.000100056, met | 0.000188557, met | 0.000189916, met |
| brownout_vref2_ceiling | project | brownout.vref2_peak_v | at most 1.32 V | every corner | 0.487858, met | 0.488455, met | 0.482096, met |
| brownout_vref | project | brownout.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| brownout_vref2 | project | brownout.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.46429, met | 0.476823, met | 0.469474, met |
| brownout_idd | project | brownout.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23447, met | 1.19754, met |
| fastramp_overshoot2 | project | fastramp.overshoot2_pct | at most 5 % | every corner | 3.27438e-05, met | 9.88016e-06, met | 8.1066e-06, met |
| restart_overshoot | project | restart.overshoot_pct | at most 5 % | every corner | 0.239619, met | 0.156901, met | 0.159233, met |
| restart_overshoot2 | project | restart.overshoot2_pct | at most 5 % | every corner | 3.13353e-05, met | 0.168154, met | 0.172538, met |
| pcas_start_overshoot | project | pcas_start.overshoot_pct | at most 5 % | every corner | 0.0531218, met | 0, met | 9.50918e-05, met |
| pcas_start_overshoot2 | project | pcas_start.overshoot2_pct | at most 5 % | every corner | 4.30764e-05, met | 2.09722e-05, met | 0, met |
| slowramp_vref | project | slowramp.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| slowramp_vref2 | project | slowramp.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476823, met | 0.469474, met |
| slowramp_idd | project | slowramp.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620497, met | 1.23447, met | 1.19754, met |
| slowramp_error | project | slowramp.error_pct | at most 1 % | every corner | 1.74624e-08, met | 1.29575e-06, met | 2.31237e-06, met |
| slowramp_error2 | project | slowramp.error2_pct | at most 1 % | every corner | 2.32321e-08, met | 1.38577e-06, met | 2.48628e-06, met |
| slowramp_overshoot | project | slowramp.overshoot_pct | at most 5 % | every corner | 0.120506, met | 0.0617165, met | 0.0628287, met |
| slowramp_overshoot2 | project | slowramp.overshoot2_pct | at most 5 % | every corner | 0.451498, met | 0.0565464, met | 0.0580254, met |
| slowramp_vref2_ceiling | project | slowramp.vref2_peak_v | at most 1.32 V | every corner | 0.466387, met | 0.477093, met | 0.469747, met |
| startup_current | project | slowramp.startup_na | at most 20 nA | every corner | 0.205123, met | 4.34979, met | 4.34979, met |
| dead_start_hold | project | dead_start.arm_held_v | at most 0.01 V | every corner | 2.05084e-08, met | 4.35006e-07, met | 4.35004e-07, met |
| dead_start_error | project | dead_start.error_pct | at most 1 % | every corner | 0, met | 9.36374e-05, met | 0, met |
| dead_start_error2 | project | dead_start.error2_pct | at most 1 % | every corner | 0.00486764, met | 2.09722e-05, met | 2.13005e-05, met |
| dead_start_vref | project | dead_start.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05161, met |
| dead_start_vref2 | project | dead_start.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469473, met |
| dead_start_idd | project | dead_start.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23443, met | 1.19751, met |
| dead_start_overshoot | project | dead_start.overshoot_pct | at most 5 % | every corner | 0.0538806, met | 0, met | 0, met |
| dead_start_overshoot2 | project | dead_start.overshoot2_pct | at most 5 % | every corner | 2.15382e-05, met | 0, met | 2.13005e-05, met |
| dead_start_vref2_ceiling | project | dead_start.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.476822, met | 0.469473, met |
| dead_start_pgate | project | dead_start.pgate_dead_v | at most 0.45 V | every corner | 0.206749, met | 0.181847, met | 0.185167, met |
| dead_start_pcas | project | dead_start.pcas_dead_v | at most 0.7 V | every corner | 0.433872, met | 0.349966, met | 0.354655, met |
| dead_start_kick | project | dead_start.kick_dead_v | at most 0.4 V | every corner | 0.0986789, met | 0.169035, met | 0.170976, met |

## Trim reach

The reach is met when every sample's code stays at least 2 codes inside 0 to 15.

| Crossing | Samples | Least code | Largest code | Margin to 0 | Margin to 15 | Reach |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 30 | 10 | 12 | 10 | 3 | met |
| ff_low_hot_wcs | 30 | 3 | 4 | 3 | 11 | met |
| ff_low_hot_bcs | 30 | 9 | 11 | 9 | 4 | met |

## Figures

### startup

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05161 |
| error_pct | 3.24002e-07 | 6.89911e-05 | 6.47624e-05 |
| idd_avg | -6.20496e-07 | -1.23444e-06 | -1.19752e-06 |
| idd_ua | 0.620496 | 1.23444 | 1.19752 |
| vref_peak | 1.05475 | 1.06795 | 1.05162 |
| overshoot_pct | 0.0535208 | 5.86163e-06 | 9.24278e-06 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| error2_pct | 1.29365e-05 | 6.90942e-05 | 6.59155e-05 |
| vref2_peak_v | 0.464291 | 0.476822 | 0.469474 |
| overshoot2_pct | 6.40863e-05 | 5.81863e-06 | 9.41233e-06 |
| vref2_at_500us | 0.461547 | 0.476822 | 0.469473 |
| error2_500us_pct | 0.591019 | 0.000106168 | 0.000101888 |

### restart

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.05418 | 1.06795 | 1.05161 |
| idd_before | -6.20496e-07 | -1.23443e-06 | -1.19751e-06 |
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| error_pct | 4.33847e-06 | 0.000187209 | 0.000184431 |
| idd_after | -6.20496e-07 | -1.23447e-06 | -1.19754e-06 |
| idd_ua | 0.620496 | 1.23447 | 1.19754 |
| idd_ratio | 1 | 1.00003 | 1.00003 |
| vref2_before | 0.464291 | 0.476822 | 0.469473 |
| vref2_v | 0.464291 | 0.476823 | 0.469474 |
| error2_pct | 2.24438e-05 | 0.000190423 | 0.000188794 |
| vref2_peak_v | 0.464291 | 0.477624 | 0.470284 |
| vref_peak | 1.05671 | 1.06962 | 1.05329 |
| overshoot_pct | 0.239619 | 0.156901 | 0.159233 |
| vref2_peak | 0.464291 | 0.477624 | 0.470284 |
| overshoot2_pct | 3.13353e-05 | 0.168154 | 0.172538 |

### dropout

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.05418 | 1.06795 | 1.05161 |
| vref2_before | 0.464291 | 0.476822 | 0.469473 |
| vref_peak1 | 1.05474 | 1.06795 | 1.05161 |
| vref_peak2 | 1.05474 | 1.06795 | 1.05161 |
| vref_peak3 | 1.05474 | 1.06795 | 1.05161 |
| overshoot_pct | 0.0529774 | -1.39755e-05 | -1.15691e-05 |
| vref2_peak1 | 0.461797 | 0.476822 | 0.469473 |
| vref2_peak2 | 0.46112 | 0.476822 | 0.469473 |
| vref2_peak3 | 0.464291 | 0.476822 | 0.469473 |
| overshoot2_pct | 4.01421e-05 | -1.4155e-05 | -1.17512e-05 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05161 |
| error_pct | 2.3755e-06 | 2.58879e-05 | 2.38148e-05 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| error2_pct | 1.58989e-05 | 2.63445e-05 | 2.39143e-05 |
| vref2_500us1 | 0.46175 | 0.476822 | 0.469473 |
| vref2_500us2 | 0.461062 | 0.476822 | 0.469473 |
| vref2_500us3 | 0.460977 | 0.476822 | 0.469473 |
| error2_500us_pct | 0.713831 | 6.83603e-05 | 6.383e-05 |
| vref2_peak_v | 0.464291 | 0.476822 | 0.469473 |
| vref_v | 1.05418 | 1.06795 | 1.05161 |
| vref2_v | 0.464291 | 0.476822 | 0.469473 |
| idd_avg | -6.20496e-07 | -1.23443e-06 | -1.19751e-06 |
| idd_ua | 0.620496 | 1.23443 | 1.19751 |

### brownout

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.05418 | 1.06795 | 1.05161 |
| vref2_before | 0.464291 | 0.476822 | 0.469473 |
| vref_peak1 | 1.05683 | 1.07623 | 1.06589 |
| vref_peak2 | 1.0547 | 1.07012 | 1.05229 |
| vref_peak3 | 1.07939 | 1.09667 | 1.08249 |
| vref_peak4 | 1.07961 | 1.08845 | 1.07373 |
| overshoot_pct | 0.251153 | 0.775337 | 1.35723 |
| shallow_overshoot_pct | 2.41256 | 2.68904 | 2.93569 |
| vref2_peak1 | 0.464291 | 0.479462 | 0.474298 |
| vref2_peak2 | 0.464291 | 0.476823 | 0.469488 |
| vref2_peak3 | 0.484871 | 0.488455 | 0.482096 |
| vref2_peak4 | 0.487858 | 0.485119 | 0.478502 |
| overshoot2_pct | -8.3485e-06 | 0.553634 | 1.02773 |
| shallow_overshoot2_pct | 5.07584 | 2.43953 | 2.68853 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05162 |
| error_pct | 2.98062e-06 | 0.000185282 | 0.000185741 |
| vref2_at_1ms | 0.46429 | 0.476823 | 0.469474 |
| error2_pct | 0.000100056 | 0.000188557 | 0.000189916 |
| vref_peak_v | 1.07961 | 1.09667 | 1.08249 |
| vref2_peak_v | 0.487858 | 0.488455 | 0.482096 |
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.46429 | 0.476823 | 0.469474 |
| idd_avg | -6.20496e-07 | -1.23447e-06 | -1.19754e-06 |
| idd_ua | 0.620496 | 1.23447 | 1.19754 |

### fastramp

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05161 |
| error_pct | 9.82833e-07 | 4.01858e-05 | 3.63076e-05 |
| vref_peak | 1.05475 | 1.06795 | 1.05162 |
| overshoot_pct | 0.0536325 | 9.47951e-06 | 8.06576e-06 |
| idd_avg | -6.20497e-07 | -1.23444e-06 | -1.19751e-06 |
| idd_ua | 0.620496 | 1.23444 | 1.19751 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| error2_pct | 1.78818e-05 | 4.05591e-05 | 3.73816e-05 |
| vref2_peak_v | 0.464291 | 0.476822 | 0.469474 |
| overshoot2_pct | 3.27438e-05 | 9.88016e-06 | 8.1066e-06 |
| vref2_at_500us | 0.461054 | 0.476822 | 0.469473 |
| error2_500us_pct | 0.697171 | 7.93396e-05 | 7.4129e-05 |

### slowramp

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.464291 | 0.476823 | 0.469474 |
| idd_ua | 0.620497 | 1.23447 | 1.19754 |
| startup_na | 0.205123 | 4.34979 | 4.34979 |
| error_pct | 1.74624e-08 | 1.29575e-06 | 2.31237e-06 |
| error2_pct | 2.32321e-08 | 1.38577e-06 | 2.48628e-06 |
| error_500us_pct | 2.15457e-07 | 1.09683e-06 | 2.91566e-06 |
| error2_500us_pct | 2.77287e-05 | 1.06605e-06 | 2.80179e-06 |
| overshoot_pct | 0.120506 | 0.0617165 | 0.0628287 |
| overshoot2_pct | 0.451498 | 0.0565464 | 0.0580254 |
| vref2_peak_v | 0.466387 | 0.477093 | 0.469747 |

### pcas_start

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| pcas_held_v | 2.99748 | 2.99453 | 2.99453 |
| vdd_v | 3 | 3 | 3 |
| hold_pct | 0.0841333 | 0.182233 | 0.182233 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05161 |
| vref_v | 1.05418 | 1.06795 | 1.05161 |
| error_pct | 0 | 0 | 0 |
| overshoot_pct | 0.0531218 | 0 | 9.50918e-05 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| error2_pct | 0 | 4.19443e-05 | 4.26009e-05 |
| overshoot2_pct | 4.30764e-05 | 2.09722e-05 | 0 |
| idd_ua | 0.620496 | 1.23443 | 1.19751 |

### dead_start

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| arm_held_v | 2.05084e-08 | 4.35006e-07 | 4.35004e-07 |
| pgate_dead_v | 0.206749 | 0.181847 | 0.185167 |
| pcas_dead_v | 0.433872 | 0.349966 | 0.354655 |
| kick_dead_v | 0.0986789 | 0.169035 | 0.170976 |
| budget_ms | 1.5 | 1.5 | 1.5 |
| vref_v | 1.05418 | 1.06795 | 1.05161 |
| vref2_v | 0.464291 | 0.476822 | 0.469473 |
| error_pct | 0 | 9.36374e-05 | 0 |
| error2_pct | 0.00486764 | 2.09722e-05 | 2.13005e-05 |
| overshoot_pct | 0.0538806 | 0 | 0 |
| overshoot2_pct | 2.15382e-05 | 0 | 2.13005e-05 |
| vref2_peak_v | 0.464291 | 0.476822 | 0.469473 |
| startup_na | 0.205131 | 4.34985 | 4.34985 |
| idd_ua | 0.620496 | 1.23443 | 1.19751 |

### psrr

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| idd_ua | 0.620496 | 1.23444 | 1.19752 |
| vref_db | -68.2784 | -68.3551 | -68.1419 |
| vraw_db | -68.2782 | -68.3529 | -68.1398 |
| vref2_db | -57.2884 | -66.2502 | -66.461 |
| psrr_db | 68.2784 | 68.3551 | 68.1419 |
| psrr_core_db | 68.2782 | 68.3529 | 68.1398 |
| psrr2_db | 57.2884 | 66.2502 | 66.461 |

### stability

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| idd_ua | 0.620496 | 1.23444 | 1.19752 |
| ugf2_hz | 26293.6 | 30228.8 | 33263.9 |
| phase2_deg | -95.2406 | -93.48 | -93.8626 |
| dc_gain2_db | 61.194 | 59.9766 | 59.8962 |
| pm2_deg | 84.7594 | 86.52 | 86.1374 |
| ugf_hz | 57284.9 | 58919.3 | 67452.8 |
| phase_deg | -95.1706 | -94.2196 | -94.746 |
| dc_gain_db | 64.9013 | 62.9694 | 62.9004 |
| pm_deg | 84.8294 | 85.7804 | 85.254 |

### trim at ss_cold_bcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 11 | -1.77211 | 1.05304 | 24.1869 | 1.05871 | 13.41 | 0.464601 | 19.0976 |
| 2 | 10 | -1.61552 | 1.05319 | 21.9582 | 1.05712 | 14.5005 | 0.46289 | 17.4001 |
| 3 | 11 | -1.82044 | 1.05514 | 24.8585 | 1.0608 | 13.8537 | 0.471386 | 18.1736 |
| 4 | 11 | -1.72215 | 1.0553 | 23.4186 | 1.06101 | 14.056 | 0.464964 | 14.2627 |
| 5 | 11 | -1.65633 | 1.05607 | 22.4726 | 1.06181 | 14.7098 | 0.468478 | 19.3898 |
| 6 | 11 | -1.83911 | 1.05287 | 25.18 | 1.05849 | 14.1026 | 0.468961 | 19.5802 |
| 7 | 10 | -1.64584 | 1.04865 | 22.4804 | 1.05256 | 14.9602 | 0.462384 | 19.2194 |
| 8 | 12 | -2.0585 | 1.05428 | 28.5922 | 1.06173 | 13.8219 | 0.469816 | 19.2533 |
| 9 | 12 | -1.93952 | 1.05734 | 26.673 | 1.06471 | 14.0214 | 0.469803 | 17.0439 |
| 10 | 12 | -2.05013 | 1.06015 | 28.3277 | 1.0675 | 13.6521 | 0.46672 | 15.8007 |
| 11 | 11 | -1.71921 | 1.05301 | 23.4312 | 1.05881 | 14.127 | 0.462555 | 13.9256 |
| 12 | 11 | -1.7932 | 1.04906 | 24.5808 | 1.05479 | 13.6605 | 0.463834 | 13.9384 |
| 13 | 11 | -1.75226 | 1.05584 | 23.8353 | 1.06151 | 13.7556 | 0.467348 | 15.1115 |
| 14 | 12 | -2.00022 | 1.05348 | 27.6739 | 1.06096 | 13.7982 | 0.465316 | 18.1141 |
| 15 | 12 | -2.05054 | 1.05476 | 28.4513 | 1.06202 | 13.7663 | 0.466883 | 14.3389 |
| 16 | 12 | -2.06859 | 1.05707 | 28.6642 | 1.06439 | 13.8834 | 0.469382 | 23.6314 |
| 17 | 11 | -1.75552 | 1.05784 | 23.836 | 1.06367 | 13.6244 | 0.468289 | 17.6545 |
| 18 | 11 | -1.66659 | 1.05625 | 22.616 | 1.06187 | 14.6128 | 0.470184 | 15.6619 |
| 19 | 11 | -1.66812 | 1.05285 | 22.7136 | 1.05845 | 14.5069 | 0.467067 | 16.9935 |
| 20 | 11 | -1.86369 | 1.05486 | 25.5128 | 1.06051 | 14.3624 | 0.46768 | 22.5232 |
| 21 | 11 | -1.65776 | 1.05162 | 22.5873 | 1.05731 | 14.7895 | 0.466929 | 16.0753 |
| 22 | 12 | -2.01702 | 1.05818 | 27.7961 | 1.06547 | 13.6957 | 0.465247 | 14.2636 |
| 23 | 11 | -1.89023 | 1.05515 | 25.9111 | 1.06087 | 14.6489 | 0.469588 | 18.0344 |
| 24 | 12 | -2.04683 | 1.05094 | 28.5039 | 1.0583 | 13.7567 | 0.46512 | 14.4313 |
| 25 | 12 | -1.97181 | 1.05802 | 27.1309 | 1.06535 | 13.9353 | 0.472014 | 15.6954 |
| 26 | 11 | -1.76747 | 1.04905 | 24.21 | 1.0546 | 13.6548 | 0.461324 | 15.6846 |
| 27 | 12 | -1.97686 | 1.05116 | 27.3879 | 1.05841 | 13.9096 | 0.472592 | 17.0683 |
| 28 | 12 | -2.05908 | 1.053 | 28.6534 | 1.0604 | 13.8554 | 0.465567 | 15.6825 |
| 29 | 12 | -1.99751 | 1.05089 | 27.7536 | 1.05821 | 13.4948 | 0.465415 | 15.3735 |
| 30 | 11 | -1.82412 | 1.05078 | 25.0022 | 1.05653 | 13.9896 | 0.463485 | 16.4739 |

### trim at ff_low_hot_wcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 3 | 0.733252 | 1.06571 | 38.2962 | 1.05244 | 16.2298 | 0.468252 | 25.3674 |
| 2 | 3 | 0.891687 | 1.06586 | 41.2367 | 1.05231 | 14.3365 | 0.467449 | 23.2159 |
| 3 | 4 | 0.689776 | 1.06784 | 37.2549 | 1.05792 | 15.7616 | 0.476658 | 21.6499 |
| 4 | 3 | 0.78804 | 1.06799 | 39.4228 | 1.05482 | 15.7329 | 0.468932 | 22.3799 |
| 5 | 3 | 0.851866 | 1.06878 | 40.4544 | 1.05561 | 14.9201 | 0.472136 | 26.4837 |
| 6 | 4 | 0.671246 | 1.06553 | 37.201 | 1.05559 | 15.7978 | 0.474166 | 21.7405 |
| 7 | 3 | 0.873431 | 1.06123 | 41.2318 | 1.04789 | 14.7747 | 0.466898 | 21.9057 |
| 8 | 4 | 0.448059 | 1.06698 | 33.3216 | 1.05714 | 14.223 | 0.474258 | 23.7874 |
| 9 | 4 | 0.567154 | 1.07008 | 34.9867 | 1.06014 | 14.3984 | 0.474335 | 22.6547 |
| 10 | 4 | 0.446428 | 1.07295 | 32.9596 | 1.06276 | 14.1976 | 0.471222 | 21.5628 |
| 11 | 3 | 0.790588 | 1.0657 | 39.4395 | 1.0525 | 15.4974 | 0.466558 | 23.8625 |
| 12 | 4 | 0.714201 | 1.06169 | 37.9792 | 1.05164 | 16.364 | 0.469452 | 32.6558 |
| 13 | 3 | 0.754312 | 1.06855 | 38.6993 | 1.05506 | 15.9856 | 0.471116 | 21.8463 |
| 14 | 4 | 0.509579 | 1.06616 | 34.5752 | 1.05643 | 14.3322 | 0.469856 | 21.4645 |
| 15 | 4 | 0.460435 | 1.06747 | 33.5238 | 1.057 | 14.0015 | 0.47147 | 25.5767 |
| 16 | 4 | 0.437778 | 1.06984 | 33.1111 | 1.05991 | 14.2855 | 0.473706 | 29.2106 |
| 17 | 3 | 0.759412 | 1.07054 | 38.7361 | 1.05754 | 16.0467 | 0.472125 | 24.3691 |
| 18 | 3 | 0.841282 | 1.06896 | 40.2256 | 1.05556 | 14.9139 | 0.474097 | 23.772 |
| 19 | 3 | 0.837326 | 1.06548 | 40.2275 | 1.0519 | 15.085 | 0.470611 | 22.6055 |
| 20 | 4 | 0.645579 | 1.06758 | 36.6338 | 1.05742 | 15.5546 | 0.47265 | 24.5446 |
| 21 | 3 | 0.853221 | 1.06426 | 40.7154 | 1.05075 | 14.8116 | 0.470567 | 21.5322 |
| 22 | 4 | 0.490215 | 1.07093 | 34.15 | 1.06066 | 14.1211 | 0.469921 | 25.8504 |
| 23 | 4 | 0.617461 | 1.06788 | 36.2364 | 1.05786 | 15.3756 | 0.47491 | 22.758 |
| 24 | 4 | 0.458741 | 1.06363 | 33.5899 | 1.0537 | 14.0646 | 0.469871 | 25.6878 |
| 25 | 4 | 0.52849 | 1.07079 | 34.5646 | 1.06068 | 14.2717 | 0.476588 | 21.8005 |
| 26 | 3 | 0.742919 | 1.06168 | 38.6512 | 1.04811 | 16.2017 | 0.465186 | 22.613 |
| 27 | 4 | 0.541802 | 1.06382 | 35.0011 | 1.05369 | 14.4643 | 0.476965 | 21.1558 |
| 28 | 4 | 0.454516 | 1.06567 | 33.358 | 1.05563 | 14.1564 | 0.470149 | 23.1718 |
| 29 | 4 | 0.514624 | 1.06354 | 34.3501 | 1.05333 | 14.0556 | 0.469947 | 23.6072 |
| 30 | 4 | 0.682402 | 1.06344 | 37.4536 | 1.05376 | 15.8654 | 0.4689 | 24.7026 |

### trim at ff_low_hot_bcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 10 | -1.4013 | 1.05151 | 19.0626 | 1.05541 | 15.265 | 0.469602 | 21.7187 |
| 2 | 9 | -1.24289 | 1.05166 | 17.0567 | 1.05368 | 14.022 | 0.468076 | 23.7824 |
| 3 | 10 | -1.44565 | 1.05364 | 19.576 | 1.05761 | 14.5871 | 0.476517 | 21.794 |
| 4 | 9 | -1.34726 | 1.05379 | 18.3487 | 1.05581 | 14.7543 | 0.469382 | 23.2489 |
| 5 | 9 | -1.28334 | 1.05458 | 17.5212 | 1.05665 | 14.034 | 0.472608 | 25.6061 |
| 6 | 10 | -1.4635 | 1.05133 | 19.8557 | 1.05525 | 14.6328 | 0.474012 | 22.882 |
| 7 | 9 | -1.26065 | 1.04704 | 17.366 | 1.04901 | 14.0593 | 0.467411 | 21.8268 |
| 8 | 11 | -1.68721 | 1.05278 | 22.9569 | 1.05851 | 14.9983 | 0.474879 | 22.3106 |
| 9 | 10 | -1.56867 | 1.05588 | 21.2192 | 1.05975 | 14.0691 | 0.474159 | 23.7972 |
| 10 | 11 | -1.68992 | 1.05875 | 22.8707 | 1.06442 | 14.7358 | 0.471977 | 23.0011 |
| 11 | 9 | -1.34434 | 1.05151 | 18.3451 | 1.05364 | 14.784 | 0.467079 | 24.4719 |
| 12 | 10 | -1.41985 | 1.0475 | 19.3646 | 1.05144 | 15.0091 | 0.469361 | 31.075 |
| 13 | 9 | -1.38072 | 1.05435 | 18.7565 | 1.05628 | 15.0299 | 0.47167 | 22.5811 |
| 14 | 10 | -1.62508 | 1.05196 | 22.0831 | 1.05588 | 14.7735 | 0.469604 | 22.6825 |
| 15 | 11 | -1.67483 | 1.05327 | 22.7686 | 1.05898 | 15.0937 | 0.472377 | 26.981 |
| 16 | 11 | -1.69825 | 1.05564 | 23.0496 | 1.06129 | 14.9003 | 0.474331 | 27.5116 |
| 17 | 9 | -1.37651 | 1.05634 | 18.6695 | 1.05842 | 15.053 | 0.472523 | 23.5293 |
| 18 | 9 | -1.29425 | 1.05476 | 17.6558 | 1.05677 | 14.0996 | 0.474647 | 23.1279 |
| 19 | 9 | -1.29682 | 1.05128 | 17.7431 | 1.05326 | 14.2024 | 0.471226 | 21.8828 |
| 20 | 10 | -1.48989 | 1.05338 | 20.1483 | 1.05727 | 14.3201 | 0.472582 | 25.8915 |
| 21 | 9 | -1.28151 | 1.05007 | 17.5796 | 1.05211 | 14.0543 | 0.471187 | 21.305 |
| 22 | 10 | -1.64544 | 1.05673 | 22.2708 | 1.06068 | 14.9732 | 0.46993 | 24.3493 |
| 23 | 10 | -1.51792 | 1.05368 | 20.5313 | 1.05766 | 14.1238 | 0.47482 | 21.5012 |
| 24 | 11 | -1.67596 | 1.04943 | 22.8689 | 1.05506 | 15.1949 | 0.470495 | 27.346 |
| 25 | 10 | -1.60726 | 1.05659 | 21.7424 | 1.0605 | 14.4636 | 0.476504 | 22.2701 |
| 26 | 10 | -1.39104 | 1.04749 | 19.0056 | 1.05127 | 15.5516 | 0.466631 | 26.5683 |
| 27 | 10 | -1.59332 | 1.04962 | 21.6871 | 1.05348 | 14.4657 | 0.476873 | 22.3009 |
| 28 | 11 | -1.68058 | 1.05147 | 22.8939 | 1.05713 | 14.9825 | 0.470835 | 24.7689 |
| 29 | 10 | -1.61985 | 1.04934 | 22.0798 | 1.05318 | 14.7207 | 0.469879 | 22.3376 |
| 30 | 10 | -1.45235 | 1.04925 | 19.7527 | 1.05316 | 14.7665 | 0.468629 | 23.4958 |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Crossing | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| startup | ss_cold_bcs | 0 | none | 57.4 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.startup` |
| startup | ff_low_hot_wcs | 0 | none | 56.9 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.startup` |
| startup | ff_low_hot_bcs | 0 | none | 56.5 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.startup` |
| restart | ss_cold_bcs | 0 | none | 89.4 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.restart` |
| restart | ff_low_hot_wcs | 0 | none | 84.5 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.restart` |
| restart | ff_low_hot_bcs | 0 | none | 83.1 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.restart` |
| dropout | ss_cold_bcs | 0 | none | 110.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dropout --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.dropout` |
| dropout | ff_low_hot_wcs | 0 | none | 104.2 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dropout --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.dropout` |
| dropout | ff_low_hot_bcs | 0 | none | 106.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dropout --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.dropout` |
| brownout | ss_cold_bcs | 1 | brownout_shallow_overshoot2 missed | 93.6 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.brownout` |
| brownout | ff_low_hot_wcs | 0 | none | 85.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.brownout` |
| brownout | ff_low_hot_bcs | 0 | none | 87.8 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.brownout` |
| fastramp | ss_cold_bcs | 0 | none | 14.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.fastramp` |
| fastramp | ff_low_hot_wcs | 0 | none | 13.6 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.fastramp` |
| fastramp | ff_low_hot_bcs | 0 | none | 14.2 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.fastramp` |
| slowramp | ss_cold_bcs | 0 | none | 21.9 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml slowramp --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.slowramp` |
| slowramp | ff_low_hot_wcs | 0 | none | 21.5 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml slowramp --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.slowramp` |
| slowramp | ff_low_hot_bcs | 0 | none | 21.5 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml slowramp --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.slowramp` |
| pcas_start | ss_cold_bcs | 0 | none | 111.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml pcas_start --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.pcas_start` |
| pcas_start | ff_low_hot_wcs | 0 | none | 111.9 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml pcas_start --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.pcas_start` |
| pcas_start | ff_low_hot_bcs | 0 | none | 110.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml pcas_start --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.pcas_start` |
| dead_start | ss_cold_bcs | 0 | none | 58.2 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dead_start --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.dead_start` |
| dead_start | ff_low_hot_wcs | 0 | none | 54.6 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dead_start --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.dead_start` |
| dead_start | ff_low_hot_bcs | 0 | none | 54.8 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dead_start --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.dead_start` |
| psrr | ss_cold_bcs | 0 | none | 95.9 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.psrr` |
| psrr | ff_low_hot_wcs | 0 | none | 95.6 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.psrr` |
| psrr | ff_low_hot_bcs | 0 | none | 94.2 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.psrr` |
| stability | ss_cold_bcs | 0 | none | 152.2 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.stability` |
| stability | ff_low_hot_wcs | 0 | none | 148.4 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.stability` |
| stability | ff_low_hot_bcs | 0 | none | 148.6 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.stability` |
| trim | ss_cold_bcs | 0 | none | 197.1 | 6.57 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ss_cold_bcs --samples 30 --out build/signoff/crossings.ss_cold_bcs.trim` |
| trim | ff_low_hot_wcs | 0 | none | 176.1 | 5.87 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ff_low_hot_wcs --samples 30 --out build/signoff/crossings.ff_low_hot_wcs.trim` |
| trim | ff_low_hot_bcs | 0 | none | 177.2 | 5.91 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ff_low_hot_bcs --samples 30 --out build/signoff/crossings.ff_low_hot_bcs.trim` |

## Failures

- the tree changed while the runs went on, so the runs may not share one circuit
- row brownout_shallow_overshoot2 is not met at ss_cold_bcs: 5.07584 against at most 5 %
