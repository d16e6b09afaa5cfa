# nair design notes

These notes record how the repaired nair_core behaves. Each figure names the run that made it
and says whether it comes from the schematic (SPICE netlists, with or without the estimated
wire loads) or from the extracted layout (`signoff extract signoff/nair_core.toml nair_core`,
build/extracted/nair_core.spice).

## Operating point

The ISQ source runs four unit PMOS devices (1/10 um) in each of its three branches, about
12 nA a unit at typical (the extracted supply current of 0.686 uA over the 57 units that run
at code 8, `make characterize` at commit 5a2a42d). The npn bias takes two units plus the trim code in units, and each of
the six PTAT stack legs takes half a unit (2/40 um), so one code is 0.2 of the npn current at
code 0. The follower's tail takes 32 units. Every mirror branch has a PMOS cascode on pcas,
and the weak-inversion drain of the ISQ core an NMOS cascode. pgate and pcas are decoupled to
AVDD, so a supply step leaves V_SG of the mirrors and cascodes alone.

The operating points at code 8 are in the characterisation record (nair characterisation,
`make characterize` on the extracted layout).

## Cascode headroom

The saturation margin is V_SD less the V_DSsat that the kit's PSP model reports, at ss,
3.0 V, 0 °C and code 8. The run was a plain `op` on the schematic (commit dc510d6's
circuits, which differ from the drawn ones only in the width of xl6 and the wire loads).

| Device | Branch | V_SD (V) | V_DSsat (V) | Margin (mV) |
|---|---|---|---|---|
| xpc1 to xpc4 | ISQ unit, pgate branch | 0.245 | 0.111 | 134 |
| xpa1 to xpa4, xpb1 to xpb4 | ISQ units, kick and wgate branches | 0.246 | 0.111 | 135 |
| xp0_1, xp0_2, trim leg units | npn bias units | 0.251 | 0.111 | 140 |
| xp1 to xp6 | stack legs | 0.251 | 0.110 | 141 |
| xcc | ISQ cascode, pgate branch | 0.528 | 0.095 | 434 |
| xca, xcb | ISQ cascodes, kick and wgate branches | 1.167, 2.196 | 0.095 | 1073, 2102 |
| xcn | npn bias cascode | 2.139 | 0.094 | 2045 |
| xc6, xc1 | stack leg cascodes, top and bottom | 0.922, 1.390 | 0.094 | 828, 1295 |
| xm4c | weak-inversion drain cascode | 1.441 | 0.095 | 1346 |
| xtail | follower tail | 1.196 | 0.110 | 1086 |

The margin of the mirror units is set by pcas, which is a long PMOS diode (xpd, 0.5/100 um) on
a sink of a quarter of the weak-inversion reference current. The lower devices of the SCM
cells (xm1 and xl1 to xl6) work in the linear region by design and are not in the table.
At tt and ff_hot the least margin is 159 mV (`op` on the schematic, same circuits).

## Flat level and trim reach

The flattest code is where V(70 °C) and V(0 °C) are level. It was interpolated from the trim
procedure's sweeps at codes 0, 4, 8, 12 and 15, without mismatch, on the extracted layout of
commit f38c70e and on the schematic with wire loads of commit dc510d6.

| Corner | Process, AVDD, temperature, passives and HBT | Extracted layout | Schematic with wire loads (before the re-centring) |
|---|---|---|---|
| tt | tt, 3.3 V, 27 °C, typical | 7.3 | 7.4 |
| ss_cold | ss, 3.0 V, 0 °C, worst case | 4.6 | 4.9 |
| ff_hot | ff, 3.6 V, 70 °C, best case | 9.8 | 10.1 |
| ss_cold_bcs | ss, 3.0 V, 0 °C, best case | 11.3 | 11.8 |
| ff_low_hot_wcs | ff, 3.0 V, 70 °C, worst case | 3.7 | 3.8 |
| ff_low_hot_bcs | ff, 3.0 V, 70 °C, best case | 9.8 | 10.2 |

