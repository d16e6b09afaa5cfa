* Stand-in nair_core in the form of the extracted netlist for the slow-ramp command
* The leak chain is two 150 Mohm devices from AVDD to AVSS, 11 nA at 3.3 V, and the core draws
* AVDD / 3.3 Mohm. VREF and VREF2 are settled levels.
.subckt stand_pmos d g s b
rchannel d s 150meg
.ends stand_pmos
.subckt nair_core AVDD AVSS VREF VREF_S VREF2 VREF2_S TRIM0 TRIM1 TRIM2 TRIM3
X1 AVDD xstartup_l1 xstartup_l1 AVDD stand_pmos
X2 xstartup_l1 AVSS AVSS AVDD stand_pmos
rdraw AVDD AVSS 3.3meg
Cw1 AVDD xstartup_l1 10f
bvref VREF AVSS v=1.06*u(v(AVDD)-3)
bvref2 VREF2 AVSS v=0.47*u(v(AVDD)-3)
.ends nair_core
