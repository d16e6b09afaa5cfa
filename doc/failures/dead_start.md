# Dead after a slow ramp and from the dead state

## Symptom
On the extracted layout of the released start-up, a 3 ms supply ramp leaves the reference dead
at ss_cold: VREF settles at 36.7 mV and VREF2 at 14.6 mV, and the supply draws under 1 nA. The
start from the dead state, with arm clamped to AVSS through the power-up and let go at 20 us,
leaves it dead at ss_cold (VREF 36.5 mV, VREF2 26.8 mV) and at tt (VREF 40.9 mV, VREF2 18.7 mV)
1.3 ms after the release. At tt the 3 ms ramp does start the core, but only between 0.5 ms and
1 ms after the ramp ends (VREF 86 % low 0.5 ms after it). On the schematic at tt the 3 ms ramp
starts the core only about 2 ms after the ramp ends (VREF 0.23 V averaged over 1.5 to 2 ms
after it, 1.03 V at the end of the run), and the start from the dead state leaves it dead
(VREF 28 mV).

## Cause
Two mechanisms were seen in the node waveforms of the dead-state runs.

At ss_cold the leak chain is too weak to re-arm the start-up in time. It draws 0.17 nA with arm
at AVSS (the start-up's current in the slow ramp's dead state), but it is a stack of three
diodes in weak inversion, so its current falls steeply as arm rises. Arm rises by only 0.31 V
in the 1.3 ms after the release, against the 0.64 V threshold of the kick devices, and the
start-up's current at the end of the run is 18 pA.

At tt the chain lifts arm to 0.59 V within 0.22 ms. xkc pulls pcas down to 1.63 V, and the
kick through xkp and xk takes pgate to 2.61 V, near its working level of 0.70 V below AVDD. The
kick node rises to 0.51 V, xd pulls arm down to 20 mV, and once the kick has stopped pgate and
pcas return towards AVDD before the core's loop holds itself. arm then parks half-armed near
0.3 V, and the core ends in the slow ramp's dead state, with pgate 0.48 V and pcas 0.57 V below
AVDD and the kick node at 0.46 V. The disarm reads the kick node, which rises before the
cascoded legs carry their working current.

## Fix
Not made in this tree. The disarm must sense the cascoded core's working state through a node
that the start-up does not drive itself, and the dead state must leave the start-up armed or
re-arm it within the re-arm budget of the dead-state bench. The slowramp and dead_start rows in
signoff/nair.toml hold the mended start-up to that at every corner, and they fail the released
start-up at ss_cold (slowramp and dead_start) and at tt (dead_start).

The clamp on arm reaches a deeper dead state than the slow ramp does (kick node 0.10 V against
0.45 V at ss_cold), because the start-up never acts before the release. The power-up is a step
of the supply, held for 3 ms, as in the other benches that start from an operating point. A
power-up that ramped the supply over 1 ms with arm clamped was tried first: at ff_hot the core
then started on its own during the power-up, and on the schematic at tt the power-up stopped on
"timestep too small".

## Runs
The runs are on the extracted layout of commit c780074 (`make netlist`), and the two schematic
runs on its circuits, with the benches of this note in the working tree. Both benches were run
at tt, ss_cold and ff_hot with `signoff sim signoff/nair.toml BENCH --corner CORNER`, and at tt
on the schematic with `--schematic`. The node waveforms came from copies of those decks run by
ngspice directly with wrdata added. Those runs were not kept, apart from the dead_start log at
ss_cold in tests/cases.
