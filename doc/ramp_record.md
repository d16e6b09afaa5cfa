# Supply ramps and brown-out depths

nair must start from every monotonic ramp of AVDD and come back from a brown-out to any depth. These runs ramp AVDD from 0 V in 100 ns, 1 us, 10 us, 100 us, 1 ms, 10 ms, 100 ms at codes 0, 8, 15, and dip it from its corner's level to 0 to 2.7 V, at each corner of signoff/nair.limits.toml and each crossing of records/crossings.toml.

The figures come from `python3 -m nair.ramp_record --record doc/ramp_record.md --cores 3`, which ran `signoff sim records/ramps.toml ramp --corner CORNER --at ramp=RAMP --at bit0=B0 ...` and `signoff sim records/ramps.toml brownout_depth --corner CORNER --at depth=DEPTH`.
The tree was at commit f7c8113, circuits/ as committed (sha256 f1d8e79142be) when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice 096975b2c7aa).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by the project".

| Corner | Process | AVDD (V) | Temperature (°C) | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typ | typ | typ |
| ss_cold | ss | 3 | 0 | wcs | wcs | wcs |
| ff_hot | ff | 3.6 | 70 | bcs | bcs | bcs |
| ss_cold_bcs | ss | 3 | 0 | bcs | bcs | bcs |
| ff_low_hot_wcs | ff | 3 | 70 | wcs | wcs | wcs |
| ff_low_hot_bcs | ff | 3 | 70 | bcs | bcs | bcs |

**Result: every row is met at every ramp, code, depth and corner.**

## Ramps

Each cell gives VREF's and VREF2's errors 0.5 ms and 1 ms after the ramp ends, against their means over the last 0.5 ms of the run, and their overshoot above those means over the whole run, in percent. The project's rows hold the errors at 1 ms to 1 %, the overshoots to 5 % and VREF2 to 1.32 V; the plan asks for 1 % by 0.5 ms and overshoots of at most 2 %.

### tt

| Ramp | Code | VREF / VREF2 (V) | Errors at 0.5 ms (%) | Errors at 1 ms (%) | Overshoots (%) | Highest VREF2 (V) |
|---|---|---|---|---|---|---|
| 100n | 0 | 1.03339 / 0.45818 | 5.3e-06 / 8.0e-06 | 1.6e-07 / 4.3e-07 | 0.0247 / 0.00896 | 0.4582 |
| 100n | 8 | 1.05994 / 0.47023 | 1.2e-06 / 1.0e-06 | 1.3e-06 / 5.2e-07 | 3.1e-06 / 3.7e-06 | 0.4702 |
| 100n | 15 | 1.07169 / 0.47556 | 5.9e-07 / 2.4e-07 | 6.9e-07 / 8.4e-07 | 2.3e-06 / 2.5e-06 | 0.4756 |
| 1u | 0 | 1.03339 / 0.45818 | 2.3e-06 / 4.3e-06 | 7.5e-08 / 2.2e-06 | 0.0246 / 0.00891 | 0.4582 |
| 1u | 8 | 1.05994 / 0.47023 | 1.9e-07 / 4.8e-08 | 2.3e-07 / 4.7e-07 | 3.2e-06 / 4.0e-06 | 0.4702 |
| 1u | 15 | 1.07169 / 0.47556 | 8.0e-07 / 7.9e-07 | 1.3e-06 / 1.3e-06 | 1.9e-06 / 2.3e-06 | 0.4756 |
| 10u | 0 | 1.03339 / 0.45818 | 7.1e-07 / 3.6e-07 | 5.8e-08 / 4.2e-06 | 3.8e-04 / 2.6e-04 | 0.4582 |
| 10u | 8 | 1.05994 / 0.47023 | 1.7e-06 / 1.6e-06 | 5.5e-07 / 2.6e-07 | 3.3e-06 / 3.2e-06 | 0.4702 |
| 10u | 15 | 1.07169 / 0.47556 | 3.6e-07 / 1.1e-06 | 9.5e-07 / 1.4e-06 | 1.9e-06 / 1.9e-06 | 0.4756 |
| 100u | 0 | 1.03339 / 0.45818 | 4.7e-08 / 5.4e-07 | 7.8e-09 / 7.2e-07 | 2.0e-06 / 4.5e-06 | 0.4582 |
| 100u | 8 | 1.05994 / 0.47023 | 1.1e-06 / 4.7e-07 | 4.2e-07 / 1.5e-07 | 3.9e-07 / 1.5e-06 | 0.4702 |
| 100u | 15 | 1.07169 / 0.47556 | 9.7e-07 / 3.5e-07 | 1.1e-06 / 1.3e-06 | 1.5e-06 / 1.4e-06 | 0.4756 |
| 1m | 0 | 1.03339 / 0.45818 | 1.3e-06 / 1.1e-06 | 2.3e-06 / 3.6e-06 | 0.124 / 0.218 | 0.4592 |
| 1m | 8 | 1.05994 / 0.47023 | 2.3e-07 / 6.0e-07 | 6.3e-07 / 1.4e-06 | 0.142 / 0.209 | 0.4712 |
| 1m | 15 | 1.07169 / 0.47556 | 3.5e-06 / 3.1e-06 | 2.0e-06 / 2.0e-06 | 0.179 / 0.242 | 0.4767 |
| 10m | 0 | 1.03339 / 0.45818 | 2.0e-07 / 1.9e-06 | 8.2e-07 / 8.7e-08 | 0.0136 / 0.0221 | 0.4583 |
| 10m | 8 | 1.05994 / 0.47023 | 2.2e-06 / 9.4e-07 | 2.4e-06 / 1.7e-06 | 0.0154 / 0.0212 | 0.4703 |
| 10m | 15 | 1.07169 / 0.47556 | 1.3e-07 / 2.1e-07 | 2.6e-07 / 3.0e-06 | 0.0191 / 0.0246 | 0.4757 |
| 100m | 0 | 1.03339 / 0.45818 | 8.6e-07 / 1.9e-06 | 1.3e-06 / 3.6e-06 | 0.00126 / 0.00221 | 0.4582 |
| 100m | 8 | 1.05994 / 0.47023 | 4.2e-07 / 2.3e-06 | 2.2e-06 / 3.5e-06 | 0.00144 / 0.00213 | 0.4702 |
| 100m | 15 | 1.07169 / 0.47556 | 1.7e-06 / 1.2e-06 | 1.1e-06 / 2.7e-06 | 0.00183 / 0.00247 | 0.4756 |

### ss_cold

