# Crossings of the specification's ranges

The locked corners pair the slow process with the worst-case passives and HBT and the fast process with the highest supply. These runs cover the other pairings that the specification's ranges allow. Each block's shortest bench ran once at each crossing, and the trim bench ran 30 mismatch samples there.

The figures come from `python3 -m nair.crossings --samples 30 --record doc/crossings.md --cores 2`, which ran each bench with `signoff sim records/crossings.toml BENCH --corner CROSSING`.
The tree was at commit 6eaa1e6, circuits/ as committed (sha256 2b7630fc2936) when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice 21750822109e).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by the project".

**Result: every row that holds at every corner is met, and so is the trim reach.**

| Crossing | Process | AVDD (V) | Temperature (°C) | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| ss_cold_bcs | ss | 3 | 0 | bcs | bcs | bcs |
| ff_low_hot_wcs | ff | 3 | 70 | wcs | wcs | wcs |
| ff_low_hot_bcs | ff | 3 | 70 | bcs | bcs | bcs |

## Rows

Each cell holds the worst value at the crossing and its verdict against the limit. A locked row comes from signoff/nair.limits.toml, a project row from signoff/nair.toml and a crossings row from records/crossings.toml, which may add rows to these runs alone. A row held at the typical corner alone, or a stretch row, is judged for information and fails nothing.

