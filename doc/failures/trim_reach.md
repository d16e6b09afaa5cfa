# Trim reach too short with full-unit stack legs

## Symptom
The first circuit, with an 11-unit main leg and one full unit in every PTAT stack leg,
reached only 46 ppm/°C from code 0 to code 15 at typical, and its flattest code lay below
code 0.

## Cause
The stack's six legs flow into the npn as well, so they diluted the trim leg's share of the
npn current. The stack's sum of ln K was also too large for that bias.

## Fix
The main leg was cut to 8 units, the stack legs were halved (PMOS of 1/20 um), and the lower
devices of the SCM cells were resized so that the typical part is flattest at code 5 and
code 8 reads warm. The reach from code 0 to code 15 at typical is now about 75 ppm/°C
(`make characterize` on the schematic).

## Runs
The 46 ppm/°C is from the trim procedure's sweeps on the schematic of commit 061cde1. The
75 ppm/°C is from `make characterize` on the schematic of commit d26d31c.
