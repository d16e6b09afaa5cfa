# nair voltage reference

nair is a resistorless voltage reference hard macro for IHP SG13G2 with two buffered outputs.
VREF gives about 1.06 V from a 3.0 to 3.6 V supply and holds a box TC of about 15 ppm/°C from
0 to 70 °C after a single production trim. VREF2 gives about 0.47 V for a 1.2 V core-domain ADC
and holds a box TC of about 20 ppm/°C on average, and at most 35 ppm/°C, after the same trim.
The macro draws 0.62 to 1.21 uA. It is made for the 3.3 V rail of an optical-link transceiver,
where VREF feeds the monitor ADC and the laser-bias DACs, so, with its trim pins held by a quiet
source, it rejects supply noise by 69 to 70 dB at 100 Hz and moves by 1.4 to 1.5 mV peak-to-peak
over the first 30 us of a 100 mV square wave at 25 MHz on AVDD (release run, extracted layout).

A diode-connected npn13G2 biased by a current proportional to the sheet specific current ISQ
gives the CTAT term. A stack of six self-cascode MOSFET cells adds the PTAT term, and a
five-transistor OTA in unity-gain follower buffers the sum to VREF. The tap divides the top of
the stack by n + 1 with a replica-biased MOS pair, adds one self-cascode step, and buffers the
result to VREF2. A 4-bit trim leg on pins adds npn bias current and so sets the TC of both
outputs. The technique follows the thesis "Single-Trimming Resistorless CMOS Sub-Bandgap
Voltage References for High Precision Applications" (V. F. de Lima, UFRGS, 2021), sections
3.2.1, 4.1, 4.2 and 4.4.

Every figure in this datasheet names the run that made it and says whether it comes from the
extracted layout or from the Verilog-A model. The runs are listed under Sources. Every run
simulated the macro as released, with the tap and the pins at the top edge, on the extracted
netlist that `make netlist` writes (signoff's extraction with selft=0 on every npn13G2, section
Caveats), except where a section names another. No figure here comes from silicon.

## Block diagram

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
input would clamp VREF2 through its protection diodes. VREF2 itself stays below 0.50 V in
every start-up, restart, ramp, drop-out and brown-out of the release run, far below the core
domain's 1.32 V.

The trim pins are gates and draw no DC current. You must hold each at AVSS or at AVDD, for
example from fuses or a register that is written once after power-up, because a pin left
between the rails puts a leg half on. A high pin tied to AVDD moves with the supply, and every
supply-rejection and disturbance figure of this datasheet was taken with the pins held by a quiet
source (section Supply rejection).

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply AVDD | 3.0 | 3.3 | 3.6 | V |
| Temperature | 0 | 27 | 70 | °C |
| Load capacitance on VREF | | 2 | | pF |
| Load capacitance on VREF2 | | 2 | | pF |
| DC load current from VREF (for 0.1 % of VREF) | | | 3.2 | nA |
| DC load current from VREF2 (for 0.1 % of VREF2) | | | 0.32 | nA |
| Core-domain supply, which VREF2 feeds | on whenever VREF2 is | | 1.32 | V |

The 2 pF loads are the only loads that the design is verified with. VREF_S must be tied to
VREF and VREF2_S to VREF2, and any DC current out of an output moves it (see Output). The
corners of every run in this datasheet are:

| Corner | MOS process | AVDD (V) | Temperature (°C) | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | typical | 3.3 | 27 | typical |
| ss_cold | slow | 3.0 | 0 | worst case |
| ff_hot | fast | 3.6 | 70 | best case |

A row swept over temperature runs from 0 to 70 °C at the corner's process and supply.

## Electrical characteristics

Min and max are the extremes over the three corners, and typ is the tt corner, unless the
conditions say otherwise. Mismatch figures are over 300 samples a corner (mismatch record).
Code 8 is the untrimmed part and "after trim" is the code that the production trim picks for
each part. For a level over mismatch, typ is the mean at tt, and min and max are the least and
greatest samples at any corner; a sigma/mean row gives the least, the tt and the greatest
corner figure. The supply-rejection and disturbance rows hold with the trim pins held by a quiet
source. Every row comes from the extracted layout.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF | code 8, no mismatch, at the corner's temperature | 1.0517 | 1.0599 | 1.0671 | V | release run |
| VREF at 27 °C, before trim | code 8, over mismatch | 1.0442 | 1.0599 | 1.0758 | V | mismatch record |
| VREF at 27 °C, after trim | trimmed code, over mismatch | 1.0475 | 1.0584 | 1.0684 | V | mismatch record |
| VREF spread at 27 °C, before trim | sigma/mean, code 8 | 0.268 | 0.272 | 0.276 | % | mismatch record |
| VREF spread at 27 °C, after trim | sigma/mean, trimmed code | 0.309 | 0.309 | 0.321 | % | mismatch record |
| Box TC before trim, mean | code 8, 0 to 70 °C | 16.32 | 16.32 | 30.07 | ppm/°C | mismatch record |
| Box TC before trim, sigma | code 8, 0 to 70 °C | 1.82 | 1.82 | 2.72 | ppm/°C | mismatch record |
| Box TC before trim, mean + 2 sigma | code 8, 0 to 70 °C | 19.95 | 19.95 | 35.52 | ppm/°C | mismatch record |
| Box TC after trim, mean | 0 to 70 °C | 14.44 | 14.44 | 14.62 | ppm/°C | mismatch record |
| Box TC after trim, sigma | 0 to 70 °C | 0.45 | 0.54 | 0.71 | ppm/°C | mismatch record |
| Box TC after trim, mean + 2 sigma | 0 to 70 °C | 15.42 | 15.51 | 16.04 | ppm/°C | mismatch record |
| Box TC after trim, largest sample | 0 to 70 °C, 300 samples |  | 15.64 | 16.17 | ppm/°C | mismatch record |
| Supply rejection | 100 Hz, code 8 | 68.8 | 70.4 | 70.4 | dB | release run |
| Supply rejection | 25 MHz, code 8 | 46.7 | 47.3 | 47.9 | dB | figures run |
| VREF disturbance | 100 mV pk-pk square on AVDD at 25 MHz, 0.5 ns edges, first 30 us | 1.42 | 1.45 | 1.51 | mV pk-pk | release run |
| VREF disturbance, settled | the same square held for 200 us, last 20 us | 0.685 | 0.740 | 0.804 | mV pk-pk | long ripple record |
| VREF shift under the square, settled | last 20 us of 200 us against before the square; 400 us at ss_cold | -0.671 | -0.326 | -0.232 | mV | long ripple record |
| Supply current | code 8 | 0.621 | 0.782 | 1.210 | uA | release run |
| Start-up time | within 1 % of final VREF after a 10 us supply ramp, ss_cold and ff_hot | 151 | | 266 | us | figures run |
| Start-up error | 1 ms after a 10 us supply ramp | | 6.1e-7 | 7.1e-5 | % | release run |
| Start-up overshoot | above the settled VREF | | 2.2e-6 | 0.078 | % | release run |
| Restart error | 1 ms after AVDD returns from 1 ms at 0 V | 1.1e-6 | 2.6e-6 | 1.8e-4 | % | release run |
| Follower phase margin | 2 pF load | 85.1 | 85.3 | 85.4 | ° | release run |
| Follower DC loop gain | tt, 2 pF load | | 64.2 | | dB | figures run |
| Follower unity-gain frequency | tt, 2 pF load | | 58.4 | | kHz | figures run |
| Output resistance | code 8, DC | 281 | 303 | 331 | kOhm | output drive record |
| DC load that moves VREF by 0.1 % | code 8, sourced or sunk | 3.22 | 3.50 | 3.74 | nA | output drive record |
| Trim range of VREF at 27 °C | code 0 to code 15, tt, no mismatch | | 38.3 | | mV | trim tolerance record |
| Output noise density | 1 kHz, code 8 | 869 | 869 | 878 | nV/sqrt(Hz) | output noise record |
| Output noise, 0.1 to 10 Hz | code 8, peak-to-peak as 6.6 x rms | 150 | 152 | 156 | uV pk-pk | output noise record |
| Output noise, 10 Hz to 100 kHz | code 8, rms | 104 | 110 | 116 | uV rms | output noise record |
| Area | 151.10 by 264.42 um | | 39,954 | | um2 | `make layout` |

