# nair

nair is a resistorless voltage reference hard macro for IHP SG13G2 with two buffered outputs.
VREF, about 1.06 V, feeds the monitor ADC and the laser-bias DACs of an optical-link
transceiver from its 3.3 V rail. VREF2, about 0.47 V, feeds the chip's 1.2 V core-domain ADC
and stays far below the 1.32 V that the ADC may ever see. Both stay flat and quiet under
digital supply noise while the macro draws 0.78 uA at typical (extracted layout, run named
under Results).

A diode-connected npn13G2 biased by a current proportional to the sheet specific current ISQ
gives the CTAT term, a stack of six self-cascode MOSFET cells gives the PTAT term, and a
five-transistor OTA in unity-gain follower drives VREF. The tap divides the flat top of the
stack (vraw) by n + 1 with a replica-biased MOS pair, adds one self-cascode step that follows
the pair's drift, and buffers the result to VREF2 through a second follower. The part is
trimmed once in production through a 4-bit code on pins, and the code trims both outputs. The
technique follows the thesis "Single-Trimming Resistorless CMOS Sub-Bandgap Voltage References
for High Precision Applications" (V. F. de Lima, UFRGS, 2021), sections 3.2.1, 4.1, 4.2 and
4.4. VREF leaves out the thesis's voltage divider, and VREF2 takes its divider from vraw rather
than from V_BE (design review, finding 29).

The datasheet (doc/datasheet.md) is the user guide: pins, operating conditions, electrical
characteristics before and after trim, the trim procedure with its tester accuracy, and how to
use the Verilog-A model.

```
AVDD ─┬──────────────┬───────────────────────┬──────────────────┬──────────────────┐
      │              │                       │                  │                  │
 ┌────┴────┐  kick ┌─┴──────────┐  pgate  ┌──┴─────────┐  vbe ┌──┴────────┐  vraw ┌──┴──────┐
 │start-up │──────▶│ ISQ source │────────▶│  npn bias  │─────▶│PTAT stack │──┬───▶│ buffer  │──▶ VREF
 └─────────┘◀──────└────────────┘────┬───▶│ + trim leg │      │ 6 SCM     │  │    │ 5T OTA  │◀── VREF_S
            wgate                    │    └──┬─────────┘      └───────────┘  │    └─────────┘
                                     │       TRIM[3:0]                       │ vraw
                                     │ pcas                           ┌──────┴─────┐ vtap ┌─────────┐
                                     └───────────────────────────────▶│  tap core  │─────▶│tap      │──▶ VREF2
                                                                      │ divider+SCM│      │buffer   │◀── VREF2_S
                                                                      └────────────┘      └─────────┘
```

All devices are the kit's sg13_hv MOS, npn13G2 and cap_cmim. Each block is a hand-written
SPICE subcircuit in circuits/, and nair_core.sp joins them. Every mirror branch is cascoded
from a shared gate line (pcas). layout/nair_core.py draws the macro from the kit's PCells
(151.1 x 264.4 um, 39,954 um2, as `make layout` reports for the drawn GDS).

![nair_core layout](doc/layout.png)

| Pin | Direction | Level | Notes |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | shared with digital noise |
| AVSS | supply | 0 V | also the substrate |
| VREF | output | about 1.06 V | drives 2 pF beside the internal 6 pF filter |
| VREF_S | input | VREF | follower sense input, to be tied to VREF at the load |
| VREF2 | output | about 0.47 V | for the 1.2 V core-domain ADC, drives 2 pF beside the internal 2 pF filter; the core domain must be powered whenever VREF2 is |
| VREF2_S | input | VREF2 | tap follower's sense input, to be tied to VREF2 at the load |
| TRIM3 to TRIM0 | input | AVSS or AVDD | static trim code, a high bit adds npn current; code 8 is the untrimmed reading code |

## Results

The figures below come from runs of `signoff run signoff/nair.toml` at the corners tt (3.3 V,
27 °C), ss_cold (ss, 3.0 V, 0 °C, worst-case passives and HBT) and ff_hot (ff, 3.6 V, 70 °C,
best-case). Each figure is the worst over the corners unless stated, and every one comes from
the extracted layout.

