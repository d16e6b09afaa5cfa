* nair start-up

.subckt nair_startup vdd vss pgate pcas kick vraw vtap
* leak chain, 0.2 nA at ss_cold to 14 nA at ff_hot once arm is pulled down
xl1 vdd l1 l1 vdd sg13_hv_pmos w=0.5u l=40u
xl2 l1 l2 l2 vdd sg13_hv_pmos w=0.5u l=40u
xl3 l2 arm arm vdd sg13_hv_pmos w=0.5u l=40u

* arm follows vdd on a ramp, so the kick acts before the chain has charged it
xca vdd arm vdd vdd sg13_hv_pmos w=4u l=4u

* disarm once the isq core carries current; narrow so its leakage in the dead state stays under the chain's
xd arm kick vss vss sg13_hv_nmos w=1u l=4u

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
