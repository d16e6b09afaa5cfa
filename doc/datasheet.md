# nair voltage reference

nair is a resistorless voltage reference hard macro for IHP SG13G2 with two buffered outputs.
VREF gives about 1.06 V from a 3.0 to 3.6 V supply and holds a box TC of about 15 ppm/°C from
0 to 70 °C after a single production trim. VREF2 gives about 0.47 V for a 1.2 V core-domain ADC
and holds a box TC of at most 29 ppm/°C after the same trim. The macro draws 0.62 to 1.21 uA.
It is made for the 3.3 V rail of an optical-link transceiver, where VREF feeds the monitor ADC
and the laser-bias DACs, so it rejects supply noise by about 66 dB at 100 Hz and moves by under
2 mV peak-to-peak under a 100 mV square wave at 25 MHz on AVDD.

A diode-connected npn13G2 biased by a current proportional to the sheet specific current ISQ
gives the CTAT term. A stack of six self-cascode MOSFET cells adds the PTAT term, and a
five-transistor OTA in unity-gain follower buffers the sum to VREF. The tap divides the top of
the stack by n + 1 with a replica-biased MOS pair, adds one self-cascode step, and buffers the
result to VREF2. A 4-bit trim leg on pins adds npn bias current and so sets the TC of both
outputs. The technique follows the thesis "Single-Trimming Resistorless CMOS Sub-Bandgap
Voltage References for High Precision Applications" (V. F. de Lima, UFRGS, 2021), sections
3.2.1, 4.1, 4.2 and 4.4.

