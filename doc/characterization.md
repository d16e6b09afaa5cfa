# nair characterisation

nair_core produces VREF of about 1.06 V from a 3.0 to 3.6 V supply with about 0.7 uA. Its
temperature coefficient is set by a 4-bit trim that adds npn bias current, so the TC rises
with the code, and code 8 is the untrimmed code at which a part is read. This record gives the
TC of every code at the three corners, the flat level at typical, the operating point that the
benches start from, and the start-up and loop-gain figures of the datasheet. Every number and
figure here comes from the extracted layout (build/extracted/nair_core.spice, written by
`signoff extract` from the GDS of layout/nair_core.py), on the circuits of commit 5a2a42d
(circuits sha256 b052bd47e8a4), and was run outside CI with `make characterize` and
`make plots`; the characterisation command carried the fix of the start-up arm's flat name
that the next commit holds.

## Running the characterisation

You run the TC and operating-point record with `make characterize` (the same as
`python3 -m nair.characterize`), and the two datasheet figures with `make plots`
(`python3 -m nair.plots`). Both need ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`.

| Command | Run time | Writes |
|---|---|---|
| `make characterize` | about 3.3 min (one run, with the layout and extraction) | `build/characterize/results.json` and `summary.md`, the tables printed |
| `python3 -m nair.characterize --corner tt` | not timed | the same for one corner |
| `make plots` | about 3.4 min (one run) | `doc/startup.png`, `doc/loop_gain.png`, the figures printed |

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
typical. In the run recorded here every check agreed within 1.2 uV.

## Trim at every corner

All TC figures are in ppm/°C.

| Corner | Code 8 | Code 0 less code 8 | Code 15 less code 8 | Largest step (codes) | Largest end-point step (codes) | Flattest code (box TC) |
|---|---|---|---|---|---|---|
| tt | +16.3 | -94.6 | +26.6 | +30.6 (7 to 8) | +16.0 (0 to 1) | 7 (-14.4) |
| ss_cold | +30.2 | -85.5 | +33.6 | +31.5 (4 to 5) | +15.8 (0 to 1) | 4 (-15.7) |
| ff_hot | -19.5 | -75.4 | +49.9 | +30.6 (9 to 10) | +16.2 (0 to 1) | 10 (+14.8) |

The TC rises with every code at every corner. The box TC cannot fall below the curvature of
VREF, about 14 to 16 ppm/°C at each corner, so the signed box TC jumps by about 30 ppm/°C
where it changes sign. That jump is the largest step of the box TC at every corner, and it
does not measure the resolution of the trim. The end-point TC, which has no such floor, moves
by at most 16.2 ppm/°C a code, at the low end, and by about 4.4 ppm/°C at the high end,
because each code adds the same current to a growing npn current.

The flattest code lies at 7 at typical, 4 at ss_cold and 10 at ff_hot, so every corner keeps at
least 4 codes of reach on each side. The crossings of the plan, with the HBT and passive
corners against the MOS corner, move it further (3 to 12); the crossing record gives those
codes.

### TC per code

| Code | tt box TC | ss_cold box TC | ff_hot box TC | tt V(70)-V(27) (mV) | ss_cold V(70)-V(27) (mV) | ff_hot V(70)-V(27) (mV) |
|---|---|---|---|---|---|---|
| 0 | -78.3 | -55.3 | -94.9 | -4.450 | -3.438 | -5.171 |
| 1 | -62.3 | -40.7 | -78.7 | -3.749 | -2.736 | -4.472 |
| 2 | -49.0 | -29.9 | -65.0 | -3.151 | -2.136 | -3.874 |
| 3 | -38.6 | -21.9 | -53.2 | -2.629 | -1.613 | -3.354 |
| 4 | -30.4 | -15.7 | -43.6 | -2.166 | -1.150 | -2.892 |
| 5 | -23.9 | +15.8 | -35.8 | -1.751 | -0.733 | -2.477 |
| 6 | -18.6 | +20.5 | -29.3 | -1.374 | -0.356 | -2.101 |
| 7 | -14.4 | +25.3 | -24.0 | -1.029 | -0.010 | -1.757 |
| 8 | +16.3 | +30.2 | -19.5 | -0.711 | +0.308 | -1.439 |
| 9 | +19.9 | +35.2 | -15.8 | -0.416 | +0.604 | -1.144 |
| 10 | +23.7 | +40.2 | +14.8 | -0.141 | +0.879 | -0.870 |
| 11 | +27.5 | +45.1 | +17.8 | +0.117 | +1.137 | -0.613 |
| 12 | +31.3 | +50.1 | +20.9 | +0.359 | +1.380 | -0.371 |
| 13 | +35.1 | +54.9 | +24.0 | +0.588 | +1.609 | -0.143 |
| 14 | +39.1 | +59.5 | +27.2 | +0.804 | +1.825 | +0.074 |
| 15 | +42.9 | +63.8 | +30.4 | +1.009 | +2.031 | +0.279 |

VREF at 27 C rises with the code, from 1.0334 to 1.0717 V at typical, 1.0423 to 1.0806 V at
ss_cold and 1.0266 to 1.0649 V at ff_hot. The end-point TC of every code is in the command's
own summary.

## Flat level at typical

| Code | VREF at 27 C (V) | dVREF/dT at 27 C (uV/°C) | dVREF/dT at 27 C (ppm/°C) | Box TC (ppm/°C) |
|---|---|---|---|---|
| 7 (flattest) | 1.05775 | +10.90 | +10.31 | -14.4 |
| 8 (untrimmed) | 1.05994 | +18.25 | +17.22 | +16.3 |

The slope at 27 C is positive at both codes, because the peak of the curve lies above room
temperature there; at code 7 VREF falls from 27 to 70 C by 1.03 mV while its box TC is
negative.

## Operating point

The benches find their operating point by a 3 ms power-up transient (`optran 0 0 0 200n 3m 0`).
It is compared here with a plain `op`, which leaves ngspice its default sequence of Newton,
gmin stepping, source stepping and a 10 us transient. Both are at code 8.

| Corner | Op | Reached by | VREF (V) | IDD (uA) | pgate (V) | kick (V) | start-up arm (V) | vbe (V) | vraw (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | power-up | transient | 1.05994 | 0.686 | 2.5963 | 0.7416 | 0.0008 | 0.5602 | 1.0602 |
| tt | plain | gmin stepping | 1.05994 | 0.686 | 2.5963 | 0.7416 | 0.0008 | 0.5602 | 1.0602 |
| ss_cold | power-up | transient | 1.06707 | 0.560 | 2.2268 | 0.7896 | 0.0001 | 0.6100 | 1.0673 |
| ss_cold | plain | gmin stepping | 1.06707 | 0.560 | 2.2268 | 0.7896 | 0.0001 | 0.6100 | 1.0673 |
| ff_hot | power-up | transient | 1.05170 | 0.875 | 2.9812 | 0.6856 | 0.0030 | 0.4829 | 1.0520 |
| ff_hot | plain | gmin stepping | 1.05170 | 0.875 | 2.9812 | 0.6856 | 0.0030 | 0.4829 | 1.0520 |

Both converge to the same live state at every corner, with the start-up's arm node held low.

## Start-up

![VDD and VREF during the start-up bench at ss_cold and ff_hot](startup.png)

The start-up bench ramps VDD to full supply in 10 us at ss_cold and ff_hot, and the plot shows
the first 100 us (extracted, `python3 -m nair.plots --netlist build/extracted/nair_core.spice`).
VREF never rises above its final value (1.06707 V at ss_cold, 1.05170 V at ff_hot): the peak
over the 3 ms run is the final value. It stays within 1 % of it from 235 us on at ss_cold and
from 120 us on at ff_hot. VREF shows a short bump near 5 us, while VDD is still ramping.

## Loop gain

![Loop gain of the follower](loop_gain.png)

The loop gain is taken from the stability bench's injection at typical (extracted, same
command). The DC loop gain is 64.2 dB, the unity-gain frequency is 59.2 kHz and the phase
margin is 86.2°. The command checks these against the bench's own measures.

## Not covered

These runs leave out mismatch (the mismatch record covers it with 300 samples a corner),
the crossings of the MOS corner with the passive and HBT corners (the crossing record),
temperatures outside 0 to 70 C, the supply range between the corners, and the loop gain at
the two outer corners.
