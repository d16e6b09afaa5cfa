# Crossings of the specification's ranges

The locked corners pair the slow process with the worst-case passives and HBT and the fast process with the highest supply. These runs cover the other pairings that the specification's ranges allow. Each block's shortest bench ran once at each crossing, and the trim bench ran 30 mismatch samples there.

The figures come from `python3 -m nair.crossings --samples 30 --record doc/crossings.md --cores 2`, which ran each bench with `signoff sim records/crossings.toml BENCH --corner CROSSING`.
The tree was at commit 941ebac, circuits/ as committed (sha256 f1d8e79142be) when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice 096975b2c7aa).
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
| tc_trimmed | locked | trim.tc_ppm | at most 40 ppm/°C | every corner | 14.9595 at sample 7, met | 16.3646 at sample 12, met | 15.5515 at sample 26, met |
| vref_spread | locked | trim.vref_v | sigma/mean at most 0.01 | tt only | 0.00324634, met | 0.00342087, met | 0.00321753, met |
| psrr_100hz | locked | psrr.psrr_db | at least 40 dB | every corner | 69.578, met | 70.1009, met | 70.301, met |
| ripple | locked | ripple.vref_mvpp | at most 10 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| startup | locked | startup.error_pct | at most 1 % | every corner | 4.26522e-07, met | 7.01507e-05, met | 6.74252e-05, met |
| idd | locked | startup.idd_ua | at most 3 uA | tt only | 0.620496, met | 1.23444, met | 1.19752, met |
| tc_model | locked | model.tc_m2s_ppm | at most 20 ppm/°C | stretch | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| vref_typical | locked | startup.vref_v | at least 1.04, at most 1.12 V | tt only | 1.05418, met | 1.06795, met | 1.05162, met |
| vref | locked | startup.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| phase_margin | locked | stability.pm_deg | at least 60 deg | every corner | 84.7235, met | 85.6952, met | 85.1501, met |
| restart | locked | restart.error_pct | at most 1 % | every corner | 3.87405e-06, met | 0.000188192, met | 0.000184852, met |
| model_agreement | locked | model.error_mv | at most 2 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| vref2_typical | locked | startup.vref2_v | at least 0.4, at most 0.65 V | tt only | 0.464291, met | 0.476822, met | 0.469474, met |
| vref2 | locked | startup.vref2_v | at least 0.38, at most 0.68 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| phase_margin2 | locked | stability.pm2_deg | at least 60 deg | every corner | 84.985, met | 86.4344, met | 86.0349, met |
| startup2 | locked | startup.error2_pct | at most 1 % | every corner | 4.1395e-05, met | 7.06979e-05, met | 6.80007e-05, met |
| restart2 | locked | restart.error2_pct | at most 1 % | every corner | 3.68542e-05, met | 0.000191297, met | 0.000188969, met |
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
| pcas_start_hold | project | pcas_start.hold_pct | at most 1 % | every corner | 0.0841667, met | 0.1822, met | 0.1822, met |
| startup_overshoot | project | startup.overshoot_pct | at most 5 % | every corner | 0.0562263, met | 6.09255e-06, met | 6.9068e-06, met |
| fastramp_vref | project | fastramp.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05161, met |
| fastramp_idd | project | fastramp.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620497, met | 1.23444, met | 1.19751, met |
| fastramp_overshoot | project | fastramp.overshoot_pct | at most 5 % | every corner | 0.0563792, met | 8.59607e-06, met | 8.30471e-06, met |
| fastramp_error | project | fastramp.error_pct | at most 1 % | every corner | 4.14544e-07, met | 4.38011e-05, met | 3.93021e-05, met |
| fastramp_error2 | project | fastramp.error2_pct | at most 1 % | every corner | 2.12431e-06, met | 4.48752e-05, met | 4.15554e-05, met |
| tc2 | project | trim.tc2_ppm | at most 40 ppm/°C | every corner | 23.6314 at sample 16, met | 32.657 at sample 12, met | 31.0743 at sample 12, met |
| vref2_spread | project | trim.vref2_v | sigma/mean at most 0.01 | tt only | 0.00639136, met | 0.00651238, met | 0.00609218, met |
| vref2_level_typical | project | startup.vref2_v | at least 0.4452, at most 0.492 V | tt only | 0.464291, met | 0.476822, met | 0.469474, met |
| vref2_level | project | startup.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| psrr2 | project | psrr.psrr2_db | at least 40 dB | every corner | 60.5895, met | 66.5049, met | 66.7138, met |
| ripple2 | project | ripple.vref2_mvpp | at most 10 mV | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| overshoot2 | project | startup.overshoot2_pct | at most 5 % | every corner | 8.04141e-05, met | 6.06205e-06, met | 6.9393e-06, met |
| startup_vref2_ceiling | project | startup.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| restart_vref2_ceiling | project | restart.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.477407, met | 0.470063, met |
| fastramp_vref2_ceiling | project | fastramp.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| psrr_operating_vref2 | project | psrr.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| ripple_window_vref2 | project | ripple.vref2_v | at least 0.4311, at most 0.5061 V | every corner | not run (bench not in the crossings) | not run (bench not in the crossings) | not run (bench not in the crossings) |
| stability_operating_vref2 | project | stability.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| restart_vref2 | project | restart.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476823, met | 0.469474, met |
| pcas_start_vref2 | project | pcas_start.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| fastramp_vref2 | project | fastramp.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469474, met |
| dropout_overshoot | project | dropout.overshoot_pct | at most 5 % | every corner | 0.0563894, met | -1.6806e-05, met | -1.58947e-05, met |
| dropout_overshoot2 | project | dropout.overshoot2_pct | at most 5 % | every corner | 4.9825e-05, met | -1.7263e-05, met | -1.6342e-05, met |
| dropout_error | project | dropout.error_pct | at most 1 % | every corner | 4.21906e-06, met | 2.95469e-05, met | 2.64886e-05, met |
| dropout_error2 | project | dropout.error2_pct | at most 1 % | every corner | 1.33159e-05, met | 3.03661e-05, met | 2.65391e-05, met |
| dropout_vref2_ceiling | project | dropout.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.476822, met | 0.469473, met |
| dropout_vref | project | dropout.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05161, met |
| dropout_vref2 | project | dropout.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469473, met |
| dropout_idd | project | dropout.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23443, met | 1.19751, met |
| brownout_overshoot | project | brownout.overshoot_pct | at most 5 % | every corner | 0.0556461, met | 0.277001, met | 0.659532, met |
| brownout_overshoot2 | project | brownout.overshoot2_pct | at most 5 % | every corner | -7.78019e-06, met | 0.184368, met | 0.454379, met |
| brownout_shallow_overshoot | project | brownout.shallow_overshoot_pct | at most 5 % | every corner | 1.80643, met | 2.02408, met | 2.21015, met |
| brownout_shallow_overshoot2 | project | brownout.shallow_overshoot2_pct | at most 5 % | every corner | 3.33261, met | 1.81696, met | 2.00514, met |
| brownout_error | project | brownout.error_pct | at most 1 % | every corner | 3.14674e-06, met | 0.000187469, met | 0.000185018, met |
| brownout_error2 | project | brownout.error2_pct | at most 1 % | every corner | 0.000123701, met | 0.000190626, met | 0.000188973, met |
| brownout_vref2_ceiling | project | brownout.vref2_peak_v | at most 1.32 V | every corner | 0.479764, met | 0.485486, met | 0.478887, met |
| brownout_vref | project | brownout.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| brownout_vref2 | project | brownout.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.46429, met | 0.476823, met | 0.469474, met |
| brownout_idd | project | brownout.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23447, met | 1.19754, met |
| fastramp_overshoot2 | project | fastramp.overshoot2_pct | at most 5 % | every corner | 4.82305e-05, met | 8.99859e-06, met | 8.46312e-06, met |
| restart_overshoot | project | restart.overshoot_pct | at most 5 % | every corner | 0.197746, met | 0.116202, met | 0.117937, met |
| restart_overshoot2 | project | restart.overshoot2_pct | at most 5 % | every corner | 5.55886e-05, met | 0.122569, met | 0.125656, met |
| pcas_start_overshoot | project | pcas_start.overshoot_pct | at most 5 % | every corner | 0.0558727, met | 0, met | 9.50918e-05, met |
| pcas_start_overshoot2 | project | pcas_start.overshoot2_pct | at most 5 % | every corner | 0, met | 2.09722e-05, met | 0, met |
| slowramp_vref | project | slowramp.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05162, met |
| slowramp_vref2 | project | slowramp.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476823, met | 0.469474, met |
| slowramp_idd | project | slowramp.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620497, met | 1.23447, met | 1.19754, met |
| slowramp_error | project | slowramp.error_pct | at most 1 % | every corner | 4.93499e-07, met | 4.60105e-06, met | 4.81971e-06, met |
| slowramp_error2 | project | slowramp.error2_pct | at most 1 % | every corner | 5.64389e-05, met | 4.34499e-06, met | 4.52258e-06, met |
| slowramp_overshoot | project | slowramp.overshoot_pct | at most 5 % | every corner | 0.105836, met | 0.0479653, met | 0.0488914, met |
| slowramp_overshoot2 | project | slowramp.overshoot2_pct | at most 5 % | every corner | 0.289352, met | 0.0410718, met | 0.0421107, met |
| slowramp_vref2_ceiling | project | slowramp.vref2_peak_v | at most 1.32 V | every corner | 0.465634, met | 0.477019, met | 0.469672, met |
| startup_current | project | slowramp.startup_na | at most 20 nA | every corner | 0.205123, met | 4.34979, met | 4.34979, met |
| dead_start_hold | project | dead_start.arm_held_v | at most 0.01 V | every corner | 2.05085e-08, met | 4.34998e-07, met | 4.34999e-07, met |
| dead_start_error | project | dead_start.error_pct | at most 1 % | every corner | 0, met | 9.36374e-05, met | 0, met |
| dead_start_error2 | project | dead_start.error2_pct | at most 1 % | every corner | 0.00437226, met | 2.09722e-05, met | 2.13005e-05, met |
| dead_start_vref | project | dead_start.vref_v | at least 1.02, at most 1.14 V | every corner | 1.05418, met | 1.06795, met | 1.05161, met |
| dead_start_vref2 | project | dead_start.vref2_v | at least 0.4311, at most 0.5061 V | every corner | 0.464291, met | 0.476822, met | 0.469473, met |
| dead_start_idd | project | dead_start.idd_ua | at least 0.3, at most 3 uA | every corner | 0.620496, met | 1.23443, met | 1.19751, met |
| dead_start_overshoot | project | dead_start.overshoot_pct | at most 5 % | every corner | 0.057675, met | 0, met | 0, met |
| dead_start_overshoot2 | project | dead_start.overshoot2_pct | at most 5 % | every corner | 2.15382e-05, met | 0, met | 2.13005e-05, met |
| dead_start_vref2_ceiling | project | dead_start.vref2_peak_v | at most 1.32 V | every corner | 0.464291, met | 0.476822, met | 0.469473, met |
| dead_start_pgate | project | dead_start.pgate_dead_v | at most 0.45 V | every corner | 0.151969, met | 0.150034, met | 0.151112, met |
| dead_start_pcas | project | dead_start.pcas_dead_v | at most 0.7 V | every corner | 0.42626, met | 0.35323, met | 0.358479, met |
| dead_start_kick | project | dead_start.kick_dead_v | at most 0.4 V | every corner | 0.102044, met | 0.165447, met | 0.165843, met |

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
| error_pct | 4.26522e-07 | 7.01507e-05 | 6.74252e-05 |
| idd_avg | -6.20496e-07 | -1.23444e-06 | -1.19752e-06 |
| idd_ua | 0.620496 | 1.23444 | 1.19752 |
| vref_peak | 1.05478 | 1.06795 | 1.05162 |
| overshoot_pct | 0.0562263 | 6.09255e-06 | 6.9068e-06 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| error2_pct | 4.1395e-05 | 7.06979e-05 | 6.80007e-05 |
| vref2_peak_v | 0.464291 | 0.476822 | 0.469474 |
| overshoot2_pct | 8.04141e-05 | 6.06205e-06 | 6.9393e-06 |
| vref2_at_500us | 0.461311 | 0.476822 | 0.469473 |
| error2_500us_pct | 0.64168 | 0.000109056 | 0.000107321 |

