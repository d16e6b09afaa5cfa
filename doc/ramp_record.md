# Supply ramps and brown-out depths

nair must start from every monotonic ramp of AVDD and come back from a brown-out to any depth. These runs ramp AVDD from 0 V in 100 ns, 1 us, 10 us, 100 us, 1 ms, 10 ms, 100 ms at codes 0, 8, 15, and dip it from its corner's level to 0 to 2.7 V, at each corner of signoff/nair.limits.toml and each crossing of records/crossings.toml.

The figures come from `python3 -m nair.ramp_record --record doc/ramp_record.md --cores 3`, which ran `signoff sim records/ramps.toml ramp --corner CORNER --at ramp=RAMP --at bit0=B0 ...` and `signoff sim records/ramps.toml brownout_depth --corner CORNER --at depth=DEPTH`.
The tree was at commit a1fcb1a, circuits/ as committed (sha256 f1d8e79142be) when the runs started, and at commit 8c4d2d0, circuits/ as committed (sha256 f1d8e79142be) when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice 0fa6e2c6000c).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by the project".

| Corner | Process | AVDD (V) | Temperature (°C) | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typ | typ | typ |
| ss_cold | ss | 3 | 0 | wcs | wcs | wcs |
| ff_hot | ff | 3.6 | 70 | bcs | bcs | bcs |
| ss_cold_bcs | ss | 3 | 0 | bcs | bcs | bcs |
| ff_low_hot_wcs | ff | 3 | 70 | wcs | wcs | wcs |
| ff_low_hot_bcs | ff | 3 | 70 | bcs | bcs | bcs |

**Result: failed, see the failures below.**

## Ramps

Each cell gives VREF's and VREF2's errors 0.5 ms and 1 ms after the ramp ends, against their means over the last 0.5 ms of the run, and their overshoot above those means over the whole run, in percent. The project's rows hold the errors at 1 ms to 1 %, the overshoots to 5 % and VREF2 to 1.32 V; the plan asks for 1 % by 0.5 ms and overshoots of at most 2 %.

### tt

| Ramp | Code | VREF / VREF2 (V) | Errors at 0.5 ms (%) | Errors at 1 ms (%) | Overshoots (%) | Highest VREF2 (V) |
|---|---|---|---|---|---|---|
| 100n | 0 | 1.03339 / 0.45818 | 6.1e-08 / 2.0e-06 | 1.0e-08 / 1.3e-06 | 2.1e-06 / 2.6e-05 | 0.4582 |
| 100n | 8 | 1.05994 / 0.47023 | 2.5e-06 / 1.7e-06 | 5.3e-09 / 5.4e-08 | 5.1e-07 / 2.5e-06 | 0.4702 |
| 100n | 15 | 1.07169 / 0.47556 | 1.2e-06 / 1.7e-06 | 3.8e-07 / 3.4e-08 | 2.3e-06 / 2.9e-06 | 0.4756 |
| 1u | 0 | 1.03339 / 0.45818 | 4.7e-07 / 8.5e-08 | 8.0e-07 / 3.6e-06 | 2.2e-06 / 5.9e-06 | 0.4582 |
| 1u | 8 | 1.05994 / 0.47023 | 5.3e-07 / 9.1e-07 | 2.6e-06 / 2.6e-06 | 1.4e-06 / 1.7e-06 | 0.4702 |
| 1u | 15 | 1.07169 / 0.47556 | 1.2e-06 / 8.0e-07 | 6.8e-08 / 3.6e-07 | 2.1e-06 / 2.7e-06 | 0.4756 |
| 10u | 0 | 1.03339 / 0.45818 | 1.3e-07 / 2.0e-06 | 4.1e-07 / 3.5e-06 | 4.8e-06 / 4.7e-06 | 0.4582 |
| 10u | 8 | 1.05994 / 0.47023 | 9.3e-07 / 1.4e-06 | 1.9e-06 / 2.6e-06 | 4.1e-06 / 4.9e-06 | 0.4702 |
| 10u | 15 | 1.07169 / 0.47556 | 9.2e-07 / 9.2e-07 | 7.2e-07 / 1.5e-07 | 2.4e-06 / 2.4e-06 | 0.4756 |
| 100u | 0 | 1.03339 / 0.45818 | 3.8e-06 / 3.3e-06 | 2.3e-06 / 2.3e-06 | 3.9e-06 / 7.4e-06 | 0.4582 |
| 100u | 8 | 1.05994 / 0.47023 | 5.0e-07 / 6.3e-08 | 7.0e-09 / 1.0e-06 | 1.7e-08 / 1.5e-06 | 0.4702 |
| 100u | 15 | 1.07169 / 0.47556 | 3.2e-07 / 3.4e-07 | 3.1e-07 / 5.7e-07 | 1.8e-06 / 1.6e-06 | 0.4756 |
| 1m | 0 | 1.03339 / 0.45818 | 1.6e-08 / 1.4e-06 | 1.1e-08 / 2.2e-07 | 0.174 / 0.326 | 0.4597 |
| 1m | 8 | 1.05994 / 0.47023 | 5.1e-06 / 4.0e-06 | 2.6e-09 / 1.4e-07 | 0.191 / 0.3 | 0.4716 |
| 1m | 15 | 1.07169 / 0.47556 | 1.8e-07 / 8.4e-07 | 1.6e-07 / 4.2e-07 | 0.22 / 0.319 | 0.4771 |
| 10m | 0 | 1.03339 / 0.45818 | 4.8e-07 / 8.5e-07 | 2.0e-07 / 9.1e-07 | 0.0188 / 0.0332 | 0.4583 |
| 10m | 8 | 1.05994 / 0.47023 | 2.8e-07 / 7.9e-07 | 1.8e-06 / 8.4e-07 | 0.0205 / 0.0306 | 0.4704 |
| 10m | 15 | 1.07169 / 0.47556 | 3.5e-07 / 3.1e-07 | 8.9e-07 / 1.6e-06 | 0.0235 / 0.0326 | 0.4757 |
| 100m | 0 | 1.03339 / 0.45818 | 3.5e-06 / 4.2e-06 | 1.8e-07 / 2.5e-06 | 0.00177 / 0.00332 | 0.4582 |
| 100m | 8 | 1.05994 / 0.47023 | 3.4e-06 / 7.3e-07 | 6.7e-06 / 2.8e-06 | 0.00195 / 0.00307 | 0.4702 |
| 100m | 15 | 1.07169 / 0.47556 | 9.6e-07 / 2.2e-06 | 1.7e-06 / 6.2e-07 | 0.00226 / 0.00327 | 0.4756 |

### ss_cold

