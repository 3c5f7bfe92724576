Block results
=============

These tables decide the next step, so they keep the misses. The TIA core is drawn, and the macro's rows run on
its extracted layout (capacitance only). LA1, LA2, the buffer and the bias block are schematics with estimated
wire loads. Each table names the run that made it and says which form of the core it used. signoff's own
tables say "on the schematic" for these runs, because the other blocks are schematics.

Blocks alone
------------

Each block is loaded by its next stage: the TIA by LA1 and LA2, each LA by the next stage, the buffer by the
bench slicer. The TIA is driven by the bench photodiode, the stages by a 250 ohm, 35 fF source that copies the
TIA output. Run: ``make blocks`` (benches block_tia, block_la and block_buf at tt and ss_hot, extracted core),
and the TIA again with ``signoff sim signoff/rx.toml block_tia --schematic``.

.. list-table::
   :header-rows: 1

   * - Block
     - Gain, tt
     - Bandwidth, tt
     - Current, tt
     - Gain, ss_hot
     - Bandwidth, ss_hot
     - Current, ss_hot
     - Budget at ss_hot
   * - TIA, extracted core
     - 208 ohm
     - 6.34 GHz
     - 4.12 mA
     - 223 ohm
     - 5.41 GHz
     - 3.44 mA
     - 7.5 GHz
   * - TIA, schematic core
     - 209 ohm
     - 6.91 GHz
     - 4.12 mA
     - 224 ohm
     - 5.97 GHz
     - 3.44 mA
     - 7.5 GHz
   * - LA1
     - 2.85
     - 6.50 GHz
     - 3.61 mA
     - 2.56
     - 5.63 GHz
     - 2.83 mA
     -
   * - LA2
     - 2.62
     - 6.69 GHz
     - 2.90 mA
     - 2.14
     - 5.97 GHz
     - 1.97 mA
     -
   * - Buffer
     - 2.90
     - 6.24 GHz
     - 3.40 mA
     - 2.71
     - 5.52 GHz
     - 3.00 mA
     -
   * - Bias (reference, masters, IBIAS branch)
     -
     -
     - 0.98 mA
     -
     -
     - 0.86 mA
     -
   * - LA1, LA2 and buffer
     - 21.6
     - 4.73 GHz
     -
     - 14.9
     - 4.17 GHz
     - 7 GHz

Both budgets at ss_hot are missed: the TIA by 28% and the chain by 40%. The drawing costs the TIA about 10% of
its bandwidth, mostly through about 17 fF of wiring on each output node and 35 fF on each CG source. The block
benches also print each stage's peaking and step overshoot. The chain overshoots 16% at tt and 22% at ss_cold
with 3.6% of late ringing there, which is the price of the neutralization that shapes it.

The macro at every corner
-------------------------

Run: ``signoff run signoff/rx.toml`` on the committed cells, with the extracted core (a clean-clone CI run).
The schematic core's transimpedance and bandwidth come from ``signoff sim signoff/rx.toml ac --schematic``
on the same cells. The eye margin is the eye less its 250 mV row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transimpedance, dBohm
     - Bandwidth, GHz
     - Schematic core, dBohm and GHz
     - Eye, mV
     - Eye margin, mV
     - Noise, uA
     - Wake-up, ns
     - Power-down, uA
   * - tt
     - 73.53
     - 4.81
     - 73.59, 5.01
     - 641
     - 391
     - 2.52
     - 8.1
     - 0.07
   * - ss_cold
     - 73.10
     - 4.31
     - 73.15, 4.46
     - 396
     - 146
     - 2.07
     - 5.2
     - 0.00
   * - ss_hot
     - 70.34
     - 4.05
     - 70.40, 4.23
     - 280
     - 30
     - 2.38
     - 7.1
     - 0.10
   * - ss_hot_lowr
     - 65.85
     - 4.52
     - 65.90, 4.77
     - 264
     - 14
     - 2.61
     - 9.0
     - 0.10
   * - ff_hot
     - 72.04
     - 4.82
     - 72.10, 5.10
     - 607
     - 357
     - 2.78
     - 6.6
     - 4.28