| Row | File | Figure | Limit | Held at | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|---|---|---|---|
| tc_trimmed | locked | trim.tc_ppm | at most 40 ppm/°C | every corner | 14.8248 at sample 17, met | 16.8236 at sample 8, met | 15.2987 at sample 23, met |
| vref_spread | locked | trim.vref_v | sigma/mean at most 0.01 | tt only | 0.00257397, met | 0.00316391, met | 0.00282288, met |
| psrr_100hz | locked | psrr.psrr_db | at least 40 dB | every corner | 67.3929, met | 69.9459, met | 68.5049, met |
| ripple | locked | ripple.vref_mvpp | at most 10 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| startup | locked | startup.error_pct | at most 1 % | every corner | 4.63947e-06, met | 5.77886e-05, met | 5.30628e-05, met |
| idd | locked | startup.idd_ua | at most 3 uA | tt only | 0.620496, met | 1.23443, met | 1.19751, met |
| tc_model | locked | model.tc_m2s_ppm | at most 20 ppm/°C | stretch | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| vref_typical | locked | startup.vref_v | at least 1.04, at most 1.12 V | tt only | 1.05418, met | 1.06795, met | 1.05162, met |
| vref | locked | startup.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| phase_margin | locked | stability.pm_deg | at least 60 deg | every corner | 84.8456, met | 85.7684, met | 85.2515, met |
| restart | locked | restart.error_pct | at most 1 % | every corner | 3.43371e-06, met | 0.000165469, met | 0.000162557, met |
| model_agreement | locked | model.error_mv | at most 2 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| vref2_typical | locked | startup.vref2_v | at least 0.4, at most 0.65 V | tt only | 0.464291, met | 0.476822, met | 0.469474, met |
| vref2 | locked | startup.vref2_v | at least 0.38, at most 0.68 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| phase_margin2 | locked | stability.pm2_deg | at least 60 deg | every corner | 84.7616, met | 86.5177, met | 86.1371, met |
| startup2 | locked | startup.error2_pct | at most 1 % | every corner | 2.14255e-05, met | 5.79235e-05, met | 5.40269e-05, met |
| restart2 | locked | restart.error2_pct | at most 1 % | every corner | 1.87237e-05, met | 0.000168839, met | 0.000166964, met |
| model_agreement2 | project | model.error2_mv | at most 2 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| psrr_operating_vref | project | psrr.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| psrr_operating_idd | project | psrr.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23443, met | 1.19751, met |
| ripple_window_vref | project | ripple.vref_v | at least 1.02, at most 1.14 V | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| ripple_window_idd | project | ripple.idd_ua | at least 0.3, at most 3 uA | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| stability_operating_vref | project | stability.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| stability_operating_idd | project | stability.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23443, met | 1.19751, met |
| restart_vref | project | restart.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| restart_idd | project | restart.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23445, met | 1.19753, met |
| restart_current_ratio | project | restart.idd_ratio | at least 0.98, at most 1.02 | every corner | 1, met | 1.00003, met | 1.00003, met |
| pcas_start | project | pcas_start.error_pct | at most 1 % | every corner | 0, met | 0, met | 9.50917e-05, met |
| pcas_start_vref | project | pcas_start.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| pcas_start_idd | project | pcas_start.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23442, met | 1.1975, met |
| pcas_start_hold | project | pcas_start.hold_pct | at most 1 % | every corner | 0.0667667, met | 0.0650667, met | 0.0649, met |
| startup_overshoot | project | startup.overshoot_pct | at most 5 % | every corner | 0.0519839, met | 5.70347e-06, met | 5.31125e-06, met |
| fastramp_vref | project | fastramp.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| fastramp_idd | project | fastramp.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23443, met | 1.1975, met |
| fastramp_overshoot | project | fastramp.overshoot_pct | at most 5 % | every corner | 0.0537751, met | 8.51758e-06, met | 8.19932e-06, met |
| fastramp_error | project | fastramp.error_pct | at most 1 % | every corner | 3.92242e-06, met | 3.86536e-05, met | 3.91297e-05, met |
| fastramp_error2 | project | fastramp.error2_pct | at most 1 % | every corner | 6.86701e-05, met | 3.92634e-05, met | 4.0171e-05, met |
| tc2 | project | trim.tc2_ppm | at most 40 ppm/°C | every corner | 25.4523 at sample 1, met | 30.0352 at sample 12, met | 29.3953 at sample 3, met |
| vref2_spread | project | trim.vref2_v | sigma/mean at most 0.01 | tt only | 0.00439654, met | 0.00501062, met | 0.00448509, met |
| vref2_level_typical | project | startup.vref2_v | at least 0.4452, at most 0.492 V | tt only | 0.464291, met | 0.476822, met | 0.469474, met |
| vref2_level | project | startup.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| psrr2 | project | psrr.psrr2_db | at least 40 dB | every corner | 56.2085, met | 66.2148, met | 66.4545, met |
| ripple2 | project | ripple.vref2_mvpp | at most 10 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| overshoot2 | project | startup.overshoot2_pct | at most 5 % | every corner | 5.38057e-05, met | 5.75973e-06, met | 5.42459e-06, met |
| startup_vref2_ceiling | project | startup.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.476823, met | 0.469474, met |
| restart_vref2_ceiling | project | restart.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.477628, met | 0.470288, met |
| fastramp_vref2_ceiling | project | fastramp.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| psrr_operating_vref2 | project | psrr.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476823, met | 0.469474, met |
| ripple_window_vref2 | project | ripple.vref2_v | at least 0.4311, at most 0.5061 V | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| stability_operating_vref2 | project | stability.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476823, met | 0.469474, met |
| restart_vref2 | project | restart.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476823, met | 0.469474, met |
| pcas_start_vref2 | project | pcas_start.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| fastramp_vref2 | project | fastramp.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| dropout_overshoot | project | dropout.overshoot_pct | at most 5 % | every corner | 0.0528034, met | -1.31323e-05, met | -1.27514e-05, met |
| dropout_overshoot2 | project | dropout.overshoot2_pct | at most 5 % | every corner | 6.73672e-05, met | -1.25966e-05, met | -1.25359e-05, met |
| dropout_error | project | dropout.error_pct | at most 1 % | every corner | 3.3632e-07, met | 2.64575e-05, met | 2.63061e-05, met |
| dropout_error2 | project | dropout.error2_pct | at most 1 % | every corner | 1.13583e-05, met | 2.60457e-05, met | 2.63184e-05, met |
| dropout_vref2_ceiling | project | dropout.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| dropout_vref | project | dropout.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05161, met |
| dropout_vref2 | project | dropout.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469473, met |
| dropout_idd | project | dropout.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23442, met | 1.1975, met |
| brownout_overshoot | project | brownout.overshoot_pct | at most 5 % | every corner | 0.279669, met | 0.808183, met | 1.39167, met |
| brownout_overshoot2 | project | brownout.overshoot2_pct | at most 5 % | every corner | 0.145622, met | 0.58375, met | 1.06765, met |
| brownout_error | project | brownout.error_pct | at most 1 % | every corner | 1.03854e-06, met | 0.000165307, met | 0.000163367, met |
| brownout_error2 | project | brownout.error2_pct | at most 1 % | every corner | 4.99318e-05, met | 0.000168646, met | 0.00016751, met |
| brownout_vref2_ceiling | project | brownout.vref2_peak_v | at most 1.32 V | every corner | 0.464967, met | 0.479606, met | 0.474486, met |
| brownout_vref | project | brownout.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| brownout_vref2 | project | brownout.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476823, met | 0.469474, met |
| brownout_idd | project | brownout.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23445, met | 1.19753, met |
| fastramp_overshoot2 | project | fastramp.overshoot2_pct | at most 5 % | every corner | 8.46443e-06, met | 8.90082e-06, met | 8.04485e-06, met |
| restart_overshoot | project | restart.overshoot_pct | at most 5 % | every corner | 0.0443082, met | 0.156204, met | 0.158574, met |
| restart_overshoot2 | project | restart.overshoot2_pct | at most 5 % | every corner | 6.62168e-05, met | 0.168961, met | 0.173576, met |
| pcas_start_overshoot | project | pcas_start.overshoot_pct | at most 5 % | every corner | 0.0532166, met | 0, met | 0, met |
| pcas_start_overshoot2 | project | pcas_start.overshoot2_pct | at most 5 % | every corner | 6.46147e-05, met | 0, met | 2.13005e-05, met |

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
| error_pct | 4.63947e-06 | 5.77886e-05 | 5.30628e-05 |
| idd_avg | -6.20496e-07 | -1.23443e-06 | -1.19751e-06 |
| idd_ua | 0.620496 | 1.23443 | 1.19751 |
| vref_peak | 1.05473 | 1.06795 | 1.05162 |
| overshoot_pct | 0.0519839 | 5.70347e-06 | 5.31125e-06 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469474 |
| error2_pct | 2.14255e-05 | 5.79235e-05 | 5.40269e-05 |
| vref2_peak_v | 0.464291 | 0.476823 | 0.469474 |
| overshoot2_pct | 5.38057e-05 | 5.75973e-06 | 5.42459e-06 |
| vref2_at_500us | 0.460867 | 0.476822 | 0.469473 |
| error2_500us_pct | 0.737361 | 9.08758e-05 | 8.42852e-05 |