| Ramp | Code | VREF / VREF2 (V) | Errors at 0.5 ms (%) | Errors at 1 ms (%) | Overshoots (%) | Highest VREF2 (V) |
|---|---|---|---|---|---|---|
| 100n | 0 | 1.04285 / 0.45924 | 0.00805 / 2.16 | 5.4e-06 / 6.8e-04 | 0.0362 / 1.1e-04 | 0.4592 |
| 100n | 8 | 1.06707 / 0.47007 | 0.0039 / 0.667 | 4.0e-07 / 2.2e-05 | 0.0737 / 3.9e-07 | 0.4701 |
| 100n | 15 | 1.07775 / 0.47487 | 0.0019 / 0.261 | 5.2e-06 / 3.6e-05 | 0.0961 / 5.7e-05 | 0.4749 |
| 1u | 0 | 1.04285 / 0.45924 | 0.00802 / 2.16 | 1.6e-06 / 6.9e-04 | 0.0362 / 1.0e-04 | 0.4592 |
| 1u | 8 | 1.06707 / 0.47007 | 0.00388 / 0.665 | 6.2e-06 / 9.8e-05 | 0.0737 / 1.0e-04 | 0.4701 |
| 1u | 15 | 1.07775 / 0.47487 | 0.00189 / 0.26 | 4.4e-06 / 3.9e-05 | 0.0961 / 6.1e-05 | 0.4749 |
| 10u | 0 | 1.04285 / 0.45924 | 0.00688 / 1.87 | 4.0e-06 / 6.7e-04 | 0.0365 / 6.2e-08 | 0.4592 |
| 10u | 8 | 1.06707 / 0.47007 | 0.00327 / 0.563 | 2.1e-06 / 6.8e-05 | 0.0735 / 8.8e-05 | 0.4701 |
| 10u | 15 | 1.07775 / 0.47487 | 0.00174 / 0.239 | 4.2e-06 / 3.9e-05 | 0.0958 / 6.2e-05 | 0.4749 |
| 100u | 0 | 1.04285 / 0.45924 | 0.00284 / 0.792 | 6.5e-06 / 1.9e-04 | 0.0367 / 1.2e-04 | 0.4592 |
| 100u | 8 | 1.06707 / 0.47007 | 0.00119 / 0.209 | 1.4e-06 / 1.0e-04 | 0.0676 / 1.1e-04 | 0.4701 |
| 100u | 15 | 1.07775 / 0.47487 | 6.1e-04 / 0.0846 | 5.3e-07 / 1.5e-05 | 0.0847 / 5.4e-05 | 0.4749 |
| 1m | 0 | 1.04285 / 0.45924 | 1.7e-05 / 0.00422 | 1.3e-08 / 1.4e-04 | 0.208 / 1.4e-04 | 0.4592 |
| 1m | 8 | 1.06707 / 0.47007 | 7.7e-07 / 9.0e-05 | 7.4e-07 / 5.5e-05 | 0.264 / 1.0e-04 | 0.4701 |
| 1m | 15 | 1.07775 / 0.47487 | 5.0e-06 / 2.3e-05 | 2.4e-08 / 1.6e-05 | 0.271 / 7.2e-05 | 0.4749 |
| 10m | 0 | 1.04285 / 0.45924 | 2.4e-06 / 1.4e-05 | 2.2e-06 / 1.2e-04 | 0.0196 / 0.155 | 0.4599 |
| 10m | 8 | 1.06707 / 0.47007 | 1.3e-06 / 7.3e-06 | 6.8e-07 / 2.5e-06 | 0.0213 / 0.116 | 0.4706 |
| 10m | 15 | 1.07775 / 0.47487 | 5.6e-07 / 3.6e-06 | 2.4e-06 / 1.5e-06 | 0.115 / 0.106 | 0.4754 |
| 100m | 0 | 1.04285 / 0.45924 | 2.7e-06 / 1.5e-05 | 1.4e-06 / 8.7e-06 | 0.00178 / 0.0156 | 0.4593 |
| 100m | 8 | 1.06707 / 0.47007 | 1.7e-06 / 1.8e-05 | 6.5e-07 / 1.0e-05 | 0.00196 / 0.0117 | 0.4701 |
| 100m | 15 | 1.07775 / 0.47487 | 1.5e-06 / 1.7e-05 | 2.0e-06 / 3.1e-06 | 0.00227 / 0.0106 | 0.4749 |

### ff_hot

| Ramp | Code | VREF / VREF2 (V) | Errors at 0.5 ms (%) | Errors at 1 ms (%) | Overshoots (%) | Highest VREF2 (V) |
|---|---|---|---|---|---|---|
| 100n | 0 | 1.02142 / 0.45622 | 1.1e-04 / 1.2e-04 | 5.9e-05 / 6.1e-05 | 1.3e-05 / 1.3e-05 | 0.4562 |
| 100n | 8 | 1.05170 / 0.46987 | 1.0e-04 / 1.0e-04 | 5.2e-05 / 5.4e-05 | 1.1e-05 / 1.1e-05 | 0.4699 |
| 100n | 15 | 1.06515 / 0.47592 | 9.2e-05 / 9.4e-05 | 4.2e-05 / 4.1e-05 | 9.4e-06 / 9.6e-06 | 0.4759 |
| 1u | 0 | 1.02142 / 0.45622 | 1.1e-04 / 1.2e-04 | 5.8e-05 / 6.0e-05 | 1.3e-05 / 1.4e-05 | 0.4562 |
| 1u | 8 | 1.05170 / 0.46987 | 1.0e-04 / 1.0e-04 | 5.3e-05 / 5.4e-05 | 1.1e-05 / 1.1e-05 | 0.4699 |
| 1u | 15 | 1.06515 / 0.47592 | 9.2e-05 / 9.4e-05 | 4.2e-05 / 4.2e-05 | 9.9e-06 / 1.0e-05 | 0.4759 |
| 10u | 0 | 1.02142 / 0.45622 | 8.5e-05 / 8.7e-05 | 4.2e-05 / 4.3e-05 | 1.1e-05 / 1.0e-05 | 0.4562 |
| 10u | 8 | 1.05170 / 0.46987 | 7.7e-05 / 7.9e-05 | 3.8e-05 / 3.9e-05 | 1.4e-05 / 1.4e-05 | 0.4699 |
| 10u | 15 | 1.06515 / 0.47592 | 7.0e-05 / 7.1e-05 | 3.0e-05 / 3.1e-05 | 1.0e-05 / 1.0e-05 | 0.4759 |
| 100u | 0 | 1.02143 / 0.45622 | 2.6e-08 / 2.0e-08 | 1.0e-08 / 2.3e-08 | 5.1e-07 / 5.8e-07 | 0.4562 |
| 100u | 8 | 1.05170 / 0.46987 | 5.1e-06 / 5.2e-06 | 4.7e-06 / 4.7e-06 | 7.0e-06 / 7.0e-06 | 0.4699 |
| 100u | 15 | 1.06516 / 0.47593 | 2.1e-06 / 2.1e-06 | 3.2e-06 / 3.2e-06 | 4.3e-06 / 4.1e-06 | 0.4759 |
| 1m | 0 | 1.02143 / 0.45622 | 2.1e-06 / 2.3e-06 | 1.1e-07 / 6.5e-08 | 0.171 / 0.19 | 0.4571 |
| 1m | 8 | 1.05170 / 0.46987 | 6.0e-06 / 6.0e-06 | 8.4e-06 / 8.5e-06 | 0.187 / 0.202 | 0.4708 |
| 1m | 15 | 1.06516 / 0.47593 | 1.5e-06 / 1.2e-06 | 1.6e-06 / 1.5e-06 | 0.216 / 0.233 | 0.4770 |
| 10m | 0 | 1.02143 / 0.45622 | 1.3e-06 / 5.9e-07 | 1.2e-06 / 1.3e-06 | 0.0172 / 0.0191 | 0.4563 |
| 10m | 8 | 1.05170 / 0.46987 | 1.5e-06 / 1.5e-06 | 5.6e-07 / 7.1e-07 | 0.019 / 0.0204 | 0.4700 |
| 10m | 15 | 1.06516 / 0.47593 | 6.8e-08 / 2.2e-07 | 1.9e-07 / 5.8e-07 | 0.022 / 0.0237 | 0.4760 |
| 100m | 0 | 1.02143 / 0.45622 | 2.8e-06 / 2.8e-06 | 3.5e-06 / 3.6e-06 | 0.00173 / 0.00192 | 0.4562 |
| 100m | 8 | 1.05170 / 0.46987 | 7.7e-07 / 1.6e-06 | 5.8e-08 / 4.9e-07 | 0.0019 / 0.00205 | 0.4699 |
| 100m | 15 | 1.06516 / 0.47593 | 1.7e-06 / 1.9e-06 | 2.4e-06 / 3.0e-06 | 0.0022 / 0.00237 | 0.4759 |

