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
 VDD ─┬──────────────┬───────────────────────┬──────────────────┬──────────────────┐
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
(151.1 x 261.7 um, 39,538 um2, as `make layout` reports for the drawn GDS).

![nair_core layout](doc/layout.png)

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | shared with digital noise |
| VSS | supply | 0 V | also the substrate |
| VREF | output | about 1.06 V | drives 2 pF beside the internal 6 pF filter |
| VREF_S | input | VREF | follower sense input, to be tied to VREF at the load |
| VREF2 | output | about 0.47 V | for the 1.2 V core-domain ADC, drives 2 pF beside the internal 2 pF filter; the core domain must be powered whenever VREF2 is |
| VREF2_S | input | VREF2 | tap follower's sense input, to be tied to VREF2 at the load |
| TRIM3 to TRIM0 | input | VSS or VDD | static trim code, a high bit adds npn current; code 8 is the untrimmed reading code |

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

| Row | Limit | Release 1 | Release 2, first drawing | Release 2, now | Where (now) |
|---|---|---|---|---|---|
| Box TC after trim, 0 to 70 °C, 30 mismatch samples | at most 40 ppm/°C | 15.9 ppm/°C | 15.7 ppm/°C | 15.7 ppm/°C | ss_cold |
| VREF spread after trim, sigma/mean, 30 samples | at most 1 % | 0.377 % | 0.275 % | 0.275 % | tt |
| Supply rejection at 100 Hz | at least 40 dB | 68.3 dB | 65.8 dB | 66.2 dB | ss_cold |
| VREF disturbance, 100 mV square at 25 MHz | at most 10 mV pk-pk | 1.73 mV | 1.64 mV | 1.61 mV | tt |
| Start-up error 1 ms after a 10 us ramp | at most 1 % | below 1e-7 % | 0.0015 % | 0.0017 % | ss_cold |
| Start-up overshoot above the settled VREF | at most 5 % | below 1e-6 % | 0.32 % | 0.53 % | tt |
| Start from pcas held at VDD, error after 1 ms | at most 1 % | 0 % | 9.4e-5 % | 9.4e-5 % | ss_cold |
| Supply current | at most 3 uA | 0.686 uA | 0.782 uA | 0.782 uA | tt |
| VREF at code 8, typical | 1.04 to 1.12 V | 1.060 V | 1.060 V | 1.060 V | tt |
| VREF at code 8, every corner | 1.02 to 1.14 V | 1.052 to 1.067 V | 1.052 to 1.067 V | 1.052 to 1.067 V | all |
| Follower phase margin, 2 pF load | at least 60° | 85.8° | 86.4° | 86.4° | ff_hot |
| Restart error after 1 ms at 0 V | at most 1 % | 4.1e-6 % | 2.3e-6 % | 6.4e-6 % | ss_cold |
| Model against transistors, 0 to 70 °C at the trimmed code | at most 2 mV | 0.019 mV | 0.023 mV | 0.024 mV | tt |
| Model TC after trim, mean plus two sigma over 1000 instances (stretch) | at most 20 ppm/°C | 16.5 ppm/°C (model) | 16.5 ppm/°C (model) | 16.5 ppm/°C (model) | ss_cold |
| VREF2 at code 8, typical | 0.40 to 0.65 V | | 0.470 V | 0.470 V | tt |
| VREF2 at code 8, every corner | 0.38 to 0.68 V | | 0.470 V | 0.470 V | all |
| VREF2 level against the first cut's 0.4686 V | 5 % at tt, 8 % at every corner | | +0.3 % | +0.3 % | tt |
| VREF2 box TC after VREF's trim, 30 samples | at most 40 ppm/°C | | 28.7 ppm/°C | 28.7 ppm/°C | ff_hot |
| VREF2 spread after trim, sigma/mean, 30 samples | at most 1 % | | 0.62 % | 0.62 % | tt |
| VREF2 supply rejection at 100 Hz | at least 40 dB | | 50.0 dB | 52.7 dB | ss_cold |
| VREF2 disturbance, 100 mV square at 25 MHz | at most 10 mV pk-pk | | 3.42 mV | 2.49 mV | ss_cold |
| VREF2 start-up error 1 ms after a 10 us ramp | at most 1 % | | 0.26 % | 0.39 % | ss_cold |
| VREF2 overshoot above its settled value | at most 5 % | | 0.11 % | 0.19 % | tt |
| VREF2 restart error after 1 ms at 0 V | at most 1 % | | 0.0011 % | 0.0011 % | ss_cold |
| Highest VREF2 in the start-up, restart and 1 us ramp benches | at most 1.32 V | | 0.484 V | 0.480 V | ss_cold, restart |
| Errors 1 ms after a 1 us ramp, VREF and VREF2 | at most 1 % | | 0.0003 % and 0.056 % | 0.0003 % and 0.073 % | ss_cold |
| Tap follower phase margin, 2 pF load | at least 60° | | 86.2° | 86.1° | tt |

The design notes list the release-1 figures that moved and what is known of each. The supply
current grew by the tap (25 nA in the tap core and 65 nA in its follower at tt), and VREF's
start-up overshoot and its error 1 ms after the ramp came with the tap core. The TC and spread
rows use a new mismatch draw, because the kit draws mismatch instance by instance and the tap
added instances. Between the first drawing and now, the moved columns took couplings off vtap
and g1, which raised VREF2's supply rejection and lowered its disturbance, and VREF2's start-up
at ss_cold became slower; the design notes say what moved with the bench's finer step.

