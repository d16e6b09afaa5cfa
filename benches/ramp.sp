nair start-up from a supply ramp of any length, for the ramp record

* AVDD from 0 V to {vdd} in {ramp}, then 2 ms at the supply. Each trim bit follows the supply
* when its bit parameter is 1 and sits at 0 V when it is 0. The deck leaves ramp and the bits to
* the run (signoff sim --at ramp=1m --at bit3=1 ...), because signoff writes its parameters
* ahead of the deck's own and a default here would override them.
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vdd 10
vbit3 b3 0 pwl(0 0 {ramp} {vdd*bit3})
vbit2 b2 0 pwl(0 0 {ramp} {vdd*bit2})
vbit1 b1 0 pwl(0 0 {ramp} {vdd*bit1})
vbit0 b0 0 pwl(0 0 {ramp} {vdd*bit0})
rt3 b3 t3 1k
rt2 b2 t2 1k
rt1 b1 t1 1k
rt0 b0 t0 1k
xdut vdd 0 vref vref vref2 vref2 t0 t1 t2 t3 nair_core
cload vref 0 2p
cload2 vref2 0 2p

* The largest step is a five-thousandth of the ramp, but never above 20 us nor below the 0.2 us
* that the fast-ramp benches hold near 0.38 V (design failure note "Start-up stopped by the step
* control").
.tran 1u {ramp+2m} 0 {min(max(ramp/5000, 0.2u), 20u)}

* settled over the last 0.5 ms, errors 0.5 ms and 1 ms after the ramp ends
.meas tran vref_v avg v(vref) from={ramp+1.5m} to={ramp+2m}
.meas tran vref2_v avg v(vref2) from={ramp+1.5m} to={ramp+2m}
.meas tran idd_avg avg i(vsup) from={ramp+1.5m} to={ramp+2m}
.meas tran idd_ua param='-1e6*idd_avg'
.meas tran vref_at_500us find v(vref) at={ramp+0.5m}
.meas tran vref2_at_500us find v(vref2) at={ramp+0.5m}
.meas tran vref_at_1ms find v(vref) at={ramp+1m}
.meas tran vref2_at_1ms find v(vref2) at={ramp+1m}
.meas tran error_500us_pct param='100*abs(vref_at_500us-vref_v)/vref_v'
.meas tran error2_500us_pct param='100*abs(vref2_at_500us-vref2_v)/vref2_v'
.meas tran error_pct param='100*abs(vref_at_1ms-vref_v)/vref_v'
.meas tran error2_pct param='100*abs(vref2_at_1ms-vref2_v)/vref2_v'

* highest level of each output over the whole run
.meas tran vref_peak max v(vref) from=0 to={ramp+2m}
.meas tran vref2_peak_v max v(vref2) from=0 to={ramp+2m}
.meas tran overshoot_pct param='100*(vref_peak-vref_v)/vref_v'
.meas tran overshoot2_pct param='100*(vref2_peak_v-vref2_v)/vref2_v'
.meas tran ramp_us param='1e6*ramp'
.end
