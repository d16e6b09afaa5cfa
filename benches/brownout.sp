nair brown-outs of the supply: dips to 1.5 V and 1.2 V, then to 1.8 V and 2.1 V

* Settle, then four dips of 200 us with 1 us edges, each followed by its return; code 8, its
* high bit on the supply. On the schematic the ISQ loop leaves its settled current below about
* 1.6 V at ss_cold, 1.5 V at tt and 1.35 V at ff_hot (slow fall of the supply), and at 1.2 V it
* has collapsed at every corner (design notes, "Supply events"). The shallow dips to 1.8 V and
* 2.1 V lifted the outputs most in the brown-out depth sweep of the ramp record, because the
* core keeps its current through them and the return adds to a full stack top.
*   first:  to 1.5 V at 1.500 ms, back 1.702 ms
*   second: to 1.2 V at 2.202 ms, back 2.404 ms
*   third:  to 1.8 V at 2.904 ms, back 3.106 ms
*   fourth: to 2.1 V at 3.606 ms, back 3.808 ms, run ends 5.008 ms
.param t1=1.5m t2=2.202m t3=2.904m t4=3.606m
vsup sup 0 pwl(0 0 10u {vdd} {t1} {vdd} {t1+1u} 1.5 {t1+201u} 1.5 {t1+202u} {vdd}
+ {t2} {vdd} {t2+1u} 1.2 {t2+201u} 1.2 {t2+202u} {vdd}
+ {t3} {vdd} {t3+1u} 1.8 {t3+201u} 1.8 {t3+202u} {vdd}
+ {t4} {vdd} {t4+1u} 2.1 {t4+201u} 2.1 {t4+202u} {vdd})
rsup sup vdd 10
vtrim trimhi 0 pwl(0 0 10u {vdd} {t1} {vdd} {t1+1u} 1.5 {t1+201u} 1.5 {t1+202u} {vdd}
+ {t2} {vdd} {t2+1u} 1.2 {t2+201u} 1.2 {t2+202u} {vdd}
+ {t3} {vdd} {t3+1u} 1.8 {t3+201u} 1.8 {t3+202u} {vdd}
+ {t4} {vdd} {t4+1u} 2.1 {t4+201u} 2.1 {t4+202u} {vdd})
rt3 trimhi t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
xdut vdd 0 vref vref vref2 vref2 t0 t1 t2 t3 nair_core
cload vref 0 2p
cload2 vref2 0 2p

* The step is held to 0.2 us for the whole run: near 0.38 V of a supply ramp the step control
* of the extracted npn13G2 can collapse at tt with the default step of 1 us (design failure
* note "Start-up stopped by the step control").
.tran 1u 5.008m 0 0.2u

* the levels held before the first dip, against which every figure is taken
.meas tran vref_before avg v(vref) from=1.3m to=1.5m
.meas tran vref2_before avg v(vref2) from=1.3m to=1.5m

* highest level from the start of each dip to the next dip or the end, the dip included
.meas tran vref_peak1 max v(vref) from=1.5m to=2.202m
.meas tran vref_peak2 max v(vref) from=2.202m to=2.904m
.meas tran vref_peak3 max v(vref) from=2.904m to=3.606m
.meas tran vref_peak4 max v(vref) from=3.606m to=5.008m
.meas tran overshoot_pct param='100*(max(vref_peak1,vref_peak2)-vref_before)/vref_before'
.meas tran shallow_overshoot_pct param='100*(max(vref_peak3,vref_peak4)-vref_before)/vref_before'
.meas tran vref2_peak1 max v(vref2) from=1.5m to=2.202m
.meas tran vref2_peak2 max v(vref2) from=2.202m to=2.904m
.meas tran vref2_peak3 max v(vref2) from=2.904m to=3.606m
.meas tran vref2_peak4 max v(vref2) from=3.606m to=5.008m
.meas tran overshoot2_pct param='100*(max(vref2_peak1,vref2_peak2)-vref2_before)/vref2_before'
.meas tran shallow_overshoot2_pct param='100*(max(vref2_peak3,vref2_peak4)-vref2_before)/vref2_before'

* errors 1 ms after the last return, against the same levels
.meas tran vref_at_1ms find v(vref) at=4.808m
.meas tran error_pct param='100*abs(vref_at_1ms-vref_before)/vref_before'
.meas tran vref2_at_1ms find v(vref2) at=4.808m
.meas tran error2_pct param='100*abs(vref2_at_1ms-vref2_before)/vref2_before'

* highest level of each output over the whole run
.meas tran vref_peak_v max v(vref) from=0 to=5.008m
.meas tran vref2_peak_v max v(vref2) from=0 to=5.008m

* windows at the end of the run, so a dead reference fails here as well
.meas tran vref_v avg v(vref) from=4.808m to=5.008m
.meas tran vref2_v avg v(vref2) from=4.808m to=5.008m
.meas tran idd_avg avg i(vsup) from=4.808m to=5.008m
.meas tran idd_ua param='-1e6*idd_avg'
.end
