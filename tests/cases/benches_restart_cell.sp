* Stand-in nair_core for the restart bench
* Both outputs are off while AVDD is below 3 V. Each has an early bump at 1 ms, before the
* drop-out, a bump at 3.8 ms after the return, and a late step from 4 ms.
.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
rdraw AVDD AVSS 3.3meg
vshape shape AVSS pwl(0 1 0.99m 1 1m {1+early} 1.01m 1 3.79m 1 3.8m {1+bump} 3.81m 1 4m 1 4.01m {1+late})
vshape2 shape2 AVSS pwl(0 1 0.99m 1 1m {1+early2} 1.01m 1 3.79m 1 3.8m {1+bump2} 3.81m 1 4m 1 4.01m {1+late2})
bvref VREF AVSS v={level}*v(shape)*u(v(AVDD)-3)
bvref2 VREF2 AVSS v={level2}*v(shape2)*u(v(AVDD)-3)
.ends nair_core
