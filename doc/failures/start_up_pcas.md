# Start-up blocked by the cascode line

## Symptom
After the cascodes were added, a 10 us supply ramp at ss_cold left the reference dead or
unsettled at 1 ms (VREF 1.0714 V against 1.0588 V).

## Cause
The ramp couples pcas towards AVDD through its decoupling capacitor and the cascode gates.
With pcas near AVDD every cascode is off, so the kick on the PMOS gate line sends no current
into any branch and never reaches the kick node that disarms it.

## Fix
The start-up pulls pcas down with a second device (xkc) on the same arm as the kick on
pgate. The ramp and the restart benches start at every corner and crossing.

A start from pcas held at AVDD by `.ic` could not be run: ngspice's operating point fails
with pcas clamped, its transient fallback drops the `.ic`, and `uic` runs did not hold pcas
either. The bench pcas_start (nair/pcas_start.py) holds pcas at AVDD another way: it brings
pcas out of a copy of the netlist under test, ties it to AVDD through a switch for the first
20 us of a run at full supply (pcas then sits within 0.2 % of AVDD), opens the switch, and
reads VREF and the supply current at 1 and 2 ms. Rows pcas_start, pcas_start_vref,
pcas_start_idd and pcas_start_hold run it at every corner. At tt on the extracted netlist
(`signoff sim signoff/nair.toml pcas_start --corner tt`) pcas was held at 3.2937 V, VREF
settled at 1.0599 V with no error against the end of the run, and the supply drew 0.686 uA.
Without xkc, an earlier version of the bench at ss_cold left the supply at 66 uA. The planted
case startup_without_pcas_pull removes xkc from the circuit and the layout. It was first aimed
at pcas_start_idd, but the dead circuit converges slowly at every step of the 2 ms pcas start,
so it now fails fastramp_idd: the 1 us ramp couples pcas to AVDD, and the reference stays dead
at every corner (supply current below 0.001 uA).

## Runs
The symptom (1.0714 V against 1.0588 V) and the 66 uA are from the schematic with its wire
loads, in `signoff sim signoff/nair.toml startup --corner ss_cold` and an earlier version of
the pcas_start bench without xkc, in runs made while the circuits of commit 4132992 were
designed. Those runs were not kept. The tt figures are from the extracted layout as stated.