- Release 1: `signoff run signoff/nair.toml --release` at commit 95c3f93, on the netlist that
  `signoff extract` took from the macro without the tap. It ended SIGNOFF PASS, and the
  datasheet of that commit quotes its output.
- Release 2, supply events: `signoff run signoff/nair.toml -j 2` on the tree of commit 49e0b47,
  with the start-up's clearing of vraw and vtap, the pgate kick that waits for pcas, the tap's
  lift and the drawing of section Supply events of the design notes, on signoff's extraction
  of the macro with selft=0 on every npn13G2 (`make netlist`). Its rows passed 72 of 72 and its
  6 planted faults were all caught, and it ended SIGNOFF PASS with the lock compared.
- Release 2, pins at the edge: `signoff run signoff/nair.toml --release -j 6` on the tree of
  commit 6eaa1e6, with the pins at the top edge, the supply pins named AVDD and AVSS, the LEF,
  the model of both outputs and the trim map refitted to the layout with the pins. Its 73 rows
  passed at the three corners and its 6 planted faults were all caught, and it ended SIGNOFF
  PASS with the lock compared (datasheet, Verification, with its output).
- Release 2, every ramp: `signoff run signoff/nair.toml -j 5` on the tree of commit 8c4d2d0,
  with the level-sensitive start-up drawn, the slow-ramp and dead-state benches, the brown-out
  bench's two shallow dips and the planted fault on the disarm. Of its 96 rows 95 passed at the
  three corners, and VREF2's overshoot after the shallow dips at tt (5.03 % against 5 %) stands
  on the list of open items, so it ended SIGNOFF OPEN. Its 7 planted faults were all caught.
- Release 2, quiet tails: `signoff run signoff/nair.toml -j 6` on the tree of commit f7c8113
  (with edits of the list of open items and of documents not yet committed), after the layout
  moved the followers' tails and the stack's gates off the tracks and columns that follow the
  supply (design failure note "Shallow brown-outs lift VREF2"). Its 96 rows passed at the three
  corners and its 7 planted faults were all caught, and it ended SIGNOFF PASS.

The two earlier drawings of release 2 (commits df9eac3 and 66089b7) and their figures stand in
the README of commit 0683424 and, where they moved, in the design notes.

