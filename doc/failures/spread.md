# VREF spread after trim

## Symptom
30 mismatch samples at typical gave σ/mean of VREF after trim of 0.63 %, against a budget of
0.3 % (the specification's limit is 1 %).

## Cause
A threshold step that leaves the slope alone moves VREF after trim by its full size, because
trim only corrects the slope. A sensitivity run on the schematic at tt and code 8 (a 1 mV
source in series with each gate, a temperature sweep from 0 to 70 °C, and an ideal trim to
level ends, outside the project's code) weighted each device's sensitivity by the kit's
mismatch coefficients (7 mV um for sg13_hv_nmos, 4.5 mV um for sg13_hv_pmos). The ISQ core
dominated. Its weak-inversion reference device (then 4/2 um) moves VREF by twice its threshold
step after trim, and the ISQ's SCM pair (then 1/10 um) by once. The stack's lower devices and
the follower's mirror were each below 0.5 mV.

## Fix
The ISQ SCM pair grew to 4/40 um, the weak-inversion pair to 20/10 um and 300/10 um, and the
stack legs to 2/40 um. The same sensitivity run now gives 3.06 mV (0.29 %) of σ from MOS
thresholds, led by xm3 (1.0 mV) and the four PMOS units of the ISQ's pgate branch (0.86 mV
each). The mismatch record (`make mismatch`) gives the measured σ/mean with its confidence.

## Result
The mismatch record (Trim over mismatch, 300 samples a corner on the extracted netlist, tree at
commit 1261dfa) gives σ/mean after trim of 0.312 % at tt (95 % interval 0.289 to 0.339 %),
0.314 % at ss_cold and 0.306 % at ff_hot. The specification's 1 % is met with a wide margin;
the plan's 0.3 % budget is missed narrowly, and its interval includes 0.3 %. Three sizings
were run: the first circuit (0.63 %, 30 samples), the enlarged ISQ core and stack legs
(about 0.38 %, 30 samples, on the schematic) and the sizes above (0.31 %, 300 samples,
extracted). The remaining term is xm3 and the ISQ's PMOS units; halving it again would take
about four times their gate area.

## Runs
The first 0.63 % is the row vref_spread of the CI run at commit bd2a78a (schematic with wire
loads). The sensitivity figures and the 0.38 % (the 30-sample trim bench at tt) are from the
schematic with wire loads, in runs made while the circuits of commit 4132992 were sized.
Those runs were not kept. The 0.31 % figures are in the mismatch record named above.
