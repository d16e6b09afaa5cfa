nair VREF and VREF2 under a long 25 MHz square wave on the supply

* Quiet until 10 us, then the ripple bench's square wave for {square}, code 8. The deck leaves
* square to the run (signoff sim --at square=200u), because signoff writes its parameters
* ahead of the deck's own and a default here would override them.
.csparam square={square}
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
let stop = 10u+square
let last = stop-20u
let previous = stop-40u

* Keep only what the figures read: every node over 200 us at a 4 ns step fills some 8 GB.
save v(vref) v(vref2) i(vsup)
tran 0.1n $&stop 0 4n

* Read VREF at the end first: ngspice takes a window that lies past the end of a run cut
* short as zero, so this read must fail such a run. It reads 1 ns before the stop, because
* ngspice may end a run one rounding step short of its stop (at 410 us it did, by 5e-20 s)
* and prints the time with 7 digits, which a smaller margin would not move.
let endread = stop-1n
meas tran vref_end find v(vref) at=$&endread

* quiet level, the last 20 us and the 20 us before them
meas tran vref_quiet avg v(vref) from=5u to=10u
meas tran vref2_quiet avg v(vref2) from=5u to=10u
meas tran vref_last avg v(vref) from=$&last to=$&stop
meas tran vref2_last avg v(vref2) from=$&last to=$&stop
meas tran vref_previous avg v(vref) from=$&previous to=$&last
meas tran vref2_previous avg v(vref2) from=$&previous to=$&last
meas tran vref_pp pp v(vref) from=$&last to=$&stop
meas tran vref2_pp pp v(vref2) from=$&last to=$&stop
meas tran idd_avg avg i(vsup) from=$&last to=$&stop
let idd_ua = -1e6*idd_avg
let square_us = 1e6*square
print vref_end square_us idd_ua
.endc
.end