The first extraction read 2.2 codes higher than the schematic at every corner (9.7 at tt,
14.3 at ss_cold_bcs), so xl6 was narrowed from 5.1 to 4.2 um on the drawn macro, and the
trim map was refitted on the extracted layout at typical. The schematic column is from the
circuit before that change. The codes that 30 mismatch samples pick at each crossing are in
the crossing record (Crossings of the specification's ranges).

## Self-heating of npn13G2

The schematic gives every npn13G2 selft=0, and the extracted netlist rebuilds each from nx
alone, so the kit's selft=1 returns there. At code 8 each of the eight devices carries about
20 nA (13 units shared by eight) at 0.56 V, so its heating is well below 1 mK. Release 1 started
normally on signoff's own extraction. With the tap drawn, the start-up transient at tt stopped
there with "Timestep too small" in an npn13G2, so the rows now simulate a copy of that netlist
with selft=0 on every npn13G2, written by `make netlist` (failure note Start-up stalled on the
extracted netlist with the tap).

## Start-up

![Start-up at ss_cold and ff_hot](startup.png)

The start-up bench ramps AVDD in 10 us (`make plots`, extracted layout). The kick fires
between 4 and 5 us. VREF then rises towards its final value without passing it, and settles
within 1 % well before the 1 ms of the specification (the settling times are printed by
`make plots` and given in the characterisation record).

## Supply rejection

On the extracted layout of release 1 the supply-rejection bench read 68.3 dB at ss_cold and at
most 69.5 dB at tt and ff_hot (the CI run at commit e1002b6). With the tap it read 65.8 dB at
ss_cold on the first drawing (the release-2 run at commit df9eac3), and with the tap's columns
moved it reads 66.2 dB at ss_cold (the release-2 run at commit 66089b7) and 66.0 to 67.1 dB at
the three crossings (the crossing record at commit 6a820db). The schematic with its wire loads read 81.8 dB at tt and
72.4 dB at ff_hot (`signoff sim signoff/nair.toml psrr` on the circuits of commit f22244a).
The core's own rejection at vraw (psrr_core_db, printed by the bench) stayed within 0.01 dB of
the output in release 1's crossing record, so the core set the figure.

## Second tap

VREF2 is the divided top of the main stack plus one self-cascode step. The divider pair in
nair_tap.sp (xmd, a diode from vd to VSS, and xml above it, gated at vraw) carries the current
of the replica (xra gated at vraw over the diode xrb, under a six-unit PMOS diode), mirrored by
one six-unit leg into the cell's upper diode g1. The pair runs at half the replica's density,
so xml sits just below saturation and vd is about vraw/(n + 1). The cell (xl1 and xu1) adds a
step that rises with temperature as n does, and the tap follower copies vtap to VREF2. Its gates
load vraw with about 0.3 pF, beside the 1 pF hold-down there.

The operating point at code 8 is from `dc temp` at each corner's own temperature on the
schematic with the tap's estimated wire loads (circuits of commit 494192f). The last three
columns give g_m U_T/I_D, which is 1/n in weak inversion (about 0.74 here) and falls in
moderate inversion.

| Corner | vraw (V) | vd (V) | vd/vraw | V_DS of xml (mV) | Cell step (mV) | I_nat (nA) | xmd | xl1 | xu1 | VREF2 (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0576 | 0.4324 | 0.4089 | 6.3 | 29.8 | 12.3 | 0.72 | 0.77 | 0.78 | 0.4686 |
| ss_cold | 1.0644 | 0.4364 | 0.4100 | 5.0 | 26.8 | 1.10 | 0.73 | 0.77 | 0.77 | 0.4684 |
| ff_hot | 1.0500 | 0.4214 | 0.4014 | 11.3 | 35.8 | 124 | 0.64 | 0.70 | 0.76 | 0.4686 |
| ss_cold_bcs | 1.0515 | 0.4306 | 0.4095 | 5.0 | 26.8 | 0.92 | 0.73 | 0.77 | 0.77 | 0.4626 |
| ff_low_hot_wcs | 1.0663 | 0.4279 | 0.4013 | 11.7 | 36.0 | 142 | 0.63 | 0.69 | 0.76 | 0.4757 |
| ff_low_hot_bcs | 1.0499 | 0.4212 | 0.4012 | 11.2 | 35.8 | 123 | 0.64 | 0.70 | 0.76 | 0.4682 |

I_nat is the replica's current, and the divider carries the same. The tap core draws twice
I_nat, 24.5 nA at tt, and the follower's tail 131 nA.

The saturation margins of the tap follower (V_SD or V_DS less the V_DSsat that the PSP model
reports) are least at the low supply. From the same runs:

| Corner | Tail xtail (mV) | Input xinp (mV) | Input xinn (mV) | Output xmo (mV) |
|---|---|---|---|---|
| tt | 2047 | 402 | 549 | 335 |
| ss_cold | 1686 | 429 | 633 | 348 |
| ff_hot | 2419 | 364 | 440 | 316 |
| ss_cold_bcs | 1692 | 424 | 633 | 342 |
| ff_low_hot_wcs | 1812 | 371 | 439 | 323 |
| ff_low_hot_bcs | 1820 | 364 | 439 | 315 |

The cell's sizes were chosen on a grid at the three corners and the three crossings, each a
`dc temp` from 70 to 0 °C at code 8 on the same schematic, judging VREF2 after its share of
VREF's tilt is removed (the tilt that the code removes in VREF, divided as VREF2 is). That
residual slope is within 5 uV/K at all six, and the box TC of the result is 17 to 20 ppm/°C.
The failure note Residual slope of VREF2 moved with the process tells how the choice was
reached.

### Start-up of VREF2

![Start-up of both outputs at ss_cold and ff_hot](startup.png)

VREF2 can follow only once vraw is close to its level, because the replica's current, which
the leg feeds into g1, grows with vraw and is negligible until then. At ss_cold vraw arrives
about 400 us after the 10 us ramp, and the replica's 0.92 to 1.1 nA could not charge the
cell's gate g1 (about 0.5 pF to 1.0 V) in the time left before 0.5 ms. The lift xlift in
nair_tap.sp supplies that charge. It is an NMOS follower from VREF onto g1 with its gate at the
ISQ's kb, two NMOS gate drops above VSS. Its drain on VREF keeps g1 below vraw while the stack
rises, so the cell stays behind its divider, and it stops about 0.15 V short of g1's level,
where it passes under a picoampere. The start-up clears vtap while armed (xdt), which also
holds it against the tap follower's tail during the ramp. vtap's hold-down was first removed
and then, at 0.3 pF, restored for the brown-out on the drawn macro (section Supply events).

The startup bench on the schematic without vtap's hold-down, with the direct pgate kick and
vraw's 1 pF, and its node waveforms, gave:

| Corner | VREF2 within 1 % after the 10 us ramp | Error at 0.5 ms | Highest VREF2 above its level | VREF2 shift from the lift |
|---|---|---|---|---|
| tt | 269 us | 0.000 % | 0.000 % | +0.0015 mV |
| ss_cold | 483 us | 0.31 % | 0.000 % | +0.019 mV |
| ss_cold, best-case passives | 466 us | 0.20 % | 0.000 % | |
| ff_hot | 194 us | 0.000 % | 0.000 % | +0.0004 mV |

At tt and ff_hot VREF2 settled within 10 us of VREF. At ss_cold it trailed VREF by 130 us,
the time the leg takes for the last 0.15 V of g1. After each return in the drop-out bench
VREF2 was back within 1 % in at most 213 us (ss_cold), and the bench prints its largest error
0.5 ms after a return as error2_500us_pct. The final circuit's figures on the extracted layout
are in section Supply events.

The design failure note VREF2 settled late from an empty tap gives the budget and the
attempts. The figure is from `python3 -m nair.plots --netlist
build/extracted/nair_core_selft0.spice --only startup` on the extracted layout of commit
df9eac3, which still had the hold-down capacitor on vtap and no lift, and settled within 1 %
at 917 us at ss_cold.

### Trim authority

The code moves V(70 °C) - V(27 °C) of VREF2 by a share of VREF's move, which the divider sets
near 1/(n + 1). `python3 -m nair.trim --authority` swept codes 0, 8 and 15 without mismatch on
the extracted layout (the netlist of `make netlist` at commit df9eac3).

| Corner | VREF, codes 0 / 8 / 15 (mV) | VREF2, codes 0 / 8 / 15 (mV) | Share, 0 to 8 | Share, 8 to 15 |
|---|---|---|---|---|
| tt | -4.450 / -0.711 / +1.009 | -1.969 / -0.307 / +0.448 | 0.444 | 0.439 |
| ss_cold | -3.438 / +0.308 / +2.031 | -1.693 / +0.021 / +0.808 | 0.458 | 0.457 |
| ff_hot | -5.171 / -1.439 / +0.279 | -2.379 / -0.828 / -0.119 | 0.416 | 0.413 |

The shared code therefore needs no trim of the tap's own. On 30 mismatch samples a corner,
VREF2's box TC at VREF's trimmed code was at most 28.7 ppm/°C on the first drawing (release-2
run at commit df9eac3, named in the README of commit 0683424; 30.8 ppm/°C in the release run
with the pins, section Figures after the pins moved).

### Floorplan

The tap takes about 4,800 um2 above release 1's 34,694 um2, inside the 40,000 um2 of the area
row. Its 18 PMOS units (six for the replica diode, six for the leg and six for the follower's
tail) form a pair of rows right above release 1's unit array in the same AVDD well, the
replica and the leg crossed about the middle, with their two-finger cascodes at the right
end. The follower's input pair sits in its own well at its tail, beside m3 and m4 in the upper
row of the buffer's input pair. The replica pair lies at the right of the row of cells 5 and
6, under VREF's 63 um filter. A new NMOS pair of rows just below the npn array holds the
follower's mirror as a cross quad, the divider pair and the tap cell, each in common centroid
between dummies. The follower's 36 um MIM lies over the tap cell and the empty area right of
the npn array, never over the array. vtap's hold-down lay over the start-up rows beside xcq
until the supply-event drawing, which moved it, at 14 um, over the tap's lower row (section
Supply events). Tracks run at 0.55 um instead of 0.6 um to make room, and cells 1 and 3 got
a substrate tie strip below them for LU.b.

The Metal4 columns that join the pairs' channels run in one bank at the macro's left edge, pins
first. The tap's two high-impedance nets, vtap and g1, take the last two columns, beside each
other and beside n4, a quiet node of the stack; each of their first places in the bank holds a
VSS column as long as its neighbours, tied to every VSS track it crosses. In the start-up's
channel vtap's track ran between vraw and VSS while the hold-down lay there. This is attempt 1 of the failure note "VREF2's
supply disturbance in the drawn macro" (commit 6a820db): it took the start-up's arm and l2 off
vtap and halved pcas to g1, with the area unchanged.

### Release-1 figures with the tap

Every release-1 row was run again on the extracted layout with the tap (README, Results). The
runs are deterministic, so every change has a cause in the netlist, which also changed in
three ways at once: the tap, the compacted release-1 rows, and selft=0 on every npn13G2.
- The supply current at tt rose from 0.686 to 0.782 uA, the tap core's 25 nA and its
  follower's 65 nA.
- VREF's start-up overshoot rose from below 1e-6 % to 0.32 % at tt. On the schematic it is
  1.12 % with the tap core alone and 0 % with the tap follower alone (runs of the review of the
  tap, on copies of the schematic). Its mechanism was not examined further.
- VREF's error 1 ms after the ramp at ss_cold rose from below 1e-7 % to 0.0015 %, and after
  the pcas start from 0 to 9.4e-5 %. The tap's 0.2 pF of gates on vraw slows the stack top's
  last approach. This was not run apart from the other changes.
- Supply rejection at ss_cold fell from 68.3 to 65.8 dB, the VREF disturbance at 25 MHz from
  1.73 to 1.64 mV, and the phase margin rose from 85.8° to 86.4°. None of these was traced to
  one of the three changes.
- The TC and spread after trim (15.9 to 15.7 ppm/°C, 0.377 to 0.275 %) come from a new
  mismatch draw, because the kit draws mismatch instance by instance and the tap added
  instances. With 30 samples the 95 % interval of a sigma is about ±25 %.

Every one of these stays far inside its row.

### Figures after the tap's columns moved

The release-2 run at commit 66089b7 (README of commit 0683424, Results) has the tap's columns moved and shielded,
and the start-up, restart and brown-out benches held to a 0.2 us step. To tell the two changes
apart, the start-up bench with the 0.2 us step was also run on the first drawing (a working
copy of commit b0180ad with only benches/startup.sp changed, `signoff sim signoff/nair.toml
startup -j 1` at tt and ss_cold):

| Start-up figure | First drawing, old bench | First drawing, 0.2 us step | Moved columns, 0.2 us step |
|---|---|---|---|
| VREF overshoot at tt | 0.32 % | 0.30 % | 0.53 % |
| VREF2 overshoot at tt | 0.11 % | 0.096 % | 0.19 % |
| VREF2 error 1 ms after the ramp at ss_cold | 0.26 % | 0.26 % | 0.39 % |

The step changes these figures little; the moved columns raise both overshoots at tt and slow
VREF2's start-up at ss_cold. A what-if run on a copy of the moved layout's extracted netlist
with the coupling from pcas to g1 set to 1 aF slowed VREF2 further (0.49 % at ss_cold, on the
old bench), so the coupling that remains helps the start-up a little. Why VREF's overshoot
rose was not traced; it is the same overshoot whose cause was not examined on the first
drawing. Every figure stays far inside its row. The supply rejection of VREF2 rose from 50.0
to 52.7 dB and its disturbance fell from 3.42 to 2.49 mV at ss_cold, the purpose of the move.

## Supply events

### Mechanisms

VREF sets the laser-bias DACs, so after a drop-out, a brown-out or a fast return of the supply
both outputs must come back to their level without rising above it. On the schematic of
release 2's first tap (commit bfe68c0, with the new benches) a return from 0 V lifted VREF 26
to 31 % and VREF2 18 to 27 % at the three corners, and a return from a dip to 1.2 V lifted them
11.5 % and 8.1 % at ss_cold. Node waveforms of the drop-out bench at tt gave the cause. While
the supply is away nothing empties vraw's hold-down, so vraw still held 0.79 V after 20 us and
0.77 V after 1 ms at 0 V. On the return xca lifts arm, the kick pulls pgate and pcas low as in a
cold start, and the legs' surge, which from 0 V leaves vraw under its level, carried it to
1.36 V. VREF2 also rose on its own, because the kicked pgate drove the tap follower's tail up
and its input device coupled vtap from 0.36 to 0.52 V.

A slow fall of the supply on the schematic shows where the ISQ loop leaves its current: its
kick node holds its level down to about 1.6 V at ss_cold, 1.5 V at tt and 1.35 V at ff_hot, and
at 1.2 V it has fallen 75 to 200 mV at every corner. The brown-out bench therefore dips to
1.5 V, where the loop still runs, and to 1.2 V, where it has collapsed at every corner.

### Protection

| Device | Where | Purpose |
|---|---|---|
| xdr, xdt (1/10 um NMOS) | start-up | clear vraw and vtap while the start-up is armed, so every start begins from empty nodes |
| xkp (1/2 um PMOS) | start-up, in series with xk | kick pgate only once pcas is down, so a held pcas does not drive every leg and both follower tails |
| xlift (1/4 um NMOS) | tap | carry g1 up from VREF while the stack rises, gated at the ISQ's kb |
| xcr halved to 0.5 pF | stack top | every start now charges vraw from 0 V, so its hold-down sets the start-up time |
| xch, 0.3 pF | vtap | hold vtap against the supply's steps that the wiring couples into g1 and vtap |

Every added device is sg13_hv and is off at the operating point: arm sits near 1 mV, pgate is
0.3 V above pcas, and xlift stops about 0.15 V short of g1's level. On the schematic the
supply current is unchanged to the last printed digit at tt, ss_cold and ff_hot, and the lift
moves VREF2 by at most 0.02 mV. The design failure notes "VREF rose a quarter above its level
after a drop-out", "Both outputs rose while pcas was held at AVDD", "VREF2 settled late from an
empty tap", "VREF lifted by the tap's gate charge" and "VREF2 rose in a brown-out on the drawn
macro" give the attempts.

VREF's start-up overshoot with the tap (0.32 % at tt on the first drawing, 0.53 % after the
columns moved) came from the tap, not from the stack. The divider pair xml and the replica's xra
are gated at vraw; when the tap charged after vraw had settled, their sources rose under a
fixed gate and returned their gate charge into vraw. On a copy of the schematic with the tap
gated at a buffered copy of vraw, VREF's start-up overshoot at tt fell from 1.42 % to 0. The
lift lets the tap rise with vraw, which hides that charge in vraw's own rise.

