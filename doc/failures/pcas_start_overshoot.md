# Both outputs rose while pcas was held at AVDD

## Symptom
The pcas-start bench holds pcas at AVDD for 20 us from the operating point and then lets it go.
Once it printed the highest level of each output from the release on, it read on the schematic
of commit 3aff840 a VREF overshoot of 12.0 % and a VREF2 overshoot of 33.0 % at tt (25.6 % and
40.4 % on the circuits of commit bfe68c0, before the start-up cleared vraw and vtap), and 31.9 %
and 55.9 % at ff_hot. Both peaks sat at the instant of the release.

## Cause
The rise happens during the hold, not after it. With every cascode off the ISQ core dies, the
start-up arms, and xk pulled pgate to 0 V for the whole hold. That drove both follower tails far
past their current (the supply drew 167 uA at tt). An overdriven five-transistor follower no
longer follows: its long NMOS mirror cannot sink what the input device of the sense side
sources, and the outputs stood at 1.18 V and 0.62 V although vraw and vtap had been cleared to
0 V.

## Fix
The start-up kicks pgate only once pcas is down: a PMOS (xkp, gate on pcas) now lies in series
with xk. While pcas is held at AVDD no branch could start anyway, and pgate is left alone, so the
followers keep their working tails and follow their cleared inputs to 0 V. When pcas is let go,
xkc pulls it down and the pgate kick follows. The pcas start then read 0 % at tt and ff_hot and
0.08 % at ss_cold for VREF, 0 % for VREF2 (schematic, commit 321b7c7 with the later tap lift).

## Attempts
- Cascodes on both follower tails, gated at pcas, with the direct kick: the hold left both
  outputs at 0 V, but on the release the stack's legs surged from pgate at 0 V and carried vraw to
  1.23 V, 16.7 % above its level (tt).
- The series PMOS kicks more weakly, because pgate can only fall to a threshold above pcas.
  At ss_cold the ISQ loop then settled through a low-current state for about 50 us after the
  kick, and vraw, which every start now charges from 0 V at the top leg's current, reached its
  level about 100 us later. VREF2 was 12.7 % off 0.5 ms after the ramp. Wider kick devices
  (4/1 um) gave 8.5 %. Halving vraw's hold-down to 0.5 pF gave 0.26 % at ss_cold with no
  overshoot above 0.1 % at any corner or crossing, since the clearing, not the capacitor, now
  keeps the kick from carrying vraw past its level.

## Runs
`signoff sim signoff/nair.toml pcas_start --corner C --schematic` at the commits named, and copies
of those run folders with the circuits swapped, run with ngspice directly; the waveforms came
from a wrdata line added to the copies. None were kept.
