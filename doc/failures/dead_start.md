# Dead after a slow ramp and from the dead state

## Symptom
On the extracted layout of the released start-up, a 3 ms supply ramp leaves the reference dead
at ss_cold: VREF settles at 36.7 mV and VREF2 at 14.6 mV, and the supply draws under 1 nA. The
start from the dead state, with arm clamped to AVSS through the power-up and let go at 20 us,
leaves it dead at ss_cold (VREF 36.5 mV, VREF2 26.8 mV) and at tt (VREF 22.1 mV, VREF2 18.2 mV)
1.3 ms after the release. At tt the 3 ms ramp does start the core, but only between 0.5 ms and
1 ms after the ramp ends (VREF 86 % low 0.5 ms after it).

## Cause
Two mechanisms were seen in the node waveforms of the dead-state runs.

At ss_cold the leak chain is too weak to re-arm the start-up in time. It draws 0.17 nA with arm
at AVSS (the start-up's current in the slow ramp's dead state), but it is a stack of three
diodes in weak inversion, so its current falls steeply as arm rises. Arm rises by only 0.31 V
in the 1.3 ms after the release, against the 0.64 V threshold of the kick devices, and the
start-up's current at the end of the run is 18 pA.

At tt the chain lifts arm to 0.57 V within 0.2 ms. xkc pulls pcas down to 1.85 V, but the pgate
kick through xkp and xk takes pgate only to 2.73 V, 0.57 V below AVDD. The kick node then
rises to 0.48 V at a leakage-level current, xd pulls arm down to 80 mV, and arm parks half-armed
near 0.3 V. The core ends in the slow ramp's dead state, with pgate 0.47 V and pcas 0.58 V below
AVDD and the kick node at 0.45 V. The disarm reads the kick node, which rises before the
cascoded legs carry any current.

## Fix
Not made in this tree. The disarm must sense the cascoded core's working state through a node
that the start-up does not drive itself, and the dead state must leave the start-up armed or
re-arm it within the re-arm budget of the dead-state bench. The slowramp and dead_start rows in
signoff/nair.toml hold the mended start-up to that at every corner, and they fail the released
start-up at ss_cold (slowramp and dead_start) and at tt (dead_start).

The clamp on arm reaches a deeper dead state than the slow ramp does (kick node 0.10 V against
0.45 V at ss_cold), because the start-up never acts before the release. At ff_hot the ISQ core
starts from its own leakage with arm clamped, so the dead-level rows are held at tt and ss_cold
only.

## Runs
All runs are on the extracted layout of commit c780074 (`make netlist`) with the benches of this
note in the working tree. slowramp at tt and dead_start at ss_cold were run with `signoff sim
signoff/nair.toml BENCH --corner CORNER`; the other corners and the node waveforms came from the
same decks run by ngspice directly, with the corner's header written by nair.sim. Those runs
were not kept, apart from the dead_start log at ss_cold in tests/cases.