### Charge budget of the tap

The replica's least current is 0.92 nA (ss_cold with best-case passives). g1 needs about 0.5 pF
to 1.0 V and vtap 0.3 pF plus the follower's input to 0.47 V, about 0.65 pC, which that current
alone delivers in about 0.7 ms after vraw has arrived. The lift supplies g1's charge while the
stack rises, and the leg finishes the last 0.15 V. The hold-down was set by the brown-out on
the extracted layout, not by the start-up: 0.6 pF left VREF2 2.0 % off 0.5 ms after the ramp at
ss_cold, 0.3 pF left it 0.65 % off and held the brown-out to 2.5 % at tt.

### Floorplan

Room under the area row came from spare row ends and from MIM space over rows, and only new
tracks widened the macro. The 462 um2 left at the first tap drawing were spent as follows.

| Item | Place | Area |
|---|---|---|
| xdr, xdt, xlift | right end of the tap's lower NMOS row, which ended at 49 um of 141 | none |
| xkp | end of the start-up's upper PMOS row | none |
| xch (14 um MIM) | over the clearing devices and the divider's left end, left of VREF2's filter | none |
| xcr (17.7 um MIM) | its old place over the start-up rows | none |
| arm, kb and VREF tracks in the tap's channel, arm lowest with VSS above it | tap pair | 3 x 83 um2 |
| kx tracks in the start-up's PMOS channel and the small NMOS channel | two pairs | 2 x 83 um2 |
| VSS shield track under g1 in the tap units' channel | tap unit pair | 83 um2 |
| VSS column between the columns of vraw and arm | column bank over the rows | none |