| Row | Limit | Release 1 | Release 2, supply events | Release 2, pins at the edge | Release 2, every ramp | Release 2, quiet tails | Where (quiet tails) |
|---|---|---|---|---|---|---|---|
| Box TC after trim, 0 to 70 °C, 30 mismatch samples | at most 40 ppm/°C | 15.9 ppm/°C | 15.9 ppm/°C | 15.8 ppm/°C | 15.96 ppm/°C | 15.96 ppm/°C | ss_cold |
| VREF spread after trim, sigma/mean, 30 samples | at most 1 % | 0.377 % | 0.190 % | 0.272 % | 0.324 % | 0.324 % | tt |
| Supply rejection at 100 Hz (trim pins on a quiet source) | at least 40 dB | 68.3 dB | 66.6 dB | 67.3 dB | 67.3 dB | 68.8 dB | ff_hot |
| VREF disturbance, 100 mV square at 25 MHz (trim pins on a quiet source) | at most 10 mV pk-pk | 1.73 mV | 2.23 mV | 1.94 mV | 2.20 mV | 1.51 mV | ss_cold |
| Start-up error 1 ms after a 10 us ramp | at most 1 % | below 1e-7 % | 7.5e-5 % | 5.2e-5 % | 6.8e-5 % | 7.1e-5 % | ff_hot |
| Start-up overshoot above the settled VREF | at most 5 % | below 1e-6 % | 0.068 % | 0.065 % | 0.073 % | 0.078 % | ss_cold |
| Start from pcas held at AVDD, error after 1 ms | at most 1 % | 0 % | 9.5e-5 % | below 1e-5 % (printed as 0) | 9.5e-5 % | 9.5e-5 % | ff_hot |
| Supply current | at most 3 uA | 0.686 uA | 0.782 uA | 0.782 uA | 0.782 uA | 0.782 uA | tt |
| VREF at code 8, typical | 1.04 to 1.12 V | 1.060 V | 1.060 V | 1.060 V | 1.060 V | 1.060 V | tt |
| VREF at code 8, every corner | 1.02 to 1.14 V | 1.052 to 1.067 V | 1.052 to 1.067 V | 1.052 to 1.067 V | 1.052 to 1.067 V | 1.052 to 1.067 V | all |
| Follower phase margin, 2 pF load | at least 60° | 85.8° | 85.4° | 85.2° | 85.2° | 85.1° | ff_hot |
| Restart error after 1 ms at 0 V | at most 1 % | 4.1e-6 % | 1.9e-4 % | 1.7e-4 % | 1.8e-4 % | 1.8e-4 % | ff_hot |
| Model against transistors, VREF, 0 to 70 °C at the trimmed code | at most 2 mV | 0.019 mV | 0.020 mV | 0.020 mV | 0.020 mV | 0.020 mV | tt |
| Model against transistors, VREF2, 0 to 70 °C at the trimmed code | at most 2 mV |  |  | 0.026 mV | 0.026 mV | 0.026 mV | tt |
| Model TC after trim, mean plus two sigma over 1000 instances (stretch) | at most 20 ppm/°C | 16.5 ppm/°C (model) | 16.4 ppm/°C (model) | 16.5 ppm/°C (model) | 16.5 ppm/°C (model) | 16.5 ppm/°C (model) | ss_cold |
| VREF2 at code 8, typical | 0.40 to 0.65 V |  | 0.470 V | 0.470 V | 0.470 V | 0.470 V | tt |
| VREF2 at code 8, every corner | 0.38 to 0.68 V |  | 0.470 V | 0.470 V | 0.470 V | 0.470 V | all |
| VREF2 level against the first cut's 0.4686 V | 5 % at tt, 8 % at every corner |  | +0.3 % | +0.3 % | +0.3 % | +0.3 % | tt |
| VREF2 box TC after VREF's trim, 30 samples | at most 40 ppm/°C |  | 29.1 ppm/°C | 30.8 ppm/°C | 32.5 ppm/°C | 32.5 ppm/°C | ff_hot |
| VREF2 spread after trim, sigma/mean, 30 samples | at most 1 % |  | 0.55 % | 0.46 % | 0.63 % | 0.63 % | tt |
| VREF2 supply rejection at 100 Hz (trim pins on a quiet source) | at least 40 dB |  | 57.0 dB | 57.5 dB | 58.4 dB | 60.8 dB | ff_hot |
| VREF2 disturbance, 100 mV square at 25 MHz (trim pins on a quiet source) | at most 10 mV pk-pk |  | 1.62 mV | 1.72 mV | 1.38 mV | 1.00 mV | ss_cold |
| VREF2 start-up error 1 ms after a 10 us ramp | at most 1 % |  | 7.7e-5 % | 5.3e-5 % | 6.9e-5 % | 7.3e-5 % | ff_hot |
| VREF2 overshoot above its settled value | at most 5 % |  | below 1e-5 % | 2.0e-5 % | 9.2e-6 % | 5.5e-6 % | ff_hot |
| VREF2 restart error after 1 ms at 0 V | at most 1 % |  | 2.0e-4 % | 1.7e-4 % | 1.8e-4 % | 1.8e-4 % | ff_hot |
| Highest VREF2 in the start-up, restart and 1 us ramp benches | at most 1.32 V |  | 0.472 V | 0.472 V | 0.472 V | 0.471 V | tt, restart |
| Errors 1 ms after a 1 us ramp, VREF and VREF2 | at most 1 % |  | 5.8e-5 % and 6.0e-5 % | 4.0e-5 % and 4.1e-5 % | 5.5e-5 % and 5.6e-5 % | 5.9e-5 % and 6.1e-5 % | ff_hot |
| Tap follower phase margin, 2 pF load | at least 60° |  | 85.6° | 85.3° | 85.3° | 85.2° | tt |
| Overshoot of VREF and VREF2 after drop-outs of 20 us, 200 us and 1 ms | at most 5 % |  | 0.075 % and below 0.001 % | 0.071 % and below 0.001 % | 0.073 % and below 0.001 % | 0.078 % and below 0.001 % | ss_cold |
| Overshoot of VREF and VREF2 in brown-outs to 1.5 V and 1.2 V | at most 5 % |  | 3.23 % and 2.70 % | 2.67 % and 2.20 % | 1.64 % and 1.11 % | 0.82 % and 0.52 % | ff_hot |
| Errors 1 ms after the last return, drop-out and brown-out, both outputs | at most 1 % |  | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % | all |
| Highest VREF2 in the drop-out and brown-out benches | at most 1.32 V |  | 0.483 V | 0.480 V | 0.494 V | 0.486 V | tt, brown-out to 1.8 V |
| VREF2 overshoot in the 1 us ramp, the restart and the pcas start | at most 5 % |  | 0.34 % | 0.31 % | 0.30 % | 0.21 % | tt, restart |
| VREF overshoot in the restart and the pcas start | at most 5 % |  | 0.21 % | 0.19 % | 0.24 % | 0.19 % | ss_cold, restart |
| Overshoot of VREF and VREF2 in brown-outs to 1.8 V and 2.1 V | at most 5 % |  |  |  | 3.57 % and 5.03 % (VREF2 open, tt) | 2.58 % and 3.26 % | tt |
| Errors 1 ms after a 3 ms ramp, VREF and VREF2 | at most 1 % |  |  |  | 3.8e-6 % and 3.6e-6 % | 1.9e-6 % and 1.6e-5 % | ff_hot and ss_cold |
| Overshoot of VREF and VREF2 in the 3 ms ramp | at most 5 % |  |  |  | 0.14 % and 0.38 % | 0.13 % and 0.25 % | ss_cold |
| Start-up's own current after the disarm | at most 20 nA |  |  |  | 13.75 nA | 13.75 nA | ff_hot |
| Dead state held: AVDD - pgate, AVDD - pcas, kick node | at most 0.45, 0.7 and 0.4 V |  |  |  | 0.228, 0.444 and 0.249 V | 0.175, 0.441 and 0.210 V | ff_hot, tt, ff_hot |
| Errors from 1.5 ms after the release from the dead state, VREF and VREF2 | at most 1 % |  |  |  | below 1e-5 % and 0.0029 % | below 1e-5 % and 0.0024 % | ss_cold |
| Overshoot of VREF and VREF2 after the release from the dead state | at most 5 % |  |  |  | 0.070 % and below 0.001 % | 0.078 % and below 0.001 % | ss_cold |

