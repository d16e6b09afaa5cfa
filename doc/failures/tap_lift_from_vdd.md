# A lift from AVDD overcharged g1 during the kick

## Symptom
A 1/1 um sg13_hv_nmos follower from AVDD onto g1, gated at the ISQ's kb, settled VREF2 within
0.18 % at 0.5 ms at ss_cold, but VREF2 rose 53 % above its level at ss_cold, 62 % at tt and
142 % after the 1 us ramp at ss_cold.

## Cause
kb rises to about 2.0 V during the kick, so the lift charged g1 to 1.2 V, above its settled
1.0 V, while vraw was still near 0 V. With vraw low the divider pair is off and nothing sinks
vtap or g1, so g1 held its charge and xu1 carried vtap up to 0.72 V before vraw arrived.

## Fix
The lift's drain moved from AVDD to VREF. g1 then cannot rise above VREF, which is near 0 V
during the kick and follows vraw afterwards, so the cell stays behind its divider through
the whole rise. That is the lift that is kept (design failure note "VREF2 settled late from
an empty tap").

## Runs
The startup bench at ss_cold and tt and the fastramp bench at ss_cold, with ngspice on copies
of the signoff run folders' decks with the circuits swapped. Not kept.