The vtap track of the old hold-down left the start-up's channel, which gave back 83 um2. The
macro is 39,954 um2 (46 um2 left). The integration views still need room for pins at the
edge; a track pitch of 0.55 um and the spare ends of the small NMOS rows are what remains.

### Figures on the extracted layout

The release-2 supply-event run (`signoff run signoff/nair.toml` on the tree of commit 49e0b47)
gives, for each event at each corner:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Drop-out, VREF overshoot (%) | < 0.001 | 0.0748 | < 0.001 |
| Drop-out, VREF2 overshoot (%) | < 0.001 | < 0.001 | < 0.001 |
| Drop-out, VREF error 1 ms after the last return (%) | < 0.001 | < 0.001 | < 0.001 |
| Drop-out, VREF2 error 1 ms after the last return (%) | < 0.001 | < 0.001 | < 0.001 |
| Drop-out, VREF2 error 0.5 ms after a return, worst of three (%) | < 0.001 | 1.01 | < 0.001 |
| Drop-out, highest VREF2 (V) | 0.4702 | 0.4701 | 0.4699 |
| Brown-out, VREF overshoot (%) | 1.24 | 0.319 | 3.23 |
| Brown-out, VREF2 overshoot (%) | 2.52 | 0.743 | 2.7 |
| Brown-out, VREF error 1 ms after the last return (%) | < 0.001 | < 0.001 | < 0.001 |
| Brown-out, VREF2 error 1 ms after the last return (%) | < 0.001 | < 0.001 | < 0.001 |
| Brown-out, highest VREF2 (V) | 0.4821 | 0.4736 | 0.4826 |
| 10 us ramp, VREF overshoot (%) | < 0.001 | 0.0677 | < 0.001 |
| 10 us ramp, VREF2 overshoot (%) | < 0.001 | < 0.001 | < 0.001 |
| 10 us ramp, VREF2 error at 0.5 ms (%) | < 0.001 | 0.749 | < 0.001 |
| 1 us ramp, VREF overshoot (%) | < 0.001 | 0.0748 | < 0.001 |
| 1 us ramp, VREF2 overshoot (%) | < 0.001 | < 0.001 | < 0.001 |
| 1 us ramp, VREF2 error at 0.5 ms (%) | < 0.001 | 0.86 | < 0.001 |
| 1 us ramp, VREF and VREF2 errors at 1 ms (%) | < 0.001 and < 0.001 | < 0.001 and < 0.001 | < 0.001 and < 0.001 |
| Restart after 1 ms at 0 V, VREF overshoot (%) | 0.212 | 0.0455 | 0.208 |
| Restart, VREF2 overshoot (%) | 0.344 | < 0.001 | 0.226 |
| Start from pcas held at AVDD, VREF overshoot (%) | < 0.001 | 0.0751 | < 0.001 |
| Start from pcas held at AVDD, VREF2 overshoot (%) | < 0.001 | < 0.001 | < 0.001 |

At the crossings (crossing record of commit 49e0b47) the largest overshoot is the brown-out's
at ff_low_hot_bcs, 1.74 % for VREF and 1.37 % for VREF2, and VREF2's largest error 0.5 ms after
a start is 0.92 % (drop-out, ss_cold_bcs). The settled shift of both outputs under the 25 MHz
square wave is the figure of the long ripple record (`make ripple-record`). Its runs at commit 6231f96
took more than 50 minutes each for 200 us of square wave on the extracted netlist and were
stopped unfinished; the record was run to its end after the pins moved (section Figures after
the pins moved).


## Start from every supply ramp

### Level-sensitive start-up

The start-up is armed while the cascoded core carries no current, whatever the supply did to
get there. Its disarm device xd is gated at wgate, the diode of the cascoded branch xm3, so it
pulls arm down only with a copy of that branch's current. In a dead core every cascode is off,
wgate stays below about 0.12 V, and the leak chain lifts arm until xkc pulls pcas down and the
kick through xkp and xk pulls pgate. The released start-up sensed the kick node instead, which
sits near 0.45 V at a leakage current in the dead state, so a slow ramp left it disarmed on a
dead core (design failure note "Dead after a slow supply ramp").

