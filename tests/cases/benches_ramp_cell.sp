* Stand-in nair_core for the start-up benches
* Each output peaks at 0.1 ms (VREF) or 0.2 ms (VREF2), sits below its settled level by its
* own error at the bench's two reads (read_early, read_late), and is settled from 1.5 ms.
.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
rdraw AVDD AVSS 3.3meg
vshape shape AVSS pwl(0 0 0.1m {1+peak} {read_early} {1-early} {read_late} {1-late} 1.5m 1)
vshape2 shape2 AVSS pwl(0 0 0.2m {1+peak2} {read_early} {1-early2} {read_late} {1-late2} 1.5m 1)
bvref VREF AVSS v={level}*v(shape)
bvref2 VREF2 AVSS v={level2}*v(shape2)
.ends nair_core
