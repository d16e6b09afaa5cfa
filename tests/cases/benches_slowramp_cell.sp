* Stand-in nair_core for the slow-ramp bench
* Each output has two bumps (at 1 ms and 2 ms), sits off its level by its own error at the
* bench's reads 0.5 ms and 1 ms after the ramp (3.5 ms, 4 ms), and is settled from 4.5 ms. The
* start-up port draws early_na up to 4.45 ms and startup_na from 4.5 ms.
.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3 startup_avdd
rdraw AVDD AVSS 3.3meg
vshape shape AVSS pwl(0 0 0.99m 1 1m {1+bump1} 1.01m 1 1.99m 1 2m {1+bump2} 2.01m 1 3.49m 1 3.5m {1+early} 3.51m 1
+ 3.99m 1 4m {1+late} 4.01m 1)
vshape2 shape2 AVSS pwl(0 0 0.99m 1 1m {1+bump2_1} 1.01m 1 1.99m 1 2m {1+bump2_2} 2.01m 1 3.49m 1 3.5m {1+early2} 3.51m 1
+ 3.99m 1 4m {1+late2} 4.01m 1)
bvref VREF AVSS v={level}*v(shape)
bvref2 VREF2 AVSS v={level2}*v(shape2)
istartup startup_avdd AVSS pwl(0 {early_na*1e-9} 4.45m {early_na*1e-9} 4.5m {startup_na*1e-9})
.ends nair_core