### restart

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.05418 | 1.06795 | 1.05161 |
| idd_before | -6.20496e-07 | -1.23443e-06 | -1.19751e-06 |
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| error_pct | 3.87405e-06 | 0.000188192 | 0.000184852 |
| idd_after | -6.20496e-07 | -1.23447e-06 | -1.19754e-06 |
| idd_ua | 0.620496 | 1.23447 | 1.19754 |
| idd_ratio | 1 | 1.00003 | 1.00003 |
| vref2_before | 0.464291 | 0.476822 | 0.469473 |
| vref2_v | 0.464291 | 0.476823 | 0.469474 |
| error2_pct | 3.68542e-05 | 0.000191297 | 0.000188969 |
| vref2_peak_v | 0.464291 | 0.477407 | 0.470063 |
| vref_peak | 1.05627 | 1.06919 | 1.05286 |
| overshoot_pct | 0.197746 | 0.116202 | 0.117937 |
| vref2_peak | 0.464291 | 0.477407 | 0.470063 |
| overshoot2_pct | 5.55886e-05 | 0.122569 | 0.125656 |

### dropout

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_before | 1.05418 | 1.06795 | 1.05161 |
| vref2_before | 0.464291 | 0.476822 | 0.469473 |
| vref_peak1 | 1.05478 | 1.06795 | 1.05161 |
| vref_peak2 | 1.05478 | 1.06795 | 1.05161 |
| vref_peak3 | 1.05478 | 1.06795 | 1.05161 |
| overshoot_pct | 0.0563894 | -1.6806e-05 | -1.58947e-05 |
| vref2_peak1 | 0.462087 | 0.476822 | 0.469473 |
| vref2_peak2 | 0.461317 | 0.476822 | 0.469473 |
| vref2_peak3 | 0.464291 | 0.476822 | 0.469473 |
| overshoot2_pct | 4.9825e-05 | -1.7263e-05 | -1.6342e-05 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05161 |
| error_pct | 4.21906e-06 | 2.95469e-05 | 2.64886e-05 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| error2_pct | 1.33159e-05 | 3.03661e-05 | 2.65391e-05 |
| vref2_500us1 | 0.462043 | 0.476822 | 0.469473 |
| vref2_500us2 | 0.461267 | 0.476822 | 0.469473 |
| vref2_500us3 | 0.461161 | 0.476822 | 0.469473 |
| error2_500us_pct | 0.674163 | 7.03751e-05 | 6.61688e-05 |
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
| vref_peak1 | 1.0547 | 1.07091 | 1.05855 |
| vref_peak2 | 1.05477 | 1.06795 | 1.05162 |
| vref_peak3 | 1.07083 | 1.08956 | 1.07486 |
| vref_peak4 | 1.07323 | 1.08329 | 1.06817 |
| overshoot_pct | 0.0556461 | 0.277001 | 0.659532 |
| shallow_overshoot_pct | 1.80643 | 2.02408 | 2.21015 |
| vref2_peak1 | 0.464291 | 0.477701 | 0.471607 |
| vref2_peak2 | 0.46429 | 0.476823 | 0.469474 |
| vref2_peak3 | 0.475193 | 0.485486 | 0.478887 |
| vref2_peak4 | 0.479764 | 0.482985 | 0.476192 |
| overshoot2_pct | -7.78019e-06 | 0.184368 | 0.454379 |
| shallow_overshoot2_pct | 3.33261 | 1.81696 | 2.00514 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05162 |
| error_pct | 3.14674e-06 | 0.000187469 | 0.000185018 |
| vref2_at_1ms | 0.46429 | 0.476823 | 0.469474 |
| error2_pct | 0.000123701 | 0.000190626 | 0.000188973 |
| vref_peak_v | 1.07323 | 1.08956 | 1.07486 |
| vref2_peak_v | 0.479764 | 0.485486 | 0.478887 |
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.46429 | 0.476823 | 0.469474 |
| idd_avg | -6.20496e-07 | -1.23447e-06 | -1.19754e-06 |
| idd_ua | 0.620496 | 1.23447 | 1.19754 |

