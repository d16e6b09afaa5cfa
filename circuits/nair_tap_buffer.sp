* nair tap buffer

* Five-transistor OTA in unity-gain follower: vtap drives the non-inverting input, vsense the
* inverting one. The output pole at vref2 dominates.
.subckt nair_tap_buffer vdd vss pgate vtap vref2 vsense
* tail, 6 units (about 65 nA)
xtail tail pgate vdd vdd sg13_hv_pmos w=6u l=10u

* pmos input pair in its own well at the tail, small so that it couples little of the tail
* into vtap during the ramp (30 um2 each, 0.8 mV of offset)
xinp mir vtap tail tail sg13_hv_pmos w=6u l=5u
xinn vref2 vsense tail tail sg13_hv_pmos w=6u l=5u

* nmos mirror load, long and 80 um2 for matching
xmd mir mir vss vss sg13_hv_nmos w=4u l=20u
xmo vref2 mir vss vss sg13_hv_nmos w=4u l=20u

* output filter, about 2 pF of cap_cmim
xcf vref2 vss cap_cmim w=36u l=36u
.ends nair_tap_buffer
