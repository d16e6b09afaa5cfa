# VREF2's spread and TC after trim against the plan's budgets

## Symptom
The plan budgets sigma/mean of VREF2 after trim at 0.5 % and VREF2's box TC after trim at 30
ppm/°C on every sample. The first sizing gave 0.62 % over 30 samples at tt on the extracted
layout (release-2 run, tree of commit df9eac3). The mismatch record (Trim over mismatch,
extracted netlist of commit 6a820db) with 300 samples a corner gives 0.60 to 0.61 % at the
three corners, and a largest TC of 31.4 ppm/°C at ff_hot (28.3 at tt, 29.5 at ss_cold). The
project's rows (1 % and 40 ppm/°C) are met.

## Cause
Spread: vraw's own spread after trim (about 0.3 %, as VREF's) passes into VREF2 through the
divider, and the tap adds the threshold mismatch of the follower's input pair and mirror and of
the divider pair (design review, finding 31).

TC: VREF2's box TC after trim is mostly its curvature, and its spread comes from the slope that
the tap's own mismatch adds, which VREF's trim code does not see. In the baseline run below,
every one of 30 samples at tt rises by 0.25 to 0.61 mV from 0 to 27 °C and falls by 0.25 to
0.84 mV from 27 to 70 °C at its trimmed code: the mean slope is level, and a sample's TC is
high when its own tilt adds to the bow.

## Fix
Three sizings of the tap were run on the schematic with its wire loads, `signoff sim
signoff/nair.toml trim --corner tt --schematic -j 1` (30 samples, the same seeds):

| Sizing | Change | VREF2 sigma/mean | VREF2 TC after trim, mean / sigma / largest (ppm/°C) | Gate area added |
|---|---|---|---|---|
| first (committed) | pair 6/5 um, mirror 4/20 um, divider pair 16/6 um | 0.523 % | 19.3 / 2.55 / 26.0 | |
| 2 | follower pair 12/10 um, mirror 8/40 um (four times the area) | 0.483 % | 19.2 / 2.36 / 25.2 | 660 um2 |
| 3 | as 2, and the divider pair 32/12 um | 0.443 % | 32.6 / 4.39 / 43.0 (2 of 30 above the 40 ppm/°C row) | 1,236 um2 |

An earlier sizing of the tap's mirrors (two units a side, design review, finding 30) put 2 or 3
of 30 samples near 45 ppm/°C; six units a side gave the first sizing above.

Sizing 2 cuts the spread by less than a tenth, so the follower is not the main term. Sizing 3
meets the spread budget on the schematic but moves the divider's slope (a longer channel
changes its drift with n), so the self-cascode cell that cancels that drift would have to be
sized again, and its TC misses the project's own row. Neither fits the macro: the area row of
40,000 um2 leaves 462 um2, and sizing 2 alone needs 660 um2 more of gates before dummies and
wiring. On the schematic the first sizing reads 0.52 % where the extracted layout reads
0.60 %, so sizing 2 would not reach 0.5 % on the layout unless that gap closed.

## Result
The committed sizing stands. Both budgets stay on the list of open items with their figures
from the mismatch record: sigma/mean of VREF2 after trim 0.60 % and the largest TC 31.4 ppm/°C
(ff_hot). A tap trim of its own (the plan's two bits TAP0 and TAP1) would correct the tap's
slope; the shared code holds the project's 40 ppm/°C row on every sample, so it was not added.

## Runs
The three sizings: `signoff sim signoff/nair.toml trim --corner tt --schematic -j 1` on working
copies of commit b0180ad with the changes above, not committed and not kept. The slope figures
are read from the sweep files of the first sizing's run folder. The extracted figures: the
release-2 run and the mismatch record (Trim over mismatch).