| Ramp | Code | VREF / VREF2 (V) | Errors at 0.5 ms (%) | Errors at 1 ms (%) | Overshoots (%) | Highest VREF2 (V) |
|---|---|---|---|---|---|---|
| 100n | 0 | 1.04285 / 0.45924 | 0.0111 / 2.42 | 1.7e-06 / 6.5e-04 | 0.0385 / 1.9e-06 | 0.4592 |
| 100n | 8 | 1.06707 / 0.47007 | 0.00516 / 0.695 | 7.1e-07 / 2.9e-06 | 0.0776 / 9.1e-08 | 0.4701 |
| 100n | 15 | 1.07775 / 0.47487 | 0.00244 / 0.256 | 1.3e-06 / 1.1e-05 | 0.102 / 5.1e-05 | 0.4749 |
| 1u | 0 | 1.04285 / 0.45924 | 0.0111 / 2.42 | 4.4e-06 / 6.2e-04 | 0.0385 / 6.7e-06 | 0.4592 |
| 1u | 8 | 1.06707 / 0.47007 | 0.00514 / 0.693 | 1.8e-07 / 3.3e-06 | 0.0776 / 1.5e-08 | 0.4701 |
| 1u | 15 | 1.07775 / 0.47487 | 0.00243 / 0.255 | 4.0e-07 / 4.6e-05 | 0.102 / 5.9e-05 | 0.4749 |
| 10u | 0 | 1.04285 / 0.45924 | 0.0097 / 2.12 | 6.0e-07 / 5.7e-04 | 0.0387 / 1.3e-06 | 0.4592 |
| 10u | 8 | 1.06707 / 0.47007 | 0.00441 / 0.596 | 9.4e-07 / 3.1e-06 | 0.0777 / 1.0e-07 | 0.4701 |
| 10u | 15 | 1.07775 / 0.47487 | 0.00226 / 0.237 | 9.6e-07 / 6.7e-05 | 0.102 / 7.6e-05 | 0.4749 |
| 100u | 0 | 1.04285 / 0.45924 | 0.00472 / 1.05 | 1.1e-07 / 2.7e-04 | 0.04 / 6.6e-06 | 0.4592 |
| 100u | 8 | 1.06707 / 0.47007 | 0.00191 / 0.259 | 2.0e-06 / 2.1e-06 | 0.0774 / 5.9e-08 | 0.4701 |
| 100u | 15 | 1.07775 / 0.47487 | 9.4e-04 / 0.0993 | 1.2e-06 / 3.7e-05 | 0.0992 / 6.4e-05 | 0.4749 |
| 1m | 0 | 1.04285 / 0.45924 | 2.0e-05 / 0.00504 | 2.2e-09 / 2.1e-05 | 0.127 / 1.6e-09 | 0.4592 |
| 1m | 8 | 1.06707 / 0.47007 | 2.2e-06 / 1.4e-04 | 1.8e-06 / 3.2e-05 | 0.206 / 3.4e-05 | 0.4701 |
| 1m | 15 | 1.07775 / 0.47487 | 1.1e-06 / 6.3e-05 | 6.4e-07 / 1.2e-04 | 0.184 / 1.2e-04 | 0.4749 |
| 10m | 0 | 1.04285 / 0.45924 | 1.1e-06 / 2.9e-05 | 5.8e-07 / 3.4e-05 | 0.0145 / 0.0981 | 0.4597 |
| 10m | 8 | 1.06707 / 0.47007 | 1.2e-07 / 2.3e-06 | 4.1e-07 / 4.6e-06 | 0.0162 / 0.0746 | 0.4704 |
| 10m | 15 | 1.07775 / 0.47487 | 1.9e-06 / 9.2e-06 | 1.2e-06 / 6.8e-06 | 0.119 / 0.0701 | 0.4752 |
| 100m | 0 | 1.04285 / 0.45924 | 6.3e-06 / 3.3e-05 | 2.2e-06 / 1.4e-05 | 0.00127 / 0.0098 | 0.4593 |
| 100m | 8 | 1.06707 / 0.47007 | 2.9e-06 / 1.6e-05 | 1.9e-06 / 4.6e-06 | 0.00145 / 0.00746 | 0.4701 |
| 100m | 15 | 1.07775 / 0.47487 | 2.0e-06 / 6.1e-08 | 4.3e-07 / 1.8e-05 | 0.00183 / 0.00703 | 0.4749 |

### ff_hot

| Ramp | Code | VREF / VREF2 (V) | Errors at 0.5 ms (%) | Errors at 1 ms (%) | Overshoots (%) | Highest VREF2 (V) |
|---|---|---|---|---|---|---|
| 100n | 0 | 1.02142 / 0.45622 | 1.2e-04 / 1.3e-04 | 6.1e-05 / 6.3e-05 | 1.5e-05 / 1.5e-05 | 0.4562 |
| 100n | 8 | 1.05170 / 0.46987 | 1.1e-04 / 1.1e-04 | 5.4e-05 / 5.6e-05 | 1.4e-05 / 1.4e-05 | 0.4699 |
| 100n | 15 | 1.06515 / 0.47592 | 9.7e-05 / 9.9e-05 | 4.5e-05 / 4.5e-05 | 9.6e-06 / 9.9e-06 | 0.4759 |
| 1u | 0 | 1.02142 / 0.45622 | 1.3e-04 / 1.3e-04 | 6.3e-05 / 6.4e-05 | 1.5e-05 / 1.6e-05 | 0.4562 |
| 1u | 8 | 1.05170 / 0.46987 | 1.1e-04 / 1.1e-04 | 5.4e-05 / 5.6e-05 | 1.4e-05 / 1.5e-05 | 0.4699 |
| 1u | 15 | 1.06515 / 0.47592 | 9.7e-05 / 9.9e-05 | 4.5e-05 / 4.5e-05 | 9.7e-06 / 1.0e-05 | 0.4759 |
| 10u | 0 | 1.02142 / 0.45622 | 8.7e-05 / 9.0e-05 | 4.5e-05 / 4.6e-05 | 1.4e-05 / 1.4e-05 | 0.4562 |
| 10u | 8 | 1.05170 / 0.46987 | 7.6e-05 / 7.7e-05 | 3.8e-05 / 3.9e-05 | 9.9e-06 / 1.0e-05 | 0.4699 |
| 10u | 15 | 1.06515 / 0.47592 | 7.4e-05 / 7.5e-05 | 3.9e-05 / 3.9e-05 | 1.1e-05 / 1.1e-05 | 0.4759 |
| 100u | 0 | 1.02143 / 0.45622 | 6.1e-07 / 6.5e-07 | 1.3e-07 / 1.3e-07 | 3.3e-06 / 3.1e-06 | 0.4562 |
| 100u | 8 | 1.05170 / 0.46987 | 1.2e-06 / 1.2e-06 | 2.3e-06 / 2.4e-06 | 3.1e-06 / 3.1e-06 | 0.4699 |
| 100u | 15 | 1.06516 / 0.47593 | 1.0e-06 / 9.1e-07 | 1.8e-06 / 1.8e-06 | 2.4e-06 / 2.3e-06 | 0.4759 |
| 1m | 0 | 1.02143 / 0.45622 | 5.6e-06 / 5.7e-06 | 5.0e-06 / 5.2e-06 | 0.121 / 0.131 | 0.4568 |
| 1m | 8 | 1.05170 / 0.46987 | 2.4e-06 / 2.3e-06 | 5.2e-07 / 3.8e-07 | 0.138 / 0.146 | 0.4706 |
| 1m | 15 | 1.06516 / 0.47593 | 1.2e-06 / 9.3e-07 | 2.3e-06 / 2.2e-06 | 0.175 / 0.186 | 0.4768 |
| 10m | 0 | 1.02143 / 0.45622 | 1.1e-06 / 1.8e-06 | 2.4e-07 / 1.7e-07 | 0.0121 / 0.0132 | 0.4563 |
| 10m | 8 | 1.05170 / 0.46987 | 2.3e-06 / 2.3e-06 | 1.9e-07 / 3.3e-08 | 0.0139 / 0.0147 | 0.4699 |
| 10m | 15 | 1.06516 / 0.47593 | 6.6e-07 / 3.2e-07 | 3.6e-07 / 4.3e-07 | 0.0177 / 0.0188 | 0.4760 |
| 100m | 0 | 1.02143 / 0.45622 | 5.2e-07 / 9.1e-07 | 1.7e-07 / 1.1e-07 | 0.00122 / 0.00132 | 0.4562 |
| 100m | 8 | 1.05170 / 0.46987 | 4.1e-06 / 4.9e-06 | 2.4e-06 / 2.0e-06 | 0.00139 / 0.00147 | 0.4699 |
| 100m | 15 | 1.06516 / 0.47593 | 1.5e-06 / 1.7e-06 | 7.0e-07 / 3.3e-07 | 0.00178 / 0.00189 | 0.4759 |

