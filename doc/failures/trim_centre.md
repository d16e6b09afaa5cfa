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
of the stack (xl6, 5.1/20 um) sets the typical part flattest near code 7.4. On the schematic
with its wire loads the typical part was then flattest at code 7.4.

The first extraction of the drawn macro read 2.2 codes higher at every corner (9.7 at tt and
14.3 at ss, 3.0 V, 0 °C, best case), which would have clipped that crossing at code 15. The
extracted operating point at typical differs from the schematic's by 2.4 mV at vraw, mostly
across the top two cells, and by 0.4 mV at vbe. The cause was not isolated further. The
extracted netlist gives every device its drawn diffusion areas (pre_layout=0) and the stack's
devices as fingers. xl6 was narrowed from 5.1 to 4.2 um, and the trim map was refitted on the
extracted layout. The flattest codes on the extracted layout are in the design notes, and
the crossing record (`make crossings`) gives the codes that 30 mismatch samples pick at each
crossing.

## Runs
The +43.8 ppm/°C and the codes 0 and 9 are from the trim bench at the crossings on the first
circuit's schematic (commit d26d31c). The code 7.4 is from the trim procedure's sweeps on the
schematic with wire loads (commit dc510d6), and the 2.2 codes and the operating-point
differences from the same sweeps and `op` on the first extraction (commit 74323a3).