The supply current grew from release 1 by the tap (25 nA in the tap core and 65 nA in its
follower at tt). The TC and spread rows over mismatch samples come from a new draw in each
release-2 column, because the kit draws mismatch instance by instance and the extracted
netlist lists its devices in another order each time (design notes, Figures after the pins
moved). The pins moved the wiring of every port column: the brown-out's overshoot fell by about
a fifth, VREF's disturbance at 25 MHz fell and VREF2's rose a little (design notes, Figures after the
pins moved, with every figure before and after).

Start from every ramp: the start-up is level-sensitive. Its disarm senses wgate, the diode of a
cascoded branch, so it stays armed while the core carries no current, and the chain's last
device feeds arm a nearly constant current, so a dead core re-arms it (design failure note
"Dead after a slow supply ramp", design notes, Start from every supply ramp). Both outputs start
from the 3 ms ramp and from the dead state at every corner, and the ramp record (`make
ramp-record`, doc/ramp_record.md, extracted layout of commit f7c8113) starts both within 0.002 %
1 ms after every ramp from 100 ns to 100 ms at codes 0, 8 and 15 at every corner and crossing,
with overshoots of at most 0.24 %. The plan's aim of 1 % by 0.5 ms is missed by VREF2 at code 0
at ss_cold and ss_cold_bcs after ramps of 100 us and faster (2.42 %), and its aim that the
start-up disarms only after the working current is reached is missed on the 10 ms ramp
(schematic); both stand on the list of open items.

Supply events: both outputs come back from drop-outs, fast ramps, the restart, the start from
pcas held at AVDD and brown-outs to 1.5 V and 1.2 V without rising more than 0.82 % above the
level held before (datasheet, Supply events). The depth sweep of the ramp record found shallower
brown-outs worse: after a dip to 1.8 V or 2.1 V, through which the core keeps its current, the
drawn wiring coupled the return edge into the followers' tails, and VREF2 rose 5.03 % at tt and
5.06 % at ss_cold_bcs. With the tails and the stack's gates moved beside quiet nets, at the same
area, the brownout bench gives at most 2.58 % for VREF and 3.26 % for VREF2 (tt), and the depth
sweep (extracted layout of commit f7c8113) at most 2.58 % and 3.32 % (ss_cold_bcs, 2.1 V) at every
corner and crossing. The plan's budget of 2 % for every brown-out is still missed after the dips
from 1.8 V to 2.4 V and stands on the list of open items. VREF2 stays below 0.49 V throughout.
The plan's budgets for the drop-out (overshoot at most 2 %), the errors 1 ms after the last
return (at most 0.1 %), the highest VREF2 (at most 1.2 V) and the overshoot of every start are
met.