| Device | Size | Reason |
|---|---|---|
| xd, arm to vss, gate on wgate | 8/2 um NMOS | carries 0.8 to 0.9 of xm3's current at the same gate voltage, which beats the chain at 0.6 % of the working current at ss_cold and 25 % at ff_hot |
| xl3, last device of the leak chain, gate on vss | 0.5/40 um PMOS | sources the chain's current into arm until arm is near 1 V, so a dead core is re-armed in about 0.2 ms at ss_cold |

No device was added. wgate is now a port of nair_isq and nair_startup, and in the layout it
already reaches the start-up's small NMOS row, where xnd takes it. The kick node no longer
enters the start-up.

The disarm threshold is the branch current at which xd's saturated current equals the chain's.
It follows the chain, which is itself a subthreshold current, so it is lowest where leakage is
lowest. xd's ratio to xm3 was read from a DC comparison of the two devices at equal gate voltage
(0.76 to 0.93 over the gate voltages and corners below). A 4/2 um device gave 0.39 to 0.45, well
short of its W/L ratio, because at these gate voltages the short device conducts less per
square than xm3.

### Supplies of working current and disarm

The table comes from node waveforms of a 10 ms ramp of AVDD from 0 V at code 8 on the schematic
of the working tree (throwaway deck built from the start-up bench, largest step 2 us). The
working current is reached when the cascoded branch carries 90 % of its final current, and the
start-up is disarmed when arm falls below 0.2 V for the last time.

| Corner | Armed (arm above 0.2 V) | Disarm | Branch current at the disarm | Working current reached | Final branch current |
|---|---|---|---|---|---|
| tt | 0.47 V | 1.44 V | 6.3 nA | 1.47 V | 48.0 nA |
| ss_cold | 0.49 V | 1.67 V | 8.5 nA | 1.70 V | 39.2 nA |
| ff_hot | 0.51 V | 1.12 V | 1.5 nA | 1.27 V | 60.8 nA |
| ss_cold_bcs | 0.49 V | 1.67 V | 8.5 nA | 1.70 V | 39.2 nA |
| ff_low_hot_wcs | 0.53 V | 1.11 V | 1.1 nA | 1.27 V | 60.7 nA |
| ff_low_hot_bcs | 0.53 V | 1.11 V | 1.1 nA | 1.27 V | 60.7 nA |

On this ramp the start-up disarms 20 to 160 mV of supply before the branch reaches 90 % of its
final current, because at a low supply the chain's current is far below its value at full
supply, and xd beats it at a few nanoamperes. The core then completes its start on its own
loop at every corner and crossing, and no run showed a second arming. Note that this misses the
plan's wording "disarm only after the working current is reached" on the 10 ms ramp. On the
3 ms ramp the gap is 40 to 110 mV, and on the 1 ms ramp at ss_cold the disarm (1.93 V) comes
after the working current (1.86 V). If the core fell back, wgate would fall and the chain would
re-arm the start-up, as the dead-state runs below show.

### Margins of the disarm

xd must sink far less than the chain in every dead state and far more in the working state. In
the working state arm sits where xd, in its linear region, carries the chain's current, so its
level gives xd's saturated current. Dead-state levels are the worse of two states: arm held at
0 V through a 10 us ramp and 1 ms at full supply, and the state that the released start-up left
after a slow ramp (the start-up acting until the branch reached 0.5 nA on a 10 ms ramp, then arm
held at 0 V until 12 ms), which at ff_hot and ff_low_hot is not dead because the core starts by
itself from 0.5 nA. xd's current at the dead wgate comes from a DC run of xd with its drain at
0.7 V.

| Corner | Chain, the start-up's current after disarm | arm after disarm | xd saturated, working | Margin against the chain | wgate, dead | xd, dead | Margin against dead leakage |
|---|---|---|---|---|---|---|---|
| tt | 3.41 nA | 2.2 mV | 41 nA | 12 | 0.120 V | 1.5 pA | 2300 |
| ss_cold | 0.205 nA | 0.15 mV | 32 nA | 160 | 0.121 V | 0.05 pA | 4000 |
| ff_hot | 13.75 nA | 8.6 mV | 55 nA | 4.0 | 0.021 V | 7 pA | 2000 |
| ss_cold_bcs | 0.205 nA | 0.15 mV | 32 nA | 160 | 0.120 V | 0.05 pA | 4000 |
| ff_low_hot_wcs (ff, 3.0 V, 70 °C) | 4.35 nA | 2.5 mV | 54 nA | 12 | 0.010 V | 5 pA | 800 |
| ff_low_hot_bcs (ff, 3.0 V, 70 °C) | 4.35 nA | 2.5 mV | 54 nA | 12 | 0.010 V | 5 pA | 800 |

The start-up draws at most 13.75 nA after the disarm (ff_hot), against the 20 nA allowed, the
same chain current as the released start-up. The narrowest margin is against the chain at
ff_hot, where the chain is strongest: the working branch current must fall to a quarter before
the start-up re-arms.

### Start from the dead state

With arm held at 0 V through the power-up and released after 1 ms at full supply, the chain
lifts arm at a constant current into about 0.11 pF, so arm reaches 0.4 V after C_arm x 0.4 V /
I_chain = 0.21 ms at ss_cold (0.22 ms measured). Times after the release, schematic of the
working tree:

| Corner | arm at 0.4 V | Branch at 90 % | VREF within 1 % | VREF2 within 1 % |
|---|---|---|---|---|
| tt | 0.014 ms | 0.026 ms | 0.19 ms | 0.21 ms |
| ss_cold | 0.22 ms | 0.39 ms | 0.64 ms | 0.84 ms |
| ff_hot | 0.004 ms | 0.007 ms | 0.13 ms | 0.13 ms |
| ss_cold_bcs | 0.22 ms | 0.39 ms | 0.61 ms | 0.83 ms |
| ff_low_hot_wcs | 0.011 ms | 0.019 ms | 0.17 ms | 0.17 ms |
| ff_low_hot_bcs | 0.011 ms | 0.019 ms | 0.15 ms | 0.16 ms |

From the state that the released start-up left after a slow ramp (pgate 0.45 V and pcas 0.55 V
below AVDD, kick node 0.41 V, branch 11 pA at ss_cold) the times are the same within 0.01 ms at
ss_cold and tt. VREF2 is the last output within 1 % at every corner, 0.84 ms at ss_cold on the schematic. The
drawn arm carries about twice the schematic's capacitance, so the dead-state bench reads both
outputs from 1.5 ms after the release (section On the drawn layout).

### Re-arming on a return edge