The plan's budgets of the tap are met for supply rejection (at least 50 dB: 52.7 dB at the
worst corner and 51.3 dB at the crossing ss_cold_bcs), phase margin (at least 70°), the
highest VREF2 (at most 1.2 V) and the supply current (at most 1.5 uA). Three are missed after
three recorded attempts each, and stand on the list of open items with their best figures:
the spread after trim (0.5 %; 0.60 % over 300 samples a corner), the TC after trim on every
sample (30 ppm/°C; 31.4 ppm/°C at the worst of 300 samples at ff_hot) and the disturbance
(2 mV; 2.49 mV at ss_cold). The design failure notes "VREF2's spread and TC after trim against
the plan's budgets" and "VREF2's supply disturbance in the drawn macro" give the attempts.

The mismatch record (`make mismatch` at commit 6a820db, 300 samples a corner, extracted
layout with the tap) gives sigma/mean after trim of 0.295 to 0.306 % for VREF, against the
plan's 0.3 % budget, which is also on the list, and 0.596 to 0.608 % for VREF2. Mean plus two
sigma of the TC after trim is at most 15.9 ppm/°C for VREF and 28.7 ppm/°C for VREF2.

The crossing record (`make crossings` at commit 6a820db, extracted layout with the tap) runs
the start-up, restart, brown-out, 1 us ramp, supply-rejection, stability and trim benches at the
three crossings of the MOS corner with the passive and HBT corners, and every row of both
outputs is met there. VREF2's box TC after trim is at most 27.8 ppm/°C over 30 samples, its
highest value is 0.484 V in the brown-out to 1.5 V, and its supply rejection at 100 Hz is at
least 51.3 dB (ss_cold_bcs).

The Verilog-A model (model/nair.va, fitted at each corner by the model bench) gives VREF only.
It stays within 0.020 to 0.024 mV of the extracted transistors from 0 to 70 °C at the trimmed
code in the release-2 run.

The layout configuration (`signoff run signoff/nair_core.toml` on the working copy that became
commit 6a820db, with the same layout script) passes DRC, LVS, extraction and its planted layout fault, and
its area is 39,538 um2 against the 40,000 um2 of its area row. Its two rows of the project's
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
| `make plots` | draws the start-up waveforms, the loop gain, the supply rejection and VREF over temperature of 30 trimmed samples into doc/, on the extracted layout |
| `make drive` | measures VREF against DC load at every corner into doc/output_drive.md (outside CI) |
| `make noise` | runs a noise analysis of VREF at every corner into doc/output_noise.md and doc/output_noise.png (outside CI) |
| `make trim-tolerance` | trims 30 samples at tt with the tester's stated errors in each direction into doc/trim_tolerance.md (outside CI) |
| `make crossings` | runs the start-up, restart, drop-out, brown-out, 1 us ramp, start from pcas held at VDD, supply-rejection, stability and trim benches at the three crossings of the specification's ranges into doc/crossings.md, judging the rows of both outputs (outside CI) |
| `make ripple-record` | holds the ripple bench's square wave for 200 us at every corner and crossing, and writes the settled shift, pk-pk ripple and settling of VREF and VREF2 into doc/ripple_record.md (outside CI; a trial such as `make ripple-record SQUARE_US=40 RECORD=/tmp/ripple.md` must write elsewhere) |
| `make mismatch` | runs the trim bench with 300 mismatch samples at each corner, one corner after another on CORES simulator processes (2 unless set, as in `make mismatch CORES=4`), into doc/mismatch.md with the TC and spread of VREF and VREF2 (outside CI) |

The brown-out bench (benches/brownout.sp) takes VDD down to 1.5 V and then to 1.2 V, for 200 us
each with 1 us edges. Its row, which holds VREF2 to at most 1.32 V, is defined in
records/crossings.toml alone, so you run it with `make crossings`.

CI runs `bash .ci/run`, which installs what it uses, runs `make typical` on the clean tree (so
CI fails whenever the first command would), prints the open items, draws the layout and runs
`make test`. It prints its own run time at the end: 975 s on an 8-core machine, for the run of
`bash .ci/run` on a clean clone at commit 47e59a4 with an empty HOME. That run ended SIGNOFF
PASS for signoff/nair.toml (51 of 51 rows, 5 of 5 planted faults) and SIGNOFF OPEN for
signoff/nair_core.toml, whose two open rows are the 'tool:' rows of the rule measurement, and
pytest passed 468 tests.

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
  self-heating and start-up
- doc/characterization.md: TC of every trim code at the three corners, from `make characterize`
  on the extracted layout
- doc/crossings.md and doc/mismatch.md: the crossing and mismatch records
- doc/output_drive.md, doc/output_noise.md and doc/trim_tolerance.md: the output drive, the
  output noise and the trim at the tester's accuracy
- doc/startup.png, doc/loop_gain.png, doc/supply_rejection.png, doc/vref_temperature.png,
  doc/output_noise.png and doc/layout.png: the datasheet's figures, drawn by `make plots`,
  `make noise` and `make render`
- doc/failures/: a short note on each design failure met, with its cause and fix