### ss_cold_bcs

| Ramp | Code | VREF / VREF2 (V) | Errors at 0.5 ms (%) | Errors at 1 ms (%) | Overshoots (%) | Highest VREF2 (V) |
|---|---|---|---|---|---|---|
| 100n | 0 | 1.02997 / 0.45354 | 0.00633 / 2.09 | 2.7e-06 / 0.00157 | 0.0245 / 3.4e-05 | 0.4535 |
| 100n | 8 | 1.05418 / 0.46429 | 0.00322 / 0.699 | 4.4e-06 / 4.0e-05 | 0.0532 / 8.5e-06 | 0.4643 |
| 100n | 15 | 1.06486 / 0.46908 | 0.00166 / 0.294 | 1.1e-06 / 1.6e-05 | 0.0727 / 2.0e-05 | 0.4691 |
| 1u | 0 | 1.02997 / 0.45354 | 0.00631 / 2.08 | 5.6e-06 / 0.00158 | 0.0245 / 5.7e-06 | 0.4535 |
| 1u | 8 | 1.05418 / 0.46429 | 0.00321 / 0.697 | 4.3e-06 / 2.1e-05 | 0.0532 / 2.8e-05 | 0.4643 |
| 1u | 15 | 1.06486 / 0.46908 | 0.00165 / 0.293 | 4.8e-07 / 1.9e-05 | 0.0727 / 2.3e-05 | 0.4691 |
| 10u | 0 | 1.02997 / 0.45354 | 0.0054 / 1.79 | 3.4e-06 / 0.00136 | 0.0247 / 6.0e-06 | 0.4535 |
| 10u | 8 | 1.05418 / 0.46429 | 0.00271 / 0.591 | 2.9e-08 / 3.5e-05 | 0.0535 / 8.8e-05 | 0.4643 |
| 10u | 15 | 1.06486 / 0.46908 | 0.00151 / 0.269 | 1.0e-07 / 1.2e-06 | 0.0727 / 5.4e-06 | 0.4691 |
| 100u | 0 | 1.02997 / 0.45354 | 0.00219 / 0.746 | 2.1e-06 / 5.9e-04 | 0.0265 / 5.1e-06 | 0.4535 |
| 100u | 8 | 1.05418 / 0.46429 | 9.9e-04 / 0.219 | 4.0e-06 / 6.7e-06 | 0.0536 / 9.1e-06 | 0.4643 |
| 100u | 15 | 1.06486 / 0.46908 | 5.3e-04 / 0.0946 | 3.7e-06 / 1.8e-05 | 0.0704 / 2.1e-05 | 0.4691 |
| 1m | 0 | 1.02997 / 0.45354 | 2.2e-05 / 0.00635 | 1.3e-06 / 7.9e-05 | 0.205 / 1.0e-04 | 0.4535 |
| 1m | 8 | 1.05418 / 0.46429 | 5.7e-06 / 3.5e-04 | 5.9e-07 / 1.5e-06 | 0.251 / 1.2e-05 | 0.4643 |
| 1m | 15 | 1.06486 / 0.46908 | 2.6e-06 / 9.5e-05 | 2.4e-06 / 4.0e-06 | 0.298 / 1.9e-05 | 0.4691 |
| 10m | 0 | 1.02997 / 0.45354 | 3.7e-07 / 1.1e-04 | 2.9e-07 / 1.0e-04 | 0.0199 / 0.183 | 0.4544 |
| 10m | 8 | 1.05418 / 0.46429 | 8.7e-07 / 2.1e-05 | 1.9e-07 / 3.5e-06 | 0.0215 / 0.137 | 0.4649 |
| 10m | 15 | 1.06486 / 0.46908 | 2.1e-07 / 1.6e-06 | 2.6e-07 / 2.3e-05 | 0.0955 / 0.123 | 0.4697 |
| 100m | 0 | 1.02997 / 0.45354 | 4.3e-06 / 1.3e-05 | 2.7e-06 / 6.4e-06 | 0.00181 / 0.0183 | 0.4536 |
| 100m | 8 | 1.05418 / 0.46429 | 4.2e-07 / 1.7e-05 | 2.4e-07 / 2.8e-06 | 0.00199 / 0.0137 | 0.4644 |
| 100m | 15 | 1.06486 / 0.46908 | 3.3e-07 / 1.9e-06 | 1.3e-06 / 3.8e-07 | 0.0023 / 0.0124 | 0.4691 |

### ff_low_hot_wcs

