nair restart after the supply has been at 0 V

* settle, drop AVDD to 0 V in 1 us, hold 1 ms, return over 1 ms, code 8
vsup sup 0 pwl(0 0 10u {vdd} 1.5m {vdd} 1.501m 0 2.501m 0 3.501m {vdd})
rsup sup vdd 10
vtrim trimhi 0 pwl(0 0 10u {vdd} 1.5m {vdd} 1.501m 0 2.501m 0 3.501m {vdd})
rt3 trimhi t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
xdut vdd 0 vref vref vref2 vref2 t0 t1 t2 t3 nair_core
cload vref 0 2p
cload2 vref2 0 2p

* The step is held to 0.2 us for the whole run: near 0.38 V of the 10 us ramp the step control
* of the extracted npn13G2 can collapse at tt with the default step of 1 us (design failure
* note "Start-up stopped by the step control").
.tran 1u 4.6m 0 0.2u
.meas tran vref_before avg v(vref) from=1.3m to=1.5m
.meas tran idd_before avg i(vsup) from=1.3m to=1.5m
.meas tran vref_v find v(vref) at=4.5m
.meas tran error_pct param='100*abs(vref_v-vref_before)/vref_before'
.meas tran idd_after avg i(vsup) from=4.3m to=4.5m
.meas tran idd_ua param='-1e6*idd_after'
.meas tran idd_ratio param='idd_after/idd_before'

* VREF2 in the same windows, and its highest level over the whole run
.meas tran vref2_before avg v(vref2) from=1.3m to=1.5m
.meas tran vref2_v find v(vref2) at=4.5m
.meas tran error2_pct param='100*abs(vref2_v-vref2_before)/vref2_before'
.meas tran vref2_peak_v max v(vref2) from=0 to=4.6m

* highest level of each output from the drop-out to the end, above the level held before it
.meas tran vref_peak max v(vref) from=1.5m to=4.6m
.meas tran overshoot_pct param='100*(vref_peak-vref_before)/vref_before'
.meas tran vref2_peak max v(vref2) from=1.5m to=4.6m
.meas tran overshoot2_pct param='100*(vref2_peak-vref2_before)/vref2_before'
.end