The plan's budgets of the tap are met for supply rejection (at least 50 dB: 60.8 dB at the
worst corner), phase margin (at least 70°), the highest VREF2 (at most 1.2 V) and the supply
current (at most 1.5 uA). The budget of 2 mV pk-pk for VREF2's disturbance under the 25 MHz square
wave is met: 1.00 mV over the first 30 us (release run, ss_cold) and 0.589 mV over the last 20
us of 200 us (long ripple record, `make ripple-record` at commit 6eaa1e6, ss_cold_bcs). The
lasting shift under the square wave was at most 0.44 mV for VREF and 0.23 mV for VREF2, settled,
at tt, ff_hot and the fast crossings in that record, on the layout before the tails were moved.
At the slow and cold corners VREF2 was still moving after 200 us; on the final layout 400 us
there (doc/ripple_settled.md, `python3 -m nair.ripple_record --square-us 400`, runs from commit
f7c8113 to 922543d, which changed documents and records alone) settle VREF at -0.671 and -0.678 mV
and VREF2 at -0.238 and -0.262 mV (ss_cold and ss_cold_bcs), within the plan's 1 mV. The record
marks the commits' change as its failure, and the 200 us record was not repeated on the final
layout, so the budget stays on the list of open items. The spread after trim (0.5 %; 0.569 to 0.593 % over 300
samples a corner) and the TC after trim on every sample (30 ppm/°C; 34.5 ppm/°C at the worst of
300 samples at ff_hot) are missed after three recorded attempts each and stand on the list of
open items. The design failure notes "VREF2's spread and TC after trim against the plan's
budgets" and "VREF2's supply disturbance in the drawn macro" give the attempts.

The mismatch record (`python3 -m nair.mismatch`, as `make mismatch` runs it, at commit f508221,
whose circuits and layout are those of commit f7c8113; 300 samples a corner, extracted layout)
gives sigma/mean after trim of 0.309 to 0.321 % for VREF, against the plan's 0.3 % budget, which
is also on the list, and 0.569 to 0.593 % for VREF2. Mean plus two sigma of the TC after trim is
at most 16.0 ppm/°C for VREF and 28.9 ppm/°C for VREF2, and before trim 35.5 and 35.7 ppm/°C
(ss_cold). The kit draws mismatch device by device in the order of the extracted netlist, which
every drawing changes, so these figures move from one drawing to the next by about their own
95 % intervals.

The crossing record (`python3 -m nair.crossings`, as `make crossings` runs it, doc/crossings.md,
at commit 941ebac with the circuits and layout of commit f7c8113) runs the start-up, restart,
drop-out, brown-out, 1 us ramp, 3 ms ramp, pcas start, dead-state start, supply-rejection,
stability and trim benches at the three crossings of the MOS corner with the passive and HBT
corners. Every row of both outputs is met there; VREF2's overshoot after the shallow brown-outs
is at most 3.33 % (ss_cold_bcs), where it was 5.08 % before the tails were moved.

The Verilog-A model (model/nair.va, fitted at each corner by the model bench) gives VREF and
VREF2. It stays within 0.014 to 0.020 mV of the extracted transistors in VREF and 0.016 to
0.026 mV in VREF2 from 0 to 70 °C at the trimmed code, in the release run with the pins.

