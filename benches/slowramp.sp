nair start-up from a 3 ms supply ramp

* supply ramp through the source impedance, code 8
vsup sup 0 pwl(0 0 3m {vdd})
rsup sup vdd 10
vtrim trimhi 0 pwl(0 0 3m {vdd})
rt3 trimhi t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
xdut vdd 0 vref vref vref2 vref2 t0 t1 t2 t3 startup_avdd nair_core
cload vref 0 2p
cload2 vref2 0 2p

* The start-up's own supply is a port of the cell (python3 -m nair.slowramp brings it out), so
* its current reads in a 0 V source.
vstartup vdd startup_avdd 0

* The step is held to 1 us, five times the limit of the fast-ramp benches. On the extracted
* layout at tt, ss_cold and ff_hot, 0.2 us gave figures within 1 % of these wherever they
* exceed 0.001 %, in four times the CPU time.
.save v(vref) v(vref2) i(vsup) i(vstartup)
.tran 1u 5m 0 1u

* settled window at the end, 1.5 ms to 2 ms after the ramp. ngspice cuts an avg window short at
* the end of a run without a word, so a read just before the stop fails a run that ends early.
.meas tran vref_end find v(vref) at=4.999m
.meas tran vref_avg avg v(vref) from=4.5m to=5m
.meas tran vref_v param='vref_avg'
.meas tran vref2_avg avg v(vref2) from=4.5m to=5m
.meas tran vref2_v param='vref2_avg'
.meas tran idd_avg avg i(vsup) from=4.5m to=5m
.meas tran idd_ua param='-1e6*idd_avg'
.meas tran startup_avg avg i(vstartup) from=4.5m to=5m
.meas tran startup_na param='1e9*startup_avg'

* errors 1 ms and 0.5 ms after the ramp
.meas tran vref_at_1ms find v(vref) at=4m
.meas tran error_pct param='100*abs(vref_at_1ms-vref_v)/vref_v'
.meas tran vref2_at_1ms find v(vref2) at=4m
.meas tran error2_pct param='100*abs(vref2_at_1ms-vref2_v)/vref2_v'
.meas tran vref_at_500us find v(vref) at=3.5m
.meas tran error_500us_pct param='100*abs(vref_at_500us-vref_v)/vref_v'
.meas tran vref2_at_500us find v(vref2) at=3.5m
.meas tran error2_500us_pct param='100*abs(vref2_at_500us-vref2_v)/vref2_v'

* highest level of each output over the whole run
.meas tran vref_peak max v(vref) from=0 to=5m
.meas tran overshoot_pct param='100*(vref_peak-vref_v)/vref_v'
.meas tran vref2_peak max v(vref2) from=0 to=5m
.meas tran vref2_peak_v param='vref2_peak'
.meas tran overshoot2_pct param='100*(vref2_peak-vref2_v)/vref2_v'
.end
