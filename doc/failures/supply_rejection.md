# Supply rejection short of the 50 dB budget

## Symptom
The first circuit read 47 dB of supply rejection at typical and 44.4 dB at ff_hot, against
a budget of 50 dB. The specification's 40 dB was met at every corner.

## Cause
The ISQ current moved about 11 %/V with the supply. The weak-inversion device of the ISQ
source had its drain on the PMOS gate line, so its drain followed AVDD, and the mirror
outputs had only their own output resistance against the supply. V_BE and the stack cells
followed the current, each near -50 dB.

## Fix
Every mirror branch got a PMOS cascode on a shared gate line (pcas): the three ISQ branches,
one common cascode for the npn bias legs, and one for each stack leg. The weak-inversion drain
got an NMOS cascode, biased a V_GS above the kick node. The line pcas is set by a long PMOS
diode on a sink of a quarter of the weak-inversion reference current and decoupled to AVDD.
With the cascodes the supply-rejection bench reads 81.8 dB at tt and 72.4 dB at ff_hot
(`signoff sim signoff/nair.toml psrr`, schematic). The start-up had to pull pcas as well,
because a ramp couples pcas to AVDD and turns every cascode off (see Start-up blocked by the cascode line).

## Runs
The 47 dB and 44.4 dB are from the first circuit's schematic with wire loads (the CI run at
commit bd2a78a). The 81.8 dB and 72.4 dB are from the schematic with wire loads on the
circuits of commit f22244a. On the extracted layout the row reads 68.3 dB at ss_cold and at
most 69.5 dB at the other corners (the CI run at commit e1002b6), above the 50 dB budget.