### ss_cold_bcs

| Ramp | Code | VREF / VREF2 (V) | Errors at 0.5 ms (%) | Errors at 1 ms (%) | Overshoots (%) | Highest VREF2 (V) |
|---|---|---|---|---|---|---|
| 100n | 0 | 1.02997 / 0.45354 | 0.00907 / 2.4 | 9.6e-06 / 0.00132 | 0.0266 / 1.1e-07 | 0.4535 |
| 100n | 8 | 1.05418 / 0.46429 | 0.00437 / 0.746 | 1.4e-06 / 7.2e-05 | 0.056 / 1.2e-04 | 0.4643 |
| 100n | 15 | 1.06486 / 0.46908 | 0.00216 / 0.295 | 1.2e-07 / 5.1e-05 | 0.0762 / 6.0e-05 | 0.4691 |
| 1u | 0 | 1.02997 / 0.45354 | 0.00905 / 2.4 | 5.2e-06 / 0.00134 | 0.0266 / 9.1e-06 | 0.4535 |
| 1u | 8 | 1.05418 / 0.46429 | 0.00436 / 0.744 | 1.0e-06 / 7.2e-05 | 0.056 / 1.3e-04 | 0.4643 |
| 1u | 15 | 1.06486 / 0.46908 | 0.00216 / 0.294 | 5.0e-07 / 7.2e-05 | 0.0762 / 8.2e-05 | 0.4691 |
| 10u | 0 | 1.02997 / 0.45354 | 0.00791 / 2.1 | 7.8e-06 / 0.00115 | 0.0268 / 7.8e-07 | 0.4535 |
| 10u | 8 | 1.05418 / 0.46429 | 0.00375 / 0.641 | 6.1e-07 / 8.0e-05 | 0.0562 / 1.2e-04 | 0.4643 |
| 10u | 15 | 1.06486 / 0.46908 | 0.00201 / 0.275 | 4.3e-06 / 7.5e-06 | 0.0763 / 2.5e-05 | 0.4691 |
| 100u | 0 | 1.02997 / 0.45354 | 0.00381 / 1.02 | 7.4e-06 / 5.8e-04 | 0.0278 / 8.5e-08 | 0.4535 |
| 100u | 8 | 1.05418 / 0.46429 | 0.00163 / 0.281 | 5.2e-07 / 8.7e-05 | 0.0576 / 1.3e-04 | 0.4643 |
| 100u | 15 | 1.06486 / 0.46908 | 8.4e-04 / 0.115 | 6.1e-07 / 1.5e-05 | 0.0771 / 2.8e-05 | 0.4691 |
| 1m | 0 | 1.02997 / 0.45354 | 3.1e-05 / 0.00811 | 6.1e-07 / 3.1e-05 | 0.138 / 1.3e-07 | 0.4535 |
| 1m | 8 | 1.05418 / 0.46429 | 1.7e-06 / 3.3e-04 | 6.7e-07 / 3.4e-06 | 0.203 / 7.9e-05 | 0.4643 |
| 1m | 15 | 1.06486 / 0.46908 | 2.2e-06 / 6.7e-05 | 3.2e-08 / 2.6e-05 | 0.241 / 5.0e-05 | 0.4691 |
| 10m | 0 | 1.02997 / 0.45354 | 2.6e-07 / 6.9e-05 | 2.8e-07 / 2.6e-05 | 0.0148 / 0.116 | 0.4541 |
| 10m | 8 | 1.05418 / 0.46429 | 3.1e-07 / 2.2e-06 | 4.4e-07 / 7.4e-06 | 0.0164 / 0.0873 | 0.4647 |
| 10m | 15 | 1.06486 / 0.46908 | 8.3e-07 / 3.4e-06 | 2.0e-06 / 4.6e-07 | 0.0958 / 0.0811 | 0.4695 |
| 100m | 0 | 1.02997 / 0.45354 | 2.6e-06 / 5.2e-06 | 1.1e-06 / 1.0e-05 | 0.00128 / 0.0116 | 0.4536 |
| 100m | 8 | 1.05418 / 0.46429 | 1.8e-06 / 5.0e-06 | 4.1e-07 / 7.2e-08 | 0.00147 / 0.00875 | 0.4643 |
| 100m | 15 | 1.06486 / 0.46908 | 3.2e-06 / 1.1e-05 | 7.2e-07 / 1.7e-07 | 0.00186 / 0.00811 | 0.4691 |

### ff_low_hot_wcs

