Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked from the
requirements and the plan alone. They worked concrete cases by hand and reported only faults they could show.
A second reading of the plan added four cases (C1 to C4), each checked with the shortest simulation that
shows it. The first cut was then reviewed against its own netlists and waveforms (F1 to F9). Each change of
architecture proposed since went to a reviewer who had only the specification and its plan section: AC coupling
between LA1 and LA2 (P1 to P5), and the offset-cancellation loop with the bleeds in the limiting stages (L1 to
L14). The built macro was reviewed too (H1 to H5, G1 to G5). Each table keeps the failing case, its severity,
what was done, and the test or run that covers it.

Runs named ``signoff`` are rows of ``signoff run signoff/rx.toml`` (or ``signoff/tia_core.toml`` where named) and
run in CI at every corner, with the TIA core extracted from its layout. ``make margins`` and ``make blocks`` run in
CI too, as part of ``make check``. ``make offset`` and ``make crossings`` run outside CI, and their results are
recorded in doc/offset.rst and doc/crossings.rst.

Plan before the first cut
-------------------------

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
     - Two-pole budget, Rin near 55 ohm with a 45 um CG, L sized on the extracted output node. Still short at
       the slow corners (see F1 and F7). The regulated common gate was dropped (F8).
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
     - See F2. The core's matched devices are written as the units that the layout draws, and the mismatch
       eye row is met.
     - ``signoff`` eye_mismatch row (8 fixed seeds at tt), and ``make offset`` (100 samples, by group).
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
     - The wake bench was 50 ns. It now records 150 ns, so that a failed hold switch gives a figure, with 4 ps
       steps. All of CI took 10 minutes on 8 cores, about 6 of them in the macro's rows. Later, with the offset
       loop, the bench went back to 40 ns: a run not settled by the record's end prints a lower bound that fails
       the row (doc/notes/wake-record-length.md).
     - CI wall time, in the README.
   * - C1
     - serious
     - Final values taken 40 to 45 ns after release still hold 35% of a hold error, so a failed hold switch
       passes.
     - Already handled: the wake bench takes its final amplitude and crossings from a second run at the same
       corner that starts active and settled with the same 1010 input. The record is now 150 ns, so a macro
       with the hold switches of one side left out settles within it, 100 to 116 ns after release. Later, with
       a held code, such a macro did not settle within 145 ns at two corners; measure.wake now prints a lower
       bound for a run that has not settled, and the record is 35 ns after release.
     - ``signoff`` wakeup row, and the planted fault hold_switch, which CI runs against that row.
   * - C2
     - serious
     - With 150 fF or more on the TIA output the output pole cannot reach the 6.5 GHz TIA budget at ss_hot. The
       output RC must stay at 32 ps or less, LA1 and the bleed included.
     - Still open, see F7. The drawn output node carries about 117 fF with LA1 at 1 GHz, and the TIA alone
       reaches 5.5 GHz at ss_hot on the extracted core.
     - ``signoff`` tia_bandwidth row of signoff/tia_core.toml, ``make blocks`` and the bandwidth row.
   * - C3
     - serious
     - An offset sigma near 20 uA held at 2.5 sigma leaves too little of the 100 uA half swing for the eye.
     - Partly fixed, see F2. The eye row under mismatch is met, and the sigma stays above the 10 uA goal.
     - ``signoff`` eye_mismatch row and ``make offset``.
   * - C4
     - serious
     - Four loads each 10% low at ss_hot_lowr multiply the gain by 0.66, so the 2.3 kohm budget at tt leaves
       about 1.5 kohm and an eye under 250 mV.
     - Fixed. The case held for the first cut (1.52 kohm at tt, 0.70 kohm and a 103 mV eye at ss_hot_lowr).
       The stage gains were redone at ss_hot_lowr: the macro now has 4.6 kohm at tt and 1.9 kohm (65.5 dBohm)
       at ss_hot_lowr, where the eye is 267 mV.
     - ``signoff`` transimpedance and eye rows at ss_hot_lowr, and the own row gain_budget_lowr (65 dBohm there).

