nair follower loop gain

* loop broken between VREF and VREF_S by a series source; VREF_S is a gate, so the
* ratio of the two sides is the loop gain
vsup sup 0 dc {vdd}
rsup sup vdd 10
vtrim trimhi 0 dc {vdd}
rt3 trimhi t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
xdut vdd 0 vref vsense t0 t1 t2 t3 nair_core
vinj vref vsense dc 0 ac 1
cload vref 0 2p

.control
* power up to the operating point (see the psrr bench)
optran 0 0 0 200n 3m 0
op
let vref_v = v(vref)
let idd_ua = -1e6*i(vsup)
print vref_v idd_ua

ac dec 20 0.1 100meg
let loop = -v(vref)/v(vsense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
meas ac dc_gain_db find loop_db at=0.1
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
