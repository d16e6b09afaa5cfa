# Ripple over a long square wave

The ripple bench's 100 mV pk-pk square wave at 25 MHz is held on AVDD for 200 us here, against 30 us in the bench that signoff runs, so a slow drift of VREF or VREF2 under the ripple shows at the end. The runs cover each corner of signoff/nair.limits.toml and each crossing of records/crossings.toml.

The figures come from `python3 -m nair.ripple_record --square-us 200 --record doc/ripple_record.md --cores 6`, which ran `signoff sim records/ripple.toml ripple_long --corner CORNER --at square=200u` at each corner.
The tree was at commit 6eaa1e6, circuits/ as committed (sha256 2b7630fc2936) when the runs started, and unchanged when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice 21750822109e).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by the project".

**Result: every corner gave its figures.**

| Corner | Process | AVDD (V) | Temperature (°C) | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typ | typ | typ |
| ss_cold | ss | 3 | 0 | wcs | wcs | wcs |
| ff_hot | ff | 3.6 | 70 | bcs | bcs | bcs |
| ss_cold_bcs | ss | 3 | 0 | bcs | bcs | bcs |
| ff_low_hot_wcs | ff | 3 | 70 | wcs | wcs | wcs |
| ff_low_hot_bcs | ff | 3 | 70 | bcs | bcs | bcs |

## Figures

The level is the mean over the last 20 us. The shift is that mean against the mean over 5 to 10 us, before the square wave starts, and the settling is that mean against the mean over the 20 us before. The ripple is the pk-pk over the last 20 us, and the supply current is its mean there.

| Corner | VREF (V) | VREF shift (mV) | VREF settling (mV) | VREF ripple (mV pk-pk) | VREF2 (V) | VREF2 shift (mV) | VREF2 settling (mV) | VREF2 ripple (mV pk-pk) | Supply current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.05962 | -0.326 | +0.000 | 0.740 | 0.47035 | +0.152 | +0.000 | 0.519 | 0.783 |
| ss_cold | 1.06663 | -0.436 | +0.002 | 0.685 | 0.46956 | -0.494 | -0.047 | 0.521 | 0.623 |
| ff_hot | 1.05145 | -0.232 | +0.000 | 0.804 | 0.47005 | +0.230 | +0.000 | 0.557 | 1.211 |
| ss_cold_bcs | 1.05378 | -0.402 | +0.005 | 0.801 | 0.46374 | -0.532 | -0.064 | 0.589 | 0.622 |
| ff_low_hot_wcs | 1.06770 | -0.254 | +0.000 | 0.692 | 0.47696 | +0.158 | -0.000 | 0.502 | 1.234 |
| ff_low_hot_bcs | 1.05139 | -0.228 | +0.000 | 0.807 | 0.46967 | +0.219 | +0.000 | 0.558 | 1.197 |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Corner | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| ripple_long | tt | 0 | none | 3842.2 |  | Configured netlists | `signoff sim -j 1 records/ripple.toml ripple_long --corner tt --at square=200u --out build/signoff/ripple.tt` |
| ripple_long | ss_cold | 0 | none | 3845.4 |  | Configured netlists | `signoff sim -j 1 records/ripple.toml ripple_long --corner ss_cold --at square=200u --out build/signoff/ripple.ss_cold` |
| ripple_long | ff_hot | 0 | none | 3796.4 |  | Configured netlists | `signoff sim -j 1 records/ripple.toml ripple_long --corner ff_hot --at square=200u --out build/signoff/ripple.ff_hot` |
| ripple_long | ss_cold_bcs | 0 | none | 3937.8 |  | Configured netlists | `signoff sim -j 1 records/ripple.toml ripple_long --corner ss_cold_bcs --at square=200u --out build/signoff/ripple.ss_cold_bcs` |
| ripple_long | ff_low_hot_wcs | 0 | none | 3883.0 |  | Configured netlists | `signoff sim -j 1 records/ripple.toml ripple_long --corner ff_low_hot_wcs --at square=200u --out build/signoff/ripple.ff_low_hot_wcs` |
| ripple_long | ff_low_hot_bcs | 0 | none | 3899.7 |  | Configured netlists | `signoff sim -j 1 records/ripple.toml ripple_long --corner ff_low_hot_bcs --at square=200u --out build/signoff/ripple.ff_low_hot_bcs` |