### fastramp

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05161 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05161 |
| error_pct | 4.14544e-07 | 4.38011e-05 | 3.93021e-05 |
| vref_peak | 1.05478 | 1.06795 | 1.05162 |
| overshoot_pct | 0.0563792 | 8.59607e-06 | 8.30471e-06 |
| idd_avg | -6.20497e-07 | -1.23443e-06 | -1.19751e-06 |
| idd_ua | 0.620497 | 1.23444 | 1.19751 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| error2_pct | 2.12431e-06 | 4.48752e-05 | 4.15554e-05 |
| vref2_peak_v | 0.464291 | 0.476822 | 0.469474 |
| overshoot2_pct | 4.82305e-05 | 8.99859e-06 | 8.46312e-06 |
| vref2_at_500us | 0.460833 | 0.476822 | 0.469473 |
| error2_500us_pct | 0.744883 | 8.81035e-05 | 8.51674e-05 |

### slowramp

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.464291 | 0.476823 | 0.469474 |
| idd_ua | 0.620497 | 1.23447 | 1.19754 |
| startup_na | 0.205123 | 4.34979 | 4.34979 |
| error_pct | 4.93499e-07 | 4.60105e-06 | 4.81971e-06 |
| error2_pct | 5.64389e-05 | 4.34499e-06 | 4.52258e-06 |
| error_500us_pct | 6.01314e-07 | 4.65248e-06 | 4.15917e-07 |
| error2_500us_pct | 5.20534e-05 | 4.44271e-06 | 3.40826e-07 |
| overshoot_pct | 0.105836 | 0.0479653 | 0.0488914 |
| overshoot2_pct | 0.289352 | 0.0410718 | 0.0421107 |
| vref2_peak_v | 0.465634 | 0.477019 | 0.469672 |

