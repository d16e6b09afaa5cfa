nair follower loop gains

* each loop broken between its output and its sense input by a series source; VREF_S and
* VREF2_S are gates, so the ratio of the two sides is the loop gain
vsup sup 0 dc {vdd}
rsup sup vdd 10
vtrim trimhi 0 dc {vdd}
rt3 trimhi t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
xdut vdd 0 vref vsense vref2 vsense2 t0 t1 t2 t3 nair_core
vinj vref vsense dc 0 ac 0
vinj2 vref2 vsense2 dc 0 ac 1
cload vref 0 2p
cload2 vref2 0 2p

.control
* power up to the operating point (see the psrr bench)
optran 0 0 0 200n 3m 0
op
let vref_v = v(vref)
let vref2_v = v(vref2)
let idd_ua = -1e6*i(vsup)
print vref_v vref2_v idd_ua

* VREF2's follower first, with only vinj2 driving; VREF's runs last, so its plot is current
* at the end, where nair/plots.py adds its lines
ac dec 20 0.1 100meg
let loop2 = -v(vref2)/v(vsense2)
let loop2_db = db(loop2)
let loop2_deg = 180/pi*cph(loop2)
meas ac ugf2_hz when loop2_db=0 fall=1
meas ac phase2_deg find loop2_deg at=ugf2_hz
meas ac dc_gain2_db find loop2_db at=0.1
let pm2_deg = 180 + phase2_deg
print pm2_deg

* VREF's follower, with only vinj driving
alter vinj2 acmag=0
alter vinj acmag=1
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