### restart

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.05418 | 1.06795 | 1.05162 |
| idd_before | -6.20496e-07 | -1.23442e-06 | -1.1975e-06 |
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| error_pct | 3.43371e-06 | 0.000165469 | 0.000162557 |
| idd_after | -6.20496e-07 | -1.23446e-06 | -1.19753e-06 |
| idd_ua | 0.620496 | 1.23445 | 1.19753 |
| idd_ratio | 1 | 1.00003 | 1.00003 |
| vref2_before | 0.464291 | 0.476822 | 0.469474 |
| vref2_v | 0.464291 | 0.476823 | 0.469474 |
| error2_pct | 1.87237e-05 | 0.000168839 | 0.000166964 |
| vref2_peak_v | 0.464291 | 0.477628 | 0.470288 |
| vref_peak | 1.05465 | 1.06962 | 1.05328 |
| overshoot_pct | 0.0443082 | 0.156204 | 0.158574 |
| vref2_peak | 0.464291 | 0.477628 | 0.470288 |
| overshoot2_pct | 6.62168e-05 | 0.168961 | 0.173576 |

### dropout

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.05418 | 1.06795 | 1.05162 |
| vref2_before | 0.464291 | 0.476822 | 0.469474 |
| vref_peak1 | 1.05474 | 1.06795 | 1.05161 |
| vref_peak2 | 1.05474 | 1.06795 | 1.05161 |
| vref_peak3 | 1.05474 | 1.06795 | 1.05161 |
| overshoot_pct | 0.0528034 | -1.31323e-05 | -1.27514e-05 |
| vref2_peak1 | 0.460332 | 0.476822 | 0.469473 |
| vref2_peak2 | 0.460244 | 0.476822 | 0.469473 |
| vref2_peak3 | 0.464291 | 0.476822 | 0.469474 |
| overshoot2_pct | 6.73672e-05 | -1.25966e-05 | -1.25359e-05 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05161 |
| error_pct | 3.3632e-07 | 2.64575e-05 | 2.63061e-05 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| error2_pct | 1.13583e-05 | 2.60457e-05 | 2.63184e-05 |
| vref2_500us1 | 0.460254 | 0.476822 | 0.469473 |
| vref2_500us2 | 0.460178 | 0.476822 | 0.469473 |
| vref2_500us3 | 0.460295 | 0.476822 | 0.469473 |
| error2_500us_pct | 0.885859 | 6.21107e-05 | 5.55275e-05 |
| vref2_peak_v | 0.464291 | 0.476822 | 0.469474 |
| vref_v | 1.05418 | 1.06795 | 1.05161 |
| vref2_v | 0.464291 | 0.476822 | 0.469473 |
| idd_avg | -6.20496e-07 | -1.23442e-06 | -1.1975e-06 |
| idd_ua | 0.620496 | 1.23442 | 1.1975 |

