Block figures at the crossings of the ranges
============================================

The receiver's blocks and the whole macro are simulated here at the crossings of the specification's
supply, temperature, process and passive ranges, beyond the sign-off corners. Each block is loaded
by its next stage as in its block bench. The operating point, transimpedance, bandwidth and
power-down current are those of the macro. All figures are from the schematic, simulated with
ngspice by ``make crossings`` (benches block_tia, block_la, block_buf, op, ac and pd once at each
crossing), which writes this page.

Crossings
---------

The passive corners are the kit's. For rppd, bcs is the low sheet resistance and wcs the high one.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply, V
     - Temperature, C
     - rppd
     - cap_cmim
   * - ss_108_cold
     - ss
     - 1.08
     - -40
     - typical
     - typical
   * - ff_108_hot
     - ff
     - 1.08
     - 85
     - typical
     - typical
   * - ss_108_cold_lowr
     - ss
     - 1.08
     - -40
     - bcs
     - typical
   * - ss_108_hot_lowr
     - ss
     - 1.08
     - 85
     - bcs
     - typical
   * - ff_108_cold_highr
     - ff
     - 1.08
     - -40
     - wcs
     - typical
   * - ff_108_hot_highr
     - ff
     - 1.08
     - 85
     - wcs
     - typical
   * - ff_132_cold_highr
     - ff
     - 1.32
     - -40
     - wcs
     - typical
   * - ff_132_hot_highr
     - ff
     - 1.32
     - 85
     - wcs
     - typical
   * - sf_108_cold
     - sf
     - 1.08
     - -40
     - typical
     - typical
   * - sf_108_hot
     - sf
     - 1.08
     - 85
     - typical
     - typical
   * - fs_108_cold
     - fs
     - 1.08
     - -40
     - typical
     - typical
   * - fs_108_hot
     - fs
     - 1.08
     - 85
     - typical
     - typical

Gain and bandwidth
------------------

Gains are differential at 100 MHz, the TIA's from the photodiode current. Peaking is the highest
gain over the 100 MHz gain.

.. list-table::
   :header-rows: 1

   * - Crossing
     - TIA gain, ohm
     - TIA bandwidth, GHz
     - LA1 gain
     - LA1 bandwidth, GHz
     - LA1 peaking, dB
     - LA2 gain
     - LA2 bandwidth, GHz
     - LA2 peaking, dB
     - Buffer gain
     - Buffer bandwidth, GHz
     - Buffer peaking, dB
   * - ss_108_cold
     - 212
     - 6.55
     - 2.60
     - 6.24
     - 0.00
     - 2.49
     - 6.52
     - 0.10
     - 2.66
     - 6.72
     - 0.00
   * - ff_108_hot
     - 205
     - 6.15
     - 2.61
     - 6.51
     - 0.00
     - 2.23
     - 6.43
     - 0.02
     - 2.59
     - 7.21
     - 0.00
   * - ss_108_cold_lowr
     - 194
     - 7.11
     - 2.38
     - 6.72
     - 0.00
     - 2.44
     - 6.92
     - 0.02
     - 2.41
     - 7.34
     - 0.00
   * - ss_108_hot_lowr
     - 188
     - 6.84
     - 2.19
     - 6.72
     - 0.00
     - 2.10
     - 6.85
     - 0.00
     - 2.19
     - 7.52
     - 0.00
   * - ff_108_cold_highr
     - 225
     - 6.07
     - 3.17
     - 5.87
     - 0.00
     - 2.33
     - 6.09
     - 0.16
     - 3.17
     - 6.59
     - 0.00
   * - ff_108_hot_highr
     - 221
     - 5.54
     - 2.74
     - 6.14
     - 0.00
     - 2.16
     - 5.97
     - 0.03
     - 2.75
     - 6.87
     - 0.00
   * - ff_132_cold_highr
     - 226
     - 6.40
     - 3.45
     - 6.43
     - 0.11
     - 3.26
     - 6.55
     - 0.36
     - 3.39
     - 6.42
     - 0.00
   * - ff_132_hot_highr
     - 226
     - 5.52
     - 2.90
     - 6.70
     - 0.02
     - 2.85
     - 6.45
     - 0.17
     - 2.99
     - 6.69
     - 0.00
   * - sf_108_cold
     - 208
     - 6.64
     - 2.70
     - 6.24
     - 0.00
     - 2.45
     - 6.54
     - 0.11
     - 2.75
     - 6.80
     - 0.00
   * - sf_108_hot
     - 202
     - 6.34
     - 2.45
     - 6.31
     - 0.00
     - 2.15
     - 6.44
     - 0.03
     - 2.44
     - 6.98
     - 0.00
   * - fs_108_cold
     - 212
     - 6.56
     - 2.89
     - 6.27
     - 0.00
     - 2.43
     - 6.53
     - 0.10
     - 2.89
     - 6.92
     - 0.00
   * - fs_108_hot
     - 208
     - 6.16
     - 2.57
     - 6.43
     - 0.00
     - 2.20
     - 6.44
     - 0.02
     - 2.54
     - 7.13
     - 0.00

Currents and common modes
-------------------------

Each current is the block's own supply in its block bench, which for LA1, LA2 and the buffer is the
tail current. The voltages are the output common modes. The bias current carries the IBIAS branch
and the masters.