Every return edge couples arm up through xca, and the start-up then kicks until xd pulls arm
down again. xd pulls with 0.8 to 0.9 of the branch current, and the kick drives the branch to
several times its working current (375 nA at ff_hot after the 1.5 V dip), so arm falls within
microseconds. In the brown-out and drop-out benches (schematic, working tree, each time from
the end of the 1 us return edge):

| Event | Corner | arm's peak | arm above 0.2 V until |
|---|---|---|---|
| brown-out to 1.5 V | tt, ss_cold, ff_hot | 0.68, 0.65, 0.77 V | 1.7, 1.8, 1.1 us |
| brown-out to 1.2 V | tt, ss_cold, ff_hot | 1.00, 0.97, 0.96 V | 0.7, 1.2, 0.6 us |
| drop-outs to 0 V (worst of three) | tt, ss_cold, ff_hot | 1.40, 1.27, 1.53 V | 0.7, 1.1, 0.5 us |

The re-arm is bounded because arm holds a charge of at most C_arm times its peak, about 0.11 pF
x 1.5 V on the schematic, and xd removes it with at least 0.85 of the working branch current
less the chain's: 0.17 pC / (0.85 x 39 nA - 0.2 nA) = 5 us at ss_cold even without the kick's
surge, if the core kept its current through the dip. A core that collapsed in the dip is
restarted by the kick at the same speed as a dead core with arm already high, at most the
0.17 ms from arm at 0.4 V to the branch at 90 % of the dead-state start at ss_cold. Every dip in
the benches restarted within the microseconds above. The wiring of the drawn arm (121 fF on the
released extraction) about doubles C_arm and these times.

### VREF's brown-out overshoot at ff_hot

On the schematic the brown-out lifts VREF by 0.11 % at ff_hot (brownout bench, working tree,
and a copy of it on the circuits of commit c780074), so the 2.67 % of the release run comes from
the wiring. Node waveforms of a copy of the
brown-out bench on the extracted netlist of the released macro (`make netlist` at commit
c780074, ff_hot) show it. The core keeps its current through the dip to 1.5 V at ff_hot, so the
released start-up is not re-armed by the return (arm reaches 0.07 V) and nothing clears vraw.
On the 2.1 V return edge pgate lags AVDD by 93 mV, against 15 mV on the schematic, because about
half of pgate's 0.5 pF of extracted wiring capacitance goes to nets that do not follow AVDD (the
follower's tail 63 fF, the npn bias's nb 30 fF, the ISQ drains ka and wa 20 and 19 fF). Every
PMOS leg then runs above its current for some 10 to 30 us, vbe rises 28 mV, vraw is charged past
its level to 1.082 V against 1.052 V before the dip, and VREF follows it to 2.67 % above its
level 8 us after the return. ff_hot has the largest return step of the three corners (1.5 V to
3.6 V).

The same extracted netlist with only xd and xl3 changed as above gave 0.89 % for VREF and
0.54 % for VREF2. The return now re-arms the start-up for about 1 us after the edge, because xd
on wgate sinks tens of nanoamperes during the edge, where the device on the kick node sank far
more and held arm at 0.07 V. xdr then takes vraw from 1.05 V down to 0.96 V before the legs'
surge refills it. On the drawn start-up (extracted, commit 3904507 and later) the brown-out
bench's dips to 1.5 V and 1.2 V lift VREF by at most 1.64 % and VREF2 by 1.11 %, both at ff_hot.

The depth sweep of the ramp record then found that shallower dips lift both outputs more. The
core keeps its current through a dip to 1.8 V or 2.1 V, so the start-up stays disarmed, and the
return edge adds the same surge to a full stack top: VREF rises 3.57 % and VREF2 5.03 % after a
dip to 1.8 V at tt. The brown-out bench now runs both shallow dips, and VREF2's row missed its
5 % at tt (design failure note "Shallow brown-outs lift VREF2").