| Ramp | Code | VREF / VREF2 (V) | Errors at 0.5 ms (%) | Errors at 1 ms (%) | Overshoots (%) | Highest VREF2 (V) |
|---|---|---|---|---|---|---|
| 100n | 0 | 1.03767 / 0.46319 | 8.5e-05 / 8.8e-05 | 4.4e-05 / 4.6e-05 | 1.1e-05 / 1.2e-05 | 0.4632 |
| 100n | 8 | 1.06795 / 0.47682 | 7.9e-05 / 8.0e-05 | 4.0e-05 / 4.0e-05 | 9.9e-06 / 9.9e-06 | 0.4768 |
| 100n | 15 | 1.08141 / 0.48287 | 7.0e-05 / 7.1e-05 | 3.6e-05 / 3.7e-05 | 9.5e-06 / 9.7e-06 | 0.4829 |
| 1u | 0 | 1.03767 / 0.46319 | 8.5e-05 / 8.8e-05 | 4.6e-05 / 4.7e-05 | 1.1e-05 / 1.1e-05 | 0.4632 |
| 1u | 8 | 1.06795 / 0.47682 | 7.9e-05 / 8.0e-05 | 3.9e-05 / 4.0e-05 | 9.5e-06 / 9.4e-06 | 0.4768 |
| 1u | 15 | 1.08141 / 0.48287 | 7.0e-05 / 7.1e-05 | 3.6e-05 / 3.7e-05 | 1.0e-05 / 1.1e-05 | 0.4829 |
| 10u | 0 | 1.03767 / 0.46319 | 1.0e-04 / 1.0e-04 | 4.9e-05 / 5.0e-05 | 1.5e-05 / 1.5e-05 | 0.4632 |
| 10u | 8 | 1.06795 / 0.47682 | 7.7e-05 / 7.8e-05 | 3.8e-05 / 3.9e-05 | 8.9e-06 / 9.0e-06 | 0.4768 |
| 10u | 15 | 1.08141 / 0.48287 | 6.4e-05 / 6.5e-05 | 3.2e-05 / 3.2e-05 | 9.8e-06 / 9.7e-06 | 0.4829 |
| 100u | 0 | 1.03767 / 0.46319 | 7.2e-06 / 7.6e-06 | 2.6e-06 / 3.2e-06 | 7.2e-06 / 7.8e-06 | 0.4632 |
| 100u | 8 | 1.06795 / 0.47682 | 4.2e-06 / 4.0e-06 | 2.9e-06 / 2.9e-06 | 3.0e-06 / 3.1e-06 | 0.4768 |
| 100u | 15 | 1.08141 / 0.48287 | 1.6e-06 / 1.6e-06 | 2.2e-06 / 2.2e-06 | 2.0e-06 / 2.1e-06 | 0.4829 |
| 1m | 0 | 1.03767 / 0.46319 | 2.6e-06 / 2.5e-06 | 2.8e-06 / 2.8e-06 | 0.102 / 0.11 | 0.4637 |
| 1m | 8 | 1.06795 / 0.47682 | 4.5e-06 / 4.6e-06 | 1.4e-06 / 1.4e-06 | 0.116 / 0.122 | 0.4774 |
| 1m | 15 | 1.08141 / 0.48287 | 1.7e-06 / 1.9e-06 | 1.1e-06 / 9.4e-07 | 0.147 / 0.155 | 0.4836 |
| 10m | 0 | 1.03767 / 0.46319 | 1.5e-06 / 2.0e-06 | 2.0e-07 / 5.9e-08 | 0.011 / 0.0111 | 0.4632 |
| 10m | 8 | 1.06795 / 0.47682 | 3.4e-06 / 2.9e-06 | 1.1e-06 / 1.1e-06 | 0.0125 / 0.0124 | 0.4769 |
| 10m | 15 | 1.08141 / 0.48287 | 1.7e-06 / 1.4e-06 | 7.3e-07 / 6.3e-07 | 0.0156 / 0.0157 | 0.4829 |
| 100m | 0 | 1.03767 / 0.46319 | 4.8e-07 / 9.3e-07 | 5.3e-09 / 1.0e-06 | 0.00102 / 0.00111 | 0.4632 |
| 100m | 8 | 1.06795 / 0.47682 | 1.6e-06 / 6.1e-07 | 2.7e-07 / 5.4e-07 | 0.00118 / 0.00124 | 0.4768 |
| 100m | 15 | 1.08141 / 0.48287 | 2.7e-06 / 3.0e-06 | 5.1e-07 / 1.9e-07 | 0.00149 / 0.00158 | 0.4829 |

### ff_low_hot_bcs

| Ramp | Code | VREF / VREF2 (V) | Errors at 0.5 ms (%) | Errors at 1 ms (%) | Overshoots (%) | Highest VREF2 (V) |
|---|---|---|---|---|---|---|
| 100n | 0 | 1.02134 / 0.45583 | 8.3e-05 / 8.5e-05 | 4.1e-05 / 4.2e-05 | 1.2e-05 / 1.2e-05 | 0.4558 |
| 100n | 8 | 1.05161 / 0.46947 | 7.6e-05 / 7.6e-05 | 3.7e-05 / 3.6e-05 | 9.8e-06 / 9.8e-06 | 0.4695 |
| 100n | 15 | 1.06507 / 0.47553 | 6.3e-05 / 6.5e-05 | 3.3e-05 / 3.3e-05 | 9.3e-06 / 9.8e-06 | 0.4755 |
| 1u | 0 | 1.02134 / 0.45583 | 8.2e-05 / 8.5e-05 | 4.3e-05 / 4.4e-05 | 1.2e-05 / 1.2e-05 | 0.4558 |
| 1u | 8 | 1.05161 / 0.46947 | 7.7e-05 / 7.8e-05 | 3.7e-05 / 3.7e-05 | 9.8e-06 / 9.7e-06 | 0.4695 |
| 1u | 15 | 1.06507 / 0.47553 | 6.3e-05 / 6.4e-05 | 3.1e-05 / 3.1e-05 | 9.5e-06 / 9.7e-06 | 0.4755 |
| 10u | 0 | 1.02134 / 0.45583 | 9.2e-05 / 9.5e-05 | 4.5e-05 / 4.5e-05 | 1.4e-05 / 1.4e-05 | 0.4558 |
| 10u | 8 | 1.05161 / 0.46947 | 7.3e-05 / 7.4e-05 | 3.6e-05 / 3.6e-05 | 1.2e-05 / 1.2e-05 | 0.4695 |
| 10u | 15 | 1.06507 / 0.47553 | 6.2e-05 / 6.3e-05 | 3.0e-05 / 3.0e-05 | 9.3e-06 / 9.6e-06 | 0.4755 |
| 100u | 0 | 1.02134 / 0.45583 | 1.2e-07 / 1.6e-07 | 8.2e-08 / 2.6e-07 | 3.5e-07 / 4.6e-07 | 0.4558 |
| 100u | 8 | 1.05162 / 0.46947 | 7.7e-07 / 8.1e-07 | 4.9e-07 / 3.2e-07 | 4.2e-06 / 4.2e-06 | 0.4695 |
| 100u | 15 | 1.06507 / 0.47553 | 2.4e-06 / 2.3e-06 | 5.0e-07 / 9.7e-07 | 4.7e-06 / 4.7e-06 | 0.4755 |
| 1m | 0 | 1.02134 / 0.45583 | 6.9e-07 / 7.1e-07 | 7.0e-07 / 8.5e-07 | 0.103 / 0.113 | 0.4564 |
| 1m | 8 | 1.05162 / 0.46947 | 2.3e-06 / 2.3e-06 | 3.5e-06 / 3.6e-06 | 0.118 / 0.125 | 0.4701 |
| 1m | 15 | 1.06507 / 0.47553 | 4.6e-06 / 4.7e-06 | 4.2e-06 / 4.3e-06 | 0.149 / 0.159 | 0.4763 |
| 10m | 0 | 1.02134 / 0.45583 | 7.2e-07 / 4.4e-07 | 2.7e-07 / 9.1e-08 | 0.0112 / 0.0114 | 0.4559 |
| 10m | 8 | 1.05162 / 0.46947 | 3.6e-07 / 6.1e-07 | 3.1e-07 / 1.3e-07 | 0.0127 / 0.0127 | 0.4695 |
| 10m | 15 | 1.06507 / 0.47553 | 4.1e-07 / 4.8e-07 | 5.1e-07 / 9.6e-07 | 0.0158 / 0.0161 | 0.4756 |
| 100m | 0 | 1.02134 / 0.45583 | 3.0e-07 / 9.2e-07 | 3.7e-07 / 5.8e-07 | 0.00104 / 0.00114 | 0.4558 |
| 100m | 8 | 1.05162 / 0.46947 | 2.3e-06 / 1.9e-06 | 7.2e-07 / 5.3e-08 | 0.00119 / 0.00127 | 0.4695 |
| 100m | 15 | 1.06507 / 0.47553 | 3.8e-06 / 2.7e-06 | 1.5e-07 / 3.2e-07 | 0.00151 / 0.00161 | 0.4755 |

