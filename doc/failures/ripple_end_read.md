# The long ripple run of 400 us failed its end read

## Symptom
The long ripple bench (benches/ripple_long.sp), run for 400 us of square wave at ss_cold and
ss_cold_bcs on the extracted netlist of commit 6eaa1e6 (`python3 -m nair.ripple_record
--square-us 400 --corners ss_cold,ss_cold_bcs --cores 2`, 8120 s a corner), failed at both
corners: ngspice printed "measure vref_end find(AT) : out of interval" for the read of VREF at
410 us, and the record gave no figure. The same bench had read both outputs at 200 us at every
corner and crossing.

## Cause
ngspice ended the transient one rounding step before its stop time. A deck of one resistor
and one capacitor under the same pulse and the same `tran 0.1n $&stop 0 4n` shows it: its last
time point lies 5.4e-20 s before a stop of 410 us and exactly on a stop of 210 us, and the
read at the stop fails only at 410 us. ngspice also prints the stop time with 7 digits when it
substitutes it into the read, so a margin below about 0.1 ns is lost in the printing.

## Fix
The bench reads VREF 1 ns before the stop. In the small deck that read passes at 410 us and
still fails on a run stopped at 300 us, the case the read is there to catch. The fixed bench
ran through `signoff sim records/ripple.toml ripple_long --corner tt --at square=2u` on the
extracted netlist of commit 6eaa1e6 and read VREF at its end (1.0605 V).

## Runs
The 400 us runs are not repeated yet, so their figures are not the record's. Their logs'
averages, read by hand and not by the record, give VREF2 at -0.583 mV (ss_cold) and
-0.672 mV (ss_cold_bcs) from its quiet level over the last 20 us, moving by -0.001 and
-0.002 mV from the 20 us before, and VREF at -0.439 and -0.407 mV. The plan's budget of 1 mV
for VREF2's settled shift stays on the list of open items until a run of the fixed bench reads
it.
