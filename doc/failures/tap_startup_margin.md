# VREF2 settled late from an empty tap

## Symptom
Once the start-up cleared vtap while armed, the tap began every start from vtap = 0, and
vtap fell slightly below 0 V after arm dropped (-0.03 V at ss_cold). On the schematic at
ss_cold VREF2 was 94.6 % off its settled value 0.5 ms after the 10 us ramp and 6.3 % off at
1 ms, which misses the locked row startup2 (1 %). After the 1 us ramp it was 88 % off at
0.5 ms and 3.3 % at 1 ms, and 0.5 ms after the returns of the drop-out bench it was 25 to
34 % low (0.35 to 0.31 V).

## Cause
The leg into g1 carries the replica's current, which grows with vraw and is negligible until
vraw is within a few percent of its level. At ss_cold vraw arrives about 400 us after the
ramp, so VREF2 has about 100 us to settle before the 0.5 ms reading. In that time the replica's
0.92 to 1.1 nA delivers about 0.1 pC. An empty tap needs g1 raised to about 1.0 V on about
0.5 pF of gate and vtap to 0.47 V on the 0.6 pF hold-down xch and the follower's input, so
nearly 0.8 pC. With the replica as the only source, g1 began to rise at 400 us and VREF2
settled within 1 % at 1120 us.

## Fix
Two changes, taken as one charge budget:

- xch is removed. It held vtap down against the tap follower's tail coupling during the
  ramp, which xdt in the start-up now does while armed. That takes 0.28 pC out of the budget
  and frees 400 um2 of cap_cmim. Alone it was not enough, because g1's charge remains (VREF2
  still 94 % off at 0.5 ms at ss_cold, within 1 % at 778 us).
- A lift, xlift in nair_tap.sp, carries g1 up while vraw rises. It is a 1/4 um sg13_hv_nmos
  follower with its drain on VREF, its gate on the ISQ's kb and its source on g1. Its drain on
  VREF holds g1 below vraw, so the cell cannot run ahead of its divider. Its gate sits two
  NMOS gate drops above AVSS, so it stops about 0.15 V short of g1's level, where its source
  has risen 1 V and it passes under a picoampere. kb became a port of nair_isq, and kb and
  VREF became ports of nair_tap.

At ss_cold the lift has g1 at 0.87 V and vtap at 0.41 V by 350 us, and the leg settles VREF2
within 1 % at 483 us (466 us with best-case passives, where the replica carries 0.92 nA).

The drop-out bench now also prints VREF2's largest error 0.5 ms after a return
(error2_500us_pct), which reads below 2e-6 % at tt, ss_cold and ff_hot. After each return
VREF2 is back within 1 % in at most 213 us (223 us at ss_cold with best-case passives).

| Corner | kb - g1, settled (V) | VREF2 without the lift (V) | with it (V) | Shift (mV) | Supply current, both (uA) |
|---|---|---|---|---|---|
| tt | 0.463 | 0.4686097 | 0.4686113 | +0.0015 | 0.74822 |
| ss_cold | 0.579 | 0.4683415 | 0.4683605 | +0.019 | 0.58210 |
| ff_hot | 0.335 | 0.4685042 | 0.4685045 | +0.0004 | 1.19270 |

The shift and current are from the operating point of the supply-rejection bench.

## Attempts
Each attempt was run with the startup bench at ss_cold and tt and the fastramp bench at
ss_cold, on copies of the circuits without xch. Figures are the largest of those runs.

| Attempt | VREF2 error at 0.5 ms, ss_cold | VREF2 overshoot | VREF2 shift at ss_cold | Result |
|---|---|---|---|---|
| xch removed, no aid | 94.3 % | 0 % | 0 | fails the margin |
| vtap sensed by an NMOS gated at kick, a PMOS mirror into g1 | 0.22 % | 275 % | +0.26 mV | see "A start-up aid through a PMOS mirror kept running" |
| current drawn from the replica diode rp into vtap, gated at kick | 55 % | 76 % | | see "A start-up aid into vtap ran ahead of g1" |
| follower from AVDD onto g1, gated at kb, 1/1 um | 0.18 % | 142 % | | see "A lift from AVDD overcharged g1 during the kick" |
| follower from VREF onto g1, gated at kb, 1/1 um | 0.23 % | 0 % | +0.052 mV | met |
| as above, 1/2 um | 0.27 % | 0 % | +0.032 mV | met |
| as above, 1/4 um (kept) | 0.31 % | 0 % | +0.019 mV | met |

## Trade-off
Without xch vtap is a small node, so the schematic's VREF2 ripple under the 25 MHz square
wave rose from 0.18 to 0.35 mV at ss_cold (0.13 to 0.18 mV at tt, 0.10 to 0.12 mV at ff_hot).
The row is 10 mV. On the drawn macro, xch no longer filters the couplings into vtap that the
design failure note "VREF2's supply disturbance in the drawn macro" lists, so the drawing
must be judged again on its extracted netlist.

In the start from pcas held at AVDD (pcas_start bench) VREF itself overshoots by 11.7 % at tt
and 31.5 % at ff_hot (12.0 and 31.9 % without the lift), and the lift lets g1 follow it. VREF2's
overshoot there rose from 33.0 to 35.6 % at tt, 13.1 to 13.7 % at ss_cold and 55.9 to 64.4 %
at ff_hot, where it peaks at 0.77 V. That bench holds no overshoot row, and the ceiling of
1.32 V is far off.

## Runs
`signoff sim signoff/nair.toml BENCH --corner C --schematic -j 1` for every bench at tt,
ss_cold and ff_hot on the circuits of this change. The attempts, the runs without the lift
and the runs at ss_cold with best-case passives were made with ngspice directly on copies of
those run folders' decks, with SPICE_USERINIT_DIR set to the run's spice folder and the
circuits folder swapped, and the pcas_start figures without the lift with `python3 -m
nair.pcas_start` on the same swapped circuits. None of these runs were kept.

## Later
Two later changes moved this balance. The pgate kick now waits for pcas (design failure note
"Both outputs rose while pcas was held at AVDD"), which slowed the stack at ss_cold, and vraw's
hold-down was halved to 0.5 pF to win that back. On the drawn macro a brown-out then showed
that vtap needs a hold-down after all (design failure note "VREF2 rose in a brown-out on the
drawn macro"), and 0.3 pF was chosen, the size that keeps VREF2 within 1 % 0.5 ms after the ramp
at ss_cold on the extracted layout. The figures of the final circuit are in the design notes,
section Supply events.
