Design review
=============

The plan of nair was reviewed before any circuit existed, by reading the plan, the locked rows
and the specification and working cases by hand from the kit's model cards. A second review of
the plan added one case (R12). The table keeps each finding as the project sees it, with the
test or run that covers it. Runs named here are described in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R1
     - The activation energy was taken from the base-collector junction (1.12 V) without TNF.
       With the kit's EA of 1.056 V, NF of 1.018 and TNF of 1.5e-4 the flat output is near
       1.075 V, so windows around 1.2 V would fail at a flat code.
     - serious
     - VREF is read as the full bandgap level of npn13G2. The follower stays at unity gain.
       Main-function windows are 1.04 to 1.12 V at typical and 1.02 to 1.14 V at every corner.
     - Rows ``vref_typical`` and ``vref``. The flat level and slope at typical are in the
       design notes (``make characterize``).
   * - R2
     - A binary-weighted leg that adds current cannot reach a symmetric range about code 8,
       because the TC moves with the log of the npn current. HBT corners and npn mismatch need
       about -50 to +50 ppm/°C.
     - serious
     - The leg adds 1 unit per code, and the PTAT stack takes half-unit legs so that its
       current dilutes the leg less. The first circuit had an 8-unit main leg and was flattest
       at code 5. After finding 12 the main leg has 2 units, and the typical part is flattest
       at code 7 on the extracted layout (``make characterize`` at commit 5a2a42d). Eight
       npn13G2 instances are averaged.
     - TC per code, reach and largest step at the three corners (``make characterize``, outside
       CI). The trim bench prints every sample's code. Row ``tc_trimmed``.
   * - R3
     - A dead reference passes supply rejection (capacitive divider) and ripple, and an AC bench
       can start from the zero-current state.
     - serious
     - The supply-rejection, ripple, loop-gain and restart benches print VREF and supply
       current of their own operating point or window, held by rows of the project. The
       operating point of every AC bench is reached by a power-up transient, so the start-up
       alone leaves the dead state.
     - Rows ``psrr_operating_*``, ``ripple_window_*``, ``stability_operating_*``,
       ``restart_*``. Planted fault ``startup_kick_operating_point`` on the supply-rejection
       bench.
   * - R4
     - A short dip to 0.8 V cannot show a start-up that fails to re-arm, because the output
       capacitors hold VREF through it.
     - serious
     - The restart bench holds AVDD at 0 V for 1 ms and returns it over 1 ms. The error is taken
       against VREF before the dip, and the current ratio is printed.
     - Rows ``restart`` and ``restart_current_ratio``. Planted fault ``startup_kick_ramp`` on
       the start-up bench.
   * - R5
     - The locked configuration is of kind models, which runs no DRC, LVS or extraction.
     - serious
     - signoff/nair_core.toml, of kind analog, judges the drawn nair_core, and nair.toml
       simulates the netlist extracted from it.
     - DRC, LVS, extraction and the planted layout fault ``layout_missing_via`` in every CI
       run.
   * - R6
     - selft=0 on a schematic instance does not survive extraction, and the kit's self-heating
       stalls at zero current and when cold.
     - moderate
     - On the schematic selft=0 is set on every npn13G2 instance, because the heating at
       these currents is far below 1 mK. The extracted netlist keeps the kit's selft=1
       (finding 21).
     - Row ``startup`` at ss_cold on the extracted netlist, in every CI run.
   * - R7
     - TNF doubles the curvature, so the TC budget added up to more than claimed.
     - moderate
     - Curvature is taken as 8 to 15 ppm/°C. The 40 ppm/°C row keeps its margin, and the
       model's 20 ppm/°C stretch row is expected to stay unmet.
     - Trim bench at every corner. Flattest box TC per corner in the design notes.
   * - R8
     - The supply-rejection budget added to 48 dB, not 50 dB.
     - moderate
     - Core at most 2.2 mV/V and buffer at most 0.9 mV/V. The first circuit reached 44 dB at
       ff_hot on its schematic (CI run at commit bd2a78a). With the cascodes of finding 13
       the extracted layout reads at least 68.3 dB at every corner (CI run at commit
       e1002b6), so the 50 dB budget is met.
     - Row ``psrr_100hz``. The supply-rejection bench prints the core's own rejection at vraw.
   * - R9
     - The CI time was counted without layout checks, and a fault on the trim row costs a whole
       mismatch run.
     - moderate
     - Faults aim at the start-up and supply-rejection benches only.
     - CI prints its own run time, which the README records.
   * - R10
     - At these currents V_BE is 0.55 to 0.62 V, partly below the 0.65 to 0.96 V range stated
       on the npn13G2 model card.
     - moderate
     - Stated as a caveat of the datasheet.
     - None in CI.
   * - R11
     - A tap partway up the PTAT stack is not temperature-flat, so the later second tap cannot
       come from the stack.
     - moderate
     - That tap gets its own flat sum and its own follower.
     - At that release.
   * - R12
     - The ripple bench measured only once settled, so a lasting shift of VREF from rectified
       supply noise, or a disturbance at each burst's onset, would pass.
     - moderate
     - The ripple record starts in a quiet interval, before the square wave, and runs to the
       settled end. The PMOS gate line is decoupled to AVDD rather than to AVSS, so the mirrors'
       V_SG does not swing with the supply.
     - Row ``ripple`` on that record. The bench also prints the lasting shift
       (``shift_mv``).

