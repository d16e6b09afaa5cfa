nair VREF under a 25 MHz square wave on the supply

* quiet until 10 us, then 100 mV peak-to-peak at 25 MHz with 0.5 ns edges, code 8
vsup sup 0 pulse({vdd-0.05} {vdd+0.05} 10u 0.5n 0.5n 19.5n 40n)
rsup sup vdd 10
vtrim trimhi 0 dc {vdd}
rt3 trimhi t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
xdut vdd 0 vref vref vref2 vref2 t0 t1 t2 t3 nair_core
cload vref 0 2p
cload2 vref2 0 2p

* power up to the operating point (see the psrr bench)
.control
optran 0 0 0 200n 3m 0

* Keep only what the figures read, as the long ripple bench does.
save v(vref) v(vref2) i(vsup)
tran 0.1n 40u 0 4n

* Read VREF at the very end first: ngspice takes a window that lies past the end of a run
* cut short as zero, so this read must fail such a run.
meas tran vref_end find v(vref) at=40u

* take one record from the quiet interval to the settled end, so the onset and any
* lasting shift from rectification count as well as the ripple itself
meas tran vref_pp pp v(vref) from=5u to=40u
meas tran vref_quiet avg v(vref) from=5u to=10u
meas tran vref_v avg v(vref) from=35u to=40u
meas tran idd_avg avg i(vsup) from=35u to=40u
meas tran vref2_pp pp v(vref2) from=5u to=40u
meas tran vref2_quiet avg v(vref2) from=5u to=10u
meas tran vref2_v avg v(vref2) from=35u to=40u
let vref_mvpp = 1e3*vref_pp
let shift_mv = 1e3*(vref_v-vref_quiet)
let idd_ua = -1e6*idd_avg
let vref2_mvpp = 1e3*vref2_pp
let shift2_mv = 1e3*(vref2_v-vref2_quiet)

* settling: the last 5 us against 25 to 30 us
meas tran vref_earlier avg v(vref) from=25u to=30u
meas tran vref2_earlier avg v(vref2) from=25u to=30u
let settle_mv = 1e3*(vref_v-vref_earlier)
let settle2_mv = 1e3*(vref2_v-vref2_earlier)
print vref_end vref_mvpp shift_mv settle_mv idd_ua vref2_mvpp shift2_mv settle2_mv
.endc
.end
