nair start-up from a 1 us supply ramp

* the fastest supply ramp, through the source impedance, code 8; a ramp this fast couples
* the internal nets hardest, so both outputs are held to their overshoot
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 10
vtrim trimhi 0 pwl(0 0 1u {vdd})
rt3 trimhi t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
xdut vdd 0 vref vref vref2 vref2 t0 t1 t2 t3 nair_core
cload vref 0 2p
cload2 vref2 0 2p

* settled over the last 0.5 ms, errors 1 ms after the ramp ends
.tran 1u 2.1m
.meas tran vref_v avg v(vref) from=1.6m to=2.1m
.meas tran vref_at_1ms find v(vref) at=1.001m
.meas tran error_pct param='100*abs(vref_at_1ms-vref_v)/vref_v'
.meas tran vref_peak max v(vref) from=0 to=2.1m
.meas tran overshoot_pct param='100*(vref_peak-vref_v)/vref_v'
.meas tran idd_avg avg i(vsup) from=1.6m to=2.1m
.meas tran idd_ua param='-1e6*idd_avg'
.meas tran vref2_v avg v(vref2) from=1.6m to=2.1m
.meas tran vref2_at_1ms find v(vref2) at=1.001m
.meas tran error2_pct param='100*abs(vref2_at_1ms-vref2_v)/vref2_v'
.meas tran vref2_peak_v max v(vref2) from=0 to=2.1m
.meas tran overshoot2_pct param='100*(vref2_peak_v-vref2_v)/vref2_v'

* the tap's start-up margin: VREF2's error 0.5 ms after the ramp
.meas tran vref2_at_500us find v(vref2) at=0.501m
.meas tran error2_500us_pct param='100*abs(vref2_at_500us-vref2_v)/vref2_v'
.end
