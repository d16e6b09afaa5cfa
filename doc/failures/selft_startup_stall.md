# Start-up stalled on the extracted netlist with the tap

## Symptom
With the tap drawn, the startup and restart benches stopped at tt on the extracted netlist
with "Timestep too small" at 1.14 us of the supply ramp, in the VBIC model of an npn13G2
(`signoff run signoff/nair.toml` at commit f81858a). ss_cold and ff_hot ran, and so did tt on
the schematic.

## Cause
signoff rebuilds each extracted npn13G2 from nx alone, so the kit's default selft=1 returns,
with the thermal node that the schematic switches off. Near zero current at the start of the
ramp that node makes the step control collapse. Release 1 ran through the same point by chance.
The same deck with selft=0 on every npn13G2 ran through and settled normally.

## Fix
`make netlist` extracts nair_core and writes a copy of signoff's netlist with selft=0 on every
npn13G2 (layout/selft_off.py, with its tests), and signoff/nair.toml names that copy as the
cell's extracted netlist. At about 20 nA a device the heating is far below 1 mK. signoff checks
that the copy still matches the schematic. The records outside CI use the same copy.

## Runs
The failing run is the one named above. The check with selft=0 reran that run's startup deck
at tt with only the npn13G2 lines changed: VREF 1.0599 V, VREF2 0.4702 V, both errors below
2e-6 % at 1 ms.