### pcas_start

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| pcas_held_v | 2.99748 | 2.99453 | 2.99453 |
| vdd_v | 3 | 3 | 3 |
| hold_pct | 0.0841667 | 0.1822 | 0.1822 |
| vref_at_1ms | 1.05418 | 1.06795 | 1.05161 |
| vref_v | 1.05418 | 1.06795 | 1.05161 |
| error_pct | 0 | 0 | 0 |
| overshoot_pct | 0.0558727 | 0 | 9.50918e-05 |
| vref2_at_1ms | 0.464291 | 0.476822 | 0.469473 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| error2_pct | 2.15382e-05 | 4.19443e-05 | 4.26009e-05 |
| overshoot2_pct | 0 | 2.09722e-05 | 0 |
| idd_ua | 0.620496 | 1.23443 | 1.19751 |

### dead_start

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| arm_held_v | 2.05085e-08 | 4.34998e-07 | 4.34999e-07 |
| pgate_dead_v | 0.151969 | 0.150034 | 0.151112 |
| pcas_dead_v | 0.42626 | 0.35323 | 0.358479 |
| kick_dead_v | 0.102044 | 0.165447 | 0.165843 |
| budget_ms | 1.5 | 1.5 | 1.5 |
| vref_v | 1.05418 | 1.06795 | 1.05161 |
| vref2_v | 0.464291 | 0.476822 | 0.469473 |
| error_pct | 0 | 9.36374e-05 | 0 |
| error2_pct | 0.00437226 | 2.09722e-05 | 2.13005e-05 |
| overshoot_pct | 0.057675 | 0 | 0 |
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
| vref_db | -69.578 | -70.1009 | -70.301 |
| vraw_db | -69.5758 | -70.098 | -70.2982 |
| vref2_db | -60.5895 | -66.5049 | -66.7138 |
| psrr_db | 69.578 | 70.1009 | 70.301 |
| psrr_core_db | 69.5758 | 70.098 | 70.2982 |
| psrr2_db | 60.5895 | 66.5049 | 66.7138 |

