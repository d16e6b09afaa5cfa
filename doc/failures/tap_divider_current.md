# Tap divider gated at vbe carries picoamperes

## Symptom
The first cut of the tap gated its divider pair and replica at vbe, as the architecture's
tap plan has it. At tt the replica (two 12/1 um sg13_hv_nmos) carried 52 pA, and a 3 ms
power-up transient ended with vtap at 0.185 V against 0.46 V in DC, because its nodes had not
settled. At ss_cold the replica carried 3.8 pA and the pair's current fell below its
junction leakage, so vtap sat at 0.18 V in DC.

## Cause
The pair divides at V_GS = vbe/(n + 1), about 0.25 V, far below the threshold of sg13_hv_nmos.
A DC run of single devices at tt, 27 °C, V_GS = 0.246 V found 5 pA per square at L = 0.45 um,
4.5 at 1 um, 12 at 2 um, 23 at 5 um and 28 at 10 um, and the ss corner at 0 °C lowers it
about thirteenfold. A tap that settles within 1 ms at ss_cold needs about 1 nA in its legs,
which at these densities takes thousands of squares (tens of thousands of um2).

## Fix
The divider pair and the replica are gated at vraw, the flat top of the main stack, which
draws no current from it. The pair then divides at about 0.43 V and carries a few nA per
square (6 nA in the replica at tt and 0.5 nA at ss_cold with 4/6 um devices). VREF2 is
vraw/(n + 1) plus one self-cascode step, so it still receives 1/(n + 1) of the trim that the
code gives VREF.

## Runs
Scratch decks on the schematic (release-1 blocks with the tap, no wire loads), `op` and
`dc temp 70 0 -5` at tt, ss_cold and ff_hot, and a DC sweep of single devices at tt. They
were not kept.