### brownout

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.05418 | 1.06795 | 1.05162 |
| vref2_before | 0.464291 | 0.476822 | 0.469474 |
| vref_peak1 | 1.05713 | 1.07658 | 1.06625 |
| vref_peak2 | 1.05459 | 1.07133 | 1.05512 |
| overshoot_pct | 0.279669 | 0.808183 | 1.39167 |
| vref2_peak1 | 0.464967 | 0.479606 | 0.474486 |
| vref2_peak2 | 0.464291 | 0.477739 | 0.470599 |
| overshoot2_pct | 0.145622 | 0.58375 | 1.06765 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05162 |
| error_pct | 1.03854e-06 | 0.000165307 | 0.000163367 |
| vref2_at_1ms | 0.464291 | 0.476823 | 0.469474 |
| error2_pct | 4.99318e-05 | 0.000168646 | 0.00016751 |
| vref_peak_v | 1.05713 | 1.07658 | 1.06625 |
| vref2_peak_v | 0.464967 | 0.479606 | 0.474486 |
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.464291 | 0.476823 | 0.469474 |
| idd_avg | -6.20496e-07 | -1.23446e-06 | -1.19753e-06 |
| idd_ua | 0.620496 | 1.23445 | 1.19753 |

### fastramp

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05161 |
| error_pct | 3.92242e-06 | 3.86536e-05 | 3.91297e-05 |
| vref_peak | 1.05475 | 1.06795 | 1.05162 |
| overshoot_pct | 0.0537751 | 8.51758e-06 | 8.19932e-06 |
| idd_avg | -6.20496e-07 | -1.23443e-06 | -1.1975e-06 |
| idd_ua | 0.620496 | 1.23443 | 1.1975 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| error2_pct | 6.86701e-05 | 3.92634e-05 | 4.0171e-05 |
| vref2_peak_v | 0.464291 | 0.476822 | 0.469474 |
| overshoot2_pct | 8.46443e-06 | 8.90082e-06 | 8.04485e-06 |
| vref2_at_500us | 0.46036 | 0.476822 | 0.469473 |
| error2_500us_pct | 0.846619 | 8.22554e-05 | 7.45514e-05 |

### pcas_start

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| pcas_held_v | 2.998 | 2.99805 | 2.99805 |
| vdd_v | 3 | 3 | 3 |
| hold_pct | 0.0667667 | 0.0650667 | 0.0649 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05161 |
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| error_pct | 0 | 0 | 9.50917e-05 |
| overshoot_pct | 0.0532166 | 0 | 0 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| error2_pct | 2.15382e-05 | 4.19443e-05 | 2.13005e-05 |
| overshoot2_pct | 6.46147e-05 | 0 | 2.13005e-05 |
| idd_ua | 0.620496 | 1.23442 | 1.1975 |

### psrr

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.464291 | 0.476823 | 0.469474 |
| idd_ua | 0.620496 | 1.23443 | 1.19751 |
| vref_db | -67.3929 | -69.9459 | -68.5049 |
| vraw_db | -67.3927 | -69.9444 | -68.503 |
| vref2_db | -56.2085 | -66.2148 | -66.4545 |
| psrr_db | 67.3929 | 69.9459 | 68.5049 |
| psrr_core_db | 67.3927 | 69.9444 | 68.503 |
| psrr2_db | 56.2085 | 66.2148 | 66.4545 |

