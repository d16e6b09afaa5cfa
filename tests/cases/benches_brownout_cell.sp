* Stand-in nair_core for the brown-out bench
* Each output has a bump inside the first dip at 1.6 ms, one after the second return at 2.6 ms,
* one inside the third dip at 3.0 ms and one after the fourth return at 3.9 ms, a late step from
* 4.5 ms, and VREF2 may rise by follow2 V for each volt that AVDD falls, from 1 ms on, after the
* supply ramp.
.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
rdraw AVDD AVSS 3.3meg
vshape shape AVSS pwl(0 1 1.59m 1 1.6m {1+bump1} 1.61m 1 2.59m 1 2.6m {1+bump2} 2.61m 1 2.99m 1 3.0m {1+bump3} 3.01m 1
+ 3.89m 1 3.9m {1+bump4} 3.91m 1 4.5m 1 4.51m {1+late})
varmed armed AVSS pwl(0 0 1m 0 1.01m 1)
vshape2 shape2 AVSS pwl(0 1 1.59m 1 1.6m {1+bump2_1} 1.61m 1 2.59m 1 2.6m {1+bump2_2} 2.61m 1 2.99m 1 3.0m {1+bump2_3} 3.01m 1
+ 3.89m 1 3.9m {1+bump2_4} 3.91m 1 4.5m 1 4.51m {1+late2})
bvref VREF AVSS v={level}*v(shape)*u(v(AVDD)-1)
bvref2 VREF2 AVSS v=({level2}*v(shape2)+{follow2}*({vdd}-v(AVDD))*v(armed))*u(v(AVDD)-1)
.ends nair_core