| Ramp | Code | VREF / VREF2 (V) | Errors at 0.5 ms (%) | Errors at 1 ms (%) | Overshoots (%) | Highest VREF2 (V) |
|---|---|---|---|---|---|---|
| 100n | 0 | 1.03767 / 0.46319 | 7.5e-05 / 7.7e-05 | 3.8e-05 / 3.9e-05 | 1.1e-05 / 1.2e-05 | 0.4632 |
| 100n | 8 | 1.06795 / 0.47682 | 7.2e-05 / 7.4e-05 | 3.8e-05 / 3.8e-05 | 1.1e-05 / 1.1e-05 | 0.4768 |
| 100n | 15 | 1.08141 / 0.48287 | 6.3e-05 / 6.5e-05 | 3.2e-05 / 3.2e-05 | 9.2e-06 / 8.6e-06 | 0.4829 |
| 1u | 0 | 1.03767 / 0.46319 | 7.5e-05 / 7.7e-05 | 3.8e-05 / 3.9e-05 | 1.2e-05 / 1.2e-05 | 0.4632 |
| 1u | 8 | 1.06795 / 0.47682 | 7.2e-05 / 7.4e-05 | 3.7e-05 / 3.7e-05 | 1.1e-05 / 1.2e-05 | 0.4768 |
| 1u | 15 | 1.08141 / 0.48287 | 6.3e-05 / 6.5e-05 | 3.1e-05 / 3.2e-05 | 9.6e-06 / 9.0e-06 | 0.4829 |
| 10u | 0 | 1.03767 / 0.46319 | 9.2e-05 / 9.5e-05 | 4.6e-05 / 4.7e-05 | 1.3e-05 / 1.3e-05 | 0.4632 |
| 10u | 8 | 1.06795 / 0.47682 | 7.3e-05 / 7.5e-05 | 3.8e-05 / 3.8e-05 | 1.1e-05 / 1.1e-05 | 0.4768 |
| 10u | 15 | 1.08141 / 0.48287 | 6.3e-05 / 6.5e-05 | 3.0e-05 / 3.1e-05 | 9.3e-06 / 8.6e-06 | 0.4829 |
| 100u | 0 | 1.03767 / 0.46319 | 1.5e-08 / 1.1e-08 | 9.1e-09 / 3.2e-08 | 3.7e-07 / 3.8e-07 | 0.4632 |
| 100u | 8 | 1.06795 / 0.47682 | 4.7e-06 / 4.8e-06 | 4.9e-06 / 5.0e-06 | 5.7e-06 / 5.7e-06 | 0.4768 |
| 100u | 15 | 1.08141 / 0.48287 | 1.1e-06 / 2.0e-06 | 1.6e-06 / 1.2e-06 | 4.8e-06 / 4.5e-06 | 0.4829 |
| 1m | 0 | 1.03767 / 0.46319 | 7.6e-08 / 9.8e-08 | 6.0e-08 / 1.1e-07 | 0.143 / 0.158 | 0.4639 |
| 1m | 8 | 1.06795 / 0.47682 | 1.7e-06 / 1.7e-06 | 1.9e-06 / 1.9e-06 | 0.157 / 0.168 | 0.4776 |
| 1m | 15 | 1.08141 / 0.48287 | 1.0e-06 / 1.1e-06 | 2.0e-06 / 1.8e-06 | 0.181 / 0.194 | 0.4838 |
| 10m | 0 | 1.03767 / 0.46319 | 1.1e-06 / 1.2e-06 | 3.9e-07 / 7.3e-07 | 0.0153 / 0.0159 | 0.4633 |
| 10m | 8 | 1.06795 / 0.47682 | 7.7e-07 / 7.7e-07 | 2.9e-07 / 5.4e-07 | 0.0167 / 0.017 | 0.4769 |
| 10m | 15 | 1.08141 / 0.48287 | 7.7e-07 / 6.6e-07 | 9.2e-07 / 1.1e-06 | 0.0191 / 0.0197 | 0.4830 |
| 100m | 0 | 1.03767 / 0.46319 | 1.4e-06 / 1.1e-06 | 3.1e-08 / 1.9e-07 | 0.00145 / 0.0016 | 0.4632 |
| 100m | 8 | 1.06795 / 0.47682 | 1.7e-07 / 2.2e-07 | 6.4e-07 / 1.1e-06 | 0.00159 / 0.00171 | 0.4768 |
| 100m | 15 | 1.08141 / 0.48287 | 1.1e-06 / 1.1e-06 | 6.3e-07 / 9.8e-07 | 0.00184 / 0.00198 | 0.4829 |

### ff_low_hot_bcs

| Ramp | Code | VREF / VREF2 (V) | Errors at 0.5 ms (%) | Errors at 1 ms (%) | Overshoots (%) | Highest VREF2 (V) |
|---|---|---|---|---|---|---|
| 100n | 0 | 1.02134 / 0.45583 | 7.2e-05 / 7.3e-05 | 3.6e-05 / 3.6e-05 | 9.6e-06 / 9.7e-06 | 0.4558 |
| 100n | 8 | 1.05161 / 0.46947 | 7.0e-05 / 7.1e-05 | 3.6e-05 / 3.6e-05 | 1.1e-05 / 1.1e-05 | 0.4695 |
| 100n | 15 | 1.06507 / 0.47553 | 5.9e-05 / 6.0e-05 | 2.9e-05 / 3.0e-05 | 7.9e-06 / 8.1e-06 | 0.4755 |
| 1u | 0 | 1.02134 / 0.45583 | 7.2e-05 / 7.4e-05 | 3.5e-05 / 3.5e-05 | 1.1e-05 / 1.1e-05 | 0.4558 |
| 1u | 8 | 1.05161 / 0.46947 | 7.1e-05 / 7.2e-05 | 3.5e-05 / 3.6e-05 | 1.1e-05 / 1.1e-05 | 0.4695 |
| 1u | 15 | 1.06507 / 0.47553 | 6.1e-05 / 6.2e-05 | 2.9e-05 / 2.9e-05 | 7.9e-06 / 8.2e-06 | 0.4755 |
| 10u | 0 | 1.02134 / 0.45583 | 8.8e-05 / 9.0e-05 | 4.3e-05 / 4.3e-05 | 1.3e-05 / 1.3e-05 | 0.4558 |
| 10u | 8 | 1.05161 / 0.46947 | 6.9e-05 / 7.0e-05 | 3.6e-05 / 3.6e-05 | 1.2e-05 / 1.2e-05 | 0.4695 |
| 10u | 15 | 1.06507 / 0.47553 | 5.9e-05 / 6.1e-05 | 3.0e-05 / 2.9e-05 | 6.4e-06 / 6.5e-06 | 0.4755 |
| 100u | 0 | 1.02134 / 0.45583 | 3.8e-06 / 3.9e-06 | 3.4e-08 / 1.8e-07 | 5.0e-06 / 5.3e-06 | 0.4558 |
| 100u | 8 | 1.05162 / 0.46947 | 1.5e-07 / 1.0e-07 | 1.7e-07 / 1.8e-08 | 2.4e-06 / 2.3e-06 | 0.4695 |
| 100u | 15 | 1.06507 / 0.47553 | 6.1e-07 / 4.5e-07 | 1.2e-06 / 1.0e-06 | 2.5e-06 / 2.2e-06 | 0.4755 |
| 1m | 0 | 1.02134 / 0.45583 | 2.6e-07 / 3.7e-07 | 2.6e-08 / 5.3e-08 | 0.145 / 0.162 | 0.4566 |
| 1m | 8 | 1.05162 / 0.46947 | 1.7e-06 / 1.6e-06 | 4.4e-07 / 4.2e-07 | 0.159 / 0.172 | 0.4703 |
| 1m | 15 | 1.06507 / 0.47553 | 8.0e-07 / 8.5e-07 | 1.1e-06 / 8.2e-07 | 0.183 / 0.198 | 0.4765 |
| 10m | 0 | 1.02134 / 0.45583 | 4.8e-07 / 5.4e-07 | 1.0e-07 / 1.8e-07 | 0.0155 / 0.0164 | 0.4559 |
| 10m | 8 | 1.05162 / 0.46947 | 1.0e-06 / 1.1e-06 | 2.2e-07 / 2.3e-08 | 0.0169 / 0.0175 | 0.4696 |
| 10m | 15 | 1.06507 / 0.47553 | 1.2e-06 / 7.9e-07 | 2.5e-06 / 2.3e-06 | 0.0194 / 0.0202 | 0.4756 |
| 100m | 0 | 1.02134 / 0.45583 | 1.9e-06 / 6.4e-07 | 1.3e-06 / 9.4e-07 | 0.00146 / 0.00164 | 0.4558 |
| 100m | 8 | 1.05162 / 0.46947 | 3.2e-06 / 2.7e-06 | 1.6e-06 / 1.2e-06 | 0.00161 / 0.00175 | 0.4695 |
| 100m | 15 | 1.06507 / 0.47553 | 2.5e-06 / 2.0e-06 | 2.7e-06 / 2.4e-06 | 0.00186 / 0.00202 | 0.4755 |