.. list-table::
   :header-rows: 1

   * - Crossing
     - TIA current, mA
     - TIA output, V
     - LA1 current, mA
     - LA1 output, V
     - LA2 current, mA
     - LA2 output, V
     - Buffer current, mA
     - Buffer output, V
     - Bias current, mA
   * - ss_108_cold
     - 3.10
     - 0.807
     - 2.51
     - 0.769
     - 2.31
     - 0.793
     - 2.67
     - 0.774
     - 0.78
   * - ff_108_hot
     - 4.16
     - 0.754
     - 3.69
     - 0.615
     - 2.45
     - 0.772
     - 3.60
     - 0.664
     - 1.00
   * - ss_108_cold_lowr
     - 3.10
     - 0.827
     - 2.50
     - 0.799
     - 2.63
     - 0.785
     - 2.61
     - 0.810
     - 0.78
   * - ss_108_hot_lowr
     - 3.44
     - 0.811
     - 2.84
     - 0.757
     - 2.60
     - 0.784
     - 2.89
     - 0.778
     - 0.86
   * - ff_108_cold_highr
     - 3.84
     - 0.746
     - 3.42
     - 0.615
     - 1.82
     - 0.833
     - 3.60
     - 0.630
     - 0.93
   * - ff_108_hot_highr
     - 4.14
     - 0.732
     - 3.68
     - 0.573
     - 2.02
     - 0.802
     - 3.71
     - 0.610
     - 1.00
   * - ff_132_cold_highr
     - 4.74
     - 0.920
     - 4.18
     - 0.751
     - 3.26
     - 0.877
     - 3.81
     - 0.844
     - 1.10
   * - ff_132_hot_highr
     - 4.93
     - 0.913
     - 4.45
     - 0.706
     - 3.28
     - 0.867
     - 4.03
     - 0.809
     - 1.14
   * - sf_108_cold
     - 3.35
     - 0.802
     - 2.75
     - 0.739
     - 2.26
     - 0.799
     - 2.92
     - 0.747
     - 0.83
   * - sf_108_hot
     - 3.67
     - 0.787
     - 3.05
     - 0.696
     - 2.31
     - 0.789
     - 3.09
     - 0.723
     - 0.91
   * - fs_108_cold
     - 3.56
     - 0.774
     - 3.21
     - 0.682
     - 2.25
     - 0.801
     - 3.29
     - 0.704
     - 0.86
   * - fs_108_hot
     - 3.90
     - 0.757
     - 3.47
     - 0.643
     - 2.40
     - 0.778
     - 3.42
     - 0.684
     - 0.94

Macro
-----

The margin is Vds - Vdsat at the macro's operating point, over every transistor but the power-down
switches and the pd_n gates, and the worst device is named by its instance in the macro. The LA tail
currents are taken at the same operating point, with LA1 driven by the TIA. The specification's rows
are transimpedance at least 60 dBohm, bandwidth at least 5 GHz and power-down current at most 10 uA.
A figure that misses its row is marked.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Worst device
     - Worst margin, mV
     - TIA worst margin, mV
     - LA1 tail, mA
     - LA2 tail, mA
     - Transimpedance, dBohm (at least 60)
     - Bandwidth, GHz (at least 5)
     - Power-down current, uA (at most 10)
   * - ss_108_cold
     - xla2.xt
     - -76
     - 44
     - 2.48
     - 2.19
     - 70.6
     - 4.19 (**missed**)
     - 0.00
   * - ff_108_hot
     - xla2.xt
     - -136
     - 41
     - 3.80
     - 2.42
     - 70.3
     - 3.99 (**missed**)
     - 3.58
   * - ss_108_cold_lowr
     - xla2.xt
     - -69
     - 52
     - 2.62
     - 2.32
     - 68.2
     - 4.56 (**missed**)
     - 0.00
   * - ss_108_hot_lowr
     - xla2.xt
     - -98
     - 11
     - 2.93
     - 2.46
     - 65.4
     - 4.28 (**missed**)
     - 0.10
   * - ff_108_cold_highr
     - xla2.xt
     - -110
     - 68
     - 3.23
     - 2.15
     - 75.3
     - 4.02 (**missed**)
     - 0.01
   * - ff_108_hot_highr
     - xla2.xt
     - -143
     - 29
     - 3.62
     - 2.17
     - 72.0
     - 3.65 (**missed**)
     - 3.58
   * - ff_132_cold_highr
     - xla2.xt
     - -112
     - 104
     - 4.84
     - 2.67
     - 78.9
     - 4.56 (**missed**)
     - 0.02
   * - ff_132_hot_highr
     - xla2.xt
     - -141
     - 33
     - 5.18
     - 2.70
     - 74.3
     - 3.89 (**missed**)
     - 4.28
   * - sf_108_cold
     - xla2.xt
     - -89
     - 45
     - 2.75
     - 2.20
     - 71.2
     - 4.26 (**missed**)
     - 0.00
   * - sf_108_hot
     - xla2.xt
     - -120
     - 6
     - 3.09
     - 2.29
     - 68.4
     - 4.00 (**missed**)
     - 0.35
   * - fs_108_cold
     - xla2.xt
     - -90
     - 74
     - 3.05
     - 2.43
     - 72.6
     - 4.26 (**missed**)
     - 0.00
   * - fs_108_hot
     - xla2.xt
     - -123
     - 36
     - 3.42
     - 2.52
     - 69.9
     - 3.98 (**missed**)
     - 1.63

Misses
------

The bandwidth row (at least 5 GHz) is missed at every crossing.
