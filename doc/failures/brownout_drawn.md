# VREF2 rose in a brown-out on the drawn macro

## Symptom
With the tap lifted and its hold-down capacitor removed, the schematic held both outputs within
0.9 % of their level in the brown-out bench at every corner. The first drawing of the
supply-event changes (extracted netlist of the working copy after commit fcb5a9a) lifted VREF2
13.5 % at tt, 8.3 % at ss_cold and 3.6 % at ff_hot, above the project's 5 %.

## Cause
Two mechanisms, both through the drawn wiring, both on nodes that nothing held once vtap lost
its capacitor:
- On the return from 1.5 V the supply rises 1.5 V in 1 us. g1's track ran 110 um beside pcas in
  the channel of the tap's PMOS units (20.1 fF), and pcas follows the supply, so g1 and with it
  vtap were lifted by about 0.15 V for some 20 us.
- During the dip to 1.2 V the falling edge threw vtap down to 0.33 V, and the tap recovered
  past its level while the supply was still low, to 0.48 V at ss_cold, 6.8 % above VREF2's level.
  The lift on g1 was not the cause: with its gate grounded in a copy of the netlist the figure
  was the same.

## Fix
- A AVSS track between pcas and g1 in that channel, as long as g1's own track. This took the
  tt figure from 13.5 to 7.4 % and ss_cold from 8.3 to 6.7 %.
- The replica's gate line rp, a PMOS gate that must follow the supply, runs beside pgate in the
  replica's channel instead of beside AVSS (21 fF), and a AVSS column stands between the columns
  of arm and vraw (27 fF). Together 7.0 and 6.8 %.
- vtap gets a hold-down again, 0.3 pF (14 um cap_cmim over the clearing devices). In copies of
  the extracted netlist, 0.3 pF gave 2.5 % at tt and 0.9 % at ss_cold with VREF2 0.65 % off
  0.5 ms after the ramp at ss_cold, 0.4 pF gave 2.1 and 1.0 % with 1.01 %, and the old 0.6 pF gave
  1.3 and 0 % with 2.0 %, so 0.3 pF keeps the start-up margin.

## Runs
`signoff sim signoff/nair.toml brownout --corner C` on the extracted netlist of each drawing, and
copies of those run folders with one capacitor added to or one device changed in cells.spice,
run with ngspice directly. None were kept; the figures of the final drawing are in the release
run that the README names.
