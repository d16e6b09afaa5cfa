* Stand-in nair_core for the drop-out bench
* Both outputs are off while AVDD is below 1.5 V. Each has a bump of its own height 180 us after
* each return, an early bump at 1 ms before the window of the level before the first drop-out,
* and a late step from 4.5 ms, between the last return and the read 1 ms after it.
.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
rdraw AVDD AVSS 3.3meg
vshape shape AVSS pwl(0 1 0.99m 1 1m {1+early} 1.01m 1 1.69m 1 1.70m {1+bump1} 1.71m 1 2.39m 1 2.40m {1+bump2} 2.41m 1
+ 3.89m 1 3.90m {1+bump3} 3.91m 1 4.5m 1 4.51m {1+late})
vshape2 shape2 AVSS pwl(0 1 0.99m 1 1m {1+early2} 1.01m 1 1.69m 1 1.70m {1+bump2_1} 1.71m 1 2.39m 1 2.40m {1+bump2_2} 2.41m 1
+ 3.89m 1 3.90m {1+bump2_3} 3.91m 1 4.5m 1 4.51m {1+late2})
bvref VREF AVSS v={level}*v(shape)*u(v(AVDD)-1.5)
bvref2 VREF2 AVSS v={level2}*v(shape2)*u(v(AVDD)-1.5)
.ends nair_core