The box TC is (max - min) / (mean x 70 °C) of VREF on a 5 °C grid from 0 to 70 °C for the
transistor runs. Where min and typ coincide, the least value over the corners is the tt one.
The spread after trim is slightly larger than before it, because each code also moves VREF
(by 1.4 to 5.2 mV a code at tt, trim tolerance record) and the trim picks the code for the TC, not for the level.

## Second output (VREF2)

VREF2 is vraw, the flat top of the PTAT stack, divided by n + 1 and raised by one self-cascode
step, and its follower drives it. It takes about 0.44 of every trim step that VREF takes, so the
code that the production trim picks for VREF also flattens VREF2 (design notes, Trim
authority). The production trim reads VREF alone; "after trim" below is VREF2 at the code that
VREF was given. The conditions and the reading of min, typ and max are those of Electrical
characteristics, and every row comes from the extracted layout.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF2 | code 8, no mismatch, at the corner's temperature | 0.4699 | 0.4702 | 0.4702 | V | release run |
| VREF2 at 27 °C, before trim | code 8, over mismatch | 0.4626 | 0.4702 | 0.4778 | V | mismatch record |
| VREF2 at 27 °C, after trim | VREF's trimmed code, over mismatch | 0.4588 | 0.4695 | 0.4793 | V | mismatch record |
| VREF2 spread at 27 °C, before trim | sigma/mean, code 8 | 0.545 | 0.554 | 0.556 | % | mismatch record |
| VREF2 spread at 27 °C, after trim | sigma/mean, VREF's trimmed code | 0.569 | 0.573 | 0.593 | % | mismatch record |
| Box TC before trim, mean | code 8, 0 to 70 °C | 22.58 | 22.58 | 28.38 | ppm/°C | mismatch record |
| Box TC before trim, sigma | code 8, 0 to 70 °C | 3.43 | 3.67 | 3.67 | ppm/°C | mismatch record |
| Box TC before trim, mean + 2 sigma | code 8, 0 to 70 °C | 29.92 | 29.92 | 35.67 | ppm/°C | mismatch record |
| Box TC after trim, mean | VREF's trimmed code, 0 to 70 °C | 17.91 | 20.36 | 24.19 | ppm/°C | mismatch record |
| Box TC after trim, sigma | VREF's trimmed code, 0 to 70 °C | 2.37 | 2.56 | 2.77 | ppm/°C | mismatch record |
| Box TC after trim, mean + 2 sigma | VREF's trimmed code, 0 to 70 °C | 23.45 | 25.48 | 28.94 | ppm/°C | mismatch record |
| Box TC after trim, largest sample | VREF's trimmed code, 0 to 70 °C, 300 samples |  | 30.66 | 34.46 | ppm/°C | mismatch record |
| Supply rejection | 100 Hz, code 8 | 60.8 | 65.7 | 65.7 | dB | release run |
| Supply rejection | 25 MHz, code 8 | 59.4 | 59.8 | 60.2 | dB | figures run |
| VREF2 disturbance | 100 mV pk-pk square on AVDD at 25 MHz, 0.5 ns edges, first 30 us | 0.472 | 0.685 | 0.999 | mV pk-pk | release run |
| VREF2 disturbance, settled | the same square held for 200 us, last 20 us | 0.519 | 0.519 | 0.557 | mV pk-pk | long ripple record |
| VREF2 shift under the square, settled | last 20 us of 200 us against before the square; 400 us at ss_cold | -0.238 | +0.152 | +0.230 | mV | long ripple record |
| Output noise density | 1 kHz, code 8 | 550 | 712 | 1530 | nV/sqrt(Hz) | output noise record |
| Output noise, 0.1 to 10 Hz | code 8, peak-to-peak as 6.6 x rms | 139 | 139 | 142 | uV pk-pk | output noise record |
| Output noise, 10 Hz to 100 kHz | code 8, rms | 85 | 106 | 124 | uV rms | output noise record |
| Output resistance | code 8, DC | 1245 | 1350 | 1485 | kOhm | output drive record |
| DC load that moves VREF2 by 0.1 % | code 8, sourced or sunk | 0.32 | 0.35 | 0.38 | nA | output drive record |
| Start-up error | 1 ms after a 10 us supply ramp | | 7.7e-7 | 7.3e-5 | % | release run |
| Start-up error | 0.5 ms after a 10 us supply ramp | | 9.6e-7 | 0.60 | % | release run |
| Start-up error | 1 ms after a 1 us supply ramp | | 6.1e-6 | 6.1e-5 | % | release run |
| Start-up overshoot | above the settled VREF2 | | 2.5e-6 | 5.5e-6 | % | release run |
| Restart error | 1 ms after AVDD returns from 1 ms at 0 V | | 3.0e-6 | 1.8e-4 | % | release run |
| Highest VREF2 | every start-up, restart, ramp, drop-out and brown-out bench | | 0.4855 | 0.4855 | V | release run |
| Tap follower phase margin | 2 pF load | 85.2 | 85.2 | 86.0 | ° | release run |

