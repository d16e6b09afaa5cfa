* Stand-in nair_core for the ripple benches
* Each output is a level in time plus gain times the supply's step from vdd, so the square
* wave gives gain x 100 mV pk-pk and the quiet supply, 50 mV low, gives an offset of its own.
* From tail_from to tail_to the level moves on to tail, for the long record's settling.
.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
rdraw AVDD AVSS 3.3meg
vlevel level AVSS pwl(0 {quiet} 10u {quiet} 25u {earlier} 30u {earlier} 35u {settled} {tail_from} {settled} {tail_to} {tail})
vlevel2 level2 AVSS pwl(0 {quiet2} 10u {quiet2} 25u {earlier2} 30u {earlier2} 35u {settled2} {tail_from} {settled2} {tail_to} {tail2})
bvref VREF AVSS v=v(level)+{gain}*(v(AVDD)-{vdd})
bvref2 VREF2 AVSS v=v(level2)+{gain2}*(v(AVDD)-{vdd})
.ends nair_core
