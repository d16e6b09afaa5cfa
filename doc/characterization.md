# nair characterisation

nair_core produces VREF of about 1.08 V from a 3.0 to 3.6 V supply with about 0.7 uA. Its
temperature coefficient is set by a 4-bit trim that adds npn bias current, so the TC rises
with the code, and code 8 is the untrimmed code at which a part is read. This record gives the
TC of every code at the three corners, the flat level at typical, the operating point that the
benches start from, and the start-up and loop-gain figures of the datasheet. Every number and
figure here comes from the schematic (circuits of commit d26d31c) and was run outside CI.

## Running the characterisation

You run the TC and operating-point record with `make characterize` (the same as
`python3 -m nair.characterize`), and the two datasheet figures with `make plots`
(`python3 -m nair.plots`). Both need ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`.

| Command | Run time | Writes |
|---|---|---|
| `python3 -m nair.characterize` | about 45 s | `build/characterize/results.json` and `summary.md`, the tables printed |
| `python3 -m nair.characterize --corner tt` | about 15 s | the same for one corner |
| `python3 -m nair.plots` | about 20 s | `doc/startup.png`, `doc/loop_gain.png`, the figures printed |

Each ngspice process runs on one thread, and each command runs no more than two at once. The
corners and the `.option` line are taken from the project's sign-off configuration, and the
model libraries are those that signoff loads at each corner, so a deck here differs from the
one signoff writes only in its control block. Both commands print the commit and a digest
of the circuit files, and the characterisation fails if the files change while it runs.

## Testbench

VDD is driven through 10 ohm, every trim bit is driven at 0 V or VDD, VREF_S is tied to VREF,
and VREF is loaded with 2 pF.

| Figure | How it is taken |
|---|---|
| Box TC | (max - min) / (mean x 70 C) on the 5 C grid from 0 to 70 C, given the sign of V(70) - V(0) |
| End-point TC | (V(70) - V(0)) / (mean x 70 C) on the same grid |
| V(70)-V(27) | the reading that the production trim takes at code 8 |
| Reach | box TC at code 0 and at code 15, each less the box TC at code 8 |
| Largest step | largest change of TC between neighbouring codes, with its sign |
| Flattest code | code with the least box TC in magnitude |
| Slope at 27 C | central difference over 26 and 28 C |

Each code is swept from 0 to 70 C in 1 C steps in its own ngspice process. The sweep starts
from Newton and gmin stepping (`optran 1 1 1 10u 5m 0`), because a `dc temp` sweep that starts
from the 3 ms power-up alone stops on "timestep too small" at code 0 and 0 C. Every sweep is
then checked against a fresh `op` at 0, 35 and 70 C, and the run fails if any of them differs
by more than 20 uV. A sweep whose first point is not a true DC solution carries that error to
all of its points. On the circuits of commit 061cde1 such sweeps were off by 0.1 to 1.2 mV at
typical. In the run recorded here every check agreed within 1 uV.

## Trim at every corner

All TC figures are in ppm/°C.

| Corner | Code 8 | Code 0 less code 8 | Code 15 less code 8 | Largest step (codes) | Largest end-point step (codes) | Flattest code (box TC) |
|---|---|---|---|---|---|---|
| tt | +21.6 | -52.8 | +22.0 | +25.8 (4 to 5) | +7.6 (0 to 1) | 5 (+12.8) |
| ss_cold | +40.4 | -55.1 | +26.0 | +26.8 (0 to 1) | +7.5 (0 to 1) | 1 (+12.1) |
| ff_hot | +12.1 | -58.3 | +17.2 | +25.6 (7 to 8) | +7.6 (0 to 1) | 8 (+12.1) |

The TC rises with every code at every corner. The box TC cannot fall below the curvature of
VREF, about 12 ppm/°C at each corner, so the signed box TC jumps by about 25 ppm/°C where it
changes sign. That jump is the largest step of the box TC at every corner, and it does not
measure the resolution of the trim. The end-point TC, which has no such floor, moves by at most
7.6 ppm/°C a code, at the low end, and by 3.3 ppm/°C at the high end.

The flattest code lies at 5 at typical, 1 at ss_cold and 8 at ff_hot. At ss_cold only code 0
lies below the flattest code, so a slow and cold part that reads warmer than nominal has
little trim left on that side.

### TC per code

| Code | tt box TC | ss_cold box TC | ff_hot box TC | tt V(70)-V(27) (mV) | ss_cold V(70)-V(27) (mV) | ff_hot V(70)-V(27) (mV) |
|---|---|---|---|---|---|---|
| 0 | -31.2 | -14.7 | -46.2 | -2.192 | -1.093 | -2.959 |
| 1 | -25.4 | +12.1 | -39.0 | -1.846 | -0.748 | -2.614 |
| 2 | -20.5 | +15.9 | -33.0 | -1.528 | -0.429 | -2.296 |
| 3 | -16.4 | +19.8 | -27.8 | -1.234 | -0.135 | -2.003 |
| 4 | -13.0 | +23.8 | -23.4 | -0.959 | +0.139 | -1.729 |
| 5 | +12.8 | +27.9 | -19.6 | -0.703 | +0.396 | -1.473 |
| 6 | +15.6 | +32.0 | -16.3 | -0.462 | +0.637 | -1.232 |
| 7 | +18.6 | +36.2 | -13.5 | -0.235 | +0.864 | -1.005 |
| 8 | +21.6 | +40.4 | +12.1 | -0.020 | +1.079 | -0.790 |
| 9 | +24.6 | +44.7 | +14.4 | +0.184 | +1.283 | -0.587 |
| 10 | +27.8 | +48.7 | +16.7 | +0.378 | +1.477 | -0.393 |
| 11 | +30.9 | +52.6 | +19.2 | +0.563 | +1.662 | -0.208 |
| 12 | +34.0 | +56.3 | +21.6 | +0.740 | +1.839 | -0.032 |
| 13 | +37.2 | +59.8 | +24.2 | +0.909 | +2.008 | +0.137 |
| 14 | +40.4 | +63.2 | +26.7 | +1.071 | +2.170 | +0.299 |
| 15 | +43.5 | +66.4 | +29.3 | +1.227 | +2.326 | +0.455 |

VREF at 27 C rises with the code, from 1.0675 to 1.0901 V at typical, 1.0717 to 1.0943 V at
ss_cold and 1.0656 to 1.0883 V at ff_hot. The end-point TC of every code is in the command's
own summary.

## Flat level at typical

| Code | VREF at 27 C (V) | dVREF/dT at 27 C (uV/°C) | dVREF/dT at 27 C (ppm/°C) | Box TC (ppm/°C) |
|---|---|---|---|---|
| 5 (flattest) | 1.07734 | +13.96 | +12.96 | +12.8 |
| 8 (untrimmed) | 1.08187 | +29.70 | +27.45 | +21.6 |

The slope at 27 C is positive even at the flattest code, because the peak of the curve lies
above room temperature there.

## Operating point

The benches find their operating point by a 3 ms power-up transient (`optran 0 0 0 1u 3m 0`).
It is compared here with a plain `op`, which leaves ngspice its default sequence of Newton,
gmin stepping, source stepping and a 10 us transient. Both are at code 8.

| Corner | Op | Reached by | VREF (V) | IDD (uA) | pgate (V) | kick (V) | start-up arm (V) | vbe (V) | vraw (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | power-up | transient | 1.08187 | 0.701 | 2.5975 | 0.7502 | 0.0008 | 0.5703 | 1.0823 |
| tt | plain | gmin stepping | 1.08187 | 0.701 | 2.5975 | 0.7502 | 0.0008 | 0.5703 | 1.0823 |
| ss_cold | power-up | transient | 1.08408 | 0.545 | 2.2301 | 0.7943 | 0.0001 | 0.6184 | 1.0844 |
| ss_cold | plain | gmin stepping | 1.08409 | 0.545 | 2.2301 | 0.7943 | 0.0001 | 0.6184 | 1.0844 |
| ff_hot | power-up | transient | 1.07924 | 0.943 | 2.9797 | 0.6992 | 0.0028 | 0.4956 | 1.0798 |
| ff_hot | plain | gmin stepping | 1.07924 | 0.943 | 2.9797 | 0.6992 | 0.0028 | 0.4956 | 1.0798 |

Both converge to the same live state at every corner, with the start-up's arm node held low.
On the circuits of commit 061cde1 the plain `op` at typical did not converge. Every step
failed, and the 10 us transient stopped on "timestep too small".

## Start-up

![VDD and VREF during the start-up bench](startup.png)

The start-up bench at typical ramps VDD to 3.3 V in 10 us (schematic, `python3 -m nair.plots`).
VREF overshoots to 1.547 V at 21 us and stays within 1 % of its final 1.08187 V from 35 us on.
A load on VREF must tolerate that overshoot.

## Loop gain

![Loop gain of the follower](loop_gain.png)

The loop gain is taken from the stability bench's injection at typical (schematic,
`python3 -m nair.plots`). The DC loop gain is 59.9 dB, the unity-gain frequency is 54.8 kHz
and the phase margin is 80.8°. The command checks these against the bench's own measures.
Above about 5 MHz the gain levels off near -50 dB and the phase returns towards 0°.

## Not covered

These runs leave out mismatch (the trim bench covers it with 30 samples), the extracted layout,
temperatures outside 0 to 70 C, the supply range between the corners, and the start-up and
loop gain at the two outer corners.