VREF2's TC after trim is wider than VREF's, because the trim sets the code for VREF, and the
tap's divider, cell and follower add their own mismatch, which the code does not see. VREF2's
output resistance is about 4.5 times VREF's (1.35 against 0.30 MOhm at tt), and its level is
less than half of VREF's, so 0.1 % of VREF2 takes a tenth of the load that moves VREF by 0.1 %:
a load must take less than 0.3 nA of DC current from VREF2, or be buffered, or budget the shift
from the table in section Output. VREF2's
disturbance at 25 MHz is close to VREF's, although its filter is 2 pF rather than 6 pF. The
section Supply events gives both outputs after drop-outs, brown-outs and fast returns.

VREF2 never comes near the 1.32 V that the core domain may see: its highest value over every
start-up, restart, ramp, drop-out and brown-out of the release run is 0.486 V, at the return
from the brown-out to 1.8 V at tt. The core domain must be powered whenever VREF2 is (section Supply
connection).

## Temperature

![VREF and VREF2 of 30 mismatch samples before and after trim](vref_temperature.png)

The figure shows 30 mismatch samples at tt on the extracted layout, at code 8 and at the code
that the production trim gave each, for VREF and for VREF2. It was drawn by `make plots` at
commit 941ebac from `signoff sim -j 1 signoff/nair.toml trim --corner tt --samples 30`. After trim, VREF
is a parabola that peaks near 30 to 40 °C, so about 14 ppm/°C of box TC is curvature that no
code removes. The trim takes out the linear part, which varies from part to part. VREF2 follows the
same code with its own spread of slope, which the code does not see.

The box TC over 300 mismatch samples a corner, before trim at code 8 and after trim (mismatch
record, extracted), in ppm/°C:

| Corner | Output | Before trim, mean | Before trim, sigma | Before trim, mean + 2 sigma | After trim, mean | After trim, sigma | After trim, mean + 2 sigma | After trim, largest |
|---|---|---|---|---|---|---|---|---|
| tt | VREF | 16.32 | 1.82 | 19.95 | 14.44 | 0.54 | 15.51 | 15.64 |
| ss_cold | VREF | 30.07 | 2.72 | 35.52 | 14.62 | 0.71 | 16.04 | 16.17 |
| ff_hot | VREF | 19.78 | 2.22 | 24.23 | 14.51 | 0.45 | 15.42 | 15.49 |
| tt | VREF2 | 22.58 | 3.67 | 29.92 | 20.36 | 2.56 | 25.48 | 30.66 |
| ss_cold | VREF2 | 28.38 | 3.65 | 35.67 | 17.91 | 2.77 | 23.45 | 27.17 |
| ff_hot | VREF2 | 26.51 | 3.43 | 33.37 | 24.19 | 2.37 | 28.94 | 34.46 |

The codes that the trim gave the same samples:

| Corner | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | | | | 19 | 180 | 97 | 4 | | | |
| ss_cold | 2 | 149 | 145 | 4 | | | | | | |
| ff_hot | | | | | | 7 | 96 | 159 | 37 | 1 |

No sample needed code 0 to 2 or 13 to 15, so at least three codes of reach are left on each
side at every corner.

## Supply rejection

![Supply rejection of VREF and VREF2 against frequency](supply_rejection.png)

The figure was drawn by `make plots` (`python3 -m nair.plots` on the extracted netlist) at
commit 941ebac, whose circuits and layout are those of commit f7c8113, at code 8 with 2 pF on
each output, each corner at its own supply and temperature. TRIM3 was held high by a quiet source
at the supply's DC level, not tied to AVDD, and the other trim pins were at AVSS, in the figure's
sweep and in every supply-rejection and square-wave run of this section. A high pin tied to AVDD
can lower VREF's rejection at 100 Hz and raise the disturbance and the lasting shift under the
square wave, and that connection was not part of these runs. The 100 Hz columns below come from
the release run's psrr bench, the 25 MHz columns from the figure's sweep.

| Corner | VREF, 100 Hz (dB) | VREF, 25 MHz (dB) | VREF2, 100 Hz (dB) | VREF2, 25 MHz (dB) |
|---|---|---|---|---|
| tt | 70.4 | 47.3 | 65.7 | 59.8 |
| ss_cold | 69.7 | 47.9 | 61.6 | 60.2 |
| ff_hot | 68.8 | 46.7 | 60.8 | 59.4 |

VREF's rejection falls to a minimum of about 32 dB between 10 and 30 kHz and levels off at 47 to
48 dB above 1 MHz. VREF2's falls to about 34 to 39 dB between 5 and 20 kHz, rises through a
narrow peak between 30 and 100 kHz, and levels off at 59 to 60 dB above 1 MHz. The figure's
sweep reads 69.3 to 70.3 dB for VREF and 60.9 to 65.7 dB for VREF2 at 100 Hz, within 0.6 dB of
the release run's psrr bench at the same corner. At 25 MHz both outputs reject 4 to 14 dB more
than before the followers' tails were moved off the tracks that follow the supply (43 to 44 dB
for VREF and 46 to 47 dB for VREF2 at commit 6eaa1e6).

Under a 100 mV peak-to-peak square wave at 25 MHz with 0.5 ns edges, VREF moves by 1.42 to
1.51 mV peak-to-peak and VREF2 by 0.47 to 1.00 mV over the first 30 us (release run). The long
ripple record, taken with the released start-up at commit 6eaa1e6, holds the square wave for 200 us at every corner and crossing:

| Corner | VREF shift (mV) | VREF ripple (mV pk-pk) | VREF2 shift (mV) | VREF2 still moving, last 20 us against the 20 us before (mV) | VREF2 ripple (mV pk-pk) |
|---|---|---|---|---|---|
| tt | -0.326 | 0.740 | +0.152 | +0.000 | 0.519 |
| ss_cold | -0.436 | 0.685 | -0.494 | -0.047 | 0.521 |
| ff_hot | -0.232 | 0.804 | +0.230 | +0.000 | 0.557 |
| ss_cold_bcs | -0.402 | 0.801 | -0.532 | -0.064 | 0.589 |
| ff_low_hot_wcs | -0.254 | 0.692 | +0.158 | -0.000 | 0.502 |
| ff_low_hot_bcs | -0.228 | 0.807 | +0.219 | +0.000 | 0.558 |