Review of the first circuit
---------------------------

The first circuit was reviewed on its schematic with wire loads (the circuits of the CI run at
commit bd2a78a) by rerunning its start-up and supply-rejection benches with inner nodes saved
and by running the trim procedure at the crossings of the MOS and HBT corners. A later review of the revised plan added findings 18 to 22. The numbers follow that
review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 12
     - With ff, 3.0 V, 70 °C and worst-case passives and HBT the procedure picked code 0, the
       end of the range, and with ss, 3.0 V, 0 °C and best-case ones code 9. The HBT corner
       sets the code.
     - serious
     - The npn main leg has two units, so one code is 0.2 of the npn current at code 0, and
       the stack's top cell sets the typical part flattest near code 7.3 on the extracted
       layout, where the trim map was refitted (``python3 -m nair.trim --characterise``).
       See the failure note Trim centre set by the HBT corner.
     - ``make crossings``: 30 samples at each crossing, every code recorded, at least 2 codes
       inside 0 to 15 (Crossings of the specification's ranges). Rows ``tc_trimmed`` and ``vref_spread``.
   * - 13
     - 44.4 dB of supply rejection at ff_hot, because the ISQ current moved about 11 %/V.
     - serious
     - PMOS cascodes on pcas for the ISQ mirror, the npn legs and every stack leg, and an NMOS
       cascode on the weak-inversion drain. Every mirror unit keeps at least 134 mV of V_SD
       above its V_DSsat at ss, 3.0 V, 0 °C (design notes).
     - Row ``psrr_100hz`` at every corner, on the extracted netlist. The bench prints
       ``psrr_core_db``.
   * - 14
     - VREF overshot by 43 % at typical during start-up.
     - serious
     - A capacitor on vraw (about 1 pF) holds the stack top below its final value while the
       legs run above their current after the kick. See the failure note Start-up overshoot of VREF.
     - Row ``startup_overshoot`` (at most 5 %) at every corner, and at the crossings.
   * - 15
     - σ/mean of VREF after trim was 0.63 %.
     - moderate
     - A gate-offset sensitivity run found the ISQ core dominant. Its pairs and the stack
       legs were enlarged. See the failure note VREF spread after trim.
     - Row ``vref_spread``, and ``make mismatch`` with 300 samples at each locked corner
       (Trim over mismatch).
   * - 16
     - A 50 nA DC load moved VREF by 16.9 mV at typical.
     - moderate
     - The datasheet states the output resistance (281 to 331 kOhm on the extracted layout)
       and the DC load that moves VREF by 0.1 % (3.2 nA at ss_cold), with 2 pF as the only
       specified load.
     - The output drive record (`make drive`), quoted in the datasheet under Output.
   * - 17
     - The specification gives no tester accuracy for the production reading.
     - moderate
     - The trim procedure states the accuracy that it needs: d within 0.1 mV and the part
       within 1 °C of both set points.
     - The record Trim at the tester's accuracy (`make trim-tolerance`, 30 samples at tt with
       each reading offset both ways): no part moved by more than one code.
   * - 18
     - A ramp couples pcas towards AVDD, every cascode stays off, and the kick reaches no
       branch.
     - serious
     - The start-up pulls pcas down from the same arm as pgate. See the failure note Start-up blocked by the cascode line.
     - Startup and restart rows at every corner and crossing. The start from pcas held at
       AVDD runs as the bench pcas_start, with a switch in place of ``.ic`` (which ngspice
       did not hold), in rows pcas_start to pcas_start_hold at every corner. The planted
       case startup_without_pcas_pull must fail fastramp_idd, because the 1 us ramp couples
       pcas to AVDD and the reference stays dead at every corner.
   * - 19
     - The overshoot forms after the kick has ended, so a weaker kick would not cure it.
     - medium
     - The kick keeps its strength. The cure is on the stack top (finding 14).
     - Row ``startup_overshoot``; ``restart`` at ss_cold.
   * - 20
     - Re-centring alone leaves less than 2 codes of spare reach on each side.
     - medium
     - One code is 0.2 of the npn current at code 0, a span of 4 over the range.
     - ``make crossings`` (finding 12).
   * - 21
     - On the extracted netlist each npn13G2 gets the kit's selft=1 back.
     - serious
     - The start-up bench ran at ss_cold on the extracted netlist first (design notes). With
       the tap drawn, the start-up at tt stalled there, so the rows simulate a copy of signoff's
       netlist with selft=0 on every npn13G2 (``make netlist``).
     - Row ``startup`` at ss_cold on the extracted netlist.
   * - 22
     - Removing the wire loads leaves later schematic runs without them.
     - low
     - The crossings ran on the schematic with its wire loads before they were removed, and
       met every row (the record committed with the first layout). After the stack top was
       re-centred on the extracted layout they ran again on the extracted netlist, as every
       later run outside CI does.
     - The crossing record names the netlist of its runs.

