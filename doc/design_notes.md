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
VDD, so a supply step leaves V_SG of the mirrors and cascodes alone.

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

| Corner | Process, VDD, temperature, passives and HBT | Extracted layout | Schematic with wire loads (before the re-centring) |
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

The start-up bench ramps VDD in 10 us (`make plots`, extracted layout). The kick fires
between 4 and 5 us. VREF then rises towards its final value without passing it, and settles
within 1 % well before the 1 ms of the specification (the settling times are printed by
`make plots` and given in the characterisation record).

## Supply rejection

On the extracted layout the supply-rejection bench reads 68.3 dB at ss_cold and at most
69.5 dB at tt and ff_hot (the CI run at commit e1002b6), and 69.1 to 69.8 dB at the three
crossings (the crossing record). The schematic with its wire loads read 81.8 dB at tt and
72.4 dB at ff_hot (`signoff sim signoff/nair.toml psrr` on the circuits of commit f22244a).
The core's own rejection at vraw (psrr_core_db in the crossing record) stays within 0.01 dB of
the output, so the core still sets the figure.

## Second tap

VREF2 is the divided top of the main stack plus one self-cascode step. The divider pair in
nair_tap.sp (xmd, a diode from vd to VSS, and xml above it, gated at vraw) carries the current
of the replica (xra gated at vraw over the diode xrb, under a two-unit PMOS diode), mirrored by
one two-unit leg into the cell's upper diode g1. The pair runs at half the replica's density,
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
