# Start-up stopped by the step control

## Symptom
With the tap's columns moved (commit 6a820db), the startup and restart benches stopped at tt on
the extracted netlist with "Timestep too small" at 1.139 us of the 10 us supply ramp (AVDD at
0.38 V), in the VBIC model of an npn13G2 of the bias array. ss_cold and ff_hot ran. Every npn13G2
of that netlist already had selft=0.

## Cause
A numerical one. The deck stopped at the same instant and in the same device as the stall that
selft=0 had cleared on the first drawing (design failure note "Start-up stalled on the
extracted netlist with the tap"), so self-heating was not the whole cause: near zero current the
step control of the npn13G2's VBIC model can collapse, and whether it does depends on small
changes of the wiring capacitance. What inside the model makes the step collapse was not traced.

## Fix
The startup, restart and brown-out benches hold the step to 0.2 us for the whole run, 50 steps
over the 10 us ramp. Copies of the failing deck at tt, with nothing else changed, ran through
with that limit (VREF 1.0599 V and VREF2 0.4702 V, both errors below 2e-6 % at 1 ms) and with
method=trap instead of gear; with gmin=1e-15 they stopped at the same point. The step limit was
kept, because it leaves the integration method of every other bench alone. The deck takes about
34 s instead of 13 s.

## Runs
The failing runs are `signoff run signoff/nair.toml` on a working copy of commit 6a820db. The
trial decks were copies of its startup run folder at tt, run with ngspice directly with
SPICE_USERINIT_DIR set to that run's spice folder.

## Later
The same collapse came back with the supply-event changes (commit 321b7c7 and the halved hold-down
of vraw): on the schematic, at ff_low_hot_bcs the startup, restart, brown-out and drop-out
benches stopped at 7.4 us of the ramp, the pcas start at ss_cold_bcs at 20.8 us, and the ripple
bench's power-up at ss_cold in its first step, each in an npn13G2 of the bias array. A step of
0.1 us or 0.05 us, method=trap, rshunt=1e12 or abstol=1e-15 with chgtol=1e-17 each let the
failing decks run, and a different step (50 ns) made the ripple bench fail where 100 ns passed,
so the step limit alone was luck. The sign-off configurations now set abstol=1e-15 and
chgtol=1e-17, tolerances that fit a circuit whose branches carry picoamperes to nanoamperes;
rshunt was not taken, because it adds a picoampere to every node.
