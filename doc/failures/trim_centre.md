# Trim centre set by the HBT corner

## Symptom
With the fast process at 3.0 V and 70 °C and worst-case passives and HBT, code 8 read
+43.8 ppm/°C and the trim procedure picked code 0, the end of the range. With the slow
process at 3.0 V and 0 °C and best-case passives and HBT it picked code 9.

## Cause
The HBT corner moves the saturation current of npn13G2, and with it the slope of V_BE, by
more than the MOS corner does. The trim leg was also too weak: one code was 0.091 of the npn
current at code 0, so codes 0 to 15 spanned a factor of 2.35 in current where about 2.84 is
needed.

## Fix
The npn main leg was cut from four units to two, so with the three units of the stack legs
one code is 0.2 of the npn current at code 0 and the range spans a factor of 4. The top cell
of the stack (xl6, 5.1/20 um) sets the typical part flattest near code 7.4. The flattest
codes, from runs of the trim procedure's sweep at codes 0, 4, 8, 12 and 15 on the schematic,
are 7.4 (tt), 4.9 (ss_cold), 10.1 (ff_hot), 11.8 (ss, 3.0 V, 0 °C, best case), 3.8 (ff,
3.0 V, 70 °C, worst case) and 10.2 (ff, 3.0 V, 70 °C, best case). The crossing record
(`make crossings`) gives the codes that 30 mismatch samples pick at each crossing.
