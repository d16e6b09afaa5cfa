# Residual slope of VREF2 moved with the process

## Symptom
With the divider gated at vraw, VREF2 was flat at tt but not at the other corners once VREF's
trim was taken out. The residual slope after VREF's tilt was removed (in VREF2's share) read
+0.025, +0.005 and +0.051 mV/K at tt, ss_cold and ff_hot with a cell of 4/4 um devices, a spread
of about 90 ppm/°C that a shared code can't remove. Later, doubling the replica and divider
widths for start-up speed without the cell brought ff_hot from 0 to +0.067 mV/K.

## Cause
The divided term falls with temperature because n rises with it, and that drift depends on the
process corner and on the inversion level of the pair. A self-cascode cell in deep weak
inversion gives the same step at every corner, so it cannot follow the drift. A cell in
moderate inversion moves with the process too, and at matched current densities its change
tracks the divider's.

## Fix
The cell's devices run at the same current densities as the pair's: xl1 24/3 um and xu1
54/3 um with the pair at 16/6 um and the replica at 8/6 um, every current scaled together. A
grid of cell sizes at the three corners and the three crossings chose the sizes. The residual
slope is then within 5 uV/K at all six, about 11 ppm/°C, and the box TC of VREF2 with VREF's
tilt removed is 17 to 20 ppm/°C.

## Runs
`dc temp 70 0 -5` at code 8 on the schematic of nair_core (the tap's estimated wire loads
in place) at tt, ss_cold, ff_hot, ss_cold_bcs, ff_low_hot_wcs and ff_low_hot_bcs, in scratch
decks that were not kept. The trim bench on every sample gives the figures that count
(row tc2).
