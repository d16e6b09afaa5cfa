nair drop-outs of the supply to 0 V and fast returns

* Settle, then three drop-outs to 0 V with 1 us edges, off for 20 us, 200 us and 1 ms; the first
* two are followed by 0.5 ms at the supply, the last by 1.2 ms. Code 8, its high bit on the supply.
*   first:  falls 1.500 ms, back 1.522 ms
*   second: falls 2.022 ms, back 2.224 ms
*   third:  falls 2.724 ms, back 3.726 ms, run ends 4.926 ms
.param t1=1.5m t2=2.022m t3=2.724m
vsup sup 0 pwl(0 0 10u {vdd} {t1} {vdd} {t1+1u} 0 {t1+21u} 0 {t1+22u} {vdd}
+ {t2} {vdd} {t2+1u} 0 {t2+201u} 0 {t2+202u} {vdd}
+ {t3} {vdd} {t3+1u} 0 {t3+1001u} 0 {t3+1002u} {vdd})
rsup sup vdd 10
vtrim trimhi 0 pwl(0 0 10u {vdd} {t1} {vdd} {t1+1u} 0 {t1+21u} 0 {t1+22u} {vdd}
+ {t2} {vdd} {t2+1u} 0 {t2+201u} 0 {t2+202u} {vdd}
+ {t3} {vdd} {t3+1u} 0 {t3+1001u} 0 {t3+1002u} {vdd})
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
.tran 1u 4.926m 0 0.2u

* the levels held before the first drop-out, against which every figure is taken
.meas tran vref_before avg v(vref) from=1.3m to=1.5m
.meas tran vref2_before avg v(vref2) from=1.3m to=1.5m

* highest level after each return, up to the next fall or the end
.meas tran vref_peak1 max v(vref) from=1.521m to=2.022m
.meas tran vref_peak2 max v(vref) from=2.223m to=2.724m
.meas tran vref_peak3 max v(vref) from=3.725m to=4.926m
.meas tran overshoot_pct param='100*(max(max(vref_peak1,vref_peak2),vref_peak3)-vref_before)/vref_before'
.meas tran vref2_peak1 max v(vref2) from=1.521m to=2.022m
.meas tran vref2_peak2 max v(vref2) from=2.223m to=2.724m
.meas tran vref2_peak3 max v(vref2) from=3.725m to=4.926m
.meas tran overshoot2_pct param='100*(max(max(vref2_peak1,vref2_peak2),vref2_peak3)-vref2_before)/vref2_before'

* errors 1 ms after the last return, against the same levels
.meas tran vref_at_1ms find v(vref) at=4.726m
.meas tran error_pct param='100*abs(vref_at_1ms-vref_before)/vref_before'
.meas tran vref2_at_1ms find v(vref2) at=4.726m
.meas tran error2_pct param='100*abs(vref2_at_1ms-vref2_before)/vref2_before'

* VREF2's error 0.5 ms after each return; the first two are read 1 us before the next fall
.meas tran vref2_500us1 find v(vref2) at=2.021m
.meas tran vref2_500us2 find v(vref2) at=2.723m
.meas tran vref2_500us3 find v(vref2) at=4.226m
.meas tran error2_500us_pct param='100*max(max(abs(vref2_500us1-vref2_before),abs(vref2_500us2-vref2_before)),abs(vref2_500us3-vref2_before))/vref2_before'

* VREF2's highest level over the whole run, against the core domain's 1.32 V
.meas tran vref2_peak_v max v(vref2) from=0 to=4.926m

* windows at the end of the run, so a dead reference fails here as well
.meas tran vref_v avg v(vref) from=4.726m to=4.926m
.meas tran vref2_v avg v(vref2) from=4.726m to=4.926m
.meas tran idd_avg avg i(vsup) from=4.726m to=4.926m
.meas tran idd_ua param='-1e6*idd_avg'
.end