The shift is the mean over the last 20 us of 200 us of square wave against the mean before it
starts, and the ripple is the peak-to-peak over those last 20 us (long ripple record, `make
ripple-record` at commit 6eaa1e6, extracted, on the layout before the followers' tails were
moved). VREF has settled at every corner and crossing there: its mean moves by at most 0.005 mV
between the last two 20 us windows. VREF2 had not settled at the slow and cold corners after
200 us. On the final layout, 400 us of the square wave at those two corners (doc/ripple_settled.md,
`python3 -m nair.ripple_record --square-us 400 --corners ss_cold,ss_cold_bcs`, extracted, runs
from commit f7c8113 to 922543d, which changed documents and records alone, so the record marks
them failed for that change) give:

| Corner | VREF shift (mV) | VREF ripple (mV pk-pk) | VREF2 shift (mV) | VREF2 still moving, last 20 us against the 20 us before (mV) | VREF2 ripple (mV pk-pk) |
|---|---|---|---|---|---|
| ss_cold | -0.671 | 0.434 | -0.238 | +0.000 | 0.107 |
| ss_cold_bcs | -0.678 | 0.508 | -0.262 | -0.000 | 0.120 |

Both outputs have settled there, within 0.002 mV between the last two windows. The record's
opening sentence, printed before its generator named the corners that ran, says that its runs
cover every corner; they cover the two in its table.

## Start-up

![AVDD, VREF and VREF2 during a 10 us supply ramp](startup.png)

The figure shows the first 100 us of the start-up bench at ss_cold and ff_hot (`make plots` at
commit 941ebac, extracted, the circuits and layout of commit f7c8113). VREF shows the start-up
circuit's kick between about 6 and 12 us, while AVDD is still ramping and just after, and then
rises with the core. VREF is within 1 % of its final value from 266 us on at ss_cold (after an
overshoot of 0.078 % at 372 us) and from 151 us on at ff_hot, and VREF2, which the right-hand
panel shows over 1.2 ms, from 488 us on at ss_cold and from 156 us on at ff_hot. After 1 ms the
error of either output is below 1e-4 % at every corner (release run).

The reference also restarts after AVDD drops to 0 V for 1 ms, with its supply current back
within 2 % of the value before the dip. It also starts when the cascode gate line is held at
AVDD and then let go (release run, rows restart and pcas_start).

The start-up circuit is level-sensitive. It stays armed while the cascoded core carries no
current, whatever the supply did before, and it disarms only once a copy of a cascoded branch's
current beats the start-up's own leak chain. After the disarm it draws the chain's current
alone, at most 13.75 nA (ff_hot). So nair starts from slow ramps too: from a 3 ms ramp both
outputs are within 1e-5 % of their final values 1 ms after the ramp ends, at every corner
(release run, rows slowramp_error and slowramp_error2). It also starts from a dead core. When
the start-up is held off through the power-up and then let go, the leak chain re-arms it within
about 0.7 ms at ss_cold, and both outputs are within 1 % from 1.5 ms after the release, the
budget that the dead-state bench holds at every corner (release run, rows dead_start_error and
dead_start_error2).

The ramp record (`make ramp-record`, doc/ramp_record.md, extracted layout of commit f7c8113)
ramps AVDD from 0 V in 100 ns, 1 us, 10 us, 100 us, 1 ms, 10 ms and 100 ms at codes 0, 8 and 15,
at every corner and crossing. Every one of the 126 starts leaves both outputs within 0.002 % of
their final values 1 ms after the ramp ends, with overshoots of at most 0.24 % (VREF and VREF2)
and VREF2 never above 0.484 V. 0.5 ms after the ramp VREF is within 0.012 % everywhere, while
VREF2 at code 0 at ss_cold and ss_cold_bcs is still up to 2.4 % off after ramps of 100 us and
faster, because it comes up from below at the tap leg's current into vtap's hold-down.

## Supply events

The 3.3 V rail of a transceiver drops out, returns within microseconds and sags in brown-outs.
nair returns from each of these events to its level without rising more than a few percent
above the level that it held before, and VREF2 stays far below the 1.32 V that the core-domain
ADC may see. While the start-up is armed it clears the stack top and the tap, so every return
is a fresh start, and it kicks the PMOS gate line only once the cascode line is down.