## Brown-out depth

One dip of 200 us with 1 us edges from the corner's supply to each depth, 1.5 ms after a 10 us ramp, at code 8. Each cell gives the overshoot of VREF and of VREF2 above the levels held before the dip, in percent, and the last lines name the depth that lifts each output most.

| Depth (V) | tt | ss_cold | ff_hot | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|---|---|---|
| 0 | 3.1e-07 / 1.7e-06 | 0.0731 / 2.8e-10 | 3.0e-06 / 2.9e-06 | 0.053 / 3.0e-05 | 4.2e-06 / 3.4e-06 | 5.0e-06 / 4.8e-06 |
| 0.3 | 3.8e-06 / 4.4e-06 | 0.0729 / 2.8e-10 | 3.0e-06 / 2.9e-06 | 0.0531 / 3.0e-05 | 4.2e-06 / 3.4e-06 | 5.0e-06 / 4.8e-06 |
| 0.6 | 2.3e-06 / 3.2e-06 | 0.0729 / 2.8e-10 | 3.0e-06 / 2.9e-06 | 0.0528 / 3.7e-05 | 4.2e-06 / 3.4e-06 | 5.0e-06 / 4.8e-06 |
| 0.9 | 3.5e-06 / 3.2e-06 | 0.0719 / 2.8e-10 | 3.0e-06 / 2.9e-06 | 0.0527 / 3.7e-05 | 4.2e-06 / 3.4e-06 | 5.0e-06 / 4.8e-06 |
| 1.2 | 0.0123 / 4.4e-06 | 0.0605 / 2.8e-10 | 0.288 / 1.0e-04 | 0.0494 / 3.7e-05 | 0.245 / 1.9e-04 | 0.109 / 0.00303 |
| 1.5 | 0.587 / 0.255 | 0.192 / 2.8e-10 | 1.64 / 1.11 | 0.251 / 3.4e-05 | 0.775 / 0.554 | 1.36 / 1.03 |
| 1.8 | 3.57 / 5.03 | 1.84 / 3.67 | 2.72 / 3.23 | 2.39 / 4.43 | 2.69 / 2.44 | 2.93 / 2.69 |
| 2.1 | 2.96 / 4.37 | 2.2 / 4.72 | 3.3 / 3.01 | 2.41 / 5.06 | 1.92 / 1.74 | 2.1 / 1.92 |
| 2.4 | 2.17 / 3.23 | 1.43 / 3.08 | 2.8 / 2.56 | 1.57 / 3.3 | 1.26 / 1.14 | 1.38 / 1.26 |
| 2.7 | 1.43 / 2.12 | 0.695 / 1.5 | 2.08 / 1.9 | 0.76 / 1.6 | 0.622 / 0.557 | 0.681 / 0.616 |

The depth that lifts each output most:

| Corner | VREF | VREF2 |
|---|---|---|
| tt | 1.8 V (3.57 %) | 1.8 V (5.03 %) |
| ss_cold | 2.1 V (2.2 %) | 2.1 V (4.72 %) |
| ff_hot | 2.1 V (3.3 %) | 1.8 V (3.23 %) |
| ss_cold_bcs | 2.1 V (2.41 %) | 2.1 V (5.06 %) |
| ff_low_hot_wcs | 1.8 V (2.69 %) | 1.8 V (2.44 %) |
| ff_low_hot_bcs | 1.8 V (2.93 %) | 1.8 V (2.69 %) |

## Budgets of the plan

