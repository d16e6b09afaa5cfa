# A start-up aid into vtap ran ahead of g1

## Symptom
An aid that drew current from the replica diode rp into vtap through an NMOS gated at kick
(1/1 um, source on vtap) left VREF2 55 % off at 0.5 ms at ss_cold and lifted it 56 % above its
level there (48 % at tt, 76 % after the 1 us ramp at ss_cold).

## Cause
The aid's current charged vtap directly, while the replica mirrored the same current into g1.
vtap, without xch, is the far smaller node, so it reached 0.44 V during the kick while g1 stayed
near 0.05 V. When g1 later rose after vraw, its gate capacitance to vtap through xu1 and
xl1 coupled vtap up further, to 0.73 V, because xl1 cannot sink vtap until g1 stands a full
gate drop above n1.

## Fix
The aid must charge g1 first and let xu1 carry vtap after it. The lift that is kept drives
g1 only (design failure note "VREF2 settled late from an empty tap").

## Runs
The startup bench at ss_cold and tt and the fastramp bench at ss_cold, with ngspice on copies
of the signoff run folders' decks with the circuits swapped. Not kept.
