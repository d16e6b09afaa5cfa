# nair design notes

These notes record how the first circuit of nair behaves, from runs on the schematic (SPICE
netlists with estimated wire loads, no layout). Each figure names the run that made it.

## Operating point

The ISQ source runs four unit PMOS devices (1/10 um) in each of its three branches, about
12 nA a unit at typical. The npn bias takes 8 units plus the trim code in units, and each of
the six PTAT stack legs takes half a unit (1/20 um). The follower's tail takes 32 units.
The PMOS gate line (pgate) is decoupled to VDD, so a supply step does not move V_SG of the
mirrors.

The operating point at code 8, from `make characterize` (`python3 -m nair.characterize`),
reached by a 3 ms power-up and confirmed by a plain `op` at every corner:

| Corner | VREF (V) | Supply (uA) | pgate (V) | kick (V) | arm (V) | vbe (V) | vraw (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.08187 | 0.701 | 2.5975 | 0.7502 | 0.0008 | 0.5703 | 1.0823 |
| ss_cold | 1.08408 | 0.545 | 2.2301 | 0.7943 | 0.0001 | 0.6184 | 1.0844 |
| ff_hot | 1.07924 | 0.943 | 2.9797 | 0.6992 | 0.0028 | 0.4956 | 1.0798 |

The arm node of the start-up sits within 3 mV of VSS once the core runs, so the kick
transistor is off. Every AC bench finds its operating point by a power-up transient
(`optran 0 0 0 1u 3m 0`) rather than by Newton iteration, which stalls on the nA nodes of this
circuit (see failures/operating_point.md). signoff notes this for the psrr, ripple and
stability benches. Their VREF and supply current are held by the project's own rows, and they
agree with the settled start-up transient to 0.1 mV.

## Flat level

At typical the flattest code is 5, which reads 1.07734 V at 27 °C with a slope of
+14.0 uV/°C and a box TC of 12.8 ppm/°C over 0 to 70 °C. Code 8 reads 1.08187 V with a slope
of +29.7 uV/°C (`make characterize`). The flat level lies close to the 1.075 V expected from
the kit's npn13G2 parameters (EA, XIS, NF and TNF), and the box TC left at the flattest code,
about 12 ppm/°C at every corner, is the curvature of V_BE.

## Trim reach

The TC rises with every code at every corner. From `make characterize`, in ppm/°C:

| Corner | Code 8 | Code 0 less code 8 | Code 15 less code 8 | Flattest code | Largest end-point step |
|---|---|---|---|---|---|
| tt | +21.6 | -52.8 | +22.0 | 5 | 7.6 (code 0 to 1) |
| ss_cold | +40.4 | -55.1 | +26.0 | 1 | 7.5 (code 0 to 1) |
| ff_hot | +12.1 | -58.3 | +17.2 | 8 | 7.6 (code 0 to 1) |

In the sign-off run the procedure chose codes 3 to 6 at tt, 0 to 2 at ss_cold and 6 to 10 at
ff_hot over 30 mismatch samples each, and the worst trimmed TC was 13.4 ppm/°C (ss_cold).
At ss_cold some samples land on code 0, the end of the range, and still meet the row,
because code 0 lies one code below the flattest code there. The range is therefore short
on the low side for a slow and cold part. Moving the typical flattest code up by one or
two codes would centre it better at the cost of reach at ff_hot.

## Self-heating of npn13G2

Every npn13G2 instance carries selft=0. At code 8 each of the eight devices carries about
28 nA at 0.57 V, about 16 nW, and the kit's thermal resistance for Nx=1 is about 11 kK/W,
so its heating is about 0.2 mK. With selft=1 the kit's self-heating node also stalls the
solver at zero current and when cold. This setting does not survive extraction, where signoff
rebuilds each npn13G2 with nx alone, so the extracted case stays open until the layout exists.

## Start-up

From a 10 us ramp, VREF is within 1 % of its final value after 35 us at typical, well inside
the 1 ms of the specification. Before it settles, VREF overshoots to 1.55 V at 21 us
(`make plots`, doc/startup.png). The cause of the overshoot has not been examined yet. A load
that must not see more than the final VREF during power-up needs it taken into account.

## Supply rejection

The supply-rejection bench reads from 44.4 dB (ff_hot) to 49.3 dB (ss_cold) in
`signoff run signoff/nair.toml`. The core's own rejection at vraw is within 0.1 dB of
the output, so the core sets the figure. See failures/supply_rejection.md.
