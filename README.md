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
            pgate                    │    └──┬─────────┘      └───────────┘  │    └─────────┘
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
  datasheet quotes its output.
- Release 2, first drawing: `signoff run signoff/nair.toml` on the tree of commit df9eac3,
  on signoff's extraction of the macro with the tap, with selft=0 on every npn13G2 (`make
  netlist`). It ended SIGNOFF PASS.
- Release 2, now: `signoff run signoff/nair.toml` on the tree of commit 66089b7, the same
  extraction of the macro after the tap's columns were moved and shielded (design failure note
  "VREF2's supply disturbance in the drawn macro") and with the start-up, restart and brown-out
  benches held to a 0.2 us step (design failure note "Start-up stopped by the step control").
  It ended SIGNOFF PASS with 51 of 51 rows and 5 of 5 planted faults. That working copy had no
  lock file beside it, so signoff compared no lock in that run; CI compares it.
- Release 2, supply events: `signoff run signoff/nair.toml -j 2` on the tree of commit 49e0b47,
  with the start-up's clearing of vraw and vtap, the pgate kick that waits for pcas, the tap's
  lift and the drawing of section Supply events of the design notes. Its rows passed 72 of 72;
  its 6 planted faults, the new one on the clearing of the stack top among them, were all caught,
  and it ended SIGNOFF PASS with the lock compared. It took 64 min at -j 2 while the records ran
  beside it.

| Row | Limit | Release 1 | Release 2, first drawing | Release 2, columns moved | Release 2, supply events | Where (supply events) |
|---|---|---|---|---|---|---|
| Box TC after trim, 0 to 70 °C, 30 mismatch samples | at most 40 ppm/°C | 15.9 ppm/°C | 15.7 ppm/°C | 15.7 ppm/°C | 15.9 ppm/°C | ss_cold |
| VREF spread after trim, sigma/mean, 30 samples | at most 1 % | 0.377 % | 0.275 % | 0.275 % | 0.190 % | tt |
| Supply rejection at 100 Hz | at least 40 dB | 68.3 dB | 65.8 dB | 66.2 dB | 66.6 dB | ff_hot |
| VREF disturbance, 100 mV square at 25 MHz | at most 10 mV pk-pk | 1.73 mV | 1.64 mV | 1.61 mV | 2.23 mV | tt |
| Start-up error 1 ms after a 10 us ramp | at most 1 % | below 1e-7 % | 0.0015 % | 0.0017 % | 7.5e-5 % | ff_hot |
| Start-up overshoot above the settled VREF | at most 5 % | below 1e-6 % | 0.32 % | 0.53 % | 0.068 % | ss_cold |
| Start from pcas held at AVDD, error after 1 ms | at most 1 % | 0 % | 9.4e-5 % | 9.4e-5 % | 9.5e-5 % | ff_hot |
| Supply current | at most 3 uA | 0.686 uA | 0.782 uA | 0.782 uA | 0.782 uA | tt |
| VREF at code 8, typical | 1.04 to 1.12 V | 1.060 V | 1.060 V | 1.060 V | 1.060 V | tt |
| VREF at code 8, every corner | 1.02 to 1.14 V | 1.052 to 1.067 V | 1.052 to 1.067 V | 1.052 to 1.067 V | 1.052 to 1.067 V | all |
| Follower phase margin, 2 pF load | at least 60° | 85.8° | 86.4° | 86.4° | 85.4° | ff_hot |
| Restart error after 1 ms at 0 V | at most 1 % | 4.1e-6 % | 2.3e-6 % | 6.4e-6 % | 1.9e-4 % | ff_hot |
| Model against transistors, 0 to 70 °C at the trimmed code | at most 2 mV | 0.019 mV | 0.023 mV | 0.024 mV | 0.020 mV | tt |
| Model TC after trim, mean plus two sigma over 1000 instances (stretch) | at most 20 ppm/°C | 16.5 ppm/°C (model) | 16.5 ppm/°C (model) | 16.5 ppm/°C (model) | 16.4 ppm/°C (model) | ss_cold |
| VREF2 at code 8, typical | 0.40 to 0.65 V |  | 0.470 V | 0.470 V | 0.470 V | tt |
| VREF2 at code 8, every corner | 0.38 to 0.68 V |  | 0.470 V | 0.470 V | 0.470 V | all |
| VREF2 level against the first cut's 0.4686 V | 5 % at tt, 8 % at every corner |  | +0.3 % | +0.3 % | +0.3 % | tt |
| VREF2 box TC after VREF's trim, 30 samples | at most 40 ppm/°C |  | 28.7 ppm/°C | 28.7 ppm/°C | 29.1 ppm/°C | ff_hot |
| VREF2 spread after trim, sigma/mean, 30 samples | at most 1 % |  | 0.62 % | 0.62 % | 0.55 % | tt |
| VREF2 supply rejection at 100 Hz | at least 40 dB |  | 50.0 dB | 52.7 dB | 57.0 dB | ss_cold |
| VREF2 disturbance, 100 mV square at 25 MHz | at most 10 mV pk-pk |  | 3.42 mV | 2.49 mV | 1.62 mV | ss_cold |
| VREF2 start-up error 1 ms after a 10 us ramp | at most 1 % |  | 0.26 % | 0.39 % | 7.7e-5 % | ff_hot |
| VREF2 overshoot above its settled value | at most 5 % |  | 0.11 % | 0.19 % | below 1e-5 % | all |
| VREF2 restart error after 1 ms at 0 V | at most 1 % |  | 0.0011 % | 0.0011 % | 2.0e-4 % | ff_hot |
| Highest VREF2 in the start-up, restart and 1 us ramp benches | at most 1.32 V |  | 0.484 V | 0.480 V | 0.472 V | tt, restart |
| Errors 1 ms after a 1 us ramp, VREF and VREF2 | at most 1 % |  | 0.0003 % and 0.056 % | 0.0003 % and 0.073 % | 5.8e-5 % and 6.0e-5 % | ff_hot |
| Tap follower phase margin, 2 pF load | at least 60° |  | 86.2° | 86.1° | 85.6° | ss_cold |
| Overshoot of VREF and VREF2 after drop-outs of 20 us, 200 us and 1 ms | at most 5 % | | | 28.1 % and 23.1 % at tt; schematic up to 31.4 % and 27.3 % (ff_hot) | 0.075 % and below 0.001 % | ss_cold |
| Overshoot of VREF and VREF2 in brown-outs to 1.5 V and 1.2 V | at most 5 % | | | schematic: 11.5 % and 8.1 % at ss_cold | 3.23 % and 2.70 % | ff_hot |
| Errors 1 ms after the last return, drop-out and brown-out, both outputs | at most 1 % | | | | below 0.001 % | all |
| Highest VREF2 in the drop-out and brown-out benches | at most 1.32 V | | | | 0.483 V | ff_hot, brown-out |
| VREF2 overshoot in the 1 us ramp, the restart and the pcas start | at most 5 % | | | | 0.34 % | tt, restart |
| VREF overshoot in the restart and the pcas start | at most 5 % | | | schematic: 25.6 % in the pcas start at tt | 0.21 % | tt, restart |

The design notes list the release-1 figures that moved and what is known of each. The supply
current grew by the tap (25 nA in the tap core and 65 nA in its follower at tt), and VREF's
start-up overshoot and its error 1 ms after the ramp came with the tap core. The TC and spread
rows use a new mismatch draw, because the kit draws mismatch instance by instance and the tap
added instances. Between the first drawing and now, the moved columns took couplings off vtap
and g1, which raised VREF2's supply rejection and lowered its disturbance, and VREF2's start-up
at ss_cold became slower; the design notes say what moved with the bench's finer step.

With the supply-event changes, VREF's disturbance at 25 MHz rose from 1.61 to 2.23 mV (tt).
vraw's hold-down is half as large and its wiring changed, and which of the two moved the figure
was not traced; the row of 10 mV is met. VREF2's disturbance fell
from 2.49 to 1.62 mV and its supply rejection rose to 57.0 dB (ss_cold). VREF's start-up
overshoot fell from 0.53 to 0.068 %, because the tap now rises with vraw. The TC and spread
rows moved with a new mismatch draw, since the new devices changed the kit's instance order.

Supply events: both outputs come back from drop-outs, brown-outs, fast ramps, the restart and
the start from pcas held at AVDD without rising more than 3.3 % above the level held before,
and VREF2 stays below 0.49 V throughout (datasheet, Supply events). The plan's budgets for
these events are met for the drop-out (overshoot at most 2 %), the errors 1 ms after the
last return (at most 0.1 %), the highest VREF2 (at most 1.2 V) and the overshoot of every
start. Two are missed after three recorded attempts and stand on the list of open items:
the brown-out's overshoot (2 %; VREF2 2.70 % and VREF 3.23 % at ff_hot) and VREF2 within 1 %
0.5 ms after every start (1.01 % after a drop-out at ss_cold; 0.75 % after the 10 us ramp).

The plan's budgets of the tap are met for supply rejection (at least 50 dB: 57.0 dB at the
worst corner), phase margin (at least 70°), the highest VREF2 (at most 1.2 V), the supply
current (at most 1.5 uA) and, in CI's 30 us record, the disturbance (at most 2 mV: 1.62 mV at
ss_cold), which the plan judges on the settled value of the long ripple record; that record (`make
ripple-record` at commit 6231f96) was stopped unfinished, to leave the machine to CI, so the
budget stays on the list of open items until the record is run to its end. The spread after trim (0.5 %; 0.59 % over 300 samples a corner) and the TC
after trim on every sample (30 ppm/°C; 31.5 ppm/°C at the worst of 300 samples at ff_hot) are
missed after three recorded attempts each and stand on the list of open items. The design
failure notes "VREF2's spread and TC after trim against the plan's budgets" and "VREF2's supply
disturbance in the drawn macro" give the attempts.

The mismatch record (`make mismatch` at commit 49e0b47, 300 samples a corner, extracted layout
with the supply-event changes) gives sigma/mean after trim of 0.293 to 0.302 % for VREF,
against the plan's 0.3 % budget, which is also on the list, and 0.580 to 0.593 % for VREF2 (at
commit 6a820db: 0.295 to 0.306 % and 0.596 to 0.608 %). Mean plus two sigma of the TC after
trim is at most 16.1 ppm/°C for VREF and 29.0 ppm/°C for VREF2.

The crossing record (`make crossings` at commit 49e0b47) runs the start-up, restart, drop-out,
brown-out, 1 us ramp, pcas start, supply-rejection, stability and trim benches at the three
crossings of the MOS corner with the passive and HBT corners, and every row of both outputs is
met there. VREF2's box TC after trim is at most 29.4 ppm/°C over 30 samples, and VREF2 is
within 0.92 % of its level 0.5 ms after every start.

The Verilog-A model (model/nair.va, fitted at each corner by the model bench) gives VREF only.
It stays within 0.014 to 0.020 mV of the extracted transistors from 0 to 70 °C at the trimmed
code in the release-2 supply-event run.

The layout configuration (`signoff run signoff/nair_core.toml` on the working copy that became
commit 49e0b47, with the same layout script) passes DRC, LVS, extraction and its planted layout
fault, and its area is 39,954 um2 against the 40,000 um2 of its area row. Its two rows of the project's
own rule measurement (latch-up tie distance and wide-metal spacing) are open, because signoff
refuses a command bench that does not read the netlist. The same measurement runs in pytest on
the drawn GDS and reads no violation.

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
| `make crossings` | runs the start-up, restart, drop-out, brown-out, 1 us ramp, start from pcas held at AVDD, supply-rejection, stability and trim benches at the three crossings of the specification's ranges into doc/crossings.md, judging the rows of both outputs (outside CI) |
| `make ripple-record` | holds the ripple bench's square wave for 200 us at every corner and crossing, and writes the settled shift, pk-pk ripple and settling of VREF and VREF2 into doc/ripple_record.md (outside CI; a trial such as `make ripple-record SQUARE_US=40 RECORD=/tmp/ripple.md` must write elsewhere) |
| `make mismatch` | runs the trim bench with 300 mismatch samples at each corner, one corner after another on CORES simulator processes (2 unless set, as in `make mismatch CORES=4`), into doc/mismatch.md with the TC and spread of VREF and VREF2 (outside CI) |

The drop-out bench (benches/dropout.sp) takes AVDD to 0 V three times, for 20 us, 200 us and
1 ms with 1 us edges, and the brown-out bench (benches/brownout.sp) takes it down to 1.5 V and
then to 1.2 V, for 200 us each. Both run in CI at every corner, with rows on the overshoot of
both outputs, their errors 1 ms after the last return, VREF2's ceiling of 1.32 V and the
windows at the end of the run.

CI runs `bash .ci/run`, which installs what it uses, runs `make typical` on the clean tree (so
CI fails whenever the first command would), prints the open items, draws the layout and runs
`make test`. It prints its own run time at the end. Before the supply-event benches it took
975 s on an 8-core machine (clean clone at commit 47e59a4, empty HOME); the drop-out and
brown-out benches add some minutes at each corner. The last CI run of each commit is reported
with the commit's landing, not in this file.

## Trim

The production procedure in nair/trim.py reads VREF at code 8 at 27 °C and 70 °C, maps the
difference to a code, applies it, and sweeps the trimmed part from 0 to 70 °C. The map is
d(code) = d(8) + 4.067 mV · ln((code + 5.3)/(8 + 5.3)) with a target of -0.956 mV, the
difference at which the ends of the 0 to 70 °C range are level on the typical curvature. It was
fitted with `python3 -m nair.trim --characterise` at typical on the extracted layout, and the
refit in the trim tolerance record (commit 93ce5a5) gives the same numbers. The tester must
read d within 0.1 mV and hold the part within 1 °C of both temperatures. In
signoff, the trim bench runs the procedure once for each of 30 mismatch samples at every
corner.

## Documents

- doc/datasheet.md: the datasheet, with the release run's output in its verification section
- doc/design_review.rst: the reviews of the plan and of the first circuit, with the test or
  run that covers each finding
- doc/design_notes.md: cascode headroom, flattest code at every corner and crossing,
  self-heating, start-up, the second tap and supply events
- doc/characterization.md: TC of every trim code at the three corners, from `make characterize`
  on the extracted layout
- doc/crossings.md and doc/mismatch.md: the crossing and mismatch records (the long ripple
  record, doc/ripple_record.md from `make ripple-record`, has not yet been run to its end)
- doc/output_drive.md, doc/output_noise.md and doc/trim_tolerance.md: the output drive, the
  output noise and the trim at the tester's accuracy
- doc/startup.png, doc/loop_gain.png, doc/supply_rejection.png, doc/vref_temperature.png,
  doc/output_noise.png and doc/layout.png: the datasheet's figures, drawn by `make plots`,
  `make noise` and `make render`
- doc/failures/: a short note on each design failure met, with its cause and fix
