Block results of the first cut
==============================

These tables decide the next step, so they keep the misses. Every figure is from the schematic (no layout is
drawn yet), simulated by ngspice through ``signoff sim`` on the cells as committed with this page.

Blocks alone
------------

Each block is loaded by its next stage: the TIA by LA1 and LA2, each LA by the next stage, the buffer by the
bench slicer. The TIA is driven by the bench photodiode, the stages by a 250 ohm, 35 fF source that copies the
TIA output. Run: ``make blocks`` (benches block_tia, block_la and block_buf at tt and ss_hot).

.. list-table::
   :header-rows: 1

   * - Block
     - Gain, tt
     - Bandwidth, tt
     - Current, tt
     - Gain, ss_hot
     - Bandwidth, ss_hot
     - Current, ss_hot
   * - TIA (with bias)
     - 211 ohm
     - 6.73 GHz
     - 4.09 mA
     - 223 ohm
     - 5.85 GHz
     - 3.42 mA
   * - LA1
     - 2.85
     - 6.61 GHz
     - 3.61 mA
     - 2.56
     - 5.81 GHz
     - 2.83 mA
   * - LA2
     - 2.62
     - 6.76 GHz
     - 2.90 mA
     - 2.14
     - 6.08 GHz
     - 1.97 mA
   * - Buffer
     - 2.77
     - 6.99 GHz
     - 3.41 mA
     - 2.60
     - 6.19 GHz
     - 3.01 mA
   * - Bias (reference, masters, IBIAS branch)
     -
     -
     - 0.97 mA
     -
     -
     - 0.86 mA
   * - LA1, LA2 and buffer
     - 20.7
     - 4.48 GHz
     -
     - 14.2
     - 4.03 GHz
     -

The TIA current is its own supply (both halves). The bias current is the bias block's own supply, which carries the 100 uA IBIAS branch and the three masters. The limiting chain, not the
TIA, now sets the macro bandwidth: each stage is near 6 GHz at ss_hot, and three in a row give about 4 GHz.

Operating-point margins
-----------------------

The margin is Vds - Vdsat from the PSP model (``vsat``), over every transistor of the macro except the
power-down switches and the pd_n inverters. The tails of LA1, LA2 and the buffer are designed to run in triode
at the slow corners, because LA1's input common mode leaves them under 0.1 V, so they are listed apart with
their current. Run: ``make margins`` (bench op at all five corners).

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
     - 91 mV
     - -15 mV, 3.84 mA
     - -99 mV, 2.78 mA
     - -2 mV, 3.75 mA
   * - ss_cold
     - TIA current sources
     - 35 mV
     - 35 mV
     - -69 mV, 2.32 mA
     - -80 mV, 2.12 mA
     - -53 mV, 2.42 mA
   * - ss_hot
     - TIA current sources
     - -8 mV
     - -8 mV
     - -88 mV, 2.63 mA
     - -112 mV, 2.19 mA
     - -67 mV, 2.76 mA
   * - ss_hot_lowr
     - TIA current sources
     - 11 mV
     - 11 mV
     - -64 mV, 2.93 mA
     - -98 mV, 2.46 mA
     - -52 mV, 2.91 mA
   * - ff_hot
     - TIA bleeds
     - 71 mV
     - 71 mV
     - 64 mV, 5.46 mA
     - -102 mV, 3.77 mA
     - 42 mV, 5.06 mA

The TIA current sources sit 8 mV inside triode at ss_hot. Their 50 ohm degeneration takes 0.09 V of the
0.32 V left under the CG source there, which is the first thing to trade when the core is redrawn.
