# Shallow brown-outs lift VREF2

## Symptom
The brown-out depth sweep of the ramp record (one 200 us dip with 1 us edges, from the corner's
supply to 0 to 2.7 V, extracted layout of commit a1fcb1a with the level-sensitive start-up)
found the worst dips at 1.8 V and 2.1 V, not at 1.5 V and 1.2 V, which the brown-out bench had
run. After a dip to 1.8 V at tt VREF rose 3.57 % and VREF2 5.03 % above their levels, and after a
dip to 2.1 V at ss_cold_bcs VREF2 rose 5.06 %. Dips to 1.2 V and below lift neither output by
more than 0.3 %. The brown-out bench now adds both shallow dips, and its row
brownout_shallow_overshoot2 misses its 5 % at tt (5.03 %).

## Cause
Node waveforms of the dip to 1.8 V at tt (a copy of the sweep's run with the inner nets saved):
the core keeps its working current through the dip (wgate 0.488 V before, during and after it,
vraw 1.053 V against 1.060 V), so the start-up stays disarmed and nothing clears the stack top.
On the 1 us return edge pgate lags AVDD (0.77 V below it at the end of the edge against 0.70 V
settled) and pcas rises 1.31 V of the 1.5 V step. Every leg then runs above its current for some
10 us, vraw rises to 1.100 V and vtap to 0.507 V (0.470 V before), and VREF2 follows vtap to
0.494 V before it settles over about 40 us. arm is coupled to 0.5 V through xca and the kick
adds to the surge for about 3 us, until xd pulls arm down. A deeper dip lets vraw and vtap fall
during the dip, so the same return lifts them from below their levels. A shallower one has a
smaller return step.

## Fix
Not made yet. One trial was run on copies of the extracted netlist, at tt after a dip to 1.8 V
and at ss_cold_bcs after a dip to 2.1 V:

| Change | VREF, tt | VREF2, tt | VREF2, ss_cold_bcs | VREF2 0.5 ms after the 10 us ramp, ss_cold |
|---|---|---|---|---|
| none (vtap 14 um, pgate and pcas 10 um) | 3.57 % | 5.03 % | 5.06 % | 0.56 % |
| vtap's hold-down 18 um (0.49 pF) | 3.57 % | 4.59 % | 4.26 % | 1.30 % |
| pgate's and pcas's decoupling 14 um | 3.51 % | 4.94 % | not run | not run |
| both | 3.50 % | 4.51 % | not run | not run |

Three more changes on copies of the same netlist, at tt after the dip to 1.8 V, looked at the
start-up's share:

| Change | VREF, tt | VREF2, tt |
|---|---|---|
| xca, which couples arm to AVDD, 1/4 um against 4/4 um | 3.61 % | 5.07 % |
| xd 12/2 um against 8/2 um, so arm falls sooner after the edge | 3.61 % | 5.07 % |
| arm tied to AVSS, so the start-up never acts | 4.15 % | 2.44 % |

Neither a weaker coupling of arm nor a stronger disarm moves the figures. With the start-up
held off, VREF2 rises half as much and VREF more, so the start-up's brief action on the return
edge (the kick, and the clearing of vtap that the tap's lift then refills) lifts VREF2 while it
holds VREF down, and the surge of the legs lifts both.

A larger hold-down of vtap meets the 5 % row but puts VREF2 past the plan's 1 % at 0.5 ms after
the ramp at ss_cold, and larger decoupling of the gate lines helps little. A mend must lower the
legs' surge on a fast return while the core is running, and is drawn in one layout pass with the
runs repeated.