### stability

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.464291 | 0.476823 | 0.469474 |
| idd_ua | 0.620496 | 1.23443 | 1.19751 |
| ugf2_hz | 26293.3 | 30229.5 | 33263.9 |
| phase2_deg | -95.2384 | -93.4823 | -93.8629 |
| dc_gain2_db | 61.194 | 59.9766 | 59.8962 |
| pm2_deg | 84.7616 | 86.5177 | 86.1371 |
| ugf_hz | 57287.8 | 58917.3 | 67451.2 |
| phase_deg | -95.1544 | -94.2316 | -94.7485 |
| dc_gain_db | 64.9013 | 62.9694 | 62.9004 |
| pm_deg | 84.8456 | 85.7684 | 85.2515 |

### trim at ss_cold_bcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 10 | -1.57353 | 1.05411 | 21.3439 | 1.05798 | 14.0439 | 0.46704 | 25.4523 |
| 2 | 11 | -1.85928 | 1.05573 | 25.4074 | 1.06137 | 14.2876 | 0.466544 | 19.2656 |
| 3 | 12 | -2.06245 | 1.05041 | 28.7839 | 1.05777 | 13.9225 | 0.465565 | 13.9059 |
| 4 | 11 | -1.89242 | 1.05581 | 25.9201 | 1.06145 | 14.6627 | 0.467197 | 15.8891 |
| 5 | 11 | -1.76716 | 1.05439 | 24.0845 | 1.06012 | 13.4282 | 0.46465 | 15.4668 |
| 6 | 11 | -1.80814 | 1.05775 | 24.5807 | 1.06347 | 13.7789 | 0.470104 | 14.435 |
| 7 | 12 | -2.09381 | 1.05363 | 29.1713 | 1.0609 | 14.2032 | 0.468075 | 17.0714 |
| 8 | 11 | -1.78744 | 1.0534 | 24.3901 | 1.05917 | 13.5872 | 0.466555 | 16.5992 |
| 9 | 11 | -1.87041 | 1.06078 | 25.4598 | 1.06649 | 14.3922 | 0.465841 | 18.4307 |
| 10 | 12 | -1.92284 | 1.05193 | 26.5329 | 1.05928 | 14.3847 | 0.465546 | 17.1602 |
| 11 | 10 | -1.56161 | 1.04935 | 21.2628 | 1.0532 | 13.9909 | 0.460993 | 19.7125 |
| 12 | 11 | -1.78647 | 1.05939 | 24.2378 | 1.06504 | 13.4405 | 0.466089 | 14.1236 |
| 13 | 11 | -1.87704 | 1.05738 | 25.6765 | 1.06317 | 14.4733 | 0.468668 | 16.9867 |
| 14 | 11 | -1.86197 | 1.05358 | 25.5304 | 1.05926 | 14.3494 | 0.469116 | 17.8644 |
| 15 | 11 | -1.66871 | 1.05206 | 22.7263 | 1.05786 | 14.7924 | 0.466716 | 15.9021 |
| 16 | 11 | -1.82507 | 1.05361 | 24.9254 | 1.05913 | 13.9285 | 0.469114 | 21.3213 |
| 17 | 11 | -1.67042 | 1.05508 | 22.6851 | 1.06079 | 14.8248 | 0.467758 | 16.9937 |
| 18 | 11 | -1.87723 | 1.05329 | 25.7904 | 1.05893 | 14.5536 | 0.467477 | 17.5117 |
| 19 | 12 | -1.92408 | 1.05238 | 26.5501 | 1.05968 | 14.3127 | 0.469516 | 15.0759 |
| 20 | 11 | -1.83489 | 1.05225 | 25.1306 | 1.05794 | 14.0541 | 0.471614 | 14.1185 |
| 21 | 11 | -1.70129 | 1.0532 | 23.1732 | 1.05878 | 14.281 | 0.468669 | 16.195 |
| 22 | 11 | -1.82699 | 1.05436 | 24.9661 | 1.05997 | 13.9265 | 0.466944 | 14.8028 |
| 23 | 11 | -1.77233 | 1.05286 | 24.193 | 1.05859 | 13.4238 | 0.466063 | 16.6638 |
| 24 | 11 | -1.67444 | 1.05797 | 22.6876 | 1.06365 | 14.5986 | 0.469013 | 20.3662 |
| 25 | 11 | -1.68786 | 1.05779 | 22.8778 | 1.06338 | 14.5554 | 0.466811 | 14.4884 |
| 26 | 12 | -2.09585 | 1.05755 | 29.1133 | 1.06467 | 14.1122 | 0.465858 | 21.4766 |
| 27 | 10 | -1.57296 | 1.05655 | 21.2831 | 1.06047 | 14.0072 | 0.465215 | 16.9484 |
| 28 | 11 | -1.80459 | 1.0561 | 24.5712 | 1.06183 | 13.7352 | 0.468083 | 15.7142 |
| 29 | 11 | -1.73455 | 1.05361 | 23.6426 | 1.05913 | 13.7794 | 0.464278 | 17.749 |
| 30 | 12 | -1.99328 | 1.05079 | 27.6935 | 1.05817 | 13.5058 | 0.468587 | 23.1434 |