First cut and revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - F1
     - serious
     - The first cut reached 3.87 GHz at ss_hot. The TIA loaded by LA1 gave 5.85 GHz and the limiting chain
       4.0 GHz there, with no peaking in the whole response.
     - The budget is split into the TIA (7.5 GHz) and the chain (7 GHz) at ss_hot. The chain is now shaped by
       neutralization and the peaking inductor is re-sized on the extracted node. The row is still missed
       (4.0 GHz at ss_hot, extracted) after three recorded cuts, and stands in signoff/pending with the
       analysis in doc/notes/bandwidth-budget.md.
     - ``signoff`` bandwidth row, the tia_bandwidth row of signoff/tia_core.toml, ``make blocks``.
   * - F2
     - serious
     - The input-referred offset sigma was 30 to 37 uA at tt, led by the bleeds and the LA stages, and two of
       the 8 seeds closed the eye.
     - The kit draws dL and dW once per instance, so the core's matched devices are written as the units that
       the layout draws, and the extracted core has one instance per finger. ``make offset`` gives the sigma by
       group on the schematic and on the extracted core (doc/offset.rst). The eye row under mismatch is met, by
       12 mV in its weakest sample. The sigma is still near 28 uA against the 10 uA goal, because LA1 and the
       TIA's sources and bleeds cannot grow without costing bandwidth (doc/notes/offset-attempts.md).
     - ``signoff`` eye_mismatch row, ``make offset``.
   * - F3
     - serious
     - The LA and buffer tails run in triode at tt and every slow corner, so LA1's tail carries 2.3 to 5.5 mA
       and the gain spreads widely over the corners.
     - Kept where the gain needs it. The tail currents and the gain are shown at every corner and crossing.
     - ``make margins`` (op bench), doc/blocks.rst, ``make crossings``.
   * - F4
     - moderate
     - The TIA current sources sat 8 mV inside triode at ss_hot.
     - The degeneration fell from 50 to 35 ohm, with the masters' resistors scaled alike. The sources keep
       20 mV at ss_hot, and the noise at ff_hot rose by 0.06 uA (doc/notes/source-degeneration-margin.md).
     - ``make margins`` (vsat_tia_mv at every corner).
   * - F5
     - serious
     - With saturated tails a DC-coupled stage keeps only 0.23 to 0.25 V of load drop at ss_cold, which gives
       about 1.4 a stage and about 1 kohm for the macro at ss_hot_lowr.
     - The tails stay in triode where the gain needs it, and the gain is held at ss_hot_lowr by its own row.
     - ``signoff`` transimpedance, eye and gain_budget_lowr rows at ss_cold and ss_hot_lowr.
   * - F6
     - serious
     - ss_hot and ss_hot_lowr differ only in rppd, so four resistive loads put 6 to 7 dB between them with fixed
       currents, and the chain would need about 26 GHz of gain-bandwidth a stage at ss_hot.
     - No fix within the present stages. Gains set by ratios of like resistors narrow the gain spread but not
       the bandwidth, which each load's own R C sets. The analysis is in doc/notes/bandwidth-budget.md.
     - ``signoff`` bandwidth row at ss_hot, transimpedance and gain_budget_lowr rows at ss_hot_lowr.
   * - F7
     - serious
     - The TIA's own output node already used the 32 ps budget before LA1 was added.
     - The node was measured by its admittances (bleed 31 fF, CG 50 fF, neutralized LA1 25 fF, wire 10 fF at
       ss_hot, schematic), and the layout adds about 17 fF. The CG width sweep and a tapered LA1 gave no net
       gain. The TIA reaches 5.5 GHz at ss_hot extracted, against the 7.5 GHz budget, and its own row is pending.
     - tia_bandwidth row of signoff/tia_core.toml (extracted core), ``make blocks``.
   * - F8
     - serious
     - A regulated common gate has no headroom: the CG source sits at 0.32 V at ss_hot, so an NMOS booster needs
       a CG gate near 1.36 V.
     - Dropped from the plan.
     - none needed
   * - F9
     - serious
     - An analog offset loop slow enough for the 100 MHz transimpedance cannot hold its state through power-down.
     - Later work, with its correction held as a digital code. P1 found the same mechanism in a passive coupler.
     - none in this cut

AC coupling between LA1 and LA2
-------------------------------