Review of the tap plan
----------------------

The plan for the second tap (VREF2) and the integration views was reviewed against release 1's
circuits, benches and records, with cases worked by hand from the kit's model cards and one
DC sweep of a 10/10 um sg13_hv_nmos. Every finding was taken. Finding 29 came from the tap's
first cut on the schematic and changed the tap's architecture, so the changed tap was reviewed
again, by simulation on copies of the schematic with the kit's mismatch (30 seeds at tt,
ss_cold and ff_hot, every code from 0 to 70 °C), gate-offset sensitivities and operating
points at the six corners and crossings (findings 30 to 33). That review ran on the tap with
two-unit legs, before the change that finding 30 asked for.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 23
     - With the tap's legs forced from pgate, the divider node is set by the leg current and the
       NMOS threshold alone. The pair's own current moves about 3.8 times each way at ss and ff
       while the ISQ legs move by 0.8 to 1.3, so at ss the cell cannot sink its legs and VREF2
       sits near 2 V in DC.
     - serious
     - A replica branch (PMOS diode over an NMOS on the divider's gate over an NMOS diode)
       carries the pair's own current, and the tap's leg mirrors it.
     - Rows ``vref2_typical``, ``vref2``, the VREF2 level rows and the VREF2 windows of every
       bench. Planted fault ``tap_replica_diode_gated`` (the replica's diode gated at the
       divider's gate) drives VREF2 to about 2.3 V.
   * - 24
     - With forced legs, vbe reaches VREF2 only through the first cell's V_DS, with the opposite
       sign, so the shared code cannot trim VREF2.
     - serious
     - The replica bias restores the share. With the divider gated at vraw (finding 29) VREF2
       receives VREF's trim divided by n + 1 directly.
     - ``python3 -m nair.trim --authority`` at codes 0, 8 and 15 at every corner, recorded in
       the design notes; row ``tc2`` on every sample.
   * - 25
     - During the kick the legs run several times their current, and a 1 us ramp or a brown-out
       was named for the ceiling but run by no bench.
     - medium
     - The legs follow the replica. vtap has a hold-down and no leg of its own (failure note
       VREF2 rode up to the supply at start-up). The fastramp bench ramps AVDD in 1 us.
     - Ceiling rows on ``vref2_peak_v`` in the startup, restart and fastramp benches at every
       corner. The brown-out of the crossing record is not run yet (open item).
   * - 26
     - A copy of release 1's follower (6 pF and a 32-unit tail) and the tap's cells at release
       1's sizes would not fit the 40,000 um2 area row.
     - medium
     - The tap follower has a 12-unit tail and 2 pF, and both tap MIMs sit over MOS rows.
     - Area row of nair_core.toml.
   * - 27
     - The stock OpenROAD flow ties every instance pin named VDD to the 1.2 V core net and runs
       TopMetal stripes across the macro.
     - medium
     - Supply pins AVDD and AVSS, and a LEF with whole-outline obstructions on Metal1 to
       TopMetal2 apart from the pins, which sit on Metal4 at the top edge.
     - signoff's lef check in nair_core.toml on build/lef/nair_core.lef, and the project's test
       that the obstructions cover the outline on TopMetal1 and TopMetal2 (tests/test_lef.py).
   * - 28
     - The tap's TC budget left out half a trim step and the map error.
     - low
     - Budget re-split to about 27 ppm/°C, recorded against the tap's figures.
     - Row ``tc2`` on every sample at every corner.
   * - 29
     - Gated at vbe, the divider works at V_GS near 0.25 V, where an sg13_hv_nmos carries 4 pA
       per square at tt (L = 1 um) and about 0.3 pA at ss_cold. The first cut's vtap had not
       settled after a 3 ms power-up at tt and sat at 0.18 V in DC at ss_cold.
     - serious
     - The divider pair and the replica are gated at vraw, which they load with gates only, and
       one self-cascode cell in moderate inversion tracks the divider's drift with n. See the
       failure notes Tap divider gated at vbe carries picoamperes and Residual slope of VREF2
       moved with the process.
     - Rows ``startup2``, ``tc2`` and the VREF2 windows at every corner.
   * - 30
     - With mismatch, VREF2's box TC after VREF's trim reached 43.2 ppm/°C at tt and 45.4 at
       ss_cold (2 and 3 of 30 samples over 40). The replica diode and the leg, two 1/10 um
       units each, set the divider's density, and xml works at a V_DS of 6 mV, so VREF2 moves by
       0.45 mV per mV of a unit's threshold and that gain drifts with temperature (7.9 uV/K RSS).
       Larger units slowed the start-up at ss_cold_bcs (63 % low at 1 ms with 8/20 um units).
     - high
     - Six units a side in the shared array. A gate-offset sensitivity run on the schematic gives
       an end-to-end drift of 194 uV RSS from all twelve units (about 6 ppm/°C), against 552 uV
       with two, and VREF2's error 1 ms after the ramp at ss_cold is 0.26 % on the extracted
       layout.
     - Row ``tc2`` on every sample at every corner; rows ``startup2`` and ``fastramp_error2``.
   * - 31
     - σ/mean of VREF2 is 0.70 to 0.74 % over 30 samples, against the plan's 0.5 % budget.
       vraw's own spread (0.37 %) passes into VREF2, and the tap follower's 6/5 um pair, its
       mirror and the divider pair add about 2.4 mV RSS.
     - medium
     - Not taken in this release: the 1 % row is met, and a larger input pair couples more of its
       tail into vtap at the ramp (failure note VREF2 rode up to the supply at start-up). The
       budget stays an open item with its figure.
     - Row ``vref2_spread``; the open item ``vref2_spread_budget``.
   * - 32
     - At the fast and hot crossings the tap's current reaches 142 nA and the two-unit mirror
       kept only 14 mV of saturation margin (ff_low_hot_wcs).
     - low
     - The six-unit sides of finding 30 lower each unit's current, and the margin is at least
       117 mV at every corner and crossing (design notes, Second tap).
     - The operating-point table of the design notes.
   * - 33
     - A return of AVDD within 1 us after 1 ms at 0 V drives vraw to 1.36 to 1.41 V through the
       kick, because vraw's 1 pF still holds 0.79 V. VREF rises 26 to 37 % and VREF2 24 to 31 %
       above their final values for 20 to 90 us, at every corner. The 1.32 V ceiling holds.
     - serious
     - The start-up clears vraw and vtap while it is armed (xdr, xdt), so every start begins from
       empty nodes, and the pgate kick waits until pcas is down. Failure notes VREF rose a quarter
       above its level after a drop-out, and Both outputs rose while pcas was held at AVDD.
     - The drop-out bench in CI at every corner, rows ``dropout_overshoot`` and
       ``dropout_overshoot2`` at most 5 %, errors at most 1 % 1 ms after the last return; the
       planted fault ``startup_clears_output``.

Review of the tap as built and of the supply-event plan
-------------------------------------------------------

The tap's first landing was reviewed on its extracted netlist, with runs on copies of that
netlist in which one coupling capacitor at a time was removed, and the plan for supply events
was then read against the circuits, benches and records. Every finding was taken. The runs
named in the last column are described in the design notes, section Supply events.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 34
     - Under the 25 MHz square wave VREF2 moved 3.42 mV at ss_cold on the extracted layout and
       0.2 mV on the schematic. Most of it was a lasting shift of the level, rectified on vtap
       and g1, which the wiring coupled to the start-up's arm, to l2 and, through g1, to pcas.
     - serious
     - The tap's columns moved beside quiet nets (failure note VREF2's supply disturbance in the
       drawn macro). In the supply-event drawing g1 runs under a AVSS shield beside pcas, vraw's
       column has a AVSS column between it and arm, and vtap has a 0.3 pF hold-down again.
     - The ripple bench prints ``shift2_mv`` and ``settle2_mv`` beside ``shift_mv`` and
       ``settle_mv`` at every corner; the long ripple record; the open item
       ``ripple2_budget`` while the 2 mV budget is missed.
   * - 35
     - VREF2 reached 1 % of its level 917 us after the 10 us ramp at ss_cold, with 8 % of the
       locked 1 ms to spare.
     - medium
     - A lift (xlift) carries g1 up from VREF while the stack rises, gated at the ISQ's kb, and
       switches itself off short of g1's level (failure note VREF2 settled late from an empty
       tap). The design target is 1 % by 0.5 ms.
     - ``error2_500us_pct`` printed by the startup and fastramp benches at every corner and by
       ``make crossings``; rows ``startup2`` and ``fastramp_error2``.
   * - 36
     - VREF's start-up overshoot rose from below 1e-6 % to 0.32 % at tt with the tap, and its
       mechanism was not known.
     - low
     - Node waveforms show the tap's divider and replica, both gated at vraw, returning gate
       charge into vraw when the tap charges after vraw has settled; a copy with the tap gated at
       a buffered copy of vraw had no overshoot. The lift lets the tap rise with vraw (failure
       note VREF lifted by the tap's gate charge).
     - Rows ``startup_overshoot`` and ``fastramp_overshoot``.
   * - 37
     - Each 0.1 pF on vtap costs about 45 us of VREF2's start-up at ss_cold, so a hold-down
       sized for the disturbance alone would use up the start-up margin.
     - serious
     - One charge budget: the lift delivers g1's charge, and vtap's hold-down is 0.3 pF, the
       size that holds the brown-out and still leaves 1 % by 0.5 ms (failure note VREF2 rose in
       a brown-out on the drawn macro).
     - Rows ``startup2`` and ``fastramp_error2``; ``error2_500us_pct`` at every corner and
       crossing.
   * - 38
     - The 30 us ripple record ends before vtap and g1 settle, so a change that slows them lowers
       the figure without lowering the lasting shift.
     - serious
     - A record of 200 us of square wave at every corner and crossing, and a settling figure
       (35 to 40 us against 25 to 30 us) beside each output's shift in CI.
     - ``make ripple-record``, run to its end at commit 6eaa1e6 (doc/ripple_record.md; VREF2's
       shift still moves at the end at the slow and cold corners, open item
       ``settled_shift_budget``); ``settle_mv`` and ``settle2_mv`` in CI.
   * - 39
     - A brown-out to 1.5 V lifted VREF2 6.1 % at ss_cold_bcs, the tap's own bump, and no row
       held it.
     - serious
     - The brown-out bench runs in CI with two dips of 200 us, to 1.5 V and to 1.2 V, where the
       ISQ loop has collapsed at every corner. The clearing of vraw and vtap, the shielding of g1
       and vtap's hold-down hold both outputs.
     - Rows ``brownout_overshoot``, ``brownout_overshoot2``, ``brownout_error``,
       ``brownout_error2`` and ``brownout_vref2_ceiling`` at every corner.
   * - 40
     - VREF2's overshoot was held on the 10 us ramp alone.
     - serious
     - Both outputs' overshoot is printed by every bench that starts the reference.
     - Rows ``fastramp_overshoot2``, ``restart_overshoot``, ``restart_overshoot2``,
       ``pcas_start_overshoot``, ``pcas_start_overshoot2``, ``dropout_overshoot2`` and
       ``brownout_overshoot2`` at every corner.
   * - 41
     - New devices and tracks added after the layout was mended would move the couplings just
       traced, and records taken before the last drawing would not describe the part.
     - serious
     - The schematic changes were frozen before one layout pass, and every record was run
       afterwards on the extracted netlist of one commit.
     - Each record names its commit.
   * - 42
     - 462 um2 were left under the 40,000 um2 area row, while a new track across the macro costs
       about 83 um2.
     - medium
     - A floorplan before drawing: the new devices sit at spare row ends, the hold-down MIM over
       them, and four new tracks and one shield track take the room (design notes, Supply events).
     - The area row of nair_core.toml.
   * - 43
     - A drop-out bench that took its reference after the last return would read errors low
       while VREF2 is still settling.
     - low
     - Overshoot and errors are taken against the level held before the first event, and the
       run ends 1.2 ms after the last return.
     - The drop-out and brown-out measurement tests.

Review of the release with its pins and of the plan for a start from every ramp
---------------------------------------------------------------------------------

The release with its pins was reviewed on its extracted netlist, with AVDD ramped from 0 V in
0.1 ms to 100 ms at ss_cold and in 1 ms and 3 ms at tt and ff_hot, saving the start-up's and the
core's gate lines. A ramp of 1 ms or longer left the macro dead at ss_cold, and the plan gained a
section on the start from every supply ramp. That section was then read against the circuits,
benches and records. Every finding was taken.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 44
     - A dead-state bench that holds pcas at AVDD after a power-up to the working point leaves
       pgate, vbe, vraw and vtap with their working charge, so the core restarts whatever the
       start-up does, and the released start-up passes it. An error taken against the run's own
       end reads 0 % for a part that stays dead.
     - serious
     - The dead-state bench holds the start-up's arm at AVSS through the whole power-up, so the
       core settles with its gate lines at their dead levels, prints those levels and holds them
       to rows, then lets arm go. Both outputs are held to their windows as well as to their
       errors.
     - Rows ``dead_start_pgate``, ``dead_start_pcas``, ``dead_start_kick``, ``dead_start_vref``,
       ``dead_start_vref2`` and ``dead_start_error`` at every corner. The released start-up fails
       the bench at ss_cold and tt (design failure note "Dead after a slow supply ramp"), and the
       planted fault ``startup_disarm_on_kick`` is caught by it.
   * - 45
     - A disarm that senses pcas, or a re-arm while pcas sits near AVDD, closes a loop through
       xkc, and the start-up parks half-armed with vraw and vtap partly held down.
     - serious
     - The disarm xd senses wgate, the diode of a cascoded branch, which the start-up does not
       drive. wgate already ran through the start-up's NMOS row, so no track was added.
     - Rows ``slowramp_vref``, ``slowramp_error`` and the dead-state rows; the supplies of the
       working current and of the disarm in the design notes, section Start from every supply
       ramp.
   * - 46
     - A 10 ms slow-ramp bench would run some 60,000 points a corner, about 320 s live and
       1,100 s or more in a dead circuit, while CI already took 2,448 s.
     - serious
     - The CI bench ramps in 3 ms, where the released start-up already died at ss_cold, with a
       largest step of 1 us (5,100 points, about 20 s of CPU a corner); 10 ms and 100 ms ramps
       run in the ramp record. The new fault is caught by the dead-state bench.
     - The CI time printed by .ci/run; each bench's CPU time in the README's CI paragraph.
   * - 47
     - From the dead state only the leak chain raises arm, at about 0.2 nA into 0.13 pF at
       ss_cold, so arm needs about 0.45 ms to reach an NMOS threshold, and a 1 ms row leaves no
       margin. As a diode, the chain's last device also lost most of its current as arm rose.
     - serious
     - The dead-state bench states its budget: the drawn arm's 0.21 pF x 0.64 V / 0.2 nA =
       0.67 ms and a measured start of 0.54 ms at ss_cold, with a quarter added for the spread,
       and holds both outputs within 1 % from 1.5 ms after the release. The chain's last device
       has its gate at AVSS, so it feeds arm a nearly constant current.
     - Rows ``dead_start_error``, ``dead_start_error2`` and ``startup_current`` (at most 20 nA
       after the disarm) at every corner.
   * - 48
     - Every return edge couples arm up through xca, so a dip deeper than about 0.9 V re-arms
       the start-up for as long as the sensor takes to pull arm down, and the worst brown-out
       depth moves with the corner.
     - medium
     - The re-arm after a return is bounded and stated in the design notes. The brown-out depth
       sweep runs at every corner and crossing, and the brownout bench in CI adds the two depths
       that lifted the outputs most (1.8 V and 2.1 V). VREF2 rose 5.03 % after the dip to 1.8 V
       at tt, through the drawn wiring's coupling of the return edge into the followers' tails;
       the tails' tracks and columns were moved beside quiet nets, and the depth sweep now gives
       at most 3.32 % (design failure note "Shallow brown-outs lift VREF2").
     - Rows ``brownout_shallow_overshoot`` and ``brownout_shallow_overshoot2``; the sweep in the
       ramp record (``make ramp-record``).
