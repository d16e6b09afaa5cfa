* Stand-in nair_core in the form of the extracted netlist for the start from the dead state
* The leak chain (two 150 Mohm devices from AVDD to arm, 300 Mohm from arm to AVSS) draws 5 nA
* once arm is let go. pgate and pcas sit 0.49 V and 0.57 V below AVDD and the kick node at
* 0.45 V until 25 us, and reach working levels by 30 us. Each output jumps during the hold
* (10 us), peaks at 0.3 ms, dips by 20 % just before the budget's time (1.49 ms), and is off its
* level by its own dev_a at 1.6 ms and dev_b at 1.65 ms.
.subckt stand_pmos d g s b
rchannel d s 150meg
.ends stand_pmos
.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
X1 AVDD xstartup_l1 xstartup_l1 AVDD stand_pmos
X2 xstartup_l1 xstartup_arm xstartup_arm AVDD stand_pmos
rarm xstartup_arm AVSS 300meg
rdraw AVDD AVSS 3meg
vpgate AVDD pgate pwl(0 0.49 25u 0.49 30u 1.2)
vpcas AVDD pcas pwl(0 0.57 25u 0.57 30u 1.5)
vkick kick AVSS pwl(0 0.45 25u 0.45 30u 0.7)
vshape shape AVSS pwl(0 0 9u 0 10u 1.5 11u 0 0.2m 0 0.3m {1+peak} 0.4m 1 1.48m 1 1.49m 0.8 1.51m 1 1.59m 1 1.6m {1+dev_a}
+ 1.61m 1 1.64m 1 1.65m {1+dev_b} 1.66m 1)
vshape2 shape2 AVSS pwl(0 0 9u 0 10u 1.5 11u 0 0.2m 0 0.3m {1+peak2} 0.4m 1 1.48m 1 1.49m 0.8 1.51m 1 1.59m 1 1.6m {1+dev2_a}
+ 1.61m 1 1.64m 1 1.65m {1+dev2_b} 1.66m 1)
bvref VREF AVSS v={level}*v(shape)
bvref2 VREF2 AVSS v={level2}*v(shape2)
.ends nair_core