The plan section of that name (doc/plan.rst) was given with the specification alone to a reviewer who had no
part in it. The reviewer worked by hand and with small ngspice decks of the coupler between modelled stages.
The change was dropped, so the rows below cover the present design by its absence.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - P1
     - serious
     - In power-down both plates of each coupling capacitor rise to vdd, so the differential charge that LA1's
       offset puts on them in operation is lost. After release it returns with a time constant near 150 ns: a
       1-sigma offset (about 18 mV at LA1's output) still leaves 14 mV at LA2's input 30 ns after release,
       against 120 mV pp of signal. A nominal wake bench cannot see it. The specification also asks that
       power-down hold coupling nodes at their operating bias.
     - Coupler dropped. The offset is cut at its source instead (F2). A coupler would need fast-settle switches
       with a timed release, whose charge injection and timing would then have to be shown.
     - ``signoff`` wakeup row (nominal); the reviewer's wake deck with an 18 mV offset, not in CI.
   * - P2
     - moderate
     - The coupler loads LA1's output with about 24 fF more a side: 12 fF of rppd body and 11 fF of Metal5 plate
       to substrate, which the kit's cap_cmim model leaves out.
     - Coupler dropped. A later coupler must carry the plate as a wire load.
     - none needed now
   * - P3
     - minor
     - The coupler's gain cost is about 0.3 dB, not 0.1 to 0.2 dB, and its common-mode residual after release is
       about 15 mV with a time constant near 225 ns.
     - Coupler dropped.
     - none needed now
   * - P4
     - minor
     - A coupler cell would be a sixth block, where the specification lists five.
     - Coupler dropped.
     - none needed
   * - P5
     - minor
     - With a coupler, the offset bench would see only LA2 and the buffer, while the offset ahead of the
       coupler still sets P1.
     - Coupler dropped. ``make offset`` reports every group.
     - ``make offset``

The reviewer could not settle whether neutralization above Cgd is stable at ff and -40 C, because the plan gave
no stage gains. The block benches print each stage's peaking, step overshoot and ringing, and ``make crossings``
runs them at ff, 1.32 V and -40 C with high rppd (doc/crossings.rst).

Moderate cases of the same review
---------------------------------

The eye at ss_hot_lowr kept only 17 mV over its limit in the first cut, so the eye margin is now recorded at
every corner in doc/blocks.rst. The specification names numpy and scipy for the measurements. The
measurements here need only interpolation, sorting and statistics, which numpy provides, so scipy is not
installed, because the project installs only what it imports.

Review after every row was built
--------------------------------

The built macro was read at its netlists, benches, layout script, model and datasheet, and a probe of about thirty
variants asked whether the bandwidth can close with the specified blocks. The plan for the offset-cancellation
loop and the four-lane array was then read by one reviewer who had no part in it, working by hand. No requirement
was eased. G2 belongs to the four-lane array and G4 to tracking on data, and both stay open until those are built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - H1
     - serious
     - The eye row was judged without mismatch at its binding corner. At ss_hot_lowr seven of the 8 fixed seeds
       missed 250 mV (113.6 to 248.1 mV) and at ss_hot four of 8 (77.0 mV at worst), with no bit error, while the
       mismatch row at tt held.
     - Own rows for the eye under mismatch at ss_hot_lowr and ss_hot, 8 seeds each, listed as open until the
       offset-cancellation loop closes them. An ideal trim alone leaves ss_hot_lowr short by a few mV, so the
       nominal eye there must rise too (see the bleeds in the limiting stages below).
     - ``signoff`` eye_mismatch_lowr and eye_mismatch_hot rows.
   * - H2
     - moderate
     - The bench's bias sink, a weak-inversion mirror, drew 93.6 uA at ss_cold, 109.9 uA at tt and 123.2 uA at
       ff_hot, so every figure was taken at the wrong bias.
     - A wide-swing cascoded sink with long bottom devices: 98.5 to 100.4 uA over the five corners. Every figure
       that moved was rerun.
     - ``signoff`` bias_sink row (op.ibias_ua within 2% of 100 uA at five corners).
   * - H3
     - moderate
     - The model fault named only the transistors' transimpedance row, so the model bench never ran under it and a
       model with stale parameters would still have passed.
     - An own row on the model's transimpedance at 100 MHz, and a second fault entry for the same patch that must
       fail it (57.8 dBohm at ss_hot_lowr under the fault).
     - ``signoff`` model_transimpedance row and the fault la_load_length_model.
   * - H4
     - serious
     - The bandwidth cannot reach 5 GHz at ss_hot with the specified blocks. Each stage keeps 13 to 15 GHz of
       gain-bandwidth there and the TIA's input transfer falls 3 dB at 4.0 GHz. The best of about thirty variants
       with every other row met was 4.30 GHz, with an inductor twice the flat value.
     - The row is out of reach, with three recorded cuts in doc/attempts/, and stays printed with its best figure.
     - ``signoff`` bandwidth row, printed unmet.
   * - H5
     - moderate
     - The datasheet claimed the residual beyond its search's supply and temperature, and named no photocurrent
       edges, on which the eye depends.
     - Both stated in the datasheet.
     - none; no run holds a code across a change or slows the edges.
   * - G1
     - serious
     - With cal_clk running in power-down, each clocked flip-flop draws 4.7 to 6.7 uA at 200 MHz and 1.32 V, so a
       synchroniser and a cal catcher alone would put the macro near 20 uA against 10 uA.
     - One plain AND gate at the root of cal_clk, driven by en, stops every flip-flop. cal is caught by a flip-flop
       clocked by cal itself, and en is synchronised once the clock is back.
     - ``signoff`` pd_current row with cal_clk at 200 MHz, and the logic_pd row (the logic alone, 1.5 uA at
       ff_hot).
   * - G2
     - serious
     - In a four-lane array only one replica can run on the excluded bench current, so the other lanes' hold nodes
       would float or draw about 100 uA each in power-down.
     - One bench-fed replica holds all eight CG sources on a quiet line. Open until the array is built.
     - none yet
   * - G3
     - serious
     - At ss_hot_lowr each uA of residual costs 3.9 mV of eye against 17 mV of margin, so a 2 uA step, a 1.5 mV
       comparator offset and a 0.05 GHz DAC allowance leave about one sample in ten near 248 mV.
     - One eye budget: a 1 uA step with a closing half step, a comparator offset below 0.5 mV, at most 0.02 GHz for
       the DAC, and the nominal eye raised.
     - residual and eye rows of the calibrating eye bench at ss_hot_lowr and ss_hot.
   * - G4
     - serious
     - Tracking on a binary DAC toggles across its carries while data runs, and unequal switch lines inject enough
       charge to close the eye to about 210 mV.
     - Thermometer upper bits, a dump for every unit and switches from one register with equal loads are in the
       DAC. Tracking and the carry row come with tracking.
     - none yet
   * - G5
     - serious
     - A 2 us calibration and the eye in one transistor transient would take hours a run.
     - The search runs at 200 MHz with a 5 ns low-pass and six clocks a decision, about 300 ns, and the logic runs
       in Icarus through d_cosim in the eye bench.
     - CI wall time in the README.

Offset-cancellation loop and bleeds in the limiting stages
----------------------------------------------------------

The two plan sections of those names (doc/plan.rst) went with the specification alone to a reviewer who had no part
in them. The reviewer worked by hand and with small ngspice decks of representative circuits on the kit's models,
and saw none of the project's cells.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - L1
     - serious
     - A StrongARM clocked on every edge behind the 5 ns low-pass kept a memory of its last decision, so below
       about 5 mV the sampled bit followed the clock phase, not the input. One LSB is 2 to 3 mV at ss_hot_lowr.
     - The comparator has a two-stage preamp with neutralized gates ahead of its latch, and its bench measures the
       offset with the clock running (0.29 mV sigma over 30 seeds, 0.34 mV at ss_hot_lowr). Clocking it once a
       decision was tried and dropped, because its preamp wakes on clock activity and took the sign wrong in two
       of 8 seeds (doc/notes/comparator-first-decision.md). It now runs while a search is open and stops after
       cal_done, so it is quiet under data.
     - ``signoff`` cmp_offset_sigma row and the residual rows.
   * - L2
     - serious
     - A DAC whose gate line restarts from its master needs about 50 ns to come back after wake-up, so a held code
       of more than about 25 uA would break the 30 ns row.
     - The unit gates are held near their bias in power-down. The DAC wakes to within 1 uA in 19 to 23 ns (DAC
       bench), still over the plan's 10 ns, and listed as open. The wake-up row holds a code of 21.5 uA against
       an equal bench current that starts with the bias, and the macro wakes in 13 to 25 ns (24.4 ns at ff_hot).
     - ``signoff`` wakeup row; dac_budgets in signoff/pending.
   * - L3
     - serious
     - A synchroniser behind the gated clock never sees en low, so neither the restart nor the blanking can fire.
     - Already in the logic: en clears the wake-up synchroniser asynchronously, and its rising edge loads the
       blanking. The plan now says so.
     - ``signoff`` logic_bench rows (power-down during a search).
   * - L4
     - moderate
     - A cal edge in power-down, or a search that power-down interrupts, runs a full search after wake-up while data
       may be running, and the trial codes move the eye by up to 250 mV.
     - Not changed. A cal edge is the link chip's statement that the input is dark, and cal_done stays low until
       the new search ends, so the link chip knows the code is not valid. The datasheet says so.
     - none
   * - L5
     - moderate
     - The logic leaks about 2 uA at ff_hot, more than its 1.5 uA share.
     - Measured on the netlist: 1.34 uA at ff_hot with cal_clk at 200 MHz. The flow's port buffers come with the
       OpenROAD flow.
     - ``signoff`` logic_pd and pd_current rows.
   * - L6
     - serious
     - The logic at transistor level makes each eye run hours long.
     - The eye bench runs the synthesised netlist in Icarus through d_cosim, with kit buffers on every output, and
       takes 20 ps steps for the search and 5 ps breakpoints over the data (doc/notes/eye-step-size.md). The
       transistor netlist runs in the power-down benches. Later the search ran on 100 ps with ngspice's trtol
       kept at 7 and the data on 10 ps breakpoints, about twice as fast (doc/notes/ci-time.md).
     - CI wall time in the README.
   * - L7
     - moderate
     - The comparator's resistor is AC ground at the signal, so it loads the buffer and costs 2 to 6% of swing.
     - Confirmed: its 2.5 kohm costs 0.6 dB of transimpedance and 0.055 GHz at ss_hot. Kept for now and listed as
       open.
     - cmp_load in signoff/pending.
   * - L8
     - minor
     - A long unit alone moves 8 to 19% between 0.25 and 0.85 V.
     - The units are degenerated and cascoded by their switches, and move 0.35 to 3.4% over the CG source's real
       range, 0.28 to 0.70 V.
     - ``signoff`` dac_drift row.
   * - L9
     - minor
     - A toggle catcher loses an even number of cal edges that arrive within one power-down.
     - Not changed. The link chip raises cal once a request, and the catcher is reset by rst_n.
     - ``signoff`` logic_bench rows (cal in power-down).
   * - L10
     - minor
     - The plan leaves out static current: a dumped unit still draws its current, and clocked flops draw about
       150 uA.
     - The datasheet states the DAC's and the comparator's currents. The power row at tt includes them.
     - ``signoff`` power row.
   * - L11
     - minor
     - A residual row alone passes a broken loop on a seed whose offset is small.
     - The planted fault search_keep_rule must fail the residual rows, and the rows run 24 seeds.
     - the fault search_keep_rule.
   * - L12
     - moderate
     - Tails 1.3 times as large raise the pairs' Vgs at ss_cold, out of the tails' Vds.
     - The eye at ss_cold is 410 mV and the worst saturation margin there moves from -82.6 to -91.6 mV (triode
       tails aside, as before).
     - ``make margins``, ``signoff`` eye rows at ss_cold.
   * - L13
     - minor
     - The bleeds act as about 1.2 kohm, so the output common mode falls with swing in limiting.
     - Accepted. The slicer and the next pair keep working at every corner.
     - ``signoff`` eye and function rows.
   * - L14
     - minor
     - The plan gave 17 mV of eye margin at ss_hot_lowr where it was 11.1 mV.
     - Corrected.
     - none
