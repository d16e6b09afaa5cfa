* nair output buffer

* Five-transistor OTA in unity-gain follower: vraw drives the non-inverting input, vsense the
* inverting one. The output pole at vref dominates.
.subckt nair_buffer vdd vss pgate vraw vref vsense
* tail, 32 units (about 0.4 uA) for 0.05 V/us into 8 pF
xtail tail pgate vdd vdd sg13_hv_pmos w=32u l=10u

* pmos input pair in its own well, tied to the tail so vraw near 1.1 V keeps the tail saturated
* at 3.0 V; 96 um2 each for 0.5 mV of offset (4.5 mV um for sg13_hv_pmos)
xinp mir vraw tail tail sg13_hv_pmos w=16u l=6u
xinn vref vsense tail tail sg13_hv_pmos w=16u l=6u

* nmos mirror load, long and 80 um2 for matching
xmd mir mir vss vss sg13_hv_nmos w=4u l=20u
xmo vref mir vss vss sg13_hv_nmos w=4u l=20u

* output filter, 6 pF of cap_cmim against the supply coupling at 25 MHz
xcf vref vss cap_cmim w=63u l=63u
.ends nair_buffer