## Brown-out depth

One dip of 200 us with 1 us edges from the corner's supply to each depth, 1.5 ms after a 10 us ramp, at code 8. Each cell gives the overshoot of VREF and of VREF2 above the levels held before the dip, in percent, and the last lines name the depth that lifts each output most.

| Depth (V) | tt | ss_cold | ff_hot | ss_cold_bcs | ff_low_hot_wcs | ff_low_hot_bcs |
|---|---|---|---|---|---|---|
| 0 | 2.5e-06 / 3.6e-06 | 0.0775 / 9.2e-08 | 4.3e-06 / 4.8e-06 | 0.0563 / 4.3e-05 | 3.2e-06 / 3.9e-06 | 3.5e-06 / 3.5e-06 |
| 0.3 | 2.4e-06 / 2.8e-06 | 0.0775 / 1.4e-06 | 4.3e-06 / 4.8e-06 | 0.0566 / 5.7e-05 | 3.2e-06 / 3.9e-06 | 3.5e-06 / 3.5e-06 |
| 0.6 | 1.8e-06 / 3.3e-06 | 0.0775 / 9.2e-08 | 4.3e-06 / 4.8e-06 | 0.0562 / 4.6e-05 | 3.2e-06 / 3.9e-06 | 3.5e-06 / 3.5e-06 |
| 0.9 | 6.1e-06 / 5.8e-06 | 0.077 / 1.5e-06 | 4.3e-06 / 4.8e-06 | 0.0562 / 5.5e-05 | 3.2e-06 / 3.9e-06 | 3.5e-06 / 3.5e-06 |
| 1.2 | 5.3e-06 / 5.7e-06 | 0.0703 / 1.2e-06 | 4.3e-06 / 4.8e-06 | 0.0557 / 5.7e-05 | 1.9e-04 / 2.0e-04 | 1.9e-04 / 1.9e-04 |
| 1.5 | 0.143 / 0.0279 | 0.0273 / 9.2e-08 | 0.823 / 0.522 | 0.0489 / 5.6e-05 | 0.277 / 0.184 | 0.66 / 0.454 |
| 1.8 | 2.58 / 3.26 | 1.13 / 1.7 | 1.67 / 1.63 | 1.58 / 2.35 | 2.02 / 1.81 | 2.21 / 2 |
| 2.1 | 2.2 / 3 | 1.64 / 3.1 | 2.31 / 2.08 | 1.8 / 3.32 | 1.43 / 1.29 | 1.57 / 1.43 |
| 2.4 | 1.62 / 2.23 | 1.08 / 2.03 | 2.07 / 1.88 | 1.18 / 2.17 | 0.949 / 0.852 | 1.04 / 0.943 |
| 2.7 | 1.07 / 1.47 | 0.526 / 0.994 | 1.55 / 1.41 | 0.576 / 1.06 | 0.47 / 0.421 | 0.515 / 0.466 |

The depth that lifts each output most:

| Corner | VREF | VREF2 |
|---|---|---|
| tt | 1.8 V (2.58 %) | 1.8 V (3.26 %) |
| ss_cold | 2.1 V (1.64 %) | 2.1 V (3.1 %) |
| ff_hot | 2.1 V (2.31 %) | 2.1 V (2.08 %) |
| ss_cold_bcs | 2.1 V (1.8 %) | 2.1 V (3.32 %) |
| ff_low_hot_wcs | 1.8 V (2.02 %) | 1.8 V (1.81 %) |
| ff_low_hot_bcs | 1.8 V (2.21 %) | 1.8 V (2 %) |

## Budgets of the plan

