nair brown-out of the supply to a given depth, for the brown-out depth sweep

* Settle, then one dip of 200 us with 1 us edges from {vdd} to {depth}, and 1.2 ms at the supply
* after the return; code 8, its high bit on the supply. The deck leaves depth to the run
* (signoff sim --at depth=0.9), because signoff writes its parameters ahead of the deck's own.
*   dip: falls 1.500 ms, at depth 1.501 ms, rises 1.701 ms, back 1.702 ms, run ends 2.902 ms
vsup sup 0 pwl(0 0 10u {vdd} 1.5m {vdd} 1.501m {depth} 1.701m {depth} 1.702m {vdd})
rsup sup vdd 10
vtrim trimhi 0 pwl(0 0 10u {vdd} 1.5m {vdd} 1.501m {depth} 1.701m {depth} 1.702m {vdd})
rt3 trimhi t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
xdut vdd 0 vref vref vref2 vref2 t0 t1 t2 t3 nair_core
cload vref 0 2p
cload2 vref2 0 2p

* the step of the brown-out bench (design failure note "Start-up stopped by the step control")
.tran 1u 2.902m 0 0.2u

* the levels held before the dip, against which every figure is taken
.meas tran vref_before avg v(vref) from=1.3m to=1.5m
.meas tran vref2_before avg v(vref2) from=1.3m to=1.5m

* highest level from the start of the dip to the end, and errors 1 ms after the return
.meas tran vref_peak max v(vref) from=1.5m to=2.902m
.meas tran vref2_peak_v max v(vref2) from=1.5m to=2.902m
.meas tran overshoot_pct param='100*(vref_peak-vref_before)/vref_before'
.meas tran overshoot2_pct param='100*(vref2_peak_v-vref2_before)/vref2_before'
.meas tran vref_at_1ms find v(vref) at=2.702m
.meas tran vref2_at_1ms find v(vref2) at=2.702m
.meas tran error_pct param='100*abs(vref_at_1ms-vref_before)/vref_before'
.meas tran error2_pct param='100*abs(vref2_at_1ms-vref2_before)/vref2_before'

* windows at the end of the run
.meas tran vref_v avg v(vref) from=2.702m to=2.902m
.meas tran vref2_v avg v(vref2) from=2.702m to=2.902m
.meas tran depth_v param='depth'
.end