- 100n ramp, code 0, at ss_cold: error2_500us_pct = 2.164 against the budget of 1
- 1u ramp, code 0, at ss_cold: error2_500us_pct = 2.158 against the budget of 1
- 10u ramp, code 0, at ss_cold: error2_500us_pct = 1.866 against the budget of 1
- 100n ramp, code 0, at ss_cold_bcs: error2_500us_pct = 2.088 against the budget of 1
- 1u ramp, code 0, at ss_cold_bcs: error2_500us_pct = 2.083 against the budget of 1
- 10u ramp, code 0, at ss_cold_bcs: error2_500us_pct = 1.793 against the budget of 1
- dip to 1.8 V at tt: overshoot_pct = 3.569 against the budget of 2
- dip to 1.8 V at tt: overshoot2_pct = 5.027 against the budget of 2
- dip to 2.1 V at tt: overshoot_pct = 2.958 against the budget of 2
- dip to 2.1 V at tt: overshoot2_pct = 4.371 against the budget of 2
- dip to 2.4 V at tt: overshoot_pct = 2.17 against the budget of 2
- dip to 2.4 V at tt: overshoot2_pct = 3.226 against the budget of 2
- dip to 2.7 V at tt: overshoot2_pct = 2.116 against the budget of 2
- dip to 1.8 V at ss_cold: overshoot2_pct = 3.671 against the budget of 2
- dip to 2.1 V at ss_cold: overshoot_pct = 2.2 against the budget of 2
- dip to 2.1 V at ss_cold: overshoot2_pct = 4.716 against the budget of 2
- dip to 2.4 V at ss_cold: overshoot2_pct = 3.078 against the budget of 2
- dip to 1.8 V at ff_hot: overshoot_pct = 2.721 against the budget of 2
- dip to 1.8 V at ff_hot: overshoot2_pct = 3.23 against the budget of 2
- dip to 2.1 V at ff_hot: overshoot_pct = 3.299 against the budget of 2
- dip to 2.1 V at ff_hot: overshoot2_pct = 3.01 against the budget of 2
- dip to 2.4 V at ff_hot: overshoot_pct = 2.8 against the budget of 2
- dip to 2.4 V at ff_hot: overshoot2_pct = 2.565 against the budget of 2
- dip to 2.7 V at ff_hot: overshoot_pct = 2.084 against the budget of 2
- dip to 1.8 V at ss_cold_bcs: overshoot_pct = 2.391 against the budget of 2
- dip to 1.8 V at ss_cold_bcs: overshoot2_pct = 4.433 against the budget of 2
- dip to 2.1 V at ss_cold_bcs: overshoot_pct = 2.41 against the budget of 2
- dip to 2.1 V at ss_cold_bcs: overshoot2_pct = 5.06 against the budget of 2
- dip to 2.4 V at ss_cold_bcs: overshoot2_pct = 3.297 against the budget of 2
- dip to 1.8 V at ff_low_hot_wcs: overshoot_pct = 2.686 against the budget of 2
- dip to 1.8 V at ff_low_hot_wcs: overshoot2_pct = 2.436 against the budget of 2
- dip to 1.8 V at ff_low_hot_bcs: overshoot_pct = 2.932 against the budget of 2
- dip to 1.8 V at ff_low_hot_bcs: overshoot2_pct = 2.685 against the budget of 2
- dip to 2.1 V at ff_low_hot_bcs: overshoot_pct = 2.1 against the budget of 2

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Corner | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| ramp | tt | 0 | none | 52.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100n --out build/signoff/ramps.tt.100n.code0` |
| ramp | tt | 0 | none | 50.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.tt.100n.code8` |
| ramp | tt | 0 | none | 52.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.tt.100n.code15` |
| ramp | tt | 0 | none | 61.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1u --out build/signoff/ramps.tt.1u.code0` |
| ramp | tt | 0 | none | 48.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.tt.1u.code8` |
| ramp | tt | 0 | none | 46.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.tt.1u.code15` |
| ramp | tt | 0 | none | 48.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10u --out build/signoff/ramps.tt.10u.code0` |
| ramp | tt | 0 | none | 42.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.tt.10u.code8` |
| ramp | tt | 0 | none | 41.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.tt.10u.code15` |
| ramp | tt | 0 | none | 41.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100u --out build/signoff/ramps.tt.100u.code0` |
| ramp | tt | 0 | none | 43.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.tt.100u.code8` |
| ramp | tt | 0 | none | 44.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.tt.100u.code15` |
| ramp | tt | 0 | none | 61.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1m --out build/signoff/ramps.tt.1m.code0` |
| ramp | tt | 0 | none | 60.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.tt.1m.code8` |
| ramp | tt | 0 | none | 56.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.tt.1m.code15` |
| ramp | tt | 0 | none | 27.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10m --out build/signoff/ramps.tt.10m.code0` |
| ramp | tt | 0 | none | 29.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.tt.10m.code8` |
| ramp | tt | 0 | none | 27.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.tt.10m.code15` |
| ramp | tt | 0 | none | 21.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100m --out build/signoff/ramps.tt.100m.code0` |
| ramp | tt | 0 | none | 26.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.tt.100m.code8` |
| ramp | tt | 0 | none | 23.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.tt.100m.code15` |
| brownout_depth | tt | 0 | none | 66.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=0.0 --out build/signoff/depths.tt.0` |
| brownout_depth | tt | 0 | none | 61.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=0.3 --out build/signoff/depths.tt.0.3` |
| brownout_depth | tt | 0 | none | 67.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=0.6 --out build/signoff/depths.tt.0.6` |
| brownout_depth | tt | 0 | none | 74.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=0.9 --out build/signoff/depths.tt.0.9` |
| brownout_depth | tt | 0 | none | 69.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=1.2 --out build/signoff/depths.tt.1.2` |
| brownout_depth | tt | 0 | none | 67.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=1.5 --out build/signoff/depths.tt.1.5` |
| brownout_depth | tt | 0 | none | 77.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=1.8 --out build/signoff/depths.tt.1.8` |
| brownout_depth | tt | 0 | none | 73.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=2.1 --out build/signoff/depths.tt.2.1` |
| brownout_depth | tt | 0 | none | 78.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=2.4 --out build/signoff/depths.tt.2.4` |
| brownout_depth | tt | 0 | none | 68.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=2.7 --out build/signoff/depths.tt.2.7` |
| ramp | ss_cold | 0 | none | 49.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100n --out build/signoff/ramps.ss_cold.100n.code0` |
| ramp | ss_cold | 0 | none | 48.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ss_cold.100n.code8` |
| ramp | ss_cold | 0 | none | 49.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ss_cold.100n.code15` |
| ramp | ss_cold | 0 | none | 48.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1u --out build/signoff/ramps.ss_cold.1u.code0` |
| ramp | ss_cold | 0 | none | 49.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ss_cold.1u.code8` |
| ramp | ss_cold | 0 | none | 55.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ss_cold.1u.code15` |
| ramp | ss_cold | 0 | none | 53.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10u --out build/signoff/ramps.ss_cold.10u.code0` |
| ramp | ss_cold | 0 | none | 50.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ss_cold.10u.code8` |
| ramp | ss_cold | 0 | none | 46.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ss_cold.10u.code15` |
| ramp | ss_cold | 0 | none | 46.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100u --out build/signoff/ramps.ss_cold.100u.code0` |
| ramp | ss_cold | 0 | none | 45.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ss_cold.100u.code8` |
| ramp | ss_cold | 0 | none | 45.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ss_cold.100u.code15` |
| ramp | ss_cold | 0 | none | 59.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1m --out build/signoff/ramps.ss_cold.1m.code0` |
| ramp | ss_cold | 0 | none | 58.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ss_cold.1m.code8` |
| ramp | ss_cold | 0 | none | 60.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ss_cold.1m.code15` |
| ramp | ss_cold | 0 | none | 30.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10m --out build/signoff/ramps.ss_cold.10m.code0` |
| ramp | ss_cold | 0 | none | 26.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ss_cold.10m.code8` |
| ramp | ss_cold | 0 | none | 27.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ss_cold.10m.code15` |
| ramp | ss_cold | 0 | none | 23.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100m --out build/signoff/ramps.ss_cold.100m.code0` |
| ramp | ss_cold | 0 | none | 24.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ss_cold.100m.code8` |
| ramp | ss_cold | 0 | none | 24.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ss_cold.100m.code15` |
| brownout_depth | ss_cold | 0 | none | 64.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=0.0 --out build/signoff/depths.ss_cold.0` |
| brownout_depth | ss_cold | 0 | none | 65.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=0.3 --out build/signoff/depths.ss_cold.0.3` |
| brownout_depth | ss_cold | 0 | none | 61.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=0.6 --out build/signoff/depths.ss_cold.0.6` |
| brownout_depth | ss_cold | 0 | none | 58.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=0.9 --out build/signoff/depths.ss_cold.0.9` |
| brownout_depth | ss_cold | 0 | none | 57.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=1.2 --out build/signoff/depths.ss_cold.1.2` |
| brownout_depth | ss_cold | 0 | none | 57.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=1.5 --out build/signoff/depths.ss_cold.1.5` |
| brownout_depth | ss_cold | 0 | none | 62.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=1.8 --out build/signoff/depths.ss_cold.1.8` |
| brownout_depth | ss_cold | 0 | none | 62.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=2.1 --out build/signoff/depths.ss_cold.2.1` |
| brownout_depth | ss_cold | 0 | none | 60.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=2.4 --out build/signoff/depths.ss_cold.2.4` |
| brownout_depth | ss_cold | 0 | none | 64.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=2.7 --out build/signoff/depths.ss_cold.2.7` |
| ramp | ff_hot | 0 | none | 41.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100n --out build/signoff/ramps.ff_hot.100n.code0` |
| ramp | ff_hot | 0 | none | 41.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ff_hot.100n.code8` |
| ramp | ff_hot | 0 | none | 43.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ff_hot.100n.code15` |
| ramp | ff_hot | 0 | none | 48.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1u --out build/signoff/ramps.ff_hot.1u.code0` |
| ramp | ff_hot | 0 | none | 45.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ff_hot.1u.code8` |
| ramp | ff_hot | 0 | none | 44.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ff_hot.1u.code15` |
| ramp | ff_hot | 0 | none | 43.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10u --out build/signoff/ramps.ff_hot.10u.code0` |
| ramp | ff_hot | 0 | none | 47.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ff_hot.10u.code8` |
| ramp | ff_hot | 0 | none | 42.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ff_hot.10u.code15` |
| ramp | ff_hot | 0 | none | 42.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100u --out build/signoff/ramps.ff_hot.100u.code0` |
| ramp | ff_hot | 0 | none | 41.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ff_hot.100u.code8` |
| ramp | ff_hot | 0 | none | 45.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ff_hot.100u.code15` |
| ramp | ff_hot | 0 | none | 58.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1m --out build/signoff/ramps.ff_hot.1m.code0` |
| ramp | ff_hot | 0 | none | 55.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ff_hot.1m.code8` |
| ramp | ff_hot | 0 | none | 55.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ff_hot.1m.code15` |
| ramp | ff_hot | 0 | none | 26.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10m --out build/signoff/ramps.ff_hot.10m.code0` |
| ramp | ff_hot | 0 | none | 26.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ff_hot.10m.code8` |
| ramp | ff_hot | 0 | none | 27.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ff_hot.10m.code15` |
| ramp | ff_hot | 0 | none | 26.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100m --out build/signoff/ramps.ff_hot.100m.code0` |
| ramp | ff_hot | 0 | none | 23.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ff_hot.100m.code8` |
| ramp | ff_hot | 0 | none | 24.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ff_hot.100m.code15` |
| brownout_depth | ff_hot | 0 | none | 64.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=0.0 --out build/signoff/depths.ff_hot.0` |
| brownout_depth | ff_hot | 0 | none | 64.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=0.3 --out build/signoff/depths.ff_hot.0.3` |
| brownout_depth | ff_hot | 0 | none | 62.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=0.6 --out build/signoff/depths.ff_hot.0.6` |
| brownout_depth | ff_hot | 0 | none | 62.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=0.9 --out build/signoff/depths.ff_hot.0.9` |
| brownout_depth | ff_hot | 0 | none | 63.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=1.2 --out build/signoff/depths.ff_hot.1.2` |
| brownout_depth | ff_hot | 0 | none | 60.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=1.5 --out build/signoff/depths.ff_hot.1.5` |
| brownout_depth | ff_hot | 0 | none | 56.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=1.8 --out build/signoff/depths.ff_hot.1.8` |
| brownout_depth | ff_hot | 0 | none | 61.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=2.1 --out build/signoff/depths.ff_hot.2.1` |
| brownout_depth | ff_hot | 0 | none | 54.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=2.4 --out build/signoff/depths.ff_hot.2.4` |
| brownout_depth | ff_hot | 0 | none | 59.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=2.7 --out build/signoff/depths.ff_hot.2.7` |
| ramp | ss_cold_bcs | 0 | none | 44.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100n --out build/signoff/ramps.ss_cold_bcs.100n.code0` |
| ramp | ss_cold_bcs | 0 | none | 43.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ss_cold_bcs.100n.code8` |
| ramp | ss_cold_bcs | 0 | none | 42.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ss_cold_bcs.100n.code15` |
| ramp | ss_cold_bcs | 0 | none | 41.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1u --out build/signoff/ramps.ss_cold_bcs.1u.code0` |
| ramp | ss_cold_bcs | 0 | none | 41.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ss_cold_bcs.1u.code8` |
| ramp | ss_cold_bcs | 0 | none | 41.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ss_cold_bcs.1u.code15` |
| ramp | ss_cold_bcs | 0 | none | 42.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10u --out build/signoff/ramps.ss_cold_bcs.10u.code0` |
| ramp | ss_cold_bcs | 0 | none | 40.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ss_cold_bcs.10u.code8` |
| ramp | ss_cold_bcs | 0 | none | 43.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ss_cold_bcs.10u.code15` |
| ramp | ss_cold_bcs | 0 | none | 40.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100u --out build/signoff/ramps.ss_cold_bcs.100u.code0` |
| ramp | ss_cold_bcs | 0 | none | 41.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ss_cold_bcs.100u.code8` |
| ramp | ss_cold_bcs | 0 | none | 41.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ss_cold_bcs.100u.code15` |
| ramp | ss_cold_bcs | 0 | none | 51.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1m --out build/signoff/ramps.ss_cold_bcs.1m.code0` |
| ramp | ss_cold_bcs | 0 | none | 51.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ss_cold_bcs.1m.code8` |
| ramp | ss_cold_bcs | 0 | none | 52.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ss_cold_bcs.1m.code15` |
| ramp | ss_cold_bcs | 0 | none | 23.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10m --out build/signoff/ramps.ss_cold_bcs.10m.code0` |
| ramp | ss_cold_bcs | 0 | none | 23.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ss_cold_bcs.10m.code8` |
| ramp | ss_cold_bcs | 0 | none | 24.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ss_cold_bcs.10m.code15` |
| ramp | ss_cold_bcs | 0 | none | 20.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100m --out build/signoff/ramps.ss_cold_bcs.100m.code0` |
| ramp | ss_cold_bcs | 0 | none | 21.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ss_cold_bcs.100m.code8` |
| ramp | ss_cold_bcs | 0 | none | 23.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ss_cold_bcs.100m.code15` |
| brownout_depth | ss_cold_bcs | 0 | none | 55.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=0.0 --out build/signoff/depths.ss_cold_bcs.0` |
| brownout_depth | ss_cold_bcs | 0 | none | 56.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=0.3 --out build/signoff/depths.ss_cold_bcs.0.3` |
| brownout_depth | ss_cold_bcs | 0 | none | 54.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=0.6 --out build/signoff/depths.ss_cold_bcs.0.6` |
| brownout_depth | ss_cold_bcs | 0 | none | 55.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=0.9 --out build/signoff/depths.ss_cold_bcs.0.9` |
| brownout_depth | ss_cold_bcs | 0 | none | 55.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=1.2 --out build/signoff/depths.ss_cold_bcs.1.2` |
| brownout_depth | ss_cold_bcs | 0 | none | 53.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=1.5 --out build/signoff/depths.ss_cold_bcs.1.5` |
| brownout_depth | ss_cold_bcs | 0 | none | 53.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=1.8 --out build/signoff/depths.ss_cold_bcs.1.8` |
| brownout_depth | ss_cold_bcs | 0 | none | 54.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=2.1 --out build/signoff/depths.ss_cold_bcs.2.1` |
| brownout_depth | ss_cold_bcs | 0 | none | 54.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=2.4 --out build/signoff/depths.ss_cold_bcs.2.4` |
| brownout_depth | ss_cold_bcs | 0 | none | 54.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=2.7 --out build/signoff/depths.ss_cold_bcs.2.7` |
| ramp | ff_low_hot_wcs | 0 | none | 38.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100n --out build/signoff/ramps.ff_low_hot_wcs.100n.code0` |
| ramp | ff_low_hot_wcs | 0 | none | 39.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ff_low_hot_wcs.100n.code8` |
| ramp | ff_low_hot_wcs | 0 | none | 36.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ff_low_hot_wcs.100n.code15` |
| ramp | ff_low_hot_wcs | 0 | none | 36.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1u --out build/signoff/ramps.ff_low_hot_wcs.1u.code0` |
| ramp | ff_low_hot_wcs | 0 | none | 36.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ff_low_hot_wcs.1u.code8` |
| ramp | ff_low_hot_wcs | 0 | none | 36.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ff_low_hot_wcs.1u.code15` |
| ramp | ff_low_hot_wcs | 0 | none | 37.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10u --out build/signoff/ramps.ff_low_hot_wcs.10u.code0` |
| ramp | ff_low_hot_wcs | 0 | none | 35.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ff_low_hot_wcs.10u.code8` |
| ramp | ff_low_hot_wcs | 0 | none | 40.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ff_low_hot_wcs.10u.code15` |
| ramp | ff_low_hot_wcs | 0 | none | 37.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100u --out build/signoff/ramps.ff_low_hot_wcs.100u.code0` |
| ramp | ff_low_hot_wcs | 0 | none | 37.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ff_low_hot_wcs.100u.code8` |
| ramp | ff_low_hot_wcs | 0 | none | 38.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ff_low_hot_wcs.100u.code15` |
| ramp | ff_low_hot_wcs | 0 | none | 56.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1m --out build/signoff/ramps.ff_low_hot_wcs.1m.code0` |
| ramp | ff_low_hot_wcs | 0 | none | 53.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ff_low_hot_wcs.1m.code8` |
| ramp | ff_low_hot_wcs | 0 | none | 58.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ff_low_hot_wcs.1m.code15` |
| ramp | ff_low_hot_wcs | 0 | none | 27.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10m --out build/signoff/ramps.ff_low_hot_wcs.10m.code0` |
| ramp | ff_low_hot_wcs | 0 | none | 28.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ff_low_hot_wcs.10m.code8` |
| ramp | ff_low_hot_wcs | 0 | none | 26.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ff_low_hot_wcs.10m.code15` |
| ramp | ff_low_hot_wcs | 0 | none | 26.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100m --out build/signoff/ramps.ff_low_hot_wcs.100m.code0` |
| ramp | ff_low_hot_wcs | 0 | none | 24.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ff_low_hot_wcs.100m.code8` |
| ramp | ff_low_hot_wcs | 0 | none | 23.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ff_low_hot_wcs.100m.code15` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 60.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=0.0 --out build/signoff/depths.ff_low_hot_wcs.0` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 62.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=0.3 --out build/signoff/depths.ff_low_hot_wcs.0.3` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 58.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=0.6 --out build/signoff/depths.ff_low_hot_wcs.0.6` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 56.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=0.9 --out build/signoff/depths.ff_low_hot_wcs.0.9` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 55.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=1.2 --out build/signoff/depths.ff_low_hot_wcs.1.2` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 54.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=1.5 --out build/signoff/depths.ff_low_hot_wcs.1.5` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 54.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=1.8 --out build/signoff/depths.ff_low_hot_wcs.1.8` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 56.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=2.1 --out build/signoff/depths.ff_low_hot_wcs.2.1` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 60.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=2.4 --out build/signoff/depths.ff_low_hot_wcs.2.4` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 57.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=2.7 --out build/signoff/depths.ff_low_hot_wcs.2.7` |
| ramp | ff_low_hot_bcs | 0 | none | 48.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100n --out build/signoff/ramps.ff_low_hot_bcs.100n.code0` |
| ramp | ff_low_hot_bcs | 0 | none | 48.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ff_low_hot_bcs.100n.code8` |
| ramp | ff_low_hot_bcs | 0 | none | 43.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ff_low_hot_bcs.100n.code15` |
| ramp | ff_low_hot_bcs | 0 | none | 46.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1u --out build/signoff/ramps.ff_low_hot_bcs.1u.code0` |
| ramp | ff_low_hot_bcs | 0 | none | 45.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ff_low_hot_bcs.1u.code8` |
| ramp | ff_low_hot_bcs | 0 | none | 45.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ff_low_hot_bcs.1u.code15` |
| ramp | ff_low_hot_bcs | 0 | none | 43.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10u --out build/signoff/ramps.ff_low_hot_bcs.10u.code0` |
| ramp | ff_low_hot_bcs | 0 | none | 41.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ff_low_hot_bcs.10u.code8` |
| ramp | ff_low_hot_bcs | 0 | none | 45.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ff_low_hot_bcs.10u.code15` |
| ramp | ff_low_hot_bcs | 0 | none | 45.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100u --out build/signoff/ramps.ff_low_hot_bcs.100u.code0` |
| ramp | ff_low_hot_bcs | 0 | none | 43.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ff_low_hot_bcs.100u.code8` |
| ramp | ff_low_hot_bcs | 0 | none | 47.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ff_low_hot_bcs.100u.code15` |
| ramp | ff_low_hot_bcs | 0 | none | 61.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1m --out build/signoff/ramps.ff_low_hot_bcs.1m.code0` |
| ramp | ff_low_hot_bcs | 0 | none | 62.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ff_low_hot_bcs.1m.code8` |
| ramp | ff_low_hot_bcs | 0 | none | 53.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ff_low_hot_bcs.1m.code15` |
| ramp | ff_low_hot_bcs | 0 | none | 25.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10m --out build/signoff/ramps.ff_low_hot_bcs.10m.code0` |
| ramp | ff_low_hot_bcs | 0 | none | 28.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ff_low_hot_bcs.10m.code8` |
| ramp | ff_low_hot_bcs | 0 | none | 26.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ff_low_hot_bcs.10m.code15` |
| ramp | ff_low_hot_bcs | 0 | none | 23.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100m --out build/signoff/ramps.ff_low_hot_bcs.100m.code0` |
| ramp | ff_low_hot_bcs | 0 | none | 22.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ff_low_hot_bcs.100m.code8` |
| ramp | ff_low_hot_bcs | 0 | none | 23.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ff_low_hot_bcs.100m.code15` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 58.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=0.0 --out build/signoff/depths.ff_low_hot_bcs.0` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 60.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=0.3 --out build/signoff/depths.ff_low_hot_bcs.0.3` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 65.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=0.6 --out build/signoff/depths.ff_low_hot_bcs.0.6` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 56.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=0.9 --out build/signoff/depths.ff_low_hot_bcs.0.9` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 56.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=1.2 --out build/signoff/depths.ff_low_hot_bcs.1.2` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 57.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=1.5 --out build/signoff/depths.ff_low_hot_bcs.1.5` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 59.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=1.8 --out build/signoff/depths.ff_low_hot_bcs.1.8` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 61.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=2.1 --out build/signoff/depths.ff_low_hot_bcs.2.1` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 62.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=2.4 --out build/signoff/depths.ff_low_hot_bcs.2.4` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 58.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=2.7 --out build/signoff/depths.ff_low_hot_bcs.2.7` |

## Failures

- the tree changed while the runs went on, so the runs may not share one circuit
- dip to 1.8 V at tt: overshoot2_pct = 5.027 against at most 5
- dip to 2.1 V at ss_cold_bcs: overshoot2_pct = 5.06 against at most 5