The table gives the worst figure of each event at each corner (release run, extracted). An
overshoot is the highest level after the event above the level held before it, and for a start
from 0 V above the settled level. The drop-out bench takes the supply to 0 V with 1 us edges for
20 us, 200 us and 1 ms. The brown-out bench dips it for 200 us to 1.5 V, to 1.2 V, where the ISQ
loop has collapsed at every corner, and to 1.8 V and 2.1 V, the depths that lift the outputs
most. The dead-state bench holds the start-up's arm at AVSS through the power-up and then lets
it go.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Drop-out, VREF overshoot (%) | < 0.001 | 0.0775 | < 0.001 |
| Drop-out, VREF2 overshoot (%) | < 0.001 | < 0.001 | < 0.001 |
| Drop-out, VREF error 1 ms after the last return (%) | < 0.001 | < 0.001 | < 0.001 |
| Drop-out, VREF2 error 1 ms after the last return (%) | < 0.001 | < 0.001 | < 0.001 |
| Drop-out, VREF2 error 0.5 ms after a return, worst of three (%) | < 0.001 | 0.644 | < 0.001 |
| Drop-out, highest VREF2 (V) | 0.4702 | 0.4701 | 0.4699 |
| Brown-out to 1.5 V and 1.2 V, VREF overshoot (%) | 0.143 | 0.0702 | 0.823 |
| Brown-out to 1.5 V and 1.2 V, VREF2 overshoot (%) | 0.0279 | < 0.001 | 0.522 |
| Brown-out to 1.8 V and 2.1 V, VREF overshoot (%) | 2.58 | 1.65 | 2.32 |
| Brown-out to 1.8 V and 2.1 V, VREF2 overshoot (%) | 3.26 | 3.11 | 2.09 |
| Brown-out, VREF error 1 ms after the last return (%) | < 0.001 | < 0.001 | < 0.001 |
| Brown-out, VREF2 error 1 ms after the last return (%) | < 0.001 | < 0.001 | < 0.001 |
| Brown-out, highest VREF2 (V) | 0.4855 | 0.4847 | 0.4797 |
| 10 us ramp, VREF overshoot (%) | < 0.001 | 0.0777 | < 0.001 |
| 10 us ramp, VREF2 overshoot (%) | < 0.001 | < 0.001 | < 0.001 |
| 10 us ramp, VREF2 error at 0.5 ms (%) | < 0.001 | 0.596 | < 0.001 |
| 1 us ramp, VREF overshoot (%) | < 0.001 | 0.0783 | < 0.001 |
| 1 us ramp, VREF2 overshoot (%) | < 0.001 | < 0.001 | < 0.001 |
| 1 us ramp, VREF2 error at 0.5 ms (%) | < 0.001 | 0.694 | < 0.001 |
| 3 ms ramp, VREF overshoot (%) | 0.0575 | 0.127 | 0.0519 |
| 3 ms ramp, VREF2 overshoot (%) | 0.0705 | 0.247 | 0.0489 |
| 3 ms ramp, VREF and VREF2 errors at 0.5 ms (%) | < 0.001 and < 0.001 | < 0.001 and < 0.001 | < 0.001 and < 0.001 |
| 3 ms ramp, VREF and VREF2 errors at 1 ms (%) | < 0.001 and < 0.001 | < 0.001 and < 0.001 | < 0.001 and < 0.001 |
| Start-up's current after the disarm (nA) | 3.41 | 0.205 | 13.8 |
| Restart after 1 ms at 0 V, VREF overshoot (%) | 0.142 | 0.194 | 0.138 |
| Restart, VREF2 overshoot (%) | 0.209 | < 0.001 | 0.146 |
| Start from pcas held at AVDD, VREF overshoot (%) | < 0.001 | 0.0775 | < 0.001 |
| Start from pcas held at AVDD, VREF2 overshoot (%) | < 0.001 | < 0.001 | < 0.001 |
| Dead state before the release: AVDD - pgate, AVDD - pcas, kick node (V) | 0.170, 0.441, 0.136 | 0.150, 0.407, 0.102 | 0.175, 0.372, 0.210 |
| Start from the dead state, VREF and VREF2 errors from 1.5 ms after the release (%) | < 0.001 and < 0.001 | < 0.001 and 0.00245 | < 0.001 and < 0.001 |
| Start from the dead state, VREF and VREF2 overshoot (%) | < 0.001 and < 0.001 | 0.0778 and < 0.001 | < 0.001 and < 0.001 |

The benches ramp the supply in 1 us, 10 us and 3 ms from 0 V, and the restart bench returns it
over 1 ms. Ramps from 100 ns to 100 ms are in the ramp record (section Start-up).

The worst brown-out is a shallow one. A dip to 1.5 V or 1.2 V lifts VREF by at most 0.82 % and
VREF2 by 0.52 % (ff_hot), but a dip to 1.8 V or 2.1 V, through which the core keeps running,
lifts VREF by up to 2.58 % and VREF2 by up to 3.26 % (tt, 1.8 V) for some tens of microseconds
after the supply returns. The brown-out depth sweep of the ramp record (extracted layout of
commit f7c8113) dips AVDD once to each depth from 0 V to 2.7 V at every corner and crossing:

| Corner | Depth that lifts VREF most | Depth that lifts VREF2 most |
|---|---|---|
| tt | 1.8 V (2.58 %) | 1.8 V (3.26 %) |
| ss_cold | 2.1 V (1.64 %) | 2.1 V (3.10 %) |
| ff_hot | 2.1 V (2.31 %) | 2.1 V (2.08 %) |
| ss_cold_bcs | 2.1 V (1.80 %) | 2.1 V (3.32 %) |
| ff_low_hot_wcs | 1.8 V (2.02 %) | 1.8 V (1.81 %) |
| ff_low_hot_bcs | 1.8 V (2.21 %) | 1.8 V (2.00 %) |

Dips to 1.2 V and below lift neither output by more than 0.08 %, because the start-up re-arms
on the return and clears the stack top. Every figure is within the project's 5 %, and the plan's
2 % is missed after the dips from 1.8 V to 2.4 V. What lifts the outputs is the drawn wiring's
coupling of the return edge into the followers' tails and the stack's gates, which the layout
now keeps beside quiet nets (design failure note "Shallow brown-outs lift VREF2"). During a dip
the outputs are not regulated. A system that must hold the laser bias through a brown-out
should gate the DACs on a supply monitor, as it would for any reference.

At the three crossings of the crossing record (doc/crossings.md) every start-up, restart,
drop-out, brown-out, slow-ramp and dead-state row of both outputs is met, and VREF2 rises at most
3.33 % after the shallow dips (ss_cold_bcs).

## Noise

![Output noise density of VREF and VREF2 at code 8](output_noise.png)

The output noise comes from one ngspice noise analysis of each output a corner on the extracted
layout, at code 8 with 2 pF on each output and a noiseless supply (output noise record, `make
noise` at commit 941ebac). VREF's density is flat at about 0.87 uV/sqrt(Hz) from a few hundred
Hz to about 10 kHz and falls above that, and MOS flicker noise sets it below about 100 Hz.

| Corner | Output | 10 Hz (nV/sqrt(Hz)) | 1 kHz (nV/sqrt(Hz)) | 100 kHz (nV/sqrt(Hz)) | 0.1 to 10 Hz (uV pk-pk) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|---|---|
| tt | VREF | 3122 | 869 | 84.6 | 152 | 110 |
| ss_cold | VREF | 3085 | 878 | 72.1 | 150 | 104 |
| ff_hot | VREF | 3203 | 875 | 101.9 | 156 | 116 |
| tt | VREF2 | 2852 | 712 | 88.0 | 139 | 106 |
| ss_cold | VREF2 | 3168 | 1530 | 68.2 | 142 | 124 |
| ff_hot | VREF2 | 2845 | 550 | 106.2 | 140 | 85 |

The MOS devices give nearly all of it. Their thermal noise sets the wideband figure and their
flicker noise the 0.1 to 10 Hz figure, and the npn13G2 adds at most 6.7 uV rms to VREF from
10 Hz to 100 kHz. VREF2's density at 1 kHz differs most between the corners (0.55 to 1.5
uV/sqrt(Hz)); the record gives its sources device class by device class. A converter that takes
VREF over a bandwidth of 100 kHz sees about 110 uV rms of it. Noise on AVDD adds to these
figures through the supply rejection.

