* Stand-in nair_core for the brown-out depth sweep
* VREF holds its level but for a bump of peak at 1.75 ms and an error of late at 2.702 ms. VREF2
* rises 1 % of its level for every volt that AVDD falls below the supply, so a dip to depth lifts it
* by (vdd - depth) percent while the dip lasts.
.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
rdraw AVDD AVSS 3.3meg
vshape shape AVSS pwl(0 1 1.6m 1 1.75m {1+peak} 1.9m 1 2.6m 1 2.702m {1-late} 2.75m 1)
bvref VREF AVSS v={level}*v(shape)
bvref2 VREF2 AVSS v={level2}*(1+0.01*({vdd}-v(AVDD)))
.ends nair_core