### stability

| Figure | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|
| vref_v | 1.05418 | 1.06795 | 1.05162 |
| vref2_v | 0.464291 | 0.476822 | 0.469474 |
| idd_ua | 0.620496 | 1.23444 | 1.19752 |
| ugf2_hz | 26181.3 | 30210.8 | 33239.6 |
| phase2_deg | -95.015 | -93.5656 | -93.9651 |
| dc_gain2_db | 61.194 | 59.9766 | 59.8962 |
| pm2_deg | 84.985 | 86.4344 | 86.0349 |
| ugf_hz | 57274.3 | 58912.3 | 67437.1 |
| phase_deg | -95.2765 | -94.3048 | -94.8499 |
| dc_gain_db | 64.9013 | 62.9694 | 62.9004 |
| pm_deg | 84.7235 | 85.6952 | 85.1501 |

### trim at ss_cold_bcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 11 | -1.77213 | 1.05304 | 24.1865 | 1.05871 | 13.4098 | 0.464601 | 19.0999 |
| 2 | 10 | -1.61555 | 1.05319 | 21.9584 | 1.05712 | 14.4996 | 0.46289 | 17.3999 |
| 3 | 11 | -1.82037 | 1.05514 | 24.8585 | 1.0608 | 13.8534 | 0.471386 | 18.1747 |
| 4 | 11 | -1.72209 | 1.0553 | 23.4186 | 1.06101 | 14.0561 | 0.464964 | 14.2646 |
| 5 | 11 | -1.65624 | 1.05607 | 22.4726 | 1.06181 | 14.7094 | 0.468478 | 19.3897 |
| 6 | 11 | -1.83907 | 1.05287 | 25.1796 | 1.05849 | 14.1024 | 0.468961 | 19.5801 |
| 7 | 10 | -1.64585 | 1.04865 | 22.4798 | 1.05256 | 14.9595 | 0.462384 | 19.2224 |
| 8 | 12 | -2.05847 | 1.05428 | 28.5933 | 1.06173 | 13.8208 | 0.469816 | 19.2539 |
| 9 | 12 | -1.93952 | 1.05734 | 26.6739 | 1.06471 | 14.0206 | 0.469803 | 17.0457 |
| 10 | 12 | -2.05018 | 1.06015 | 28.3279 | 1.0675 | 13.6518 | 0.46672 | 15.8008 |
| 11 | 11 | -1.71929 | 1.05301 | 23.4317 | 1.05881 | 14.1269 | 0.462555 | 13.9256 |
| 12 | 11 | -1.79317 | 1.04906 | 24.5805 | 1.05479 | 13.6596 | 0.463834 | 13.9368 |
| 13 | 11 | -1.75233 | 1.05584 | 23.8352 | 1.06151 | 13.7543 | 0.467348 | 15.1101 |
| 14 | 12 | -2.00022 | 1.05348 | 27.6743 | 1.06096 | 13.8001 | 0.465316 | 18.1132 |
| 15 | 12 | -2.05056 | 1.05476 | 28.4531 | 1.06202 | 13.7678 | 0.466883 | 14.3414 |
| 16 | 12 | -2.06866 | 1.05707 | 28.6649 | 1.06439 | 13.8828 | 0.469383 | 23.6314 |
| 17 | 11 | -1.75552 | 1.05784 | 23.8354 | 1.06367 | 13.6249 | 0.468289 | 17.6549 |
| 18 | 11 | -1.66653 | 1.05625 | 22.6157 | 1.06187 | 14.6133 | 0.470184 | 15.6635 |
| 19 | 11 | -1.66804 | 1.05285 | 22.7135 | 1.05845 | 14.5077 | 0.467067 | 16.9937 |
| 20 | 11 | -1.8637 | 1.05486 | 25.5137 | 1.06051 | 14.3619 | 0.46768 | 22.5238 |
| 21 | 11 | -1.6578 | 1.05162 | 22.5869 | 1.05731 | 14.7896 | 0.466929 | 16.0766 |
| 22 | 12 | -2.01699 | 1.05818 | 27.7964 | 1.06547 | 13.695 | 0.465247 | 14.256 |
| 23 | 11 | -1.89026 | 1.05515 | 25.9114 | 1.06087 | 14.6483 | 0.469588 | 18.034 |
| 24 | 12 | -2.04689 | 1.05094 | 28.5039 | 1.0583 | 13.7559 | 0.465121 | 14.4327 |
| 25 | 12 | -1.97179 | 1.05802 | 27.1305 | 1.06535 | 13.9352 | 0.472014 | 15.6979 |
| 26 | 11 | -1.76755 | 1.04905 | 24.2097 | 1.0546 | 13.6526 | 0.461324 | 15.6841 |
| 27 | 12 | -1.97686 | 1.05116 | 27.3879 | 1.05841 | 13.9096 | 0.472592 | 17.0682 |
| 28 | 12 | -2.05903 | 1.053 | 28.6528 | 1.0604 | 13.8567 | 0.465567 | 15.6822 |
| 29 | 12 | -1.9976 | 1.05089 | 27.7547 | 1.05821 | 13.4951 | 0.465415 | 15.3769 |
| 30 | 11 | -1.8241 | 1.05078 | 25.0035 | 1.05653 | 13.9886 | 0.463485 | 16.4722 |