### trim at ff_low_hot_wcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 3 | 0.943292 | 1.06673 | 42.1308 | 1.05312 | 13.915 | 0.471076 | 29.042 |
| 2 | 4 | 0.649368 | 1.06844 | 36.8302 | 1.05818 | 15.8543 | 0.471756 | 21.8365 |
| 3 | 4 | 0.448227 | 1.06308 | 33.2906 | 1.05294 | 14.1849 | 0.470322 | 27.8107 |
| 4 | 4 | 0.618291 | 1.06852 | 36.2767 | 1.05858 | 15.4612 | 0.472661 | 26.3015 |
| 5 | 3 | 0.746322 | 1.06706 | 38.4644 | 1.05384 | 16.1668 | 0.468555 | 21.438 |
| 6 | 4 | 0.700278 | 1.07051 | 37.6481 | 1.06082 | 16.0253 | 0.475737 | 27.5572 |
| 7 | 4 | 0.409457 | 1.06636 | 32.6837 | 1.05635 | 14.5967 | 0.472717 | 22.2711 |
| 8 | 4 | 0.723892 | 1.06609 | 38.2486 | 1.05594 | 16.8236 | 0.471891 | 25.1708 |
| 9 | 4 | 0.633489 | 1.07357 | 36.3118 | 1.06334 | 15.4394 | 0.471126 | 22.4391 |
| 10 | 4 | 0.584782 | 1.0646 | 35.6284 | 1.05444 | 14.9182 | 0.469916 | 21.6977 |
| 11 | 3 | 0.947866 | 1.06197 | 42.5986 | 1.04833 | 14.17 | 0.465335 | 21.5477 |
| 12 | 4 | 0.720207 | 1.07214 | 37.9066 | 1.06215 | 16.3849 | 0.471693 | 30.0352 |
| 13 | 4 | 0.626198 | 1.07013 | 36.1134 | 1.06 | 15.3319 | 0.473905 | 23.3589 |
| 14 | 4 | 0.644343 | 1.06628 | 36.6124 | 1.05624 | 15.5417 | 0.47436 | 22.8333 |
| 15 | 3 | 0.842272 | 1.06471 | 40.6676 | 1.05162 | 15.0824 | 0.470517 | 21.5473 |
| 16 | 4 | 0.683559 | 1.0663 | 37.461 | 1.05612 | 16.1856 | 0.474153 | 22.7225 |
| 17 | 3 | 0.840135 | 1.0678 | 40.503 | 1.05433 | 14.9516 | 0.471427 | 24.087 |
| 18 | 4 | 0.634834 | 1.06596 | 36.355 | 1.05558 | 15.3607 | 0.472678 | 23.568 |
| 19 | 4 | 0.585364 | 1.06506 | 35.51 | 1.05489 | 14.7566 | 0.474017 | 24.6309 |
| 20 | 4 | 0.669189 | 1.06495 | 37.1535 | 1.05518 | 15.8332 | 0.477191 | 28.0576 |
| 21 | 3 | 0.801711 | 1.06588 | 39.6432 | 1.05225 | 15.3574 | 0.472365 | 22.429 |
| 22 | 4 | 0.678255 | 1.06707 | 37.1411 | 1.05678 | 15.8319 | 0.472354 | 27.8618 |
| 23 | 3 | 0.732551 | 1.06554 | 38.3166 | 1.05235 | 16.3914 | 0.469865 | 22.7067 |
| 24 | 3 | 0.826345 | 1.07071 | 39.9381 | 1.0572 | 14.9976 | 0.472455 | 28.1034 |
| 25 | 3 | 0.81415 | 1.07051 | 39.8442 | 1.05705 | 15.1525 | 0.470778 | 22.2466 |
| 26 | 4 | 0.404474 | 1.07031 | 32.3192 | 1.05975 | 14.5173 | 0.469989 | 26.4532 |
| 27 | 3 | 0.94075 | 1.06922 | 42.094 | 1.05585 | 13.9459 | 0.469919 | 22.921 |
| 28 | 4 | 0.708889 | 1.0688 | 37.8322 | 1.05913 | 16.1478 | 0.473653 | 25.9239 |
| 29 | 3 | 0.771309 | 1.06628 | 38.8641 | 1.05245 | 15.5487 | 0.467807 | 24.2594 |
| 30 | 4 | 0.514398 | 1.06347 | 34.2889 | 1.05344 | 13.9486 | 0.472709 | 27.9533 |

