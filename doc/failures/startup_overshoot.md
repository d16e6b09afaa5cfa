# Start-up overshoot of VREF

## Symptom
From a 10 us supply ramp the first circuit's VREF reached 1.547 V at 21 us at typical, 43 %
over its final value, long after the kick had ended at 3 us. After the first cure a second
case remained at the slow process, 3.0 V, 0 °C with best-case passives and HBT, with 9.7 %
at 45 us.

## Cause
The follower's input gate couples vraw to the tail, and the kick drives the tail far up
while the stack top can pull vraw back only at its leg current of a few nA. That was the
first case. In the second, the kick leaves the PMOS gate line low, so every stack leg runs
several times its current for about 30 us. Each lower device of the stack then needs more
V_DS, the nodes n1 to n5 ride up to 0.8 V above their final values, and n5 rises above vraw.
xl6 then conducts backwards and charges vraw from n5, and vraw can only discharge through
xl6 once the stack has relaxed.

## Fix
A MIM capacitor holds vraw down: 18 x 18 um cured the first case, and 25 x 25 um (about
1 pF) cures the second. The startup bench prints overshoot_pct, held to at most 5 % by a row
of the project's own. On the schematic it reads below 1e-6 % at tt, ss_cold and ff_hot and
at the three crossings (`signoff sim`, `make crossings`). The kick keeps its strength.

## Runs
The 43 % is from the start-up bench at typical on the first circuit's schematic (commit
d26d31c). The 9.7 % is from the start-up bench at the crossing ss_cold_bcs on the schematic
with 0.5 pF on vraw, in a run made while the circuits of commit 4132992 were sized and not
kept. The schematic figures after the fix are from `signoff sim signoff/nair.toml startup` at each
corner and the crossing record of commit 74323a3. On the extracted layout the row reads at
most 8.9e-7 % at every corner (the CI run at commit e1002b6).