### trim at ff_low_hot_wcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 3 | 0.733262 | 1.06571 | 38.2969 | 1.05244 | 16.2308 | 0.468252 | 25.3684 |
| 2 | 3 | 0.891809 | 1.06586 | 41.2379 | 1.05231 | 14.3374 | 0.467449 | 23.2166 |
| 3 | 4 | 0.689855 | 1.06784 | 37.2536 | 1.05792 | 15.762 | 0.476658 | 21.6504 |
| 4 | 3 | 0.787991 | 1.06799 | 39.4243 | 1.05482 | 15.7338 | 0.468932 | 22.3809 |
| 5 | 3 | 0.851966 | 1.06878 | 40.4548 | 1.05561 | 14.9205 | 0.472136 | 26.4842 |
| 6 | 4 | 0.671292 | 1.06553 | 37.2005 | 1.05559 | 15.7967 | 0.474166 | 21.7408 |
| 7 | 3 | 0.873432 | 1.06123 | 41.2319 | 1.04789 | 14.7742 | 0.466898 | 21.9052 |
| 8 | 4 | 0.448064 | 1.06698 | 33.3214 | 1.05714 | 14.2231 | 0.474258 | 23.7875 |
| 9 | 4 | 0.567168 | 1.07008 | 34.9858 | 1.06014 | 14.3989 | 0.474335 | 22.6555 |
| 10 | 4 | 0.446283 | 1.07295 | 32.9596 | 1.06276 | 14.1965 | 0.471222 | 21.5616 |
| 11 | 3 | 0.790622 | 1.0657 | 39.4391 | 1.0525 | 15.4987 | 0.466558 | 23.8629 |
| 12 | 4 | 0.714279 | 1.06169 | 37.979 | 1.05164 | 16.3646 | 0.469452 | 32.657 |
| 13 | 3 | 0.754275 | 1.06855 | 38.7002 | 1.05506 | 15.9857 | 0.471116 | 21.8446 |
| 14 | 4 | 0.509596 | 1.06616 | 34.5757 | 1.05643 | 14.3306 | 0.469856 | 21.4646 |
| 15 | 4 | 0.460409 | 1.06747 | 33.5252 | 1.057 | 14.0009 | 0.47147 | 25.5776 |
| 16 | 4 | 0.437794 | 1.06985 | 33.1116 | 1.05991 | 14.2849 | 0.473706 | 29.2103 |
| 17 | 3 | 0.759441 | 1.07054 | 38.7345 | 1.05754 | 16.0461 | 0.472125 | 24.3692 |
| 18 | 3 | 0.841265 | 1.06896 | 40.2263 | 1.05556 | 14.9125 | 0.474097 | 23.7705 |
| 19 | 3 | 0.837251 | 1.06548 | 40.2278 | 1.0519 | 15.0863 | 0.470611 | 22.6068 |
| 20 | 4 | 0.645588 | 1.06758 | 36.6343 | 1.05742 | 15.5551 | 0.47265 | 24.5435 |
| 21 | 3 | 0.853193 | 1.06426 | 40.7161 | 1.05075 | 14.812 | 0.470567 | 21.5325 |
| 22 | 4 | 0.49027 | 1.07093 | 34.1501 | 1.06066 | 14.1209 | 0.469921 | 25.851 |
| 23 | 4 | 0.617461 | 1.06788 | 36.2364 | 1.05786 | 15.3753 | 0.47491 | 22.7581 |
| 24 | 4 | 0.458746 | 1.06363 | 33.5905 | 1.0537 | 14.0645 | 0.469871 | 25.6883 |
| 25 | 4 | 0.528493 | 1.07079 | 34.5647 | 1.06068 | 14.2712 | 0.476588 | 21.8001 |
| 26 | 3 | 0.742938 | 1.06168 | 38.65 | 1.04811 | 16.2028 | 0.465186 | 22.6122 |
| 27 | 4 | 0.541811 | 1.06382 | 35.0007 | 1.05369 | 14.465 | 0.476965 | 21.1575 |
| 28 | 4 | 0.454478 | 1.06567 | 33.3589 | 1.05563 | 14.1563 | 0.470149 | 23.1719 |
| 29 | 4 | 0.514686 | 1.06354 | 34.3496 | 1.05333 | 14.0561 | 0.469947 | 23.6075 |
| 30 | 4 | 0.68236 | 1.06344 | 37.453 | 1.05376 | 15.8654 | 0.4689 | 24.7021 |