## Output

![Loop gain of VREF's follower at tt](loop_gain.png)

The figure shows the loop gain of VREF's follower at tt, with 64.2 dB at DC, a unity-gain
frequency of 58.4 kHz and a phase margin of 85.3° with the 2 pF load (`make plots` at commit
941ebac, extracted). The phase margin at every corner is 85.1 to 85.4° for VREF's follower and
85.2 to 86.0° for the tap follower (release run).

A DC current into or out of an output moves it by that current times the follower's
closed-loop output resistance, and no other figure in this datasheet includes it (output drive
record, `make drive` at commit 941ebac, extracted, code 8, each output loaded while the other
is unloaded):

| Corner | Output | Unloaded (V) | Output resistance (kOhm) | Load for 0.1 % (nA) |
|---|---|---|---|---|
| tt | VREF | 1.05994 | 303 | 3.50 |
| ss_cold | VREF | 1.06707 | 331 | 3.22 |
| ff_hot | VREF | 1.05170 | 281 | 3.74 |
| tt | VREF2 | 0.47023 | 1350 | 0.35 |
| ss_cold | VREF2 | 0.47007 | 1485 | 0.32 |
| ff_hot | VREF2 | 0.46987 | 1245 | 0.38 |

Source and sink are the same to within the sweep's resolution. If your load draws DC current,
for example the reference input of a switched-capacitor converter, you must buffer the output
or budget the shift from this table. The unloaded levels agree with the release run's at every
corner.

## Trim

Every part is trimmed once, at the tester, through the four trim pins. The procedure reads
the untrimmed part at two temperatures and picks the code from the difference.

1. Apply code 8 (TRIM3 high, TRIM2 to TRIM0 low) and AVDD = 3.3 V, with 2 pF on VREF.
2. Read VREF at 27 °C and at 70 °C, and form d = V(70 °C) - V(27 °C) in mV.
3. Pick the code, from 0 to 15, whose predicted difference
   d + 4.068 mV x ln((code + 5.3) / 13.3) lies nearest to -0.957 mV.
4. Hold the trim pins at that code for the life of the part. A reading that asks for more
   than half a code past 0 or 15 gets the end code, and the part is reported as clipped.

The same map as a table, printed by `python3 -m nair.trim --codes` at commit 6eaa1e6: a part
gets the code whose row holds its d, from the first value up to below the second.

| Code | d from (mV) | d below (mV) |
|---|---|---|
| 0 | +2.434 |  |
| 1 | +1.783 | +2.434 |
| 2 | +1.222 | +1.783 |
| 3 | +0.730 | +1.222 |
| 4 | +0.291 | +0.730 |
| 5 | -0.106 | +0.291 |
| 6 | -0.467 | -0.106 |
| 7 | -0.798 | -0.467 |
| 8 | -1.104 | -0.798 |
| 9 | -1.389 | -1.104 |
| 10 | -1.656 | -1.389 |
| 11 | -1.906 | -1.656 |
| 12 | -2.141 | -1.906 |
| 13 | -2.363 | -2.141 |
| 14 | -2.574 | -2.363 |
| 15 |  | -2.574 |

A reading above +3.189 mV or below -2.776 mV is clipped. The nominal part reads -0.712 mV at
tt and gets code 7.

The map's constants were fitted to every code at tt without mismatch, on the extracted layout,
by the characterisation of the trim tolerance record. The target of -0.957 mV is not zero,
because a level box on the parabola of VREF needs a slightly falling d. Each code adds the same
npn current to a growing total, so the step of d shrinks from 0.701 mV (code 0 to 1) to 0.205
mV (code 14 to 15), and the code also moves VREF at 27 °C from 1.0334 V at code 0 to 1.0717 V
at code 15 at tt.

The tester must read d within ±0.1 mV and hold the part within ±1 °C of both set points. At
code 8, VREF moves by +18.2 uV/°C at 27 °C and -49.7 uV/°C at 70 °C, so the worst sum of both
errors is 0.168 mV, 82 % of the least step of d (0.206 mV), and no part moves by more than one
code. The trim tolerance record (`python3 -m nair.trim_tolerance`, as `make trim-tolerance` runs
it, at commit f508221, extracted layout of commit f7c8113) ran the
trim of the same 30 samples at tt with each error applied in each direction:

| Tester error | Codes moved (of 30) | Box TC after trim, mean + 2 sigma (ppm/°C) |
|---|---|---|
| none | 0 | 15.26 |
| d read 0.1 mV high | 12 | 17.26 |
| d read 0.1 mV low | 4 | 16.03 |
| part 1 °C warm at both set points | 2 | 15.56 |
| part 1 °C cold at both set points | 7 | 16.46 |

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
.model nair_tt nair tnom=27 xti=2.3 nf=1.024866132 eg=0.9199924516 log_ratio=18.58880361
+ m=-2.758766076 w=4.742111941 vptat0=0.5127854273 ptat_tc=-5.217939588e-05
+ ptat_offset=-0.02037183185 ptat_vbe=0.01347202574 vos0=-0.0002298815825
+ vos_tc=-7.410832277e-07 vnom=3.3 line=4.134349576e-05 fz1=10.55343373 fz2=89270.56129
+ fp1=15243.22801 fp2=15243.22785 rout=303262.395 cff=1.564907109e-14 idd=7.822001836e-07
+ tap_div=0.4538023555 tap_div_tc=-3.175972238e-05 tap_step0=0.005751253018
+ tap_curve=-7.248681634e-08 tap_offset=-0.01672646009 tap_vos0=9.917586005e-05
+ tap_vos_tc=-4.792644643e-07 tap_line=0.0004781554651 tap_fz1=170.530407
+ tap_fz2=257003.3105 tap_fp1=35745.94742 tap_fp2=11060.53238 tap_rout=1380633.346
+ tap_cff=1.195301497e-14
vsupply avdd 0 dc 3.3
nref avdd 0 vref vref vref2 vref2 avdd avdd avdd 0 nair_tt
cload vref 0 2p
cload2 vref2 0 2p
.control
op
print v(vref) v(vref2)
.endc
.end
```

The instance above is at code 7 (TRIM0 to TRIM2 high), the code that the production trim gives
the nominal part at tt, with 2 pF on each output, and its card is the one that the release
run's model bench fitted at tt. Run with ngspice-45 on the model built by `make model` at commit
6eaa1e6, this deck printed v(vref) = 1.057750 V and v(vref2) = 0.4692375 V. The same bench's
sweep of the extracted transistors at code 7 read 1.0577510 V and 0.4692293 V at 27 °C. The
cards of the three corners were fitted by the runs named under Accuracy of the model:

| Parameter | tt | ss_cold | ff_hot | Meaning |
|---|---|---|---|---|
| nf | 1.024866132 | 1.02491663 | 1.024829457 | emission coefficient of V_BE |
| eg | 0.9199924516 | 0.9198988443 | 0.9181650256 | effective band gap (V) |
| log_ratio | 18.58880361 | 18.83978264 | 18.41127267 | ln of unit current over saturation current at tnom |
| m | -2.758766076 | -2.747929553 | -2.838225631 | temperature exponent of the unit current |
| w | 4.742111941 | 4.750865766 | 4.739890806 | main leg in trim units |
| vptat0 | 0.5127854273 | 0.5125307686 | 0.5130737151 | PTAT voltage at tnom (V) |
| ptat_tc | -5.217939588e-05 | -4.964197846e-05 | -5.493287123e-05 | second-order term of the PTAT voltage (1/K) |
| ptat_offset | -0.02037183185 | -0.01848045806 | -0.02223430871 | constant part of the PTAT voltage (V) |
| ptat_vbe | 0.01347202574 | 0.01418575584 | 0.0127451637 | share of V_BE in the PTAT voltage |
| vos0 | -0.0002298815825 | -0.0002017250594 | -0.0002635479948 | follower offset at tnom (V) |
| vos_tc | -7.410832277e-07 | -7.028850179e-07 | -8.095567902e-07 | follower offset drift (V/K) |
| vnom | 3.3 | 3 | 3.6 | supply at which the DC fit was made (V) |
| line | 4.134349576e-05 | 3.215543857e-06 | 0.0001990207556 | DC gain from AVDD to VREF |
| fz1 | 10.55343373 | 0.7327022262 | 57.96233774 | first zero of VREF's supply path (Hz) |
| fz2 | 89270.56129 | 79264.17578 | 78297.82155 | second zero (Hz) |
| fp1 | 15243.22801 | 13000.09931 | 16365.06592 | first pole (Hz) |
| fp2 | 15243.22785 | 13000.10188 | 16365.08835 | second pole (Hz) |
| rout | 303262.395 | 331649.9875 | 279573.9425 | output resistance of VREF (ohm) |
| cff | 1.564907109e-14 | 1.456670782e-14 | 1.67655821e-14 | capacitance from AVDD to VREF (F) |
| idd | 7.822001836e-07 | 6.208526265e-07 | 1.220618365e-06 | supply current (A) |
| tap_div | 0.4538023555 | 0.4494112354 | 0.4554929894 | share of vraw in the tap at tnom |
| tap_div_tc | -3.175972238e-05 | 6.666028814e-05 | -0.000232058177 | drift of that share (1/K) |
| tap_step0 | 0.005751253018 | -0.01006411064 | 0.03470625498 | PTAT term of the tap at tnom (V) |
| tap_curve | -7.248681634e-08 | -2.547622015e-08 | -1.874144276e-07 | second-order term of the tap (V/K²) |
| tap_offset | -0.01672646009 | 0.000335303427 | -0.04388379126 | constant part of the tap (V) |
| tap_vos0 | 9.917586005e-05 | 0.0001319488182 | 6.132282769e-05 | tap follower offset at tnom (V) |
| tap_vos_tc | -4.792644643e-07 | -4.081941129e-07 | -5.637464562e-07 | tap follower offset drift (V/K) |
| tap_line | 0.0004781554651 | 0.0003511102483 | 0.0008872335886 | DC gain from AVDD to VREF2 |
| tap_fz1 | 170.530407 | 26.76656523 | 518.0205469 | first zero of VREF2's supply path (Hz) |
| tap_fz2 | 257003.3105 | 298499.9527 | 27620.86348 | second zero (Hz) |
| tap_fp1 | 35745.94742 | 3839.897584 | 12863.83068 | first pole (Hz) |
| tap_fp2 | 11060.53238 | 3839.88599 | 12863.86357 | second pole (Hz) |
| tap_rout | 1380633.346 | 1535849.725 | 1254569.772 | output resistance of VREF2 (ohm) |
| tap_cff | 1.195301497e-14 | 1.305531522e-14 | 1.239649271e-14 | capacitance from AVDD to VREF2 (F) |

The instance parameters area, e_main, e_bit0 to e_bit3, d_ptat and offset describe one
mismatched part (npn area, relative errors of the main and bit legs, PTAT error in thermal
voltages, follower offset in V). They are zero for the nominal part. VREF2 takes the errors of
the stack through vraw, and offset moves VREF alone.

### Accuracy of the model

At the code that the production trim picks for the nominal part, the model stays within
0.020 mV of the extracted transistors in VREF and within 0.026 mV in VREF2 from 0 to 70 °C at
every corner, against the specification's 2 mV for each (rows model_agreement and
model_agreement2). The figures are those of the model bench in the release run (section
Verification), on the extracted layout of `make netlist` at commit 6eaa1e6. The largest
difference over every fitted sweep also covers every code and both supply ends.

| Corner | Trimmed code | Output | Largest difference at that code (mV) | Largest difference over every fitted sweep (mV) | Supply rejection at 100 Hz, transistors / model (dB) |
|---|---|---|---|---|---|
| tt | 7 | VREF | 0.020 | 0.058 | 68.00 / 68.03 |
| tt | 7 | VREF2 | 0.026 | 0.057 | 65.00 / 65.04 |
| ss_cold | 4 | VREF | 0.014 | 0.054 | 67.13 / 67.09 |
| ss_cold | 4 | VREF2 | 0.016 | 0.089 | 57.41 / 57.27 |
| ff_hot | 10 | VREF | 0.017 | 0.086 | 67.95 / 67.97 |
| ff_hot | 10 | VREF2 | 0.023 | 0.231 | 60.85 / 60.86 |

The model bench also draws 1000 model instances a corner (seed 1) whose errors come from the
kit's mismatch coefficients and the extracted netlist's device sizes, with each npn13G2 drawn
once per instance, and trims each with the production map. These are VREF's figures from the
same runs:

| Corner | Box TC before trim, mean + 2 sigma (ppm/°C) | Box TC after trim, mean | Sigma | Mean + 2 sigma | Spread before / after trim (%) | Codes |
|---|---|---|---|---|---|---|
| tt | 20.87 | 14.54 | 0.68 | 15.91 | 0.265 / 0.249 | 5: 1, 6: 128, 7: 555, 8: 299, 9: 17 |
| ss_cold | 36.84 | 14.69 | 0.89 | 16.47 | 0.263 / 0.253 | 3: 17, 4: 509, 5: 462, 6: 12 |
| ff_hot | 24.54 | 14.57 | 0.47 | 15.52 | 0.267 / 0.244 | 8: 51, 9: 364, 10: 475, 11: 103, 12: 7 |

The specification's stretch figure of 20 ppm/°C for the model's mean + 2 sigma after trim is
met at every corner. The model's mean + 2 sigma after trim lies within 0.5 ppm/°C of the
transistor mismatch record at each corner, and before trim within 1.2 ppm/°C. Its spreads of
VREF are lower than the record's (0.24 to 0.25 against 0.32 to 0.33 % after trim). The model draws mismatch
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
  20 nA at code 8, where V_BE lies between 0.453 and 0.621 V over every code, corner and
  temperature (the model bench's sweeps in the release run, extracted). The kit states nothing for the card below
  its range, so the absolute level of VREF and its curvature carry more model risk than the
  figures above show. The trim corrects the linear part of the TC on every part, and its reach
  of at least three codes on each side at every corner is the margin for that risk.
- signoff's extraction rebuilds each npn13G2 with the kit's self-heating switched on, and the
  figures here come from a copy of it with selft=0 on every npn13G2 (`make netlist`), because
  the self-heating stalled the start-up transient at tt. At about 20 nA and 0.56 V the heating
  of each device is well below 1 mK.
- The design plan's budgets that are missed, each after three recorded attempts (list of open
  items, signoff/pending): sigma/mean of VREF after trim is 0.309 to 0.321 % against 0.3 %, and
  of VREF2 0.569 to 0.593 % against 0.5 %; VREF2's box TC after trim reaches 34.5 ppm/°C on one
  of 300 samples at ff_hot (30.7 at tt) against 30 ppm/°C; after a shallow brown-out VREF rises
  up to 2.58 % and VREF2 up to 3.32 % against 2 %. The specification's limits and the project's
  rows are met in each
  case.
- The lasting shift under the 25 MHz square wave settles within the plan's 1 mV at ss_cold and
  ss_cold_bcs after 400 us on the final layout (VREF -0.68 mV, VREF2 -0.26 mV at worst, section
  Supply rejection), but the 200 us record of the other corners and crossings was taken on the
  layout before the followers' tails were moved and was not repeated, so the budget stays on
  the list of open items.
- Only the three corners above and the three crossings of the crossing record were simulated.
  The crossing record (slow and cold with best-case passives and HBT; fast and hot at 3.0 V
  with worst-case and with best-case passives and HBT) meets every row of both outputs at
  every crossing on the extracted layout, and so does its brown-out to 1.5 V and 1.2 V.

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
3904507, which drew the level-sensitive start-up (the disarm in two 4/2 um fingers with its gate
on wgate, and the chain's last gate on AVSS) in the rows that the start-up had, with no track
added. The picture outlines the rows of each block and each MIM over the drawing, without its
routing layers (`make render`).

## Sources

| Name | Run | Netlist |
|---|---|---|
| release run | `signoff run signoff/nair.toml -j 6` on the tree of commit f7c8113, quoted under Verification | extracted with selft=0 on every npn13G2 (`make netlist`), signoff's copy sha256 096975b2c7aa |
| mismatch record | Trim over mismatch, `python3 -m nair.mismatch --samples 300` at commit f508221, 300 samples a corner, both outputs | the same |
| crossing record | Crossings of the specification's ranges, `python3 -m nair.crossings --samples 30` at commit 941ebac | the same |
| ramp record | Supply ramps and brown-out depths, `python3 -m nair.ramp_record` at commit f7c8113 | the same |
| long ripple record | Ripple over a long square wave, `make ripple-record` at commit 6eaa1e6, and 400 us at ss_cold and ss_cold_bcs from commit f7c8113 to 922543d (doc/ripple_settled.md) | sha256 21750822109e, the layout before the tails were moved, and the release run's for the 400 us |
| trim tolerance record | Trim at the tester's accuracy, `python3 -m nair.trim_tolerance --samples 30` at commit f508221 | the same as the release run |
| figures run | `python3 -m nair.plots` at commit 941ebac | build/extracted/nair_core_selft0.spice, sha256 774de5c9abb0, from which signoff's copy above is made |
| output drive record | Output drive, `python3 -m nair.drive` at commit 941ebac | the same as the figures run |
| output noise record | Output noise, `python3 -m nair.noise` at commit 941ebac | the same as the figures run |

Commits f7c8113, f508221 and 941ebac hold the same circuits (sha256 f1d8e79142be) and the same
layout script; between them only the records, the list of open items and the documents changed.
The mismatch and trim tolerance records ran with an edit of the list of open items not yet
committed, which their headers state. Release 1, without the tap, was
signed off by `signoff run signoff/nair.toml --release` at commit 95c3f93, and the datasheet of
that commit gives its figures.

## Verification

The release run, `signoff run signoff/nair.toml -j 6` on the tree of commit f7c8113 (after
`make model` and `make netlist`, with edits of the list of open items and of documents not yet
committed), with the specification's lock beside it, ran its 96 rows at the three corners in
1158 s and its 7 planted faults in 337 s, while the crossing and long ripple records
ran on the other cores. It ended:

```
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         96 of 96 items passed, 1158 s
        note: stretch row tc_model, met: 16.4726 ppm/°C (at most 20) at ss_cold; 3 values from 15.517 to 16.473
PASS  faults       7 of 7 items passed, 337 s
SIGNOFF PASS nair: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The notes that the run printed beside the spec line (the rows held at one corner, the
operating points of the psrr, ripple and stability benches that converged through ngspice's
transient fallback, and the project's own commands) are left out above. Every slow-ramp,
dead-state and shallow brown-out row was met, and every planted fault was caught, the disarm
wired to the kick node by the dead-state window of VREF at ss_cold (19 mV). The run before it,
on commit 8c4d2d0 with the tails' old tracks, ended SIGNOFF OPEN on VREF2's overshoot after the
shallow brown-outs at tt (5.03 %).

The two rows of the layout configuration that signoff gives no value (latch-up tie distance
and wide-metal spacing, list of open items) are not part of this run; `signoff run
signoff/nair_core.toml`, which holds them, DRC, LVS, extraction and the lef check, is run by CI.
