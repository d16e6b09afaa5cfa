# Start-up blocked by the cascode line

## Symptom
After the cascodes were added, a 10 us supply ramp at ss_cold left the reference dead or
unsettled at 1 ms (VREF 1.0714 V against 1.0588 V).

## Cause
The ramp couples pcas towards VDD through its decoupling capacitor and the cascode gates.
With pcas near VDD every cascode is off, so the kick on the PMOS gate line sends no current
into any branch and never reaches the kick node that disarms it.

## Fix
The start-up pulls pcas down with a second device (xkc) on the same arm as the kick on
pgate. The ramp and the restart benches start at every corner and crossing.

A start from pcas held at VDD by `.ic` was tried at ss_cold and could not be run: ngspice's
operating point fails with pcas clamped, its transient fallback drops the `.ic`, and `uic`
runs did not hold pcas either. That case stays open in the pending list, and the ramp
start, which couples pcas to about 0.85 VDD at ss_cold, stands in for it.
