nair supply rejection at 100 Hz

* supply with its source impedance, code 8
vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10
vtrim trimhi 0 dc {vdd}
rt3 trimhi t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
xdut vdd 0 vref vref vref2 vref2 t0 t1 t2 t3 nair_core
cload vref 0 2p
cload2 vref2 0 2p

.control
* find the operating point by a 3 ms power-up, not by Newton
* Newton from a zero guess stalls on the nA nodes, and ngspice's own fallback stops after
* 10 us, unsettled. Powering up also leaves the dead state to the start-up alone.
optran 0 0 0 200n 3m 0
op
let vref_v = v(vref)
let vref2_v = v(vref2)
let idd_ua = -1e6*i(vsup)
print vref_v vref2_v idd_ua

ac dec 10 1 100k
meas ac vref_db find vdb(vref) at=100
meas ac vraw_db find vdb(xdut.vraw) at=100
meas ac vref2_db find vdb(vref2) at=100
let psrr_db = -vref_db
let psrr_core_db = -vraw_db
let psrr2_db = -vref2_db
print psrr_db psrr_core_db psrr2_db
.endc
.end