The layout configuration (`signoff run signoff/nair_core.toml`) passes DRC, LVS, extraction,
the lef check of build/lef/nair_core.lef against the GDS and its planted layout fault, and its
area is 39,954 um2 against the 40,000 um2 of its area row (the working copy that became commit
3904507, which drew the level-sensitive start-up in the start-up's rows without a new track). Its two rows of the project's own rule measurement (latch-up tie
distance and wide-metal spacing) are open, because signoff refuses a command bench that does not
read the netlist. The same measurement runs in pytest on the drawn GDS and reads no violation.

## Use

You need ngspice and KLayout with the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy,
scipy, matplotlib, pytest and the klayout module, and `signoff`, the sign-off command that
judges the project. Only a run
of `signoff` that ends SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items, signoff/pending.

| Command | What it does |
|---|---|
| `make typical` | draws and extracts the layout, then runs the reference at typical from a 10 us and from a 1 us supply ramp and prints VREF, VREF2 and the supply current, then both followers' loop gain and phase margin |
| `make layout` | draws build/gds/nair_core.gds with KLayout (`make render` also draws doc/layout.png) |
| `make netlist` | extracts the drawn macro and writes the copy with selft=0 on every npn13G2 that the rows simulate |
| `make test` | draws and extracts the layout (`make netlist`), runs pytest, then `signoff run` on each configuration in signoff/ |
| `make characterize` | sweeps every trim code over temperature at the three corners on the extracted layout and records the operating points (outside CI) |
| `make model` | compiles the Verilog-A model model/nair.va with OpenVAF into build/model/nair.osdi |
| `make plots` | draws the start-up waveforms, the loop gain, the supply rejection of VREF and VREF2 and VREF over temperature of 30 trimmed samples into doc/, on the extracted layout |
| `make drive` | measures VREF and VREF2 against DC load at every corner into doc/output_drive.md (outside CI) |
| `make noise` | runs a noise analysis of VREF and of VREF2 at every corner into doc/output_noise.md and doc/output_noise.png (outside CI) |
| `make trim-tolerance` | trims 30 samples at tt with the tester's stated errors in each direction into doc/trim_tolerance.md (outside CI) |
| `make crossings` | runs the start-up, restart, drop-out, brown-out, 1 us ramp, 3 ms ramp, start from pcas held at AVDD, start from the dead state, supply-rejection, stability and trim benches at the three crossings of the specification's ranges into doc/crossings.md, judging the rows of both outputs (outside CI) |
| `make ripple-record` | holds the ripple bench's square wave for 200 us at every corner and crossing, and writes the settled shift, pk-pk ripple and settling of VREF and VREF2 into doc/ripple_record.md (outside CI; a trial such as `make ripple-record SQUARE_US=40 RECORD=/tmp/ripple.md` must write elsewhere) |
| `make ramp-record` | ramps AVDD from 0 V in 100 ns to 100 ms at codes 0, 8 and 15, and dips it once to each depth from 0 V to 2.7 V, at every corner and crossing, into doc/ramp_record.md (outside CI; a trial such as `make ramp-record RAMP_ARGS="--ramps 1m --codes 8" RECORD=/tmp/ramps.md` must write elsewhere) |
| `make mismatch` | runs the trim bench with 300 mismatch samples at each corner, one corner after another on CORES simulator processes (2 unless set, as in `make mismatch CORES=4`), into doc/mismatch.md with the TC and spread of VREF and VREF2 (outside CI) |

The drop-out bench (benches/dropout.sp) takes AVDD to 0 V three times, for 20 us, 200 us and
1 ms with 1 us edges, and the brown-out bench (benches/brownout.sp) takes it down to 1.5 V, to
1.2 V, to 1.8 V and to 2.1 V, for 200 us each. Both run in CI at every corner, with rows on the
overshoot of both outputs, their errors 1 ms after the last return, VREF2's ceiling of 1.32 V
and the windows at the end of the run.

The slow-ramp bench (benches/slowramp.sp, run by nair/slowramp.py) ramps AVDD from 0 V in 3 ms
and reads both outputs and the start-up's own supply current after the disarm, which the
command brings out of the netlist through a port of its own. The dead-state bench
(nair/dead_start.py) holds the start-up's arm at AVSS through the power-up, so the core settles
dead, prints the dead levels of pgate, pcas and the kick node, lets arm go and holds both
outputs within 1 % from 1.5 ms after the release, the re-arm budget that the command states.

CI runs `bash .ci/run`, which installs what it uses, runs `make typical` on the clean tree (so
CI fails whenever the first command would), prints the open items, draws the layout, compiles
the model and runs `make test`: pytest, then `signoff run` on each configuration in signoff/.
`make signoff` starts every configuration at once, the layout's at a lower priority, so that it
takes the cores that the reference's sign-off leaves idle, and prints each log when its run has
ended. CI prints its own run time at the end.

signoff runs the benches of every row at every corner on all cores, and plants the faults only
once the last row run has ended. The faults run side by side, and each fault runs its row's
bench at the three corners one after another. The sign-off of the reference therefore takes
about as long as its slowest row run plus the three runs of its slowest fault. The slowest row
run is the ripple bench at tt, 737 s of CPU on the extracted netlist of commit c780074. Nearly
all of that is the 30 us of square wave, where the truncation error holds the step near 0.2 ns.
The slow-ramp bench takes about 20 s of CPU a corner (largest step 1 us, about 5,100 points)
and the dead-state bench 65 to 82 s, most of it the power-up. Each planted fault is aimed at a
bench that stays short in the faulty circuit:

| Fault | Row | Bench | Wall time in the release run |
|---|---|---|---|
| startup_kick_ramp | startup | startup | 148 s |
| startup_kick_operating_point | psrr_operating_vref | psrr | 289 s |
| startup_without_pcas_pull | fastramp_idd | fastramp | 38 s |
| trim_bits_crossed | model_agreement | model | 174 s |
| tap_replica_diode_gated | fastramp_vref2_ceiling | fastramp | 40 s |
| startup_clears_output | dropout_overshoot | dropout | 298 s |
| startup_disarm_on_kick | dead_start_vref | dead_start | 167 s |

The times run from the end of each fault's build to the end of its three corners in the release
run of commit 8c4d2d0 (`signoff run signoff/nair.toml -j 5`), with the seven faults side by side
and another record on the machine; the faults took 348 s together. The fault without the
pull-down on pcas was first aimed at the pcas start bench, where the dead circuit converges
slowly at every step (1077, 672 and 517 s at tt, ss_cold and ff_hot in the CI run of commit
a27ba27). On a clean clone of commit da947a3 with an empty HOME on an 8-core machine, with
nothing else running, `bash .ci/run` passed in 1178 s, within the plan's 30 minutes: the
reference's sign-off took 696 s for its 96 rows and 280 s for its 7 faults, and ended SIGNOFF
PASS, while the layout's ran beside it (SIGNOFF OPEN on its two tool: rows alone). The CI run of
a commit that came later is reported with its landing, not in this file.

## Trim

The production procedure in nair/trim.py reads VREF at code 8 at 27 °C and 70 °C, maps the
difference to a code, applies it, and sweeps the trimmed part from 0 to 70 °C. The map is
d(code) = d(8) + 4.068 mV · ln((code + 5.3)/(8 + 5.3)) with a target of -0.957 mV, the
difference at which the ends of the 0 to 70 °C range are level on the typical curvature. It was
fitted at typical on the extracted layout with the pins, by the characterisation of the trim
tolerance record (`make trim-tolerance` at commit 78dc264), and the record's run at commit
6eaa1e6, with the refitted map, fits the same constants; the fit on the layout without the
tap had given 4.067 mV and -0.956 mV, and the refit moves each code's threshold of d by at most
1.4 uV. The tester must read d within 0.1 mV and hold the part within 1 °C of both
temperatures. In signoff, the trim bench runs the procedure once for each of 30 mismatch
samples at every corner.

## Documents

- doc/datasheet.md: the datasheet, with the release run's output in its verification section
- doc/design_review.rst: the reviews of the plan and of the first circuit, with the test or
  run that covers each finding
- doc/design_notes.md: cascode headroom, flattest code at every corner and crossing,
  self-heating, start-up, the second tap and supply events
- doc/characterization.md: TC of every trim code at the three corners, from `make characterize`
  on the extracted layout
- doc/crossings.md, doc/mismatch.md, doc/ripple_record.md and doc/ramp_record.md: the crossing,
  mismatch, long ripple, and ramp and brown-out depth records
- doc/output_drive.md, doc/output_noise.md and doc/trim_tolerance.md: the output drive, the
  output noise and the trim at the tester's accuracy
- doc/startup.png, doc/loop_gain.png, doc/supply_rejection.png, doc/vref_temperature.png,
  doc/output_noise.png and doc/layout.png: the datasheet's figures, drawn by `make plots`,
  `make noise` and `make render`
- doc/failures/: a short note on each design failure met, with its cause and fix