### trim at ff_low_hot_bcs

| Sample | code | d_code8_mv | vref_untrimmed_v | tc_untrimmed_ppm | vref_v | tc_ppm | vref2_v | tc2_ppm |
|---|---|---|---|---|---|---|---|---|
| 1 | 10 | -1.40132 | 1.05151 | 19.0635 | 1.05541 | 15.265 | 0.469601 | 21.7177 |
| 2 | 9 | -1.24296 | 1.05166 | 17.0572 | 1.05368 | 14.0215 | 0.468076 | 23.7809 |
| 3 | 10 | -1.44573 | 1.05364 | 19.5767 | 1.05761 | 14.5872 | 0.476517 | 21.7949 |
| 4 | 9 | -1.34731 | 1.05379 | 18.35 | 1.05581 | 14.7541 | 0.469382 | 23.248 |
| 5 | 9 | -1.2834 | 1.05458 | 17.5226 | 1.05665 | 14.0334 | 0.472608 | 25.6068 |
| 6 | 10 | -1.46354 | 1.05133 | 19.8561 | 1.05525 | 14.6328 | 0.474012 | 22.8817 |
| 7 | 9 | -1.26074 | 1.04704 | 17.3672 | 1.04901 | 14.0605 | 0.467411 | 21.8281 |
| 8 | 11 | -1.6872 | 1.05278 | 22.9558 | 1.05851 | 14.9983 | 0.474879 | 22.3105 |
| 9 | 10 | -1.56862 | 1.05588 | 21.2186 | 1.05975 | 14.0693 | 0.474159 | 23.7974 |
| 10 | 11 | -1.68994 | 1.05875 | 22.8703 | 1.06442 | 14.7358 | 0.471977 | 23.001 |
| 11 | 9 | -1.34435 | 1.05151 | 18.3449 | 1.05364 | 14.7835 | 0.467079 | 24.4707 |
| 12 | 10 | -1.41975 | 1.0475 | 19.3632 | 1.05144 | 15.0086 | 0.469361 | 31.0743 |
| 13 | 9 | -1.38074 | 1.05435 | 18.7568 | 1.05628 | 15.0302 | 0.47167 | 22.5817 |
| 14 | 10 | -1.62501 | 1.05196 | 22.0825 | 1.05588 | 14.7745 | 0.469604 | 22.6837 |
| 15 | 11 | -1.67489 | 1.05327 | 22.769 | 1.05898 | 15.0941 | 0.472377 | 26.9811 |
| 16 | 11 | -1.69825 | 1.05564 | 23.05 | 1.06129 | 14.8998 | 0.474331 | 27.5114 |
| 17 | 9 | -1.37647 | 1.05634 | 18.6688 | 1.05842 | 15.0545 | 0.472523 | 23.5309 |
| 18 | 9 | -1.29423 | 1.05476 | 17.6552 | 1.05677 | 14.1002 | 0.474647 | 23.1285 |
| 19 | 9 | -1.29678 | 1.05128 | 17.7425 | 1.05326 | 14.2028 | 0.471226 | 21.8833 |
| 20 | 10 | -1.48989 | 1.05338 | 20.1483 | 1.05727 | 14.3199 | 0.472582 | 25.8905 |
| 21 | 9 | -1.2815 | 1.05007 | 17.5786 | 1.05211 | 14.0531 | 0.471187 | 21.3033 |
| 22 | 10 | -1.64551 | 1.05673 | 22.2711 | 1.06068 | 14.972 | 0.46993 | 24.35 |
| 23 | 10 | -1.51792 | 1.05368 | 20.5313 | 1.05766 | 14.1231 | 0.47482 | 21.501 |
| 24 | 11 | -1.67585 | 1.04943 | 22.8692 | 1.05506 | 15.194 | 0.470495 | 27.3446 |
| 25 | 10 | -1.60722 | 1.05659 | 21.7423 | 1.0605 | 14.463 | 0.476504 | 22.2695 |
| 26 | 10 | -1.39105 | 1.04749 | 19.0048 | 1.05127 | 15.5515 | 0.466631 | 26.5682 |
| 27 | 10 | -1.59332 | 1.04962 | 21.6874 | 1.05348 | 14.4657 | 0.476873 | 22.301 |
| 28 | 11 | -1.68058 | 1.05147 | 22.8939 | 1.05713 | 14.9813 | 0.470835 | 24.7667 |
| 29 | 10 | -1.61976 | 1.04934 | 22.0782 | 1.05318 | 14.7212 | 0.469879 | 22.3382 |
| 30 | 10 | -1.4524 | 1.04925 | 19.7527 | 1.05316 | 14.7667 | 0.468629 | 23.4961 |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Crossing | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| startup | ss_cold_bcs | 0 | none | 64.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.startup` |
| startup | ff_low_hot_wcs | 0 | none | 52.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.startup` |
| startup | ff_low_hot_bcs | 0 | none | 51.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml startup --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.startup` |
| restart | ss_cold_bcs | 0 | none | 86.8 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.restart` |
| restart | ff_low_hot_wcs | 0 | none | 80.1 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.restart` |
| restart | ff_low_hot_bcs | 0 | none | 78.9 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml restart --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.restart` |
| dropout | ss_cold_bcs | 0 | none | 101.9 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dropout --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.dropout` |
| dropout | ff_low_hot_wcs | 0 | none | 97.4 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dropout --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.dropout` |
| dropout | ff_low_hot_bcs | 0 | none | 95.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dropout --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.dropout` |
| brownout | ss_cold_bcs | 0 | none | 91.4 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.brownout` |
| brownout | ff_low_hot_wcs | 0 | none | 85.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.brownout` |
| brownout | ff_low_hot_bcs | 0 | none | 90.1 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml brownout --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.brownout` |
| fastramp | ss_cold_bcs | 0 | none | 14.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.fastramp` |
| fastramp | ff_low_hot_wcs | 0 | none | 15.2 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.fastramp` |
| fastramp | ff_low_hot_bcs | 0 | none | 14.6 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml fastramp --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.fastramp` |
| slowramp | ss_cold_bcs | 0 | none | 22.0 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml slowramp --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.slowramp` |
| slowramp | ff_low_hot_wcs | 0 | none | 19.9 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml slowramp --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.slowramp` |
| slowramp | ff_low_hot_bcs | 0 | none | 19.9 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml slowramp --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.slowramp` |
| pcas_start | ss_cold_bcs | 0 | none | 102.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml pcas_start --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.pcas_start` |
| pcas_start | ff_low_hot_wcs | 0 | none | 102.6 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml pcas_start --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.pcas_start` |
| pcas_start | ff_low_hot_bcs | 0 | none | 106.4 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml pcas_start --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.pcas_start` |
| dead_start | ss_cold_bcs | 0 | none | 55.8 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dead_start --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.dead_start` |
| dead_start | ff_low_hot_wcs | 0 | none | 56.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dead_start --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.dead_start` |
| dead_start | ff_low_hot_bcs | 0 | none | 57.2 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml dead_start --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.dead_start` |
| psrr | ss_cold_bcs | 0 | none | 99.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.psrr` |
| psrr | ff_low_hot_wcs | 0 | none | 96.1 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.psrr` |
| psrr | ff_low_hot_bcs | 0 | none | 97.8 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml psrr --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.psrr` |
| stability | ss_cold_bcs | 0 | none | 162.7 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ss_cold_bcs --out build/signoff/crossings.ss_cold_bcs.stability` |
| stability | ff_low_hot_wcs | 0 | none | 160.3 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ff_low_hot_wcs --out build/signoff/crossings.ff_low_hot_wcs.stability` |
| stability | ff_low_hot_bcs | 0 | none | 148.8 |  | Configured netlists | `signoff sim -j 1 records/crossings.toml stability --corner ff_low_hot_bcs --out build/signoff/crossings.ff_low_hot_bcs.stability` |
| trim | ss_cold_bcs | 0 | none | 196.3 | 6.54 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ss_cold_bcs --samples 30 --out build/signoff/crossings.ss_cold_bcs.trim` |
| trim | ff_low_hot_wcs | 0 | none | 172.5 | 5.75 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ff_low_hot_wcs --samples 30 --out build/signoff/crossings.ff_low_hot_wcs.trim` |
| trim | ff_low_hot_bcs | 0 | none | 180.6 | 6.02 | Configured netlists | `signoff sim -j 1 records/crossings.toml trim --corner ff_low_hot_bcs --samples 30 --out build/signoff/crossings.ff_low_hot_bcs.trim` |
