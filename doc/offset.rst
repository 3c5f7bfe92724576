Input-referred offset from mismatch
===================================

The offset of the Sitlume receiver comes from device mismatch alone, because the two halves are drawn alike and
the photodiode's DC current stops at the coupling capacitor. Every figure on this page is from the schematic (no
block is drawn yet), simulated with ngspice by ``make offset`` with 100 fixed-seed mismatch samples at tt. Two
runs are given. The first is on the cells of commit b1fd29e, where each CG device, current source and bleed is one
multi-finger instance. The second is on the cells as edited after that commit (not yet committed when it ran),
where each of them is five units a side, with the degeneration at 35 ohm and retuned peaking and neutralization.

Run
---

``make offset`` runs ``signoff sim signoff/rx.toml offset --corner tt --samples 100 -j 2 --out build/offset/sim``
and then ``python3 -m measure.offset build/offset/sim --samples 100``, which prints the table below from the
figures of each sample. It keeps two ngspice runs going at a time. The first run took 12.6 CPU minutes (6.7
minutes on the clock), the second, with more instances, 16.6 CPU minutes (8.6 minutes on a busier machine).

Method
------

The bench ``offset`` in ``signoff/rx.toml`` is a command bench, ``benches/offset.py``. Each sample runs the
whole macro in the bench harness, active and with the photodiode's 130 uA DC, with the models, seed and mismatch
libraries that signoff gives it. The differential output offset at the operating point is divided by the
differential transimpedance of the same sample at 100 MHz, signed by its real part. This gives the
input-referred offset in uA, positive when it looks like current into inp.

Each sample is run once with mismatch everywhere ("all") and once for each group of devices, with the kit's
``mm_ok=0`` on every other device. LA1 and LA2 are one subcircuit, so the bench writes a copy of each subcircuit
in which the quiet instances differ. ngspice draws no random number for a device with ``mm_ok=0``, so the bench
places a grounded copy of each quiet device beside it, with its mismatch on, to take its draws. Every device then
keeps the draws that it has in the "all" run of that sample, and the groups add up to the total sample by sample.
The "all" run draws the same numbers as signoff's own decks on the same harness and seed (compared for one sample
against the op bench), and two whole runs on the same cells gave the same figures.

The groups are set by instance path in one table in the bench, and the bench stops if a device of the macro lies
in no group or in two, or if a group is empty.

.. list-table::
   :header-rows: 1

   * - Group
     - Instances
   * - TIA bleeds
     - the PMOS bleeds of tia_core, xmbl*
   * - TIA current sources
     - the NMOS sources xmcs* and their rppd degeneration xrd*
   * - CG pair
     - xmcg*
   * - TIA loads
     - the rppd loads xrl*
   * - LA1, LA2, buffer
     - every device of xla1, xla2, xbuf
   * - bias
     - every device of the bias block

The coupling and gate-line capacitors and the hold switches of tia_core are in no group. The bench slicer and
the IBIAS sink have their mismatch in the "all" run only.

Results
-------

Sigma and mean of the input-referred offset over 100 samples, with each group's share of the total variance.

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma, b1fd29e
     - Mean, b1fd29e
     - Share, b1fd29e
     - Sigma, units
     - Mean, units
     - Share, units
   * - all
     - 39.1 uA
     - -3.4 uA
     - 100%
     - 27.3 uA
     - 3.2 uA
     - 100%
   * - TIA bleeds
     - 28.9 uA
     - -2.7 uA
     - 55%
     - 14.6 uA
     - 1.4 uA
     - 29%
   * - TIA current sources
     - 11.4 uA
     - -0.3 uA
     - 8.5%
     - 14.0 uA
     - 1.7 uA
     - 26%
   * - CG pair
     - 1.6 uA
     - 0.3 uA
     - 0.2%
     - 1.6 uA
     - 0.1 uA
     - 0.3%
   * - TIA loads
     - 6.5 uA
     - 1.3 uA
     - 2.8%
     - 7.3 uA
     - -0.4 uA
     - 7.1%
   * - LA1
     - 16.7 uA
     - -1.2 uA
     - 18%
     - 16.8 uA
     - 0.9 uA
     - 38%
   * - LA2
     - 5.7 uA
     - -0.5 uA
     - 2.2%
     - 5.8 uA
     - -0.3 uA
     - 4.5%
   * - buffer
     - 2.2 uA
     - -0.1 uA
     - 0.3%
     - 2.1 uA
     - -0.3 uA
     - 0.6%
   * - bias
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - root-sum-square of the groups
     - 36.4 uA
     -
     - 87%
     - 28.0 uA
     -
     - 106%

The total less the sum of the groups has a sigma of 2.6 uA in the first run and 1.0 uA in the second. It holds
the devices in no group, the bench's devices and the non-linearity of the larger samples. The output offset has a
sigma of 165 mV and 122 mV, and the largest samples reach 0.43 V and 0.40 V, about half of the buffer's limited
output, so for them the referral through the small-signal transimpedance is approximate. No mean exceeds 1.2
times its sampling error (sigma over 10), so all are consistent with zero. The root-sum-square differs from the total by the chance
correlation between groups in 100 samples. The bias block gives no offset because it feeds both halves through
the same lines.

Both totals miss the offset budget of 10 uA, the second by a factor of 2.7. Splitting the devices into units
halved the bleeds' sigma, and LA1, whose pair is still one 20-finger instance a side, now leads. The current
sources rose from 11.4 uA to 14.0 uA although they were split too, which points to their degeneration, cut from
50 to 35 ohm. The first run agrees with the
first cut's mismatch run (30 to 37 uA, Sitlume receiver architecture, After the first cut), but its bleeds come
out well above the 19 uA found there. An earlier run of this bench on the same cells, without the grounded copies
and so with other draws for each group, gave 25.0 uA for the bleeds and the same 39.1 uA in all.

The kit's length draw
---------------------

The kit's mismatch model draws dL (2 nm) and dW (4 nm) once for each instance, whatever its number of fingers,
besides a threshold and mobility draw that scales with the total area. At L = 0.13 um one length draw is about
1.5% of the current of the whole device. In the first run the bleeds are one 10-finger instance a side, so one
length error moves all ten fingers together. A one-off run of the bleed group's decks of the first run, edited by hand and not part
of the target, shows the size of this. With the PMOS dL and dW draws set to zero, the bleed sigma falls from
28.9 uA to 9.4 uA. With each bleed written as ten single-finger instances, it is 13.9 uA (100 samples each), close
to the 14.6 uA of the five 2-finger units of the second run. Which form the netlist takes, and so the figure that
the datasheet states, has to follow the layout.

The kit's rppd mismatch draws its numbers of standard deviations as gauss(1, 1, 1), so every resistor is shifted
by one sigma of its mismatch on average, and ``mm_ok=0`` leaves it shifted by exactly one sigma rather than at
its nominal value. For the 4 um by 3.8 um TIA load that is 0.39%. The shift is the same in both halves and gives
no offset.
