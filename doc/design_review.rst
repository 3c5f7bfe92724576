Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked from the
requirements and the plan alone. They worked concrete cases by hand and reported only faults they could show.
A second reading of the plan added four cases (C1 to C4), each checked here with the shortest simulation that
shows it. The table keeps the failing case, its severity, what was done, and the test or run that covers it.
Runs named ``signoff`` are rows of ``signoff run signoff/rx.toml`` and run in CI at every corner. ``make margins``
and ``make blocks`` run in CI too, as part of ``make check``. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - serious
     - A diode-connected current-source master as the hold reference puts the hold node at Vgs + I R, 0.65 to
       0.8 V at ss_cold, so the CG gate would need more than the supply and the CG would have no Vds.
     - CG gates on vdd. The hold voltage comes from a 1/20 CG replica with its gate on vdd, in series with the
       PMOS reference on the bench current, so the ibias pin sits at the CG source voltage. The current sources
       have their own master.
     - ``make margins`` (op bench, worst saturation margin at all five corners), and the ``signoff`` wakeup row at every
       corner, ss_cold and ff_hot included.
   * - R2
     - moderate
     - 25 x 100 uA is 2.5 mA, not 2.0 mA, so the load carries 1.5 mA and the TIA output falls to 0.67 V at
       ss_cold.
     - The current-source master is 2 of the 20 fingers at 200 uA, and the bleed master is a copy of it, so the
       load current is the source current less the bleed by construction.
     - ``make margins`` at ss_cold, and ``make blocks``, which prints the TIA output common mode.
   * - R3
     - serious
     - The TIA has two poles. The drain inductor does not lift the input pole, and the output node carries the
       whole LA1 input with its Miller part.
     - Two-pole budget, Rin near 55 ohm with a 45 um CG, L sized on the measured output node. Still short at the
       slow corners (see C2), and the regulated common gate is the next step.
     - ``signoff`` bandwidth row at every corner, and ``make blocks`` (block_tia, TIA alone loaded by LA1).
   * - R4
     - serious
     - A gain of 2.5 per stage at 15 GHz needs about 37 GHz of gain-bandwidth, and the devices give 14 to 22.
     - Stages budgeted from their measured gain-bandwidth and neutralized against the gate-drain overlap. The
       gain now meets its rows (see C4), and the bandwidth this leaves is open.
     - ``make blocks`` (block_la, block_buf at tt and ss_hot, each loaded by its next stage).
   * - R5
     - serious
     - Devices sized for bandwidth give an offset sigma of 20 to 28 uA, and one set of 8 seeds then fails the
       mismatch eye with about 28% probability.
     - Not fixed in this cut. The mismatch eye row fails and is listed as open.
     - ``signoff`` eye_mismatch row (8 fixed seeds at tt). The 100-sample offset Monte Carlo target is not
       built yet and is listed as open.
   * - R6
     - serious
     - Slow devices against low-resistance loads at 85 C and 1.08 V cut the gain below the eye's need, and no
       corner covered it.
     - The ss_hot_lowr corner is in the limits, and every row runs there.
     - every ``signoff`` row at ss_hot_lowr.
   * - R7
     - serious
     - vdd-fed masters either stay on in power-down or restart outside the wake-up budget, and a slicer on the
       measured supply adds 200 uA.
     - Every vdd branch but the excluded IBIAS branch is cut. The slicer has its own bench supply, and the row
       is the vdd current less the bench bias current.
     - ``signoff`` pd_current and wakeup rows at every corner.
   * - R8
     - moderate
     - A 2 kohm return makes an 8 ns coupling constant, 11% of wander, and 5 ns of settling is too short.
     - 10 kohm returns on the bench (about 42 ns).
     - ``signoff`` eye and wakeup rows.
   * - R9
     - serious
     - At ss_cold LA1 needs about 0.70 V of Vgs from a 0.80 V input, leaving 0.1 V for its tail.
     - The LA and buffer tails run in triode at the slow corners, and their current is shown at every corner.
     - ``make margins`` at ss_cold, and the ``signoff`` eye and function rows at ss_cold.
   * - R10
     - moderate
     - A 3 pF current-source line charged by a 1/25 master takes about 35 ns.
     - 200 uA and 400 uA masters. The mirror gates stay on the reference in power-down and drain switches cut
       the current.
     - ``signoff`` wakeup row at every corner.
   * - R11
     - moderate
     - The 80 ns wake bench is the longest run, about 9 minutes.
     - The wake bench is 50 ns. A whole ``signoff run`` took 81 to 99 s on 8 cores, and all of CI under 2 minutes.
     - CI wall time, in the README.
   * - C1
     - serious
     - Final values taken 40 to 45 ns after release still hold 35% of a hold error, so a failed hold switch
       passes.
     - Already handled: the wake bench takes its final amplitude and crossings from a second run at the same
       corner that starts active and settled with the same 1010 input. A copy of the macro with one hold switch
       removed did not settle within the 45 ns record at tt.
     - ``signoff`` wakeup row. The removed-switch copy was a scratch run, and a planted fault for it is open.
   * - C2
     - serious
     - With 150 fF or more on the TIA output the output pole cannot reach the 6.5 GHz TIA budget at ss_hot. The
       output RC must stay at 32 ps or less, LA1 and the bleed included.
     - Still open. With the neutralized LA1 the output node at ss_hot is about 205 fF on 238 ohm at 1 GHz
       (49 ps), about 135 fF of it the TIA's own. The TIA alone still reaches 5.9 GHz there, and the limiting
       chain now sets the macro bandwidth. The 32 ps rule stands in the open layout item.
     - ``make blocks`` (block_tia at ss_hot) and the ``signoff`` bandwidth row.
   * - C3
     - serious
     - An offset sigma near 20 uA held at 2.5 sigma leaves too little of the 100 uA half swing for the eye.
     - Still open. The 8 fixed seeds give eyes from 31 to 577 mV at tt, two of them under 250 mV, which points to
       a sigma well above 10 uA. The 10 uA budget stands in the open offset Monte Carlo item.
     - ``signoff`` eye_mismatch row. The offset Monte Carlo target is not built yet.
   * - C4
     - serious
     - Four loads each 10% low at ss_hot_lowr multiply the gain by 0.66, so the 2.3 kohm budget at tt leaves
       about 1.5 kohm and an eye under 250 mV.
     - Fixed. The case held for the first cut (1.52 kohm at tt, 0.70 kohm and a 103 mV eye at ss_hot_lowr).
       The stage gains were redone at ss_hot_lowr: the macro now has 4.6 kohm at tt and 1.9 kohm (65.5 dBohm)
       at ss_hot_lowr, where the eye is 267 mV.
     - ``signoff`` transimpedance and eye rows at ss_hot_lowr, and the own row gain_budget_lowr (65 dBohm there).
