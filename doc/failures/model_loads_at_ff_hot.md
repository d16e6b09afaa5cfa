# Model bench load points at ff_hot off the settled state

## Symptom
At ff_hot the model bench took about 580 s on the extracted netlist, against 72 s at tt, and
its load points and supply current disagreed with a plain power-up. Each of its eight
operating points at 70 °C (the AC analysis, three loads on each output and the supply current)
failed Newton, gmin and source stepping and then ran the 3 ms power-up transient, about 65 s
each. Those points put VREF 0.28 mV, VREF2 0.14 mV and the supply current 0.9 % (1.221 against
1.210 uA) above the state that the temperature sweeps of the same bench reach at 70 °C.

## Cause
The power-up that follows the failed stepping does not start from the zero state, and it ends
on a state that is still moving. A power-up from the zero state alone (`optran 0 0 0 200n 3m 0`)
gave VREF 1.0516964 V and 1.210090 uA, one of 9 ms gave 1.0516970 V and 1.210101 uA, and a
temperature sweep from 0 °C to 70 °C in 5 °C steps gave 1.0516974 V and 1.210107 uA. The fallback
route gave 1.0519756 V and 1.220618 uA.

## Fix
The load points and the supply current are read at the last point of a temperature sweep from
0 °C in steps of at most 5 °C (`Simulator.settled_point`), where gmin stepping converges at
every corner, and the unloaded point is solved once for both outputs and the supply current.
At tt the figures of the bench are unchanged to their printed digits, and the load points move
by at most 44 nV. At ff_hot the load points now agree with the long power-up to 1 uV, and the
bench takes 146 s. The AC analysis still takes its operating point by the fallback route.

## Runs
All runs are on the extracted netlist of the working tree at commit c780074, with
`python3 -m nair.model` given signoff's header of each corner, and the power-up comparison in a
`sim.Simulator` session at ff_hot, code 8, 70 °C.