### trim at ff_low_hot_bcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 9 | -1.19147 | 1.05253 | 16.3915 | 1.05454 | 14.5425 | 0.471721 | 28.3624 |
| 2 | 10 | -1.48611 | 1.05424 | 20.0923 | 1.05814 | 14.518 | 0.471735 | 22.3158 |
| 3 | 11 | -1.68624 | 1.04888 | 23.0343 | 1.05443 | 14.9256 | 0.471003 | 29.3953 |
| 4 | 10 | -1.51668 | 1.05432 | 20.4991 | 1.05818 | 14.1962 | 0.47248 | 24.8624 |
| 5 | 9 | -1.38878 | 1.05286 | 18.878 | 1.05492 | 15.1509 | 0.469047 | 22.2337 |
| 6 | 10 | -1.43541 | 1.05631 | 19.4102 | 1.06029 | 14.9381 | 0.475492 | 26.3524 |
| 7 | 11 | -1.72603 | 1.05216 | 23.5215 | 1.05783 | 14.5789 | 0.473393 | 22.3635 |
| 8 | 10 | -1.4112 | 1.05189 | 19.1875 | 1.05592 | 15.2614 | 0.47188 | 23.5505 |
| 9 | 10 | -1.50277 | 1.05937 | 20.2084 | 1.06329 | 14.2078 | 0.471104 | 22.0408 |
| 10 | 10 | -1.54979 | 1.05041 | 21.0542 | 1.0543 | 13.9747 | 0.469851 | 22.9857 |
| 11 | 9 | -1.18608 | 1.04778 | 16.4061 | 1.04977 | 14.8588 | 0.46599 | 21.2095 |
| 12 | 10 | -1.41565 | 1.05794 | 19.1293 | 1.06179 | 15.1521 | 0.471525 | 28.6867 |
| 13 | 10 | -1.50973 | 1.05593 | 20.3792 | 1.05993 | 13.981 | 0.473876 | 21.9848 |
| 14 | 10 | -1.49079 | 1.05208 | 20.1828 | 1.05601 | 14.2735 | 0.474257 | 21.5632 |
| 15 | 9 | -1.29216 | 1.05052 | 17.7149 | 1.05259 | 14.1567 | 0.470959 | 21.7848 |
| 16 | 10 | -1.45138 | 1.05211 | 19.6892 | 1.05594 | 14.8726 | 0.474072 | 23.9814 |
| 17 | 9 | -1.2955 | 1.05359 | 17.7039 | 1.0556 | 14.1957 | 0.472005 | 23.4894 |
| 18 | 10 | -1.49994 | 1.05176 | 20.3225 | 1.05568 | 14.059 | 0.472722 | 22.2318 |
| 19 | 10 | -1.54957 | 1.05087 | 21.0477 | 1.05466 | 13.8532 | 0.473913 | 23.333 |
| 20 | 10 | -1.46575 | 1.05075 | 19.8907 | 1.05467 | 14.6216 | 0.476961 | 26.7109 |
| 21 | 9 | -1.33308 | 1.05168 | 18.2018 | 1.05374 | 14.5862 | 0.473043 | 21.85 |
| 22 | 10 | -1.45634 | 1.05287 | 19.727 | 1.05676 | 14.6047 | 0.472346 | 26.4332 |
| 23 | 10 | -1.40212 | 1.05134 | 19.0768 | 1.05528 | 15.2987 | 0.471198 | 23.3535 |
| 24 | 9 | -1.30903 | 1.05651 | 17.8125 | 1.05848 | 14.1923 | 0.473036 | 27.3552 |
| 25 | 9 | -1.32114 | 1.05631 | 17.977 | 1.0583 | 14.4061 | 0.471353 | 22.8181 |
| 26 | 11 | -1.73117 | 1.05611 | 23.5125 | 1.06176 | 14.3303 | 0.4709 | 24.928 |
| 27 | 9 | -1.19467 | 1.05502 | 16.3973 | 1.05703 | 14.5671 | 0.470457 | 23.5161 |
| 28 | 10 | -1.42641 | 1.0546 | 19.3284 | 1.05859 | 15.0021 | 0.473407 | 24.6688 |
| 29 | 9 | -1.36358 | 1.05209 | 18.5691 | 1.05408 | 14.9039 | 0.468545 | 23.8098 |
| 30 | 10 | -1.62018 | 1.04927 | 22.0893 | 1.05323 | 14.7195 | 0.47261 | 29.3023 |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Crossing | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| startup | ss_cold_bcs | 0 | none | 61.2 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.startup` |
| startup | ff_low_hot_wcs | 0 | none | 57.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.startup` |
| startup | ff_low_hot_bcs | 0 | none | 60.1 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.startup` |
| restart | ss_cold_bcs | 0 | none | 103.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.restart` |
| restart | ff_low_hot_wcs | 0 | none | 100.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.restart` |
| restart | ff_low_hot_bcs | 0 | none | 95.5 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.restart` |
| dropout | ss_cold_bcs | 0 | none | 117.6 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dropout --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.dropout` |
| dropout | ff_low_hot_wcs | 0 | none | 104.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dropout --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.dropout` |
| dropout | ff_low_hot_bcs | 0 | none | 98.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dropout --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.dropout` |
| brownout | ss_cold_bcs | 0 | none | 65.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.brownout` |
| brownout | ff_low_hot_wcs | 0 | none | 65.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.brownout` |
| brownout | ff_low_hot_bcs | 0 | none | 66.6 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.brownout` |
| fastramp | ss_cold_bcs | 0 | none | 16.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.fastramp` |
| fastramp | ff_low_hot_wcs | 0 | none | 14.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.fastramp` |
| fastramp | ff_low_hot_bcs | 0 | none | 14.9 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.fastramp` |
| pcas_start | ss_cold_bcs | 0 | none | 129.2 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml pcas_start --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.pcas_start` |
| pcas_start | ff_low_hot_wcs | 0 | none | 126.1 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml pcas_start --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.pcas_start` |
| pcas_start | ff_low_hot_bcs | 0 | none | 105.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml pcas_start --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.pcas_start` |
| psrr | ss_cold_bcs | 0 | none | 85.4 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.psrr` |
| psrr | ff_low_hot_wcs | 0 | none | 90.2 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.psrr` |
| psrr | ff_low_hot_bcs | 0 | none | 91.4 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.psrr` |
| stability | ss_cold_bcs | 0 | none | 161.4 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.stability` |
| stability | ff_low_hot_wcs | 0 | none | 162.4 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.stability` |
| stability | ff_low_hot_bcs | 0 | none | 143.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.stability` |
| trim | ss_cold_bcs | 0 | none | 177.5 | 5.92 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ss_cold_bcs --samples 30 --out build/signoff/crossings.ss_cold_bcs.trim` |
| trim | ff_low_hot_wcs | 0 | none | 160.0 | 5.33 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ff_low_hot_wcs --samples 30 --out build/signoff/crossings.ff_low_hot_wcs.trim` |
| trim | ff_low_hot_bcs | 0 | none | 185.8 | 6.19 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ff_low_hot_bcs --samples 30 --out build/signoff/crossings.ff_low_hot_bcs.trim` |
