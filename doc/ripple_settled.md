# Ripple over a long square wave

The ripple bench's 100 mV pk-pk square wave at 25 MHz is held on AVDD for 400 us here, against 30 us in the bench that signoff runs, so a slow drift of VREF or VREF2 under the ripple shows at the end. The runs cover each corner of signoff/nair.limits.toml and each crossing of records/crossings.toml.

The figures come from `python3 -m nair.ripple_record --square-us 400 --corners ss_cold,ss_cold_bcs --record doc/ripple_settled.md --cores 2`, which ran `signoff sim records/ripple.toml ripple_long --corner CORNER --at square=400u` at each corner.
The tree was at commit f7c8113, circuits/ as committed (sha256 f1d8e79142be) when the runs started, and at commit 922543d, circuits/ as committed (sha256 f1d8e79142be) when they ended.
signoff named the netlist of the runs as "Configured netlists" (sha256 nair_core.spice 096975b2c7aa).
The first line of each netlist reads: nair_core.spice "nair_core, extracted by the project".

**Result: failed, see the failures below.**

| Corner | Process | AVDD (V) | Temperature (°C) | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| ss_cold | ss | 3 | 0 | wcs | wcs | wcs |
| ss_cold_bcs | ss | 3 | 0 | bcs | bcs | bcs |

## Figures

The level is the mean over the last 20 us. The shift is that mean against the mean over 5 to 10 us, before the square wave starts, and the settling is that mean against the mean over the 20 us before. The ripple is the pk-pk over the last 20 us, and the supply current is its mean there.

| Corner | VREF (V) | VREF shift (mV) | VREF settling (mV) | VREF ripple (mV pk-pk) | VREF2 (V) | VREF2 shift (mV) | VREF2 settling (mV) | VREF2 ripple (mV pk-pk) | Supply current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.06640 | -0.671 | +0.000 | 0.434 | 0.46981 | -0.238 | +0.000 | 0.107 | 0.624 |
| ss_cold_bcs | 1.05350 | -0.678 | +0.002 | 0.508 | 0.46401 | -0.262 | -0.000 | 0.120 | 0.624 |

## Runs

Per sample is the time of the run times its cores over its samples.

| Bench | Corner | Exit | Rows signoff did not pass | Time (s) | Per sample (s) | Netlist | Command |
|---|---|---|---|---|---|---|---|
| ripple_long | ss_cold | 0 | none | 7563.1 |  | Configured netlists | `signoff sim -j 1 records/ripple.toml ripple_long --corner ss_cold --at square=400u --out build/signoff/ripple.ss_cold` |
| ripple_long | ss_cold_bcs | 0 | none | 7553.6 |  | Configured netlists | `signoff sim -j 1 records/ripple.toml ripple_long --corner ss_cold_bcs --at square=400u --out build/signoff/ripple.ss_cold_bcs` |

## Failures

- the tree changed while the runs went on, so the runs may not share one circuit