Apart from the bandwidth, every row is met at every corner without mismatch, with no bit error, and the active
power is 18.6 mW at tt.
The ss_hot_lowr eye keeps only 14 mV, because it is set by the same bandwidth that the bandwidth row misses.
The eye under mismatch at tt gives 450 to 600 mV in seven of its eight samples and 241 mV in the eighth.

The drawn core
--------------

layout/tia_core.py draws the core with the kit's PCells, one per netlist instance: the CG pair, the current
sources and the bleeds in twelve columns of one common-centroid order with a dummy column at each end, the two
halves mirrored about the centre line, and the two 4 pF coupling capacitors side by side below the array with
their Metal5 plates on the pins. The wires that carry the stage current are sized to the process
specification's current densities at 105 C. The core is 12,769 um2, DRC clean, and matches its schematic in
LVS (``signoff run signoff/tia_core.toml``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic core
     - Extracted core
     - Run
   * - TIA loaded by LA1, ss_hot
     - 5.97 GHz
     - 5.41 GHz
     - tia_bandwidth row of ``signoff run signoff/tia_core.toml``, and ``make blocks``
   * - Macro bandwidth, ss_hot
     - 4.23 GHz
     - 4.05 GHz
     - ac bench, as above
   * - Offset sigma, tt
     - 27.1 uA
     - 27.9 uA
     - ``make offset`` (doc/offset.rst)

The own row tia_bandwidth holds the TIA loaded by LA1 to the plan's 7.5 GHz at every corner. It is missed and
stands in signoff/pending.

Operating-point margins
-----------------------

The margin is Vds - Vdsat from the PSP model (``vsat``), over every transistor of the macro that carries at least
1 uA, which leaves out the power-down switches, the pd_n inverters and any drawn dummy. The tails of LA1, LA2 and
the buffer run in triode at the slow corners, because LA1's input common mode leaves them under 0.1 V, so they
are listed apart with their current. Run: ``make margins`` (bench op at all five corners, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst device, tails aside
     - Margin
     - TIA core worst
     - LA1 tail
     - LA2 tail
     - Buffer tail
   * - tt
     - CG replica (bias)
     - 79 mV
     - 91 mV (bleed)
     - -15 mV, 3.84 mA
     - -99 mV, 2.79 mA
     - -3 mV, 3.74 mA
   * - ss_cold
     - TIA current sources
     - 61 mV
     - 61 mV (current source)
     - -69 mV, 2.32 mA
     - -80 mV, 2.12 mA
     - -53 mV, 2.42 mA
   * - ss_hot
     - TIA current sources
     - 20 mV
     - 20 mV (current source)
     - -89 mV, 2.62 mA
     - -111 mV, 2.21 mA
     - -69 mV, 2.74 mA
   * - ss_hot_lowr
     - TIA bleeds
     - 22 mV
     - 22 mV (bleed)
     - -65 mV, 2.93 mA
     - -98 mV, 2.47 mA
     - -53 mV, 2.90 mA
   * - ff_hot
     - TIA bleeds
     - 72 mV
     - 72 mV (bleed)
     - 63 mV, 5.45 mA
     - -102 mV, 3.78 mA
     - 39 mV, 5.05 mA

Every transistor of the drawn core that carries current is in saturation at every corner, by 20 mV at least. The
crossings of the specification's ranges are in doc/crossings.rst, where the core keeps at least 21.8 mV.

Stability of the shaped chain
-----------------------------

The neutralization runs above the pairs' Cgd, which is positive feedback, so its worst case is the highest gain:
ff devices at 1.32 V and -40 C with high rppd, a crossing of the ranges. There the block bench gives LA1 4.3 dB
of peaking from the TIA-like source, a step overshoot of 27% in LA1 and 32% in LA2, and a late ringing of 2.8%
of the step that decays (``make crossings``, block_la). The macro's PRBS7 eye there is 975 mV with no bit error
(``signoff sim benches/crossings.toml eye --corner ff_132_cold_highr``, a one-off run). No block oscillates at any
corner or crossing, but that crossing is the limit of the present neutralization.