The surge on those returns is the drawn wiring's. On copies of the extracted netlist at tt, with
the wiring capacitances taken out by group, the lift after the dip to 1.8 V falls to 0.06 % and
0.04 % with every one of them gone, and to 0.25 % and 0.71 % with only those between nets that
follow the supply and nets that do not. Each follower's input pair sits in its own well at its
tail, so the tail rides on the follower's input through the pair's gate capacitance, and charge
that the edge puts on a tail lifts vtap or vraw with it. The tap follower's tail ran 100 um
between the AVDD and pgate tracks of the tap's PMOS channel and its column between pa and rp, and
took 93 fC on the edge against 12 fC on vtap itself; taking only its couplings out brought VREF2's
lift from 5.03 % to 3.45 %. The layout now gives both tails and the stack's gates g1 to g3 tracks
and columns beside AVSS, the upper rows or quiet nets (design failure note "Shallow brown-outs
lift VREF2"), with the area
unchanged. After the shallow dips VREF2 now rises at most 3.26 % and VREF 2.58 % at tt in the
brown-out bench (ss_cold 3.11 % and 1.65 %, ff_hot 2.09 % and 2.32 %), and the depth sweep of the
ramp record (extracted layout of commit f7c8113) gives at most 3.32 % for VREF2 (ss_cold_bcs, 2.1 V)
and 2.58 % for VREF (tt, 1.8 V), with the dips to 1.5 V and 1.2 V at most 0.82 % (ff_hot). The
plan's 2 % is still missed after the dips from 1.8 V to 2.4 V; what coupling remains is spread over
many nets, the mirror units' own drain and gate wiring among them.

### On the drawn layout

The drawn start-up (commit 3904507: xd as two 4/2 um fingers in the start-up's NMOS row, xl3's
gate on the row's AVSS track) passed DRC and LVS with the area unchanged at 39,954 um2. From
the dead state on the extracted layout at ss_cold, arm rises at about 1 V/ms on the chain's
0.205 nA, so the drawn arm carries about 0.21 pF against 0.11 pF on the schematic. arm crosses
0.64 V 0.705 ms after the release, and VREF and VREF2 are within 1 % 1.04 ms and 1.24 ms after
it. The dead-state bench holds both outputs within 1 % from 1.5 ms after the release: the
budget of 0.21 pF x 0.64 V / 0.2 nA = 0.67 ms and the 0.54 ms start, with a quarter added for
the spread of the chain's current and of the threshold.

### Figures after the tails moved

The last drawing of release 2 moved the followers' tails and the stack's gates g1 to g3 off the
tracks and columns that follow the supply (design failure note "Shallow brown-outs lift VREF2"),
with the circuits unchanged (sha256 f1d8e79142be) and the area unchanged. Every record that the
wiring can move was run again on its extracted netlist (signoff's copy sha256 096975b2c7aa):
the release run on the tree of commit f7c8113, the ramp record at commit f7c8113, the mismatch
and trim tolerance records at commit f508221, the crossing record, the figures and the output
noise and drive records at commit 941ebac, and 400 us of the long ripple bench at ss_cold and
ss_cold_bcs. The 200 us long ripple record at every corner was not repeated. As before, the new
netlist lists its devices in another order, so every figure over mismatch samples comes from a
new draw.

Each figure is the worst over the corners, at the corner named, before (release run of commit
8c4d2d0 and the records of commits 6eaa1e6, a1fcb1a and 8c4d2d0) and after:

| Figure | Where (after) | Before | After |
|---|---|---|---|
| VREF2 overshoot after the dips to 1.8 V and 2.1 V, brownout bench | tt | 5.03 % | 3.26 % |
| VREF overshoot after the same dips | tt | 3.57 % | 2.58 % |
| VREF and VREF2 overshoot after the dips to 1.5 V and 1.2 V | ff_hot | 1.64 % and 1.11 % | 0.82 % and 0.52 % |
| Highest VREF2 in the drop-out and brown-out benches | tt | 0.494 V | 0.486 V |
| VREF2 overshoot after the shallow dips at the crossings | ss_cold_bcs | 5.08 % | 3.33 % |
| Worst depth of the depth sweep, VREF and VREF2 | tt and ss_cold_bcs | 3.57 % and 5.06 % | 2.58 % and 3.32 % |
| Supply rejection at 100 Hz, VREF and VREF2 | ff_hot | 67.3 and 58.4 dB | 68.8 and 60.8 dB |
| Supply rejection at 25 MHz, VREF and VREF2 (figures run) | ff_hot | 42.6 and 45.6 dB | 46.7 and 59.4 dB |
| VREF and VREF2 disturbance, 100 mV square at 25 MHz, first 30 us | ss_cold | 2.20 and 1.38 mV | 1.51 and 1.00 mV |
| VREF start-up time to 1 %, 10 us ramp (figures run) | ss_cold | 310 us | 266 us |
| VREF overshoot in the start-up bench | ss_cold | 0.073 % | 0.078 % |
| VREF and VREF2 overshoot in the 3 ms ramp | ss_cold | 0.14 % and 0.38 % | 0.13 % and 0.25 % |
| VREF and VREF2 overshoot in the restart | ss_cold and tt | 0.24 % and 0.30 % | 0.19 % and 0.21 % |
| Dead state: AVDD - pgate, AVDD - pcas, kick node | worst corner each | 0.228, 0.444, 0.249 V | 0.175, 0.441, 0.210 V |
| VREF2 error 0.5 ms after a ramp, code 0 (ramp record) | ss_cold, 100 ns | 2.16 % | 2.42 % |
| Overshoot of any start in the ramp record | all | 0.33 % | 0.24 % |
| Follower phase margins, VREF and VREF2 | ff_hot and tt | 85.2° and 85.3° | 85.1° and 85.2° |
| VREF spread after trim, 300 samples | ss_cold | 0.326 % | 0.321 % |
| VREF2 spread after trim, 300 samples | ss_cold | 0.565 % | 0.593 % |
| VREF2 box TC after trim, largest of 300 samples | ff_hot | 33.49 ppm/°C | 34.46 ppm/°C |
| VREF2 lasting shift under the square wave, settled | ss_cold_bcs | not read (still moving after 200 us) | -0.262 mV after 400 us |

The supply current, the levels of both outputs at every corner and the model's agreement did not
move in the digits that the README shows, and the start and restart errors stay below 2e-4 %
(README, results table, both columns).

## Integration views

### Pins

The macro is placed by the digital flow of the chip's top level, whose stock power grid ties
every instance pin named VDD to the 1.2 V core net and runs TopMetal1 and TopMetal2 stripes
across the die. The supply pins are therefore named AVDD and AVSS, and the LEF obstructs the
whole outline on Metal1 to TopMetal2 apart from the pin shapes.

Every pin lies on Metal4 at the top edge, above the npn array, in the order below. Each pin is
centred on a Metal4 track of the top level (pitch 0.48 um from the macro's left edge), so a
vertical Metal4 wire of the top level lands on it from outside the outline.

| Pin | Track | Width (um) | Depth (um) |
|---|---|---|---|
| AVDD | 4 | 2.88 | 2.0 |
| AVSS | 11 | 2.88 | 2.0 |
| VREF | 17 | 0.3 | 1.0 |
| VREF_S | 20 | 0.3 | 1.0 |
| VREF2 | 24 | 0.3 | 1.0 |
| VREF2_S | 27 | 0.3 | 1.0 |
| TRIM0 to TRIM3 | 31, 34, 37, 40 | 0.3 | 1.0 |

The room comes from the column bank at the left edge and from the margin above the npn
array's substrate ring, so the outline and the area (39,954 um2) stay as they were. Each
pin is the top of its own Metal4 column. The ten port columns, which ran at 0.5 um in the
bank's first 4.5 um, now run on their pins' tracks over the first 19 um of the rows, where
Metal4 carries nothing else, and the other columns follow them in the same order at the same
pitch. So every column keeps its neighbours: AVSS runs between AVDD and VREF, each output
beside its sense line, and the trim lines, which are static, between VREF2_S and the first
column of an inner net. The tap's high-impedance nets (vtap and g1) keep the last two columns,
far from every pin. The npn array's Metal3 tracks cross the output columns at the top, which
adds some crossings of 0.06 um2 each to vbe and AVSS.

The GDS is drawn with the outline's lower left corner at the origin, where the LEF has it.

### Figures after the pins moved

The pins moved the ten port columns and the rows' wiring under them, so every record that the
wiring can move was run again on the extracted netlist with the pins (sha256 21750822109e in
each record; the circuits are those of sha256 2b7630fc2936 throughout):

- the release run, `signoff run signoff/nair.toml --release -j 6` on the tree of commit 6eaa1e6
  (every figure of the table below and of the README's results repeats, in the digits shown,
  the same run on the tree of commit 1436015, before the trim map was refitted, except the
  model's TC after trim over 1000 instances, 16.5 against 16.4 ppm/°C),
- the mismatch record, `make mismatch` at commit 6eaa1e6 (300 samples a corner),
- the crossing record, `make crossings` at commit 6eaa1e6,
- the long ripple record, `make ripple-record` at commit 6eaa1e6, the first run of it to its end,
- the output drive and output noise records, `make drive` and `make noise` at commit 0683424,
- the figures, `make plots` at commit 6eaa1e6,
- the trim tolerance record, `make trim-tolerance` at commit 6eaa1e6, after the trim map was refitted to
  the characterisation of its run at commit 78dc264.

The extracted netlist with the pins (the same file at commits b942740 to 6eaa1e6, sha256
21750822109e as signoff copies it) lists its devices in another order than that of commit
49e0b47 (the two `make netlist` outputs were compared device by device, and 252 of the 295
places hold another device). The kit draws mismatch instance by instance, so every figure over
mismatch samples below comes from a new draw, and its change is mostly that of the draw: with
30 samples the 95 % interval of a sigma is about ±25 %, with 300 samples about ±8 %.

Each figure is the worst over the three corners, at the corner named, before (the supply-event
run and records of commit 49e0b47) and after the pins (the runs above):

| Figure | Where | Before the pins | With the pins |
|---|---|---|---|
| VREF box TC after trim, largest of 30 samples (ppm/°C) | ss_cold | 15.9 | 15.8 |
| VREF spread after trim, 30 samples (%) | tt | 0.190 | 0.272 |
| VREF supply rejection at 100 Hz (dB) | ff_hot | 66.6 | 67.3 |
| VREF disturbance, 100 mV square at 25 MHz, 30 us (mV pk-pk) | tt | 2.23 | 1.94 |
| VREF start-up error 1 ms after a 10 us ramp (%) | ff_hot | 7.5e-5 | 5.2e-5 |
| VREF start-up overshoot (%) | ss_cold | 0.068 | 0.065 |
| Follower phase margin (°) | ff_hot | 85.4 | 85.2 |
| VREF restart error (%) | ff_hot | 1.9e-4 | 1.7e-4 |
| VREF error 1 ms after the pcas start (%) | ff_hot | 9.5e-5 | below 1e-5 (printed as 0) |
| VREF2 box TC after trim, largest of 30 samples (ppm/°C) | ff_hot | 29.1 | 30.8 |
| VREF2 spread after trim, 30 samples (%) | tt | 0.55 | 0.46 |
| VREF2 supply rejection at 100 Hz (dB) | ss_cold | 57.0 | 57.5 |
| VREF2 disturbance, 100 mV square at 25 MHz, 30 us (mV pk-pk) | ss_cold | 1.62 | 1.72 |
| VREF2 start-up error 1 ms after a 10 us ramp (%) | ff_hot | 7.7e-5 | 5.3e-5 |
| VREF2 restart error (%) | ff_hot | 2.0e-4 | 1.7e-4 |
| Errors 1 ms after a 1 us ramp, VREF and VREF2 (%) | ff_hot | 5.8e-5 and 6.0e-5 | 4.0e-5 and 4.1e-5 |
| Tap follower phase margin (°) | ss_cold | 85.6 | 85.3 |
| Drop-out, VREF overshoot (%) | ss_cold | 0.075 | 0.071 |
| Brown-out, VREF overshoot (%) | ff_hot | 3.23 | 2.67 |
| Brown-out, VREF2 overshoot (%) | ff_hot | 2.70 | 2.20 |
| Brown-out, VREF2 overshoot (%) | tt | 2.52 | 2.04 |
| Highest VREF2 in the drop-out and brown-out benches (V) | ff_hot | 0.483 | 0.480 |
| Restart, VREF and VREF2 overshoot (%) | tt | 0.21 and 0.34 | 0.19 and 0.31 |
| VREF2 error 0.5 ms after a start, worst of the drop-out's three returns (%) | ss_cold | 1.01 | 0.98 |
| VREF2 error 0.5 ms after the 10 us and the 1 us ramp (%) | ss_cold | 0.75 and 0.86 | 0.81 and 0.86 |
| Model against transistors at the trimmed code, VREF and VREF2 (mV) | tt | 0.020 and 0.026 (commit 49bf249) | 0.020 and 0.026 |
| VREF spread after trim, 300 samples (%) | all | 0.293 to 0.302 | 0.320 to 0.326 |
| VREF2 spread after trim, 300 samples (%) | all | 0.580 to 0.593 | 0.549 to 0.565 |
| VREF box TC after trim, mean + 2 sigma of 300 samples (ppm/°C) | ss_cold | 16.1 | 16.1 |
| VREF2 box TC after trim, largest of 300 samples (ppm/°C) | ff_hot | 31.54 | 33.49 |
| VREF2 box TC after trim, mean + 2 sigma of 300 samples (ppm/°C) | ff_hot | 29.0 | 28.9 |
| Crossings: brown-out overshoot, VREF and VREF2 (%) | ff_low_hot_bcs | 1.74 and 1.37 | 1.39 and 1.07 |
| Crossings: VREF2 box TC after trim, largest of 30 samples (ppm/°C) | ff_low_hot_wcs | 29.4 | 30.0 |
| Crossings: VREF2 error 0.5 ms after a start (%) | ss_cold_bcs | 0.92 | 0.89 |

The supply current (0.782 uA at tt), VREF and VREF2 at code 8 at every corner, and the highest
VREF2 of the start-up, restart and ramp benches (0.472 V) did not move in their printed digits.

The brown-out's overshoot fell at every corner by about a fifth, and VREF2's error 0.5 ms after
a drop-out at ss_cold fell below 1 %, which meets the plan's target of VREF2 within 1 % 0.5 ms
after every start at every corner and crossing, narrowly (0.98 %). VREF's disturbance at 25
MHz fell and VREF2's rose a little. None of these was traced to one crossing or column of the
new wiring; the moved port columns changed every net's coupling to AVDD at the top of the bank
at once. The brown-out's overshoot stays above the plan's 2 % at ff_hot for both outputs and at
tt for VREF2 (list of open items).

The long ripple record (`make ripple-record` at commit 6eaa1e6) is the first run of it to its
end, so its figures have no earlier value to compare. Over the last 20 us of 200 us of square
wave VREF moves by 0.685 to 0.807 mV peak-to-peak and VREF2 by 0.502 to 0.589 mV at the
corners and crossings, within the plan's 1 mV for VREF and 2 mV for VREF2. VREF's shift from
its quiet level is -0.228 to -0.436 mV and has settled everywhere (at most 0.005 mV between the
last two 20 us windows). VREF2's shift is +0.152 to +0.230 mV at the typical and fast corners,
settled, and -0.494 mV (ss_cold) and -0.532 mV (ss_cold_bcs) at the slow and cold ones, where it
still falls by 0.047 and 0.064 mV between the last two windows. That is 2.4 and 3.2 uV/us at
the end, against an average of 2.6 and 2.8 uV/us over the 190 us from the start of the square
wave to the middle of the last window, so the shift is not the tail of a settling with a time
constant shorter than the record, and the 200 us do not tell its settled value. A run of 400 us
at ss_cold and ss_cold_bcs on the same netlist failed its read of VREF at the stop time, which
ngspice's transient ended one rounding step short of; the bench now reads 1 ns earlier, and the
run is to be repeated (design failure note "The long ripple run of 400 us failed its end read").
