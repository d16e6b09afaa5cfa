* Stand-in nair_core for the ramp record
* VREF peaks halfway up the ramp, sits below its level by early and late at 0.5 ms and 1 ms after
* the ramp ends, and settles from 1.5 ms after it; each trim input at the supply adds its binary
* weight in mV, so code 15 reads 15 mV above code 0. VREF2 has its own shape.
.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
rdraw AVDD AVSS 3.3meg
vshape shape AVSS pwl(0 0 {ramp/2} {1+peak} {ramp+0.5m} {1-early} {ramp+1m} {1-late} {ramp+1.5m} 1)
vshape2 shape2 AVSS pwl(0 0 {ramp/2} {1+peak2} {ramp+0.5m} {1-early2} {ramp+1m} {1-late2} {ramp+1.5m} 1)
bvref VREF AVSS v={level}*v(shape)+1m*(8*v(TRIM3)+4*v(TRIM2)+2*v(TRIM1)+v(TRIM0))/{vdd}
bvref2 VREF2 AVSS v={level2}*v(shape2)
.ends nair_core