- 100n ramp, code 0, at ss_cold: error2_500us_pct = 2.424 against the budget of 1
- 1u ramp, code 0, at ss_cold: error2_500us_pct = 2.419 against the budget of 1
- 10u ramp, code 0, at ss_cold: error2_500us_pct = 2.124 against the budget of 1
- 100u ramp, code 0, at ss_cold: error2_500us_pct = 1.045 against the budget of 1
- 100n ramp, code 0, at ss_cold_bcs: error2_500us_pct = 2.403 against the budget of 1
- 1u ramp, code 0, at ss_cold_bcs: error2_500us_pct = 2.398 against the budget of 1
- 10u ramp, code 0, at ss_cold_bcs: error2_500us_pct = 2.101 against the budget of 1
- 100u ramp, code 0, at ss_cold_bcs: error2_500us_pct = 1.023 against the budget of 1
- dip to 1.8 V at tt: overshoot_pct = 2.582 against the budget of 2
- dip to 1.8 V at tt: overshoot2_pct = 3.259 against the budget of 2
- dip to 2.1 V at tt: overshoot_pct = 2.197 against the budget of 2
- dip to 2.1 V at tt: overshoot2_pct = 2.996 against the budget of 2
- dip to 2.4 V at tt: overshoot2_pct = 2.227 against the budget of 2
- dip to 2.1 V at ss_cold: overshoot2_pct = 3.097 against the budget of 2
- dip to 2.4 V at ss_cold: overshoot2_pct = 2.026 against the budget of 2
- dip to 2.1 V at ff_hot: overshoot_pct = 2.307 against the budget of 2
- dip to 2.1 V at ff_hot: overshoot2_pct = 2.079 against the budget of 2
- dip to 2.4 V at ff_hot: overshoot_pct = 2.074 against the budget of 2
- dip to 1.8 V at ss_cold_bcs: overshoot2_pct = 2.349 against the budget of 2
- dip to 2.1 V at ss_cold_bcs: overshoot2_pct = 3.322 against the budget of 2
- dip to 2.4 V at ss_cold_bcs: overshoot2_pct = 2.167 against the budget of 2
- dip to 1.8 V at ff_low_hot_wcs: overshoot_pct = 2.021 against the budget of 2
- dip to 1.8 V at ff_low_hot_bcs: overshoot_pct = 2.207 against the budget of 2
- dip to 1.8 V at ff_low_hot_bcs: overshoot2_pct = 2.002 against the budget of 2

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Corner | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| ramp | tt | 0 | none | 36.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100n --out build/signoff/ramps.tt.100n.code0` |
| ramp | tt | 0 | none | 36.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.tt.100n.code8` |
| ramp | tt | 0 | none | 35.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.tt.100n.code15` |
| ramp | tt | 0 | none | 35.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1u --out build/signoff/ramps.tt.1u.code0` |
| ramp | tt | 0 | none | 35.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.tt.1u.code8` |
| ramp | tt | 0 | none | 35.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.tt.1u.code15` |
| ramp | tt | 0 | none | 35.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10u --out build/signoff/ramps.tt.10u.code0` |
| ramp | tt | 0 | none | 35.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.tt.10u.code8` |
| ramp | tt | 0 | none | 35.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.tt.10u.code15` |
| ramp | tt | 0 | none | 36.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100u --out build/signoff/ramps.tt.100u.code0` |
| ramp | tt | 0 | none | 35.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.tt.100u.code8` |
| ramp | tt | 0 | none | 36.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.tt.100u.code15` |
| ramp | tt | 0 | none | 49.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1m --out build/signoff/ramps.tt.1m.code0` |
| ramp | tt | 0 | none | 54.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.tt.1m.code8` |
| ramp | tt | 0 | none | 51.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.tt.1m.code15` |
| ramp | tt | 0 | none | 25.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10m --out build/signoff/ramps.tt.10m.code0` |
| ramp | tt | 0 | none | 26.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.tt.10m.code8` |
| ramp | tt | 0 | none | 23.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.tt.10m.code15` |
| ramp | tt | 0 | none | 20.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100m --out build/signoff/ramps.tt.100m.code0` |
| ramp | tt | 0 | none | 20.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.tt.100m.code8` |
| ramp | tt | 0 | none | 20.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner tt --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.tt.100m.code15` |
| brownout_depth | tt | 0 | none | 54.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=0.0 --out build/signoff/depths.tt.0` |
| brownout_depth | tt | 0 | none | 53.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=0.3 --out build/signoff/depths.tt.0.3` |
| brownout_depth | tt | 0 | none | 53.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=0.6 --out build/signoff/depths.tt.0.6` |
| brownout_depth | tt | 0 | none | 52.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=0.9 --out build/signoff/depths.tt.0.9` |
| brownout_depth | tt | 0 | none | 51.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=1.2 --out build/signoff/depths.tt.1.2` |
| brownout_depth | tt | 0 | none | 50.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=1.5 --out build/signoff/depths.tt.1.5` |
| brownout_depth | tt | 0 | none | 58.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=1.8 --out build/signoff/depths.tt.1.8` |
| brownout_depth | tt | 0 | none | 52.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=2.1 --out build/signoff/depths.tt.2.1` |
| brownout_depth | tt | 0 | none | 51.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=2.4 --out build/signoff/depths.tt.2.4` |
| brownout_depth | tt | 0 | none | 56.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner tt --at depth=2.7 --out build/signoff/depths.tt.2.7` |
| ramp | ss_cold | 0 | none | 42.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100n --out build/signoff/ramps.ss_cold.100n.code0` |
| ramp | ss_cold | 0 | none | 44.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ss_cold.100n.code8` |
| ramp | ss_cold | 0 | none | 46.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ss_cold.100n.code15` |
| ramp | ss_cold | 0 | none | 44.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1u --out build/signoff/ramps.ss_cold.1u.code0` |
| ramp | ss_cold | 0 | none | 43.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ss_cold.1u.code8` |
| ramp | ss_cold | 0 | none | 40.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ss_cold.1u.code15` |
| ramp | ss_cold | 0 | none | 42.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10u --out build/signoff/ramps.ss_cold.10u.code0` |
| ramp | ss_cold | 0 | none | 40.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ss_cold.10u.code8` |
| ramp | ss_cold | 0 | none | 40.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ss_cold.10u.code15` |
| ramp | ss_cold | 0 | none | 40.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100u --out build/signoff/ramps.ss_cold.100u.code0` |
| ramp | ss_cold | 0 | none | 40.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ss_cold.100u.code8` |
| ramp | ss_cold | 0 | none | 38.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ss_cold.100u.code15` |
| ramp | ss_cold | 0 | none | 52.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1m --out build/signoff/ramps.ss_cold.1m.code0` |
| ramp | ss_cold | 0 | none | 54.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ss_cold.1m.code8` |
| ramp | ss_cold | 0 | none | 52.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ss_cold.1m.code15` |
| ramp | ss_cold | 0 | none | 24.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10m --out build/signoff/ramps.ss_cold.10m.code0` |
| ramp | ss_cold | 0 | none | 24.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ss_cold.10m.code8` |
| ramp | ss_cold | 0 | none | 24.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ss_cold.10m.code15` |
| ramp | ss_cold | 0 | none | 22.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100m --out build/signoff/ramps.ss_cold.100m.code0` |
| ramp | ss_cold | 0 | none | 23.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ss_cold.100m.code8` |
| ramp | ss_cold | 0 | none | 23.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ss_cold.100m.code15` |
| brownout_depth | ss_cold | 0 | none | 61.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=0.0 --out build/signoff/depths.ss_cold.0` |
| brownout_depth | ss_cold | 0 | none | 58.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=0.3 --out build/signoff/depths.ss_cold.0.3` |
| brownout_depth | ss_cold | 0 | none | 58.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=0.6 --out build/signoff/depths.ss_cold.0.6` |
| brownout_depth | ss_cold | 0 | none | 57.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=0.9 --out build/signoff/depths.ss_cold.0.9` |
| brownout_depth | ss_cold | 0 | none | 55.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=1.2 --out build/signoff/depths.ss_cold.1.2` |
| brownout_depth | ss_cold | 0 | none | 54.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=1.5 --out build/signoff/depths.ss_cold.1.5` |
| brownout_depth | ss_cold | 0 | none | 55.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=1.8 --out build/signoff/depths.ss_cold.1.8` |
| brownout_depth | ss_cold | 0 | none | 55.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=2.1 --out build/signoff/depths.ss_cold.2.1` |
| brownout_depth | ss_cold | 0 | none | 53.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=2.4 --out build/signoff/depths.ss_cold.2.4` |
| brownout_depth | ss_cold | 0 | none | 53.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold --at depth=2.7 --out build/signoff/depths.ss_cold.2.7` |
| ramp | ff_hot | 0 | none | 37.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100n --out build/signoff/ramps.ff_hot.100n.code0` |
| ramp | ff_hot | 0 | none | 38.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ff_hot.100n.code8` |
| ramp | ff_hot | 0 | none | 37.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ff_hot.100n.code15` |
| ramp | ff_hot | 0 | none | 37.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1u --out build/signoff/ramps.ff_hot.1u.code0` |
| ramp | ff_hot | 0 | none | 37.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ff_hot.1u.code8` |
| ramp | ff_hot | 0 | none | 36.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ff_hot.1u.code15` |
| ramp | ff_hot | 0 | none | 36.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10u --out build/signoff/ramps.ff_hot.10u.code0` |
| ramp | ff_hot | 0 | none | 36.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ff_hot.10u.code8` |
| ramp | ff_hot | 0 | none | 37.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ff_hot.10u.code15` |
| ramp | ff_hot | 0 | none | 37.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100u --out build/signoff/ramps.ff_hot.100u.code0` |
| ramp | ff_hot | 0 | none | 37.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ff_hot.100u.code8` |
| ramp | ff_hot | 0 | none | 36.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ff_hot.100u.code15` |
| ramp | ff_hot | 0 | none | 50.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1m --out build/signoff/ramps.ff_hot.1m.code0` |
| ramp | ff_hot | 0 | none | 50.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ff_hot.1m.code8` |
| ramp | ff_hot | 0 | none | 49.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ff_hot.1m.code15` |
| ramp | ff_hot | 0 | none | 22.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10m --out build/signoff/ramps.ff_hot.10m.code0` |
| ramp | ff_hot | 0 | none | 23.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ff_hot.10m.code8` |
| ramp | ff_hot | 0 | none | 22.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ff_hot.10m.code15` |
| ramp | ff_hot | 0 | none | 21.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100m --out build/signoff/ramps.ff_hot.100m.code0` |
| ramp | ff_hot | 0 | none | 21.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ff_hot.100m.code8` |
| ramp | ff_hot | 0 | none | 20.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_hot --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ff_hot.100m.code15` |
| brownout_depth | ff_hot | 0 | none | 55.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=0.0 --out build/signoff/depths.ff_hot.0` |
| brownout_depth | ff_hot | 0 | none | 57.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=0.3 --out build/signoff/depths.ff_hot.0.3` |
| brownout_depth | ff_hot | 0 | none | 55.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=0.6 --out build/signoff/depths.ff_hot.0.6` |
| brownout_depth | ff_hot | 0 | none | 53.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=0.9 --out build/signoff/depths.ff_hot.0.9` |
| brownout_depth | ff_hot | 0 | none | 53.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=1.2 --out build/signoff/depths.ff_hot.1.2` |
| brownout_depth | ff_hot | 0 | none | 53.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=1.5 --out build/signoff/depths.ff_hot.1.5` |
| brownout_depth | ff_hot | 0 | none | 57.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=1.8 --out build/signoff/depths.ff_hot.1.8` |
| brownout_depth | ff_hot | 0 | none | 54.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=2.1 --out build/signoff/depths.ff_hot.2.1` |
| brownout_depth | ff_hot | 0 | none | 53.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=2.4 --out build/signoff/depths.ff_hot.2.4` |
| brownout_depth | ff_hot | 0 | none | 51.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_hot --at depth=2.7 --out build/signoff/depths.ff_hot.2.7` |
| ramp | ss_cold_bcs | 0 | none | 38.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100n --out build/signoff/ramps.ss_cold_bcs.100n.code0` |
| ramp | ss_cold_bcs | 0 | none | 37.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ss_cold_bcs.100n.code8` |
| ramp | ss_cold_bcs | 0 | none | 37.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ss_cold_bcs.100n.code15` |
| ramp | ss_cold_bcs | 0 | none | 37.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1u --out build/signoff/ramps.ss_cold_bcs.1u.code0` |
| ramp | ss_cold_bcs | 0 | none | 38.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ss_cold_bcs.1u.code8` |
| ramp | ss_cold_bcs | 0 | none | 37.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ss_cold_bcs.1u.code15` |
| ramp | ss_cold_bcs | 0 | none | 37.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10u --out build/signoff/ramps.ss_cold_bcs.10u.code0` |
| ramp | ss_cold_bcs | 0 | none | 37.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ss_cold_bcs.10u.code8` |
| ramp | ss_cold_bcs | 0 | none | 36.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ss_cold_bcs.10u.code15` |
| ramp | ss_cold_bcs | 0 | none | 38.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100u --out build/signoff/ramps.ss_cold_bcs.100u.code0` |
| ramp | ss_cold_bcs | 0 | none | 38.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ss_cold_bcs.100u.code8` |
| ramp | ss_cold_bcs | 0 | none | 39.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ss_cold_bcs.100u.code15` |
| ramp | ss_cold_bcs | 0 | none | 50.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1m --out build/signoff/ramps.ss_cold_bcs.1m.code0` |
| ramp | ss_cold_bcs | 0 | none | 51.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ss_cold_bcs.1m.code8` |
| ramp | ss_cold_bcs | 0 | none | 54.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ss_cold_bcs.1m.code15` |
| ramp | ss_cold_bcs | 0 | none | 24.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10m --out build/signoff/ramps.ss_cold_bcs.10m.code0` |
| ramp | ss_cold_bcs | 0 | none | 25.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ss_cold_bcs.10m.code8` |
| ramp | ss_cold_bcs | 0 | none | 24.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ss_cold_bcs.10m.code15` |
| ramp | ss_cold_bcs | 0 | none | 21.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100m --out build/signoff/ramps.ss_cold_bcs.100m.code0` |
| ramp | ss_cold_bcs | 0 | none | 21.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ss_cold_bcs.100m.code8` |
| ramp | ss_cold_bcs | 0 | none | 23.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ss_cold_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ss_cold_bcs.100m.code15` |
| brownout_depth | ss_cold_bcs | 0 | none | 59.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=0.0 --out build/signoff/depths.ss_cold_bcs.0` |
| brownout_depth | ss_cold_bcs | 0 | none | 59.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=0.3 --out build/signoff/depths.ss_cold_bcs.0.3` |
| brownout_depth | ss_cold_bcs | 0 | none | 60.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=0.6 --out build/signoff/depths.ss_cold_bcs.0.6` |
| brownout_depth | ss_cold_bcs | 0 | none | 57.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=0.9 --out build/signoff/depths.ss_cold_bcs.0.9` |
| brownout_depth | ss_cold_bcs | 0 | none | 59.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=1.2 --out build/signoff/depths.ss_cold_bcs.1.2` |
| brownout_depth | ss_cold_bcs | 0 | none | 55.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=1.5 --out build/signoff/depths.ss_cold_bcs.1.5` |
| brownout_depth | ss_cold_bcs | 0 | none | 53.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=1.8 --out build/signoff/depths.ss_cold_bcs.1.8` |
| brownout_depth | ss_cold_bcs | 0 | none | 52.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=2.1 --out build/signoff/depths.ss_cold_bcs.2.1` |
| brownout_depth | ss_cold_bcs | 0 | none | 54.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=2.4 --out build/signoff/depths.ss_cold_bcs.2.4` |
| brownout_depth | ss_cold_bcs | 0 | none | 51.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ss_cold_bcs --at depth=2.7 --out build/signoff/depths.ss_cold_bcs.2.7` |
| ramp | ff_low_hot_wcs | 0 | none | 36.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100n --out build/signoff/ramps.ff_low_hot_wcs.100n.code0` |
| ramp | ff_low_hot_wcs | 0 | none | 36.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ff_low_hot_wcs.100n.code8` |
| ramp | ff_low_hot_wcs | 0 | none | 37.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ff_low_hot_wcs.100n.code15` |
| ramp | ff_low_hot_wcs | 0 | none | 36.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1u --out build/signoff/ramps.ff_low_hot_wcs.1u.code0` |
| ramp | ff_low_hot_wcs | 0 | none | 36.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ff_low_hot_wcs.1u.code8` |
| ramp | ff_low_hot_wcs | 0 | none | 35.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ff_low_hot_wcs.1u.code15` |
| ramp | ff_low_hot_wcs | 0 | none | 35.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10u --out build/signoff/ramps.ff_low_hot_wcs.10u.code0` |
| ramp | ff_low_hot_wcs | 0 | none | 35.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ff_low_hot_wcs.10u.code8` |
| ramp | ff_low_hot_wcs | 0 | none | 35.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ff_low_hot_wcs.10u.code15` |
| ramp | ff_low_hot_wcs | 0 | none | 36.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100u --out build/signoff/ramps.ff_low_hot_wcs.100u.code0` |
| ramp | ff_low_hot_wcs | 0 | none | 39.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ff_low_hot_wcs.100u.code8` |
| ramp | ff_low_hot_wcs | 0 | none | 37.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ff_low_hot_wcs.100u.code15` |
| ramp | ff_low_hot_wcs | 0 | none | 49.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1m --out build/signoff/ramps.ff_low_hot_wcs.1m.code0` |
| ramp | ff_low_hot_wcs | 0 | none | 50.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ff_low_hot_wcs.1m.code8` |
| ramp | ff_low_hot_wcs | 0 | none | 48.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ff_low_hot_wcs.1m.code15` |
| ramp | ff_low_hot_wcs | 0 | none | 22.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10m --out build/signoff/ramps.ff_low_hot_wcs.10m.code0` |
| ramp | ff_low_hot_wcs | 0 | none | 22.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ff_low_hot_wcs.10m.code8` |
| ramp | ff_low_hot_wcs | 0 | none | 22.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ff_low_hot_wcs.10m.code15` |
| ramp | ff_low_hot_wcs | 0 | none | 22.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100m --out build/signoff/ramps.ff_low_hot_wcs.100m.code0` |
| ramp | ff_low_hot_wcs | 0 | none | 20.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ff_low_hot_wcs.100m.code8` |
| ramp | ff_low_hot_wcs | 0 | none | 20.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_wcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ff_low_hot_wcs.100m.code15` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 57.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=0.0 --out build/signoff/depths.ff_low_hot_wcs.0` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 57.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=0.3 --out build/signoff/depths.ff_low_hot_wcs.0.3` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 57.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=0.6 --out build/signoff/depths.ff_low_hot_wcs.0.6` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 59.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=0.9 --out build/signoff/depths.ff_low_hot_wcs.0.9` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 54.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=1.2 --out build/signoff/depths.ff_low_hot_wcs.1.2` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 55.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=1.5 --out build/signoff/depths.ff_low_hot_wcs.1.5` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 57.7 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=1.8 --out build/signoff/depths.ff_low_hot_wcs.1.8` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 61.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=2.1 --out build/signoff/depths.ff_low_hot_wcs.2.1` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 57.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=2.4 --out build/signoff/depths.ff_low_hot_wcs.2.4` |
| brownout_depth | ff_low_hot_wcs | 0 | none | 56.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_wcs --at depth=2.7 --out build/signoff/depths.ff_low_hot_wcs.2.7` |
| ramp | ff_low_hot_bcs | 0 | none | 45.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100n --out build/signoff/ramps.ff_low_hot_bcs.100n.code0` |
| ramp | ff_low_hot_bcs | 0 | none | 47.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ff_low_hot_bcs.100n.code8` |
| ramp | ff_low_hot_bcs | 0 | none | 45.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100n --out build/signoff/ramps.ff_low_hot_bcs.100n.code15` |
| ramp | ff_low_hot_bcs | 0 | none | 45.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1u --out build/signoff/ramps.ff_low_hot_bcs.1u.code0` |
| ramp | ff_low_hot_bcs | 0 | none | 46.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ff_low_hot_bcs.1u.code8` |
| ramp | ff_low_hot_bcs | 0 | none | 42.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1u --out build/signoff/ramps.ff_low_hot_bcs.1u.code15` |
| ramp | ff_low_hot_bcs | 0 | none | 39.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10u --out build/signoff/ramps.ff_low_hot_bcs.10u.code0` |
| ramp | ff_low_hot_bcs | 0 | none | 40.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ff_low_hot_bcs.10u.code8` |
| ramp | ff_low_hot_bcs | 0 | none | 43.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10u --out build/signoff/ramps.ff_low_hot_bcs.10u.code15` |
| ramp | ff_low_hot_bcs | 0 | none | 43.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100u --out build/signoff/ramps.ff_low_hot_bcs.100u.code0` |
| ramp | ff_low_hot_bcs | 0 | none | 41.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ff_low_hot_bcs.100u.code8` |
| ramp | ff_low_hot_bcs | 0 | none | 36.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100u --out build/signoff/ramps.ff_low_hot_bcs.100u.code15` |
| ramp | ff_low_hot_bcs | 0 | none | 48.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=1m --out build/signoff/ramps.ff_low_hot_bcs.1m.code0` |
| ramp | ff_low_hot_bcs | 0 | none | 48.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ff_low_hot_bcs.1m.code8` |
| ramp | ff_low_hot_bcs | 0 | none | 47.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=1m --out build/signoff/ramps.ff_low_hot_bcs.1m.code15` |
| ramp | ff_low_hot_bcs | 0 | none | 22.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=10m --out build/signoff/ramps.ff_low_hot_bcs.10m.code0` |
| ramp | ff_low_hot_bcs | 0 | none | 22.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ff_low_hot_bcs.10m.code8` |
| ramp | ff_low_hot_bcs | 0 | none | 21.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=10m --out build/signoff/ramps.ff_low_hot_bcs.10m.code15` |
| ramp | ff_low_hot_bcs | 0 | none | 21.8 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=0.0 --at ramp=100m --out build/signoff/ramps.ff_low_hot_bcs.100m.code0` |
| ramp | ff_low_hot_bcs | 0 | none | 20.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=0.0 --at bit1=0.0 --at bit2=0.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ff_low_hot_bcs.100m.code8` |
| ramp | ff_low_hot_bcs | 0 | none | 20.4 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml ramp --corner ff_low_hot_bcs --at bit0=1.0 --at bit1=1.0 --at bit2=1.0 --at bit3=1.0 --at ramp=100m --out build/signoff/ramps.ff_low_hot_bcs.100m.code15` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 53.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=0.0 --out build/signoff/depths.ff_low_hot_bcs.0` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 53.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=0.3 --out build/signoff/depths.ff_low_hot_bcs.0.3` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 54.3 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=0.6 --out build/signoff/depths.ff_low_hot_bcs.0.6` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 50.9 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=0.9 --out build/signoff/depths.ff_low_hot_bcs.0.9` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 49.1 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=1.2 --out build/signoff/depths.ff_low_hot_bcs.1.2` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 49.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=1.5 --out build/signoff/depths.ff_low_hot_bcs.1.5` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 48.6 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=1.8 --out build/signoff/depths.ff_low_hot_bcs.1.8` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 48.5 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=2.1 --out build/signoff/depths.ff_low_hot_bcs.2.1` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 49.2 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=2.4 --out build/signoff/depths.ff_low_hot_bcs.2.4` |
| brownout_depth | ff_low_hot_bcs | 0 | none | 50.0 |  | Configured netlists | `signoff sim -j 1 records/ramps.toml brownout_depth --corner ff_low_hot_bcs --at depth=2.7 --out build/signoff/depths.ff_low_hot_bcs.2.7` |
