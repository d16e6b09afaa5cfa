# Supply rejection short of the 50 dB budget

## Symptom
The supply-rejection bench reads 47 dB at typical and 44 dB at ff_hot, against a budget of
50 dB. The specification's 40 dB is met at every corner.

## Cause
The ISQ current moves with the supply. The weak-inversion device of the ISQ source (2 um long)
has its drain on the PMOS gate line, so its drain voltage follows VDD, and drain-induced
barrier lowering changes its current. V_BE and the stack cells follow the current.

## Fix
Not applied in this circuit. Lengthening the weak-inversion pair to 10 um gained 3 dB at
ff_hot in a trial run, and cascoding the PMOS mirrors would remove most of the rest. Either
change moves the trim map and the flat level, so it is left for the corner work.
