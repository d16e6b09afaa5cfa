nair brown-out of the supply to 1.5 V

* settle, dip VDD to 1.5 V in 1 us, hold 200 us, return in 1 us, settle, code 8
vsup sup 0 pwl(0 0 10u {vdd} 1.5m {vdd} 1.501m 1.5 1.701m 1.5 1.702m {vdd})
rsup sup vdd 10
vtrim trimhi 0 pwl(0 0 10u {vdd} 1.5m {vdd} 1.501m 1.5 1.701m 1.5 1.702m {vdd})
rt3 trimhi t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
xdut vdd 0 vref vref vref2 vref2 t0 t1 t2 t3 nair_core
cload vref 0 2p
cload2 vref2 0 2p

* before the dip, and 1 ms after VDD is back
* The step is held to 0.2 us for the whole run: near 0.38 V of the 10 us ramp the step control
* of the extracted npn13G2 can collapse at tt with the default step of 1 us (design failure
* note "Start-up stopped by the step control").
.tran 1u 2.8m 0 0.2u
.meas tran vref_before avg v(vref) from=1.3m to=1.5m
.meas tran vref_v avg v(vref) from=2.6m to=2.8m
.meas tran error_pct param='100*abs(vref_v-vref_before)/vref_before'
.meas tran vref2_before avg v(vref2) from=1.3m to=1.5m
.meas tran vref2_v avg v(vref2) from=2.6m to=2.8m
.meas tran error2_pct param='100*abs(vref2_v-vref2_before)/vref2_before'

* highest level of each output over the whole run
.meas tran vref_peak_v max v(vref) from=0 to=2.8m
.meas tran vref2_peak_v max v(vref2) from=0 to=2.8m
.end