Every figure in this datasheet names the run that made it and says whether it comes from the
extracted layout or from the Verilog-A model. The runs are listed under Sources. No figure here
comes from silicon. The section Second output (VREF2) and the pin table are from the macro with
the tap (release 2). The other VREF figures come from release 1, the same circuit without the
tap, and the README gives the release-2 value of every row beside its release-1 value. They
moved by little (supply current by the tap's 90 nA).

## Block diagram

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

| Block | What it does |
|---|---|
| Start-up | pulls the ISQ source's gate line and the cascode gate line low while armed by a supply ramp, and disarms once the core carries current |
| ISQ source | self-biased current source on a self-cascode pair in moderate inversion, whose current follows ISQ rather than a threshold voltage |
| npn bias | cascoded PMOS mirror legs that feed eight diode-connected npn13G2 in parallel, a main leg of 2 units and trim legs of 1, 2, 4 and 8 units |
| PTAT stack | six self-cascode cells in weak and moderate inversion stacked on V_BE, which add the PTAT voltage (vraw) |
| Buffer | five-transistor OTA in unity-gain follower, compensated by cap_cmim, driving VREF |
| Tap core | replica branch gated at vraw whose current a cascoded leg copies into a divider pair, which sets vraw/(n + 1), and one self-cascode cell on top (vtap), held down by cap_cmim at start-up |
| Tap buffer | five-transistor OTA in unity-gain follower of vtap, with a 6-unit tail and a 2 pF cap_cmim, driving VREF2 |

## Pins

Every pin is a Metal4 rectangle on the top edge of the macro, which measures 151.1 by 264.42 um
with its origin at the lower left corner. The positions below are those of the LEF that `make
layout` writes (build/lef/nair_core.lef, from layout/lef.py and the GDS of release 2). Each
pin is centred on a Metal4 track of the top level's grid (pitch 0.48 um), and the LEF
obstructs the rest of the outline on Metal1 to TopMetal2, so you connect each pin with a
vertical Metal4 wire from above the macro's top edge and route nothing across the macro.

| Pin | Layer | Width (um) | x (um) | y (um) | Direction | Level | Description |
|---|---|---|---|---|---|---|---|
| AVDD | Metal4 | 2.88 | 0.48 to 3.36 | 262.42 to 264.42 | power | 3.0 to 3.6 V | analog supply, may carry digital noise |
| AVSS | Metal4 | 2.88 | 3.84 to 6.72 | 262.42 to 264.42 | ground | 0 V | ground, also the substrate |
| VREF | Metal4 | 0.3 | 8.01 to 8.31 | 263.42 to 264.42 | output | about 1.06 V | reference output, drives 2 pF |
| VREF_S | Metal4 | 0.3 | 9.45 to 9.75 | 263.42 to 264.42 | input | VREF | sense input of the follower, to be tied to VREF at the load |
| VREF2 | Metal4 | 0.3 | 11.37 to 11.67 | 263.42 to 264.42 | output | about 0.47 V | core-domain reference output, drives 2 pF |
| VREF2_S | Metal4 | 0.3 | 12.81 to 13.11 | 263.42 to 264.42 | input | VREF2 | sense input of the tap follower, to be tied to VREF2 at the load |
| TRIM0 | Metal4 | 0.3 | 14.73 to 15.03 | 263.42 to 264.42 | input | AVSS or AVDD | trim code bit 0 (least significant) |
| TRIM1 | Metal4 | 0.3 | 16.17 to 16.47 | 263.42 to 264.42 | input | AVSS or AVDD | trim code bit 1 |
| TRIM2 | Metal4 | 0.3 | 17.61 to 17.91 | 263.42 to 264.42 | input | AVSS or AVDD | trim code bit 2 |
| TRIM3 | Metal4 | 0.3 | 19.05 to 19.35 | 263.42 to 264.42 | input | AVSS or AVDD | trim code bit 3 (most significant) |

### Supply connection

AVDD must be wired to the chip's 3.3 V analog rail by your own connection, because the kit's
stock OpenROAD flow connects only instance pins named VDD and VSS to the 1.2 V core grid, and
the follower alone needs about 2 V. In that flow, add a `global_connect` of the instance's AVDD
pin to the 3.3 V net (and AVSS to the ground net), and draw a Metal4 strap, or a Metal5 strap
with a via stack onto the pin, from the 3.3 V supply to the AVDD pin. Keep the strap away from
the VREF and VREF2 wires, because every disturbance on AVDD reaches the outputs only through
the macro's own supply rejection as long as it is not coupled into the output wires outside.
The LEF keeps the grid's TopMetal1 and TopMetal2 stripes off the macro. AVSS is also the
substrate, so it must be the chip's ground.

The core domain that VREF2 feeds must be powered whenever VREF2 is, because an unpowered ADC
input would clamp VREF2 through its protection diodes. VREF2 itself stays at or below 0.49 V in
every start-up, restart and 1 us ramp of the release-2 run, far below the core domain's 1.32 V.

The trim pins are gates and draw no DC current. You must hold each at AVSS or at AVDD, for
example from fuses or a register that is written once after power-up, because a pin left
between the rails puts a leg half on.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply AVDD | 3.0 | 3.3 | 3.6 | V |
| Temperature | 0 | 27 | 70 | °C |
| Load capacitance on VREF | | 2 | | pF |
| DC load current from VREF (for 0.1 % of VREF) | | | 3.2 | nA |

The 2 pF load is the only load that the design is verified with. VREF_S must be tied to VREF,
and any DC current out of VREF moves it (see Output). The corners of every run in this
datasheet are:

| Corner | MOS process | AVDD (V) | Temperature (°C) | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | typical | 3.3 | 27 | typical |
| ss_cold | slow | 3.0 | 0 | worst case |
| ff_hot | fast | 3.6 | 70 | best case |

A row swept over temperature runs from 0 to 70 °C at the corner's process and supply.

## Electrical characteristics

Min and max are the extremes over the three corners, and typ is the tt corner, unless the
conditions say otherwise. Mismatch figures are over 300 samples a corner. Code 8 is the
untrimmed part and "after trim" is the code that the production trim picks for each part.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF | code 8, no mismatch, at the corner's temperature | 1.0517 | 1.0599 | 1.0671 | V | release run, extracted |
| VREF at 27 °C, before trim | code 8, over mismatch | 1.0433 | 1.0601 | 1.0771 | V | mismatch record, extracted |
| VREF at 27 °C, after trim | trimmed code, over mismatch | 1.0473 | 1.0583 | 1.0699 | V | mismatch record, extracted |
| VREF spread at 27 °C, before trim | sigma/mean, code 8 | 0.275 | 0.279 | 0.283 | % | mismatch record, extracted |
| VREF spread at 27 °C, after trim | sigma/mean, trimmed code | 0.306 | 0.312 | 0.314 | % | mismatch record, extracted |
| Box TC before trim, mean | code 8, 0 to 70 °C | 16.50 | 16.50 | 30.36 | ppm/°C | mismatch record, extracted |
| Box TC before trim, sigma | code 8, 0 to 70 °C | 1.89 | 1.89 | 2.78 | ppm/°C | mismatch record, extracted |
| Box TC before trim, mean + 2 sigma | code 8, 0 to 70 °C | 20.29 | 20.29 | 35.93 | ppm/°C | mismatch record, extracted |
| Box TC after trim, mean | 0 to 70 °C | 14.44 | 14.44 | 14.73 | ppm/°C | mismatch record, extracted |
| Box TC after trim, sigma | 0 to 70 °C | 0.44 | 0.54 | 0.70 | ppm/°C | mismatch record, extracted |
| Box TC after trim, mean + 2 sigma | 0 to 70 °C | 15.46 | 15.52 | 16.14 | ppm/°C | mismatch record, extracted |
| Box TC after trim, largest sample | 0 to 70 °C, 300 samples | | 15.60 | 16.22 | ppm/°C | mismatch record, extracted |
| Supply rejection | 100 Hz, code 8 | 68.3 | 69.5 | 69.5 | dB | release run, extracted |
| Supply rejection | 25 MHz, code 8 | 43.4 | 44.2 | 44.9 | dB | supply rejection figure, extracted |
| VREF disturbance | 100 mV pk-pk square on AVDD at 25 MHz, 0.5 ns edges | 1.57 | 1.66 | 1.73 | mV pk-pk | release run, extracted |
| Supply current | code 8 | 0.560 | 0.686 | 0.875 | uA | release run, extracted |
| Start-up time | within 1 % of final VREF after a 10 us supply ramp, ss_cold and ff_hot | 120 | | 235 | us | characterisation record, extracted |
| Start-up error | 1 ms after a 10 us supply ramp | | 3.5e-8 | 4.4e-8 | % | release run, extracted |
| Start-up overshoot | above the settled VREF | | 7.6e-7 | 8.9e-7 | % | release run, extracted |
| Restart error | 1 ms after AVDD returns from 1 ms at 0 V | 1.1e-6 | 4.1e-6 | 4.1e-6 | % | release run, extracted |
| Follower phase margin | 2 pF load | 85.8 | 86.2 | 86.6 | ° | release run, extracted |
| Follower DC loop gain | tt, 2 pF load | | 64.2 | | dB | characterisation record, extracted |
| Follower unity-gain frequency | tt, 2 pF load | | 59.2 | | kHz | characterisation record, extracted |
| Output resistance | code 8, DC | 281 | 303 | 331 | kOhm | output drive record, extracted |
| DC load that moves VREF by 0.1 % | code 8, sourced or sunk | 3.22 | 3.50 | 3.74 | nA | output drive record, extracted |
| Trim range of VREF at 27 °C | code 0 to code 15, no mismatch | | 38.3 | | mV | trim tolerance record, extracted |
| Output noise density | 1 kHz, code 8 | 867 | 867 | 875 | nV/sqrt(Hz) | output noise record, extracted |
| Output noise, 0.1 to 10 Hz | code 8, peak-to-peak as 6.6 x rms | 150 | 152 | 156 | uV pk-pk | output noise record, extracted |
| Output noise, 10 Hz to 100 kHz | code 8, rms | 94 | 101 | 111 | uV rms | output noise record, extracted |
| Area | 151.10 by 261.67 um, release 2 | | 39,538 | | um2 | `make layout` |

The box TC is (max - min) / (mean x 70 °C) of VREF on a 5 °C grid from 0 to 70 °C for the
transistor runs. Where min and typ coincide, the least value over the corners is the tt one.
For VREF over mismatch, typ is the mean at tt, and min and max are the least and greatest
samples at any corner. The spread after trim is slightly larger than before it, because each
code also moves VREF (by 1.4 to 5.2 mV a code at tt) and the trim picks the code for the TC,
not for the level.

## Second output (VREF2)

VREF2 is vraw, the flat top of the PTAT stack, divided by n + 1 and raised by one self-cascode
step, and its follower drives it. It takes about 0.44 of every trim step that VREF takes, so the
code that the production trim picks for VREF also flattens VREF2 (design notes, Trim
authority). The figures are from the release-2 run (`signoff run signoff/nair.toml` on the tree
of commit 66089b7, extracted layout) at the three corners, with 30 mismatch samples a corner
where mismatch matters (the trim bench's samples), and the rows marked 300 samples from the
release-2 mismatch record (Trim over mismatch, `make mismatch` at commit 6a820db, the same
extracted netlist). For VREF2 over mismatch, typ is the mean at tt, and min and max are the least and
greatest samples at any corner; a sigma/mean row gives the least, the tt and the greatest
corner figure.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| VREF2 | code 8, no mismatch, at the corner's temperature | 0.4699 | 0.4702 | 0.4702 | V |
| VREF2 at 27 °C, after trim | trimmed code, over mismatch | 0.4616 | 0.4698 | 0.4765 | V |
| VREF2 box TC before trim, mean | code 8, 0 to 70 °C | 21.7 | 21.7 | 27.9 | ppm/°C |
| VREF2 box TC before trim, largest sample | code 8, 0 to 70 °C | | 31.0 | 35.7 | ppm/°C |
| VREF2 box TC after trim, mean | VREF's trimmed code, 0 to 70 °C | 18.0 | 19.8 | 24.0 | ppm/°C |
| VREF2 box TC after trim, largest sample | VREF's trimmed code, 0 to 70 °C | | 26.2 | 28.7 | ppm/°C |
| VREF2 spread at 27 °C, before trim | sigma/mean, code 8 | 0.619 | 0.627 | 0.628 | % |
| VREF2 spread at 27 °C, after trim | sigma/mean, trimmed code | 0.620 | 0.621 | 0.656 | % |
| VREF2 at 27 °C, after trim, 300 samples | trimmed code, over mismatch | 0.4589 | 0.4693 | 0.4789 | V |
| VREF2 box TC after trim, 300 samples, mean | VREF's trimmed code, 0 to 70 °C | 18.0 | 20.1 | 24.2 | ppm/°C |
| VREF2 box TC after trim, 300 samples, mean plus 2 sigma | VREF's trimmed code, 0 to 70 °C | 23.7 | 25.2 | 28.7 | ppm/°C |
| VREF2 box TC after trim, 300 samples, largest sample | VREF's trimmed code, 0 to 70 °C | | 28.3 | 31.4 | ppm/°C |
| VREF2 spread at 27 °C, after trim, 300 samples | sigma/mean, trimmed code | 0.596 | 0.596 | 0.608 | % |
| Supply rejection | 100 Hz, code 8 | 52.7 | 64.0 | 64.0 | dB |
| VREF2 disturbance | 100 mV pk-pk square on AVDD at 25 MHz, 0.5 ns edges | 1.09 | 1.84 | 2.49 | mV pk-pk |
| Start-up error | 1 ms after a 10 us supply ramp | | 1.1e-6 | 0.39 | % |
| Start-up error | 1 ms after a 1 us supply ramp | | 3e-7 | 0.073 | % |
| Start-up overshoot | above the settled VREF2 | | 0.19 | 0.19 | % |
| Restart error | 1 ms after AVDD returns from 1 ms at 0 V | | 8e-6 | 0.0011 | % |
| Highest VREF2 | start-up, restart and 1 us ramp benches | | 0.472 | 0.480 | V |
| Tap follower phase margin | 2 pF load | 86.1 | 86.1 | 86.6 | ° |

VREF2's disturbance at 25 MHz is larger than VREF's, because its filter is 2 pF rather than
6 pF. The figures above are from the release-2 run before the supply-event changes; section
Supply events gives both outputs after drop-outs, brown-outs and fast returns on the final
drawing. The Verilog-A model gives VREF only.

## Temperature

![VREF of 30 mismatch samples before and after trim](vref_temperature.png)

The figure shows 30 mismatch samples at tt on the extracted layout, at code 8 and at the code
that the production trim gave each. It was drawn by `make plots` at commit 93ce5a5 from
`signoff sim -j 2 signoff/nair.toml trim --corner tt --samples 30`. VREF is a parabola that
peaks near 35 to 40 °C, so about 14 ppm/°C of box TC is curvature that no code removes. The
trim takes out the linear part, which varies from part to part.

The box TC over 300 mismatch samples a corner, before trim at code 8 and after trim (mismatch
record, extracted):

| Corner | Before trim, mean | Before trim, sigma | Before trim, mean + 2 sigma | After trim, mean | After trim, sigma | After trim, mean + 2 sigma |
|---|---|---|---|---|---|---|
| tt | 16.50 | 1.89 | 20.29 | 14.44 | 0.54 | 15.52 |
| ss_cold | 30.36 | 2.78 | 35.93 | 14.73 | 0.70 | 16.14 |
| ff_hot | 19.52 | 2.23 | 23.99 | 14.58 | 0.44 | 15.46 |

The codes that the trim gave the same samples:

| Corner | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | | | | 26 | 191 | 79 | 4 | | | |
| ss_cold | 3 | 162 | 133 | 2 | | | | | | |
| ff_hot | | | | | | 8 | 96 | 167 | 28 | 1 |

No sample needed code 0 to 2 or 13 to 15, so at least three codes of reach are left on each
side at every corner.

## Supply rejection

![Supply rejection against frequency](supply_rejection.png)

The figure was drawn by `make plots` at commit 93ce5a5 on the extracted layout, at code 8 with
2 pF on VREF, each corner at its own supply and temperature.

| Corner | 100 Hz (dB) | 25 MHz (dB) |
|---|---|---|
| tt | 68.9 | 44.2 |
| ss_cold | 68.1 | 44.9 |
| ff_hot | 68.4 | 43.4 |

The rejection falls to a minimum of about 32 dB between 10 and 30 kHz, and levels off at 43
to 45 dB above 1 MHz. The release run's psrr bench reads 68.3 to 69.5 dB at 100 Hz on the
same netlist, up to 1 dB more than the figure's sweep at the same corner. Under a 100 mV
peak-to-peak square wave at 25 MHz with 0.5 ns edges, VREF moves by 1.57 to 1.73 mV
peak-to-peak (release run).

## Start-up

![AVDD and VREF during a 10 us supply ramp](startup.png)

The figure shows the first 100 us of the start-up bench at ss_cold and ff_hot (`make plots` at
commit 93ce5a5, extracted). The start-up circuit fires between 4 and 5 us, while AVDD is still
ramping, and then turns off. VREF rises to its final value without passing it, and is within
1 % of it from 235 us on at ss_cold and from 120 us on at ff_hot (characterisation record).
After 1 ms the error is below 1e-7 % at every corner, and the highest VREF of the whole run
lies below 1e-6 % above the settled value (release run).

The reference also restarts after AVDD drops to 0 V for 1 ms, with its supply current back
within 2 % of the value before the dip. It also starts when the cascode gate line is held at
AVDD and then let go (release run, rows restart and pcas_start).

## Supply events

The 3.3 V rail of a transceiver drops out, returns within microseconds and sags in brown-outs.
nair returns from each of these events to its level without rising more than a few percent
above the level that it held before, and VREF2 stays far below the 1.32 V that the core-domain
ADC may see. While the start-up is armed it clears the stack top and the tap, so every return
is a fresh start, and it kicks the PMOS gate line only once the cascode line is down.

The table gives the worst figure of each event at each corner (release-2 supply-event run,
`signoff run signoff/nair.toml` on the tree of commit 49e0b47, extracted layout). An overshoot
is the highest level after the event above the level held before it, and for a start from
0 V above the settled level. The drop-out bench takes the supply to 0 V with 1 us edges for
20 us, 200 us and 1 ms; the brown-out bench dips it for 200 us to 1.5 V and to 1.2 V, where the
ISQ loop has collapsed at every corner.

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

The benches ramp the supply in 1 us and 10 us from 0 V, and the restart bench returns it over
1 ms. Slower ramps, up to the 10 ms of a slow supply, were not simulated. At the three crossings of the crossing record
(commit 49e0b47) the overshoots are at most 1.74 % for VREF and 1.37 % for VREF2 (brown-out at
ff_low_hot_bcs), and VREF2 is within 0.92 % of its level 0.5 ms after every start.

The brown-out can lift VREF by up to 3.2 % and VREF2 by up to 2.7 % for some tens of
microseconds after the supply returns (ff_hot and tt), and during the dip to 1.2 V the
outputs are not regulated. A system that must hold the laser bias through a brown-out should
gate the DACs on a supply monitor, as it would for any reference.

## Noise

![Output noise density at code 8](output_noise.png)

The output noise comes from one ngspice noise analysis a corner on the extracted layout, at
code 8 with 2 pF on VREF and a noiseless supply (output noise record, `make noise` at commit
f2f9ebb). The density is flat at about 0.87 uV/sqrt(Hz) from a few hundred Hz to about 10 kHz
and falls above that, and MOS flicker noise sets it below about 100 Hz.

| Corner | 10 Hz (nV/sqrt(Hz)) | 1 kHz (nV/sqrt(Hz)) | 100 kHz (nV/sqrt(Hz)) | 0.1 to 10 Hz (uV pk-pk) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|---|
| tt | 3122 | 867 | 79.1 | 152 | 101 |
| ss_cold | 3085 | 875 | 66.6 | 150 | 94 |
| ff_hot | 3203 | 874 | 96.0 | 156 | 111 |

The MOS devices give nearly all of it. Their thermal noise sets the wideband figure and their
flicker noise the 0.1 to 10 Hz figure, and the npn13G2 adds at most 6.2 uV rms from 10 Hz to
100 kHz. A converter that takes VREF over a bandwidth of 100 kHz sees about 100 uV rms of it.
Noise on AVDD adds to these figures through the supply rejection.

## Output

![Loop gain of the follower at tt](loop_gain.png)

The follower's loop gain at tt has 64.2 dB at DC, a unity-gain frequency of 59.2 kHz and a
phase margin of 86.2° with the 2 pF load (figure from `make plots` at commit 93ce5a5,
extracted). The phase margin at every corner is 85.8 to 86.6° (release run).

The follower runs on a tail current of about 0.4 uA, so its closed-loop output resistance is
about 300 kOhm. A DC current into or out of VREF moves VREF by that current times the output
resistance, and no other figure in this datasheet includes it (output drive record,
extracted, code 8):

| Corner | VREF unloaded (V) | Output resistance (kOhm) | Load for 0.1 % (nA) | VREF change at 10 nA (mV) |
|---|---|---|---|---|
| tt | 1.05994 | 303 | 3.50 | 3.03 |
| ss_cold | 1.06707 | 331 | 3.22 | 3.31 |
| ff_hot | 1.05170 | 281 | 3.74 | 2.81 |

Source and sink are the same to within the sweep's resolution. If your load draws DC current,
for example the reference input of a switched-capacitor converter, you must buffer VREF
or budget the shift from this table.

## Trim

Every part is trimmed once, at the tester, through the four trim pins. The procedure reads
the untrimmed part at two temperatures and picks the code from the difference.

1. Apply code 8 (TRIM3 high, TRIM2 to TRIM0 low) and AVDD = 3.3 V, with 2 pF on VREF.
2. Read VREF at 27 °C and at 70 °C, and form d = V(70 °C) - V(27 °C) in mV.
3. Pick the code, from 0 to 15, whose predicted difference
   d + 4.067 mV x ln((code + 5.3) / 13.3) lies nearest to -0.956 mV.
4. Hold the trim pins at that code for the life of the part. A reading that asks for more
   than half a code past 0 or 15 gets the end code, and the part is reported as clipped.

The same map as a table, printed by `python3 -m nair.trim --codes` at commit f2f9ebb: a part
gets the code whose row holds its d, from the first value up to below the second.

| Code | d from (mV) | d below (mV) |
|---|---|---|
| 0 | +2.434 |  |
| 1 | +1.783 | +2.434 |
| 2 | +1.223 | +1.783 |
| 3 | +0.730 | +1.223 |
| 4 | +0.291 | +0.730 |
| 5 | -0.105 | +0.291 |
| 6 | -0.466 | -0.105 |
| 7 | -0.797 | -0.466 |
| 8 | -1.103 | -0.797 |
| 9 | -1.388 | -1.103 |
| 10 | -1.654 | -1.388 |
| 11 | -1.904 | -1.654 |
| 12 | -2.140 | -1.904 |
| 13 | -2.362 | -2.140 |
| 14 | -2.573 | -2.362 |
| 15 |  | -2.573 |

A reading above +3.189 mV or below -2.775 mV is clipped. The nominal part reads -0.711 mV at
tt and gets code 7.

The map's constants were fitted to every code at tt without mismatch, on the extracted
layout, with `python3 -m nair.trim --characterise`, and a refit at commit 93ce5a5 gave the same
numbers (trim tolerance record). The target of -0.956 mV is not zero, because a level box on
the parabola of VREF needs a slightly falling d. Each code adds the same npn current to a
growing total, so the step of d shrinks from 0.70 mV (code 0 to 1) to 0.205 mV (code 14 to 15),
and the code also moves VREF at 27 °C from 1.0334 V at code 0 to 1.0717 V at code 15 at tt.

The tester must read d within ±0.1 mV and hold the part within ±1 °C of both set points. At
code 8, VREF moves by +18.3 uV/°C at 27 °C and -49.7 uV/°C at 70 °C, so the worst sum of both
errors is 0.168 mV, 82 % of the least step of d, and no part moves by more than one code. The
trim tolerance record ran the trim of the same 30 samples at tt with each error applied in
each direction (extracted):

| Tester error | Codes moved (of 30) | Box TC after trim, mean + 2 sigma (ppm/°C) |
|---|---|---|
| none | 0 | 15.72 |
| d read 0.1 mV high | 15 | 17.06 |
| d read 0.1 mV low | 5 | 16.30 |
| part 1 °C warm at both set points | 4 | 16.14 |
| part 1 °C cold at both set points | 12 | 16.58 |

Every move was by one code, no part was clipped, and the worst case stays far inside the
specification's 40 ppm/°C.

## Model

model/nair.va is a Verilog-A model of the macro for system simulation. It gives VREF and VREF2
as functions of temperature, supply and trim code from the equations of the circuit:

- V_BE of the npn13G2 from its saturation-current law at the leg current, which is
  w + code units of a current that follows (T/T0)^m,
- the PTAT voltage of the stack, with a small dependence on V_BE, which together with V_BE
  gives vraw, the flat top of the stack,
- VREF as vraw plus the follower's offset,
- the tap as vraw times a divider ratio that drifts linearly with temperature, as n does, plus a
  PTAT term for the cell's step, a second-order term and a constant,
- VREF2 as the tap plus the tap follower's offset, so the trim code moves VREF2 by the divided
  share of every step of vraw,
- the supply rejection of each output, a gain with two zeros and two poles on AVDD - vnom,
- each output through its follower's closed-loop resistance, with a small capacitance from
  AVDD to the output, and a constant supply current.

Its parameters are fitted at each corner by the model bench (`signoff sim signoff/nair.toml
model --corner CORNER`) to sweeps of the extracted transistors over every code from 0 to
70 °C, at the supply's ends, under a DC load on each output and in an AC analysis of AVDD. The
tap is fitted to vtap against the model's own vraw, so it also takes up what the stack's fit
leaves.

### Using the model

Build the model with `make model`, which compiles it with OpenVAF into build/model/nair.osdi.
Load it in ngspice and instantiate it with the pins in the macro's order (AVDD, AVSS, VREF,
VREF_S, VREF2, VREF2_S, TRIM0 to TRIM3). Tie each sense pin to its output at the load, as on the
macro.

```
* nair model at tt
.control
pre_osdi build/model/nair.osdi
.endc
.model nair_tt nair tnom=27 xti=2.3 nf=1.024865024 eg=0.9199922357 log_ratio=18.5888273
+ m=-2.758777514 w=4.742102726 vptat0=0.5127862684 ptat_tc=-5.218473137e-05
+ ptat_offset=-0.02037268539 ptat_vbe=0.01347204433 vos0=-0.0002298815501
+ vos_tc=-7.410823884e-07 vnom=3.3 line=4.133549824e-05 fz1=9.377134524 fz2=89554.77081
+ fp1=15128.4655 fp2=15128.48928 rout=303262.34 cff=1.646275696e-14 idd=7.822003115e-07
+ tap_div=0.4538023609 tap_div_tc=-3.175872892e-05 tap_step0=0.005751191443
+ tap_curve=-7.249814079e-08 tap_offset=-0.0167264033 tap_vos0=9.917592205e-05
+ tap_vos_tc=-4.792649027e-07 tap_line=0.000478118726 tap_fz1=154.8353211 tap_fz2=204996.0888
+ tap_fp1=10810.61358 tap_fp2=33562.6915 tap_rout=1380633.174 tap_cff=1.257041649e-14
vsupply avdd 0 dc 3.3
nref avdd 0 vref vref vref2 vref2 0 avdd avdd 0 nair_tt
cload vref 0 2p
cload2 vref2 0 2p
.control
op
print v(vref) v(vref2)
.endc
.end
```

The instance above is at code 6 (TRIM1 and TRIM2 high), with 2 pF on each output. Run with
ngspice-45 on the model built at commit 49bf249, this deck printed v(vref) = 1.055358 V and
v(vref2) = 0.4681524 V. An operating point of the extracted transistors at code 6 and 27 °C at
tt (the same netlist as the runs below, run once through the bench's simulator for this
comparison) gave 1.055362 V and 0.468145 V. The cards of the three corners were fitted by the
runs named under Accuracy of the model:

| Parameter | tt | ss_cold | ff_hot | Meaning |
|---|---|---|---|---|
| nf | 1.024865024 | 1.024916351 | 1.024829355 | emission coefficient of V_BE |
| eg | 0.9199922357 | 0.9198984313 | 0.918165096 | effective band gap (V) |
| log_ratio | 18.5888273 | 18.83978869 | 18.4112748 | ln of unit current over saturation current at tnom |
| m | -2.758777514 | -2.747945694 | -2.838223363 | temperature exponent of the unit current |
| w | 4.742102726 | 4.750863117 | 4.739889855 | main leg in trim units |
| vptat0 | 0.5127862684 | 0.5125307641 | 0.5130744669 | PTAT voltage at tnom (V) |
| ptat_tc | -5.218473137e-05 | -4.964216061e-05 | -5.493887842e-05 | second-order term of the PTAT voltage (1/K) |
| ptat_offset | -0.02037268539 | -0.01848038034 | -0.02223484287 | constant part of the PTAT voltage (V) |
| ptat_vbe | 0.01347204433 | 0.01418562567 | 0.01274477051 | share of V_BE in the PTAT voltage |
| vos0 | -0.0002298815501 | -0.000201725045 | -0.0002635479806 | follower offset at tnom (V) |
| vos_tc | -7.410823884e-07 | -7.028866116e-07 | -8.095575804e-07 | follower offset drift (V/K) |
| vnom | 3.3 | 3 | 3.6 | supply at which the DC fit was made (V) |
| line | 4.133549824e-05 | 3.209936818e-06 | 0.0001890767198 | DC gain from AVDD to VREF |
| fz1 | 9.377134524 | 0.6499358545 | 51.01179916 | first zero of VREF's supply path (Hz) |
| fz2 | 89554.77081 | 79495.92416 | 78524.609 | second zero (Hz) |
| fp1 | 15128.4655 | 12917.65018 | 16592.45843 | first pole (Hz) |
| fp2 | 15128.48928 | 12917.65683 | 16592.4574 | second pole (Hz) |
| rout | 303262.34 | 331645.985 | 279574.885 | output resistance of VREF (ohm) |
| cff | 1.646275696e-14 | 1.530959151e-14 | 1.76337759e-14 | capacitance from AVDD to VREF (F) |
| idd | 7.822003115e-07 | 6.208525098e-07 | 1.220618267e-06 | supply current (A) |
| tap_div | 0.4538023609 | 0.4494103982 | 0.4554928472 | share of vraw in the tap at tnom |
| tap_div_tc | -3.175872892e-05 | 6.669821955e-05 | -0.0002320340431 | drift of that share (1/K) |
| tap_step0 | 0.005751191443 | -0.01006958247 | 0.03470278033 | PTAT term of the tap at tnom (V) |
| tap_curve | -7.249814079e-08 | -2.548968228e-08 | -1.874156819e-07 | second-order term of the tap (V/K²) |
| tap_offset | -0.0167264033 | 0.0003416890405 | -0.04388016566 | constant part of the tap (V) |
| tap_vos0 | 9.917592205e-05 | 0.0001319487669 | 6.132289601e-05 | tap follower offset at tnom (V) |
| tap_vos_tc | -4.792649027e-07 | -4.081919058e-07 | -5.637456679e-07 | tap follower offset drift (V/K) |
| tap_line | 0.000478118726 | 0.0003510771114 | 0.0008829134872 | DC gain from AVDD to VREF2 |
| tap_fz1 | 154.8353211 | 25.1913018 | 479.4590538 | first zero of VREF2's supply path (Hz) |
| tap_fz2 | 204996.0888 | 233462.5841 | 27087.96371 | second zero (Hz) |
| tap_fp1 | 10810.61358 | 3765.487074 | 12962.88976 | first pole (Hz) |
| tap_fp2 | 33562.6915 | 3765.479145 | 12962.88631 | second pole (Hz) |
| tap_rout | 1380633.174 | 1535858.089 | 1254570.089 | output resistance of VREF2 (ohm) |
| tap_cff | 1.257041649e-14 | 1.374353619e-14 | 1.306021027e-14 | capacitance from AVDD to VREF2 (F) |

The instance parameters area, e_main, e_bit0 to e_bit3, d_ptat and offset describe one
mismatched part (npn area, relative errors of the main and bit legs, PTAT error in thermal
voltages, follower offset in V). They are zero for the nominal part. VREF2 takes the errors of
the stack through vraw, and offset moves VREF alone.

### Accuracy of the model

At the code that the production trim picks for the nominal part, the model stays within
0.020 mV of the extracted transistors in VREF and within 0.026 mV in VREF2 from 0 to 70 °C at
every corner, against the specification's 2 mV for each. The runs are `signoff sim
signoff/nair.toml model --corner CORNER -j 1` on the tree of commit 49bf249, with the extracted
layout of `make netlist` at that commit (run folders tt_5, ss_cold_2 and ff_hot_2). The
largest difference over every fitted sweep also covers every code and both supply ends.

| Corner | Trimmed code | Output | Largest difference at that code (mV) | Largest difference over every fitted sweep (mV) | Supply rejection at 100 Hz, transistors / model (dB) |
|---|---|---|---|---|---|
| tt | 7 | VREF | 0.020 | 0.058 | 66.99 / 67.02 |
| tt | 7 | VREF2 | 0.026 | 0.058 | 64.77 / 64.81 |
| ss_cold | 4 | VREF | 0.014 | 0.054 | 66.11 / 66.07 |
| ss_cold | 4 | VREF2 | 0.016 | 0.089 | 56.91 / 56.78 |
| ff_hot | 10 | VREF | 0.017 | 0.080 | 67.54 / 67.56 |
| ff_hot | 10 | VREF2 | 0.023 | 0.229 | 60.86 / 60.88 |

VREF2's largest fitted difference at ff_hot is at the 3.0 V end of the supply, 0.6 V from that
corner's vnom, where the tap's line sensitivity is no longer linear.

The model bench also draws 1000 model instances a corner (seed 1) whose errors come from the
kit's mismatch coefficients and the extracted netlist's device sizes, with each npn13G2 drawn
once per instance, and trims each with the production map. These are VREF's figures from the
same runs:

| Corner | Box TC before trim, mean + 2 sigma (ppm/°C) | Box TC after trim, mean | Sigma | Mean + 2 sigma | Spread before / after trim (%) | Codes |
|---|---|---|---|---|---|---|
| tt | 20.87 | 14.54 | 0.68 | 15.91 | 0.265 / 0.249 | 5: 1, 6: 128, 7: 553, 8: 301, 9: 17 |
| ss_cold | 36.84 | 14.68 | 0.88 | 16.44 | 0.263 / 0.252 | 3: 16, 4: 509, 5: 463, 6: 12 |
| ff_hot | 24.54 | 14.57 | 0.47 | 15.52 | 0.267 / 0.243 | 8: 49, 9: 366, 10: 474, 11: 104, 12: 7 |

The specification's stretch figure of 20 ppm/°C for the model's mean + 2 sigma after trim is
met at every corner. The model's mean + 2 sigma after trim lies within 0.6 ppm/°C of the
transistor mismatch record at each corner, and before trim within 1.2 ppm/°C. Its spreads of
VREF are lower than the record's (0.25 against 0.30 % after trim). The model draws mismatch
for the npn13G2, the leg mirrors, the stack and the follower's pair and mirror, but none for
the ISQ source, the cascodes or the start-up, which the transistor samples include.

### Limits of the model

- It is fitted from 0 to 70 °C and from 3.0 to 3.6 V only. Over that range eg and m trade
  against each other, so they are effective values and not the device's band gap and current
  exponent. Because vraw is nearly flat over temperature, tap_div_tc and tap_step0 also trade
  against each other and against tap_offset, and only the spread of vraw over the codes tells
  them apart, so tap_step0 is not the cell's step (its sign differs between corners).
- It draws no mismatch for the tap's divider, its cell or the tap follower, so a model instance
  does not show VREF2's own spread or its TC after trim. Use the transistors (section Second
  output (VREF2)) for those.
- It has no off state, so it shows no start-up, restart or overshoot. Use the transistors for
  power sequencing.
- The supply paths are linear about vnom, and the outputs are resistances, so large steps on
  AVDD or on a load are not modelled beyond that.
- It models no noise.
- A trim pin switches at half the supply with a soft edge of about 50 mV, so a pin between
  the rails gives a fractional bit. Drive the pins to the rails, as in the circuit.

## Caveats

- npn13G2's model card states a V_BE range of 0.65 to 0.96 V. nair runs each device at about
  20 nA at code 8, where V_BE lies between 0.45 and 0.62 V over every code, corner and
  temperature (the release run's model bench sweeps, extracted). The kit states nothing for
  the card below its range, so the absolute level of VREF and its curvature carry more model
  risk than the figures above show. The trim corrects the linear part of the TC on every
  part, and its reach of at least three codes on each side at every corner is the margin for
  that risk.
- signoff's extraction rebuilds each npn13G2 with the kit's self-heating switched on, and the
  release-2 figures come from a copy of it with selft=0 on every npn13G2, because the
  self-heating stalled the start-up transient at tt. At about 20 nA and 0.56 V the heating of
  each device is well below 1 mK.
- sigma/mean of VREF after trim is 0.306 to 0.314 % at the three corners (release 1, 300
  samples) and 0.293 to 0.302 % on the final drawing of release 2 (300 samples, commit
  49e0b47), just above the design plan's budget of 0.3 % at two corners. VREF2 misses two
  budgets of the plan over the same 300 samples: its spread after trim is 0.58 to 0.59 %
  against 0.5 %, and its box TC after trim reaches 31.5 ppm/°C on one sample at ff_hot against
  30 ppm/°C. In a brown-out VREF2 rises up to 2.7 % and VREF up to 3.2 % against the plan's
  2 %, and after a drop-out at ss_cold VREF2 is 1.01 % off 0.5 ms after the return against the
  plan's 1 %. The specification's limits and the project's rows are met in each case.
- Only the three corners above and the three crossings of the crossing record were simulated.
  The crossing record (slow and cold with best-case passives and HBT; fast and hot at 3.0 V
  with worst-case and with best-case passives and HBT) meets every row of both outputs at
  every crossing on the extracted layout with the tap, and so does its brown-out to 1.5 V.

## Layout

![nair_core layout](layout.png)

The macro measures 151.10 by 264.42 um (39,954 um2), as `make layout` reports for the GDS drawn
by layout/nair_core.py. Each self-cascode cell is drawn as A B B A between dummies, the ISQ
pair and both followers' mirror loads are cross quads, every mirror leg of two or more units is
centred on the unit array, and the eight npn13G2 sit in one row between dummies. The tap's
divider pair, its replica pair and its self-cascode cell are common-centroid between dummies,
and the replica and the leg of the tap are crossed about the middle of their own pair of unit
rows. Both MIM filters of the outputs lie over MOS rows, never over the npn array. The tap's
high-impedance nets vtap and g1 take the last two Metal4 columns of the bank at the left edge,
with AVSS columns in their first places, away from the start-up's nets. g1's track beside the
supply-borne nets of the tap's units runs above an AVSS shield track, and an AVSS column stands
between the columns of vraw and the start-up's arm. Every pin is the top of its own Metal4
column at the top edge (section Pins), and the obstructions of the LEF cover the rest of the
outline on every metal. The layout configuration `signoff run signoff/nair_core.toml` passed
the kit's DRC, LVS, extraction and signoff's lef check on the working copy that became commit
bc50bde, which drew the pins.

## Sources

| Name | Run | Netlist |
|---|---|---|
| release run | `signoff run signoff/nair.toml --release` at commit 95c3f93, quoted below (release 1, without the tap) | extracted, sha256 d6a03473561c |
| release-2 run | `signoff run signoff/nair.toml` on the tree of commit 66089b7 (with the tap), SIGNOFF PASS | extracted with selft=0 on every npn13G2 (`make netlist`) |
| mismatch record | Trim over mismatch, `make mismatch` at commit 337a197, 300 samples a corner (release 1; the record as it stood at that commit) | extracted, sha256 d6a03473561c |
| release-2 mismatch record | Trim over mismatch, `make mismatch` at commit 6a820db, 300 samples a corner, both outputs | extracted with selft=0 on every npn13G2, sha256 2a407a457609 |
| output drive record | Output drive, `make drive` at commit 93ce5a5 | extracted, sha256 d6a03473561c |
| output noise record | Output noise, `make noise` at commit f2f9ebb | extracted, sha256 d6a03473561c |
| trim tolerance record | Trim at the tester's accuracy, `make trim-tolerance` at commit 93ce5a5 | extracted, sha256 d6a03473561c |
| characterisation record | nair characterisation, `make characterize` and `make plots` at commit 5a2a42d | extracted, circuits sha256 b052bd47e8a4 |
| figures | `make plots` at commit 93ce5a5 | extracted, sha256 d6a03473561c |
| crossing record | Crossings of the specification's ranges, `make crossings` at commit 49e0b47 (with the supply-event changes) | extracted with selft=0 on every npn13G2, sha256 c41f815f5469 |
| release-2 supply-event run | `signoff run signoff/nair.toml` on the tree of commit 49e0b47 | extracted with selft=0 on every npn13G2, sha256 c41f815f5469 |
| release-2 final mismatch record | Trim over mismatch, `make mismatch` at commit 49e0b47, 300 samples a corner, both outputs | extracted with selft=0 on every npn13G2 |

Every release-1 run simulated the same extracted netlist of the macro without the tap, except
the characterisation record, which names the circuits' digest that the others also share. The
release-2 run simulated the macro with the tap.

## Verification

The release-2 supply-event run, `signoff run signoff/nair.toml -j 2` on the tree of commit
49e0b47 with the specification's lock beside it, ended SIGNOFF PASS: lock 2 of 2, spec 72 of 72
rows in 2836 s, faults 6 of 6 in 1034 s. The `--release` run of release 2 has not been made;
the list of open items (signoff/pending) names what it would still find open.


The release run, `signoff run signoff/nair.toml --release` at commit 95c3f93, took 15 min
12 s on 8 cores. The work tree then also held the output drive and figure scripts of commit
13c7ab1, which no bench of the run reads. It printed:

```
signoff 1.6c: nair (models, ihp-sg13g2); logs in build/signoff/nair
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: nair is an analog voltage reference with no logic: its rows judge transistor-level benches and a Verilog-A model, not Liberty
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: nair is an analog voltage reference with no logic: its rows judge transistor-level benches and a Verilog-A model, not Liberty
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: nair is an analog voltage reference with no logic: its rows judge transistor-level benches and a Verilog-A model, not Liberty
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: nair is an analog voltage reference with no logic: its rows judge transistor-level benches and a Verilog-A model, not Liberty
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         25 of 25 items passed, 627 s
        note: idd: the specification states the supply current at 3.3 V, 27 °C and the typical process only
        note: stretch row tc_model, met: 16.4503 ppm/°C (at most 20) at ss_cold; 3 values from 15.506 to 16.45
        note: vref_typical: the main function is held at the typical corner alone by this row and at every corner by vref
        note: bench psrr: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
        note: bench ripple: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
        note: bench stability: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
        note: the project's own commands, whose figures are taken as printed: trim, model, pcas_start
N/A   goals        no [[goal]] has a bound
PASS  faults       4 of 4 items passed, 283 s
SIGNOFF PASS nair: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```
