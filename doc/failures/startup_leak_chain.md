# Start-up chain too weak to arm in the dead state

## Symptom
With six diode-connected PMOS devices in the leak chain, a power-up from the zero state left
the reference dead at typical and at ff_hot. The arm node stayed near 1 mV.

## Cause
The chain's current in the dead state was a few pA, below the subthreshold leakage of the
disarm transistor, whose gate (the SCM gate line) sat at about 0.27 V before the core started.

## Fix
The chain was cut to three devices of 0.5/40 um, and the disarm transistor was made narrower
(1/4 um). The chain now supplies 0.2 nA (ss_cold) to 14 nA (ff_hot) once the reference runs,
within the 20 nA left to the start-up, and a power-up from zero starts the core at every
corner.

## Runs
The figures are from the schematic with its wire loads, in `signoff sim signoff/nair.toml
startup` at each corner, made while the circuits of commit 061cde1 were designed. Those runs
were not kept.
