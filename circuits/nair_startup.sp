* nair start-up

.subckt nair_startup vdd vss pgate pcas wgate vraw vtap
* Leak chain, 0.2 nA at ss_cold to 14 nA at ff_hot. xl3 has its gate at vss rather than on arm,
* so it keeps sourcing that current until arm is near 1 V. As a third diode it lost a factor of
* 30 by the time arm reached 0.36 V, and a dead core took milliseconds to re-arm at ss_cold.
xl1 vdd l1 l1 vdd sg13_hv_pmos w=0.5u l=40u
xl2 l1 l2 l2 vdd sg13_hv_pmos w=0.5u l=40u
xl3 l2 vss arm vdd sg13_hv_pmos w=0.5u l=40u

* arm follows vdd on a ramp, so the kick acts before the chain has charged it
xca vdd arm vdd vdd sg13_hv_pmos w=4u l=4u

* Disarm only while the cascoded branch carries current. Sensing the kick node instead left
* the core dead after slow ramps, because that node sits near 0.45 V at a leakage current while
* every cascode is off. xd mirrors xm3 at 0.8 to 0.9 of its current, not at the W/L ratio
* (4/2 um gave 0.45), and beats the chain above 0.25 nA of branch current at ss_cold and 15 nA
* at ff_hot, against 39 to 61 nA working.
xd arm wgate vss vss sg13_hv_nmos w=8u l=2u

* kick both gate lines while armed: a ramp couples pcas up to vdd, and with every cascode off
* a kick on pgate alone reaches no branch
xkc pcas arm vss vss sg13_hv_nmos w=1u l=2u

* Kick pgate only once pcas is down. While pcas is held at vdd no branch can start, and a kick
* on pgate alone would drive every leg and both follower tails far past their current, which
* lifts both outputs and, on release, vraw past its flat level.
xkp pgate pcas kx vdd sg13_hv_pmos w=1u l=2u
xk kx arm vss vss sg13_hv_nmos w=1u l=2u

* Clear the stack top and the tap while armed, so every start begins from empty nodes. After a
* drop-out vraw's 1 pF still holds about 0.8 V, and the kick would lift it past its flat level.
* Long devices keep their leakage, with arm held near 0 V, far under a picoampere. xdt also holds
* vtap against the tap follower's tail during the ramp.
xdr vraw arm vss vss sg13_hv_nmos w=1u l=10u
xdt vtap arm vss vss sg13_hv_nmos w=1u l=10u
.ends nair_startup
