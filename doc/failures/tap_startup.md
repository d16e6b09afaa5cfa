# VREF2 rode up to the supply at start-up

## Symptom
From the 10 us ramp at tt, VREF2 reached 2.81 V at 275 us before it settled at 0.468 V, far
above the 1.32 V that the core-domain ADC may see. At ss_cold it reached 2.51 V and had not
settled 1 ms after the ramp.

## Cause
Three mechanisms, found one after another:
- A leg fed vtap directly. It charged vtap far faster than its twin charged the cell's gate g1,
  which carries about 1 pF of gate, and the cell's lower device stayed off until g1 had risen,
  so vtap rode up to the leg's compliance and then to AVDD.
- With that leg gone, the follower's input coupled vtap up to 1.4 V during the ramp through
  its gate capacitance to the tail, and nothing sinks vtap until g1 has charged.
- With a hold-down, g1 charged too slowly at ss_cold (0.5 nA into about 2 pF of gate with
  6 um long cell devices), so VREF2 was 44 % low 1 ms after the ramp.

## Fix
The only leg of the tap feeds the cell's upper diode g1, so vtap can never rise above g1. A
20 x 20 um cap_cmim holds vtap down against the follower's input, whose pair shrank to 6/5 um.
The cell's devices are 3 um long, so g1 carries about 0.5 pF. The startup bench then reads
VREF2 at most 0.4 % above its settled value and an error of 0.06 % at 1 ms at ss_cold.

## Runs
A start-up deck with both outputs on the schematic at tt, ss_cold and ff_hot, at each step,
not kept. The startup, restart and fastramp benches hold the figures that count (rows
startup2, overshoot2 and the VREF2 ceilings).
