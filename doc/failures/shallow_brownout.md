# Shallow brown-outs lift VREF2

## Symptom
The brown-out depth sweep of the ramp record (one 200 us dip with 1 us edges, from the corner's
supply to 0 to 2.7 V, extracted layout of commit a1fcb1a with the level-sensitive start-up)
found the worst dips at 1.8 V and 2.1 V, not at 1.5 V and 1.2 V, which the brown-out bench had
run. After a dip to 1.8 V at tt VREF rose 3.57 % and VREF2 5.03 % above their levels, and after a
dip to 2.1 V at ss_cold_bcs VREF2 rose 5.06 %. Dips to 1.2 V and below lift neither output by
more than 0.3 %. The brown-out bench now adds both shallow dips, and its row
brownout_shallow_overshoot2 missed its 5 % at tt (5.03 %).

## First reading and trials
Node waveforms of the dip to 1.8 V at tt: the core keeps its working current through the dip
(wgate 0.488 V before, during and after it), so the start-up stays disarmed. On the 1 us return
edge pgate lags AVDD (0.77 V below it at the end of the edge against 0.70 V settled), pcas rises
1.31 V of the 1.5 V step, every leg runs above its current for some 10 us, vraw rises to 1.100 V
(1.053 V during the dip) and vtap to 0.507 V (0.466 V), and VREF2 follows vtap to 0.494 V before
it settles over about 40 us.

Trials on copies of the extracted netlist, at tt after a dip to 1.8 V and at ss_cold_bcs after a
dip to 2.1 V:

| Change | VREF, tt | VREF2, tt | VREF2, ss_cold_bcs | VREF2 0.5 ms after the 10 us ramp, ss_cold |
|---|---|---|---|---|
| none (vtap 14 um, pgate and pcas 10 um) | 3.57 % | 5.03 % | 5.06 % | 0.56 % |
| vtap's hold-down 18 um (0.49 pF) | 3.57 % | 4.59 % | 4.26 % | 1.30 % |
| pgate's and pcas's decoupling 14 um | 3.51 % | 4.94 % | not run | not run |
| both | 3.50 % | 4.51 % | not run | not run |
| xca, which couples arm to AVDD, 1/4 um against 4/4 um | 3.61 % | 5.07 % | not run | not run |
| xd 12/2 um against 8/2 um | 3.61 % | 5.07 % | not run | not run |

A third line of that table, arm tied to AVSS (4.15 % and 2.44 %), was read as the start-up's share
of the lift. It did not hold up: tied to AVSS from the start, arm leaves the core dead after the
10 us power-up of this bench (VREF 45 mV before the dip), so such a run compares nothing, and the
run behind those two figures was not kept. None of these trials removed the cause.

## Cause
The drawn wiring couples the return edge into the followers' tails. Each follower's input pair
sits in its own well at its tail, so the tail rides on its input (vtap or vraw) through the pair's
gate capacitance, and charge that the edge puts on the tail moves the input with it. The runs
below are copies of the extracted netlist at tt (one 200 us dip to 1.8 V after 1 ms at 3.3 V, code
8), with the wiring capacitances that the extraction gave taken out by group:

| Wiring capacitances taken out | VREF | VREF2 |
|---|---|---|
| none | 3.57 % | 5.03 % |
| every one | 0.06 % | 0.04 % |
| those between nets that move more than 0.5 V on the edge and nets that move less than 0.3 V | 0.25 % | 0.71 % |
| those to AVDD alone | 3.26 % | 4.78 % |
| those from moving nets to the tap follower's tail | 3.25 % | 3.45 % |
| those from moving nets to both followers' tails | 2.40 % | 2.91 % |
| those from moving nets to the stack's gates and vraw | 2.47 % | 4.77 % |
| those from moving nets to the ISQ core's kb, wgate, kick, mid and m4d | 3.28 % | 4.77 % |
| those from moving nets to arm | 3.52 % | 4.95 % |

The schematic's devices without the wiring barely move either output, so the lift is the
layout's. The tap follower's tail track ran 100 um in the tap's PMOS channel between the AVDD and
pgate tracks, and its Metal4 column between those of pa and rp: the edge put 93 fC on it, against
12 fC on vtap itself. The buffer's tail ran between AVDD and pgate in the three channels of the
unit array (216 fC). The stack's gate tracks g1 to g3 ran out to their columns beside the AVDD
track of the stack legs' channel (30 fC on g3).

Extra capacitance on the gate lines to AVDD (1 to 3 pF on pgate, 1 pF on pcas, 0.5 pF on rp, run
as ideal capacitors on copies of the netlist) brought VREF2 down to 3.69 % at best, and arm's
coupling is not the cause: without xca arm stays under 0.08 V on the edge and VREF2 still rises
5.07 %.

## Fix
Drawn, with the macro's area unchanged (39,954 um2): in the tap's PMOS channel the tap
follower's tail takes the track below g1, with the AVSS shield below both; the buffer's tail
takes the top track of each unit-array channel, beside the upper row and the shortest trim
lines; both tails' columns stand between the AVSS column after pcas and the column of the
stack's g1; and the stack legs' channel puts the gates g1 to g3 on its lowest tracks, each group
with its shortest leg drain beside it. In the release run on the tree of commit f7c8113 (signoff run
signoff/nair.toml, extracted), VREF2 rises 3.26 % at tt, 3.11 % at ss_cold and 2.09 % at ff_hot
after the shallow dips, and VREF 2.58 %, 1.65 % and 2.32 %; the dips to 1.5 V and 1.2 V lift VREF
by at most 0.82 % (ff_hot). The depth sweep of the ramp record on the same netlist gives at most
3.32 % for VREF2 (ss_cold_bcs, 2.1 V) at every corner and crossing. The drawing also raised the
rejection at 25 MHz (figures run of commit 941ebac: 47 to 48 dB for VREF and 59 to 60 dB for
VREF2, against 43 to 44 and 46 to 47 dB before). Removing what coupling is left to the
buffer's tail (3.01 % for VREF2) or to the ISQ core's nets (2.97 %) on copies of the new netlist
moves VREF2 little, so what remains is spread over many nets; the plan's 2 % stays out of reach
without a redrawn unit array.
