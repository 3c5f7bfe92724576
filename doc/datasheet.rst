Sitlume datasheet
=================

Sitlume is a 10 Gb/s differential optical receiver front end for IHP SG13G2, delivered as a hard
macro for the receive lanes of a short-reach 850 nm link chip. It takes the current of a flip-chip
GaAs p-i-n photodiode, AC coupled on chip through a 4 pF cap_cmim capacitor, and delivers a CML
differential signal to the CDR slicer of the link chip. A differential common-gate TIA with shunt
inductive peaking converts the current, two resistively loaded NMOS limiting stages and a CML
buffer bring it to full swing, and a bias block mirrors one reference current into every stage.
An active-low power-down pin turns the macro off while holding the coupling-capacitor nodes at
their operating bias, so that it wakes up in under 25 ns. An offset-cancellation loop trims the
input-referred offset from device mismatch to 1.5 uA or less with the input dark, at the supply and
temperature of the search, and holds its correction as a digital code through power-down.

Every figure on this page names its run and whether it comes from the model, the schematic or the
extracted layout. The TIA core with its coupling capacitors is drawn, and the transistor figures
are from the core extracted from that layout (capacitance only) with the limiting stages, buffer
and bias block as schematics with estimated wire loads. We call that "extracted core" below.

Block diagram
-------------

::

                  4 pF                     peaking L, lumped
     inp  o---||---+          +-----------+     +-----+     +-----+     +-----+
                   +--------->| tia_core  |====>| LA1 |====>| LA2 |====>| buf |==+==> outp, outn
     inn  o---||---+          +-----------+     +-----+     +-----+     +-----+  |    to the slicer
                  4 pF          ^ sp, sn  ^ hold, CG gate,  ^ tails, bleeds ^    | RC 6 ns
                                |         | source, bleed   |               |    v
                          +-----+------+  |                 |          +----+---------+
                          | offset_dac |  |                 |          |  offset_cmp  |
                          +-----^------+  |                 |          +----+---------+
                                | 13 lines from one register            dec |  ^ cmp_clk
                          +-----+-----------------------------------------------v--+-+
     cal_clk, rst_n, cal, |  offset_cal: search, hold, power-down freeze            |---> cal_done, code[7:0]
     track o------------->+---------------------------------------------------------+
     ibias o---------------+  bias: reference, CG replica, mirrors, DAC bias, power-down switches
     pd_n  o-------------->+---------------------------------------------------------

The common-gate TIA sees the photodiode on ``inp`` and a matched 250 fF dummy on ``inn``, so its
input is pseudo-differential. Each TIA load is an rppd resistor with a 4.4 nH peaking inductor in
series (Q of 8 at 5 GHz), and a PMOS bleed beside it carries part of the CG current so that the
TIA output can bias LA1 at 1.08 V and -40 C. The limiting stages and the buffer are NMOS pairs with
rppd loads, PMOS bleeds beside the loads and cross-coupled neutralization capacitors. The offset
DAC feeds the TIA's common-gate sources, and the comparator reads the buffer outputs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp
     - input
     - photodiode anode, AC coupled inside the macro
   * - inn
     - input
     - dummy input, to be loaded with 250 fF matching the photodiode
   * - outp, outn
     - output
     - CML data to the slicer
   * - ibias
     - input
     - 100 uA reference current, drawn out of the macro by an external sink
   * - pd_n
     - input
     - power-down, active low, CMOS levels on vdd
   * - cal_clk
     - input
     - calibration clock, CMOS on vdd, 50 to 200 MHz (156.25 MHz nominal), may run in power-down
   * - rst_n
     - input
     - active low, zero correction and cal_done low; a search starts when it rises
   * - cal
     - input
     - a rising edge starts a new search, caught even in power-down; the input must be dark
   * - track
     - input
     - reserved for tracking on data, ignored in this version
   * - cal_done
     - output
     - high once a search has ended and the code is held
   * - code[7:0]
     - output
     - sign (code7) and magnitude of the correction in uA
   * - vdd, vss
     - supply
     - 1.2 V nominal

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 V to 1.32 V
   * - Temperature
     - -40 C to 85 C
   * - Reference current
     - 100 uA sunk from ibias
   * - Photodiode
     - 250 fF, DC return and reverse bias outside the macro (10 kohm to vss on the bench)
   * - Photocurrent
     - 30 uA for a 0 and 230 uA for a 1 on the benches, 10 Gb/s NRZ, with linear 30 ps edges (0 to
       100%). The eye figures are for these edges. Slower edges give a smaller eye, and sufficiently
       slow ones fail the eye row at ss_hot_lowr.
   * - Load
     - CDR slicer, an sg13_lv NMOS pair of 4/0.13 um a side on a 200 uA tail, behind 25 fF of
       wire a side

The sign-off corners are tt (1.2 V, 27 C), ss_cold (slow devices, 1.08 V, -40 C), ss_hot (slow,
1.08 V, 85 C), ss_hot_lowr (slow devices with 10% low rppd, 1.08 V, 85 C) and ff_hot (fast, 1.32 V,
85 C).

Electrical characteristics
--------------------------

The table below is generated by ``make characteristics`` from the sign-off run of CI on a clean clone
of commit c4001ac, with the offset-cancellation loop and the bleeds in the limiting stages; a row with
mismatch samples gives its worst sample at its corner.

.. include:: characteristics.rst

The bandwidth row is missed at every corner and is out of reach with the specified blocks. Its three
recorded cuts and their analysis are in ``doc/attempts/``. Each resistively loaded stage gives 13 to
15 GHz of gain-bandwidth at ss_hot, and the gain that ss_hot_lowr needs sets the stages' R C, so
closing the row needs a new stage architecture. After calibration the eye under mismatch holds in
every one of its fixed-seed samples at every corner, by 14 mV in the weakest (ss_hot).

Further figures
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source and run
   * - Input-referred offset from mismatch, untrimmed
     - sigma 27.7 uA (27.1 uA on the schematic), before the bleeds in the limiting stages
     - extracted core, ``make offset`` (100 samples at tt), not rerun with the bleeds
   * - BER-limited sensitivity, 1e-12
     - 28 to 39 uA pp from noise alone, 45 to 62 uA pp with the model's intersymbol interference
     - estimate from .noise, with the model, ``make records`` before the loop and the bleeds
   * - Long records, PRBS15 and 100,000 bits of PRBS31 with noise
     - no bit error at any corner
     - model, ``make records`` before the loop and the bleeds
   * - Active power
     - 20.5 mW at tt
     - extracted core, signoff run
   * - Wake-up after pd_n rises, a code of 21.5 uA held
     - 24.4 ns at worst (ff_hot), 14.5 ns at tt
     - extracted core, signoff run
   * - Power-down current, cal_clk at 200 MHz
     - 7.6 uA at worst (ff_hot), 0.15 uA at tt
     - extracted core, signoff run
   * - Drawn TIA core with coupling capacitors
     - 12,769 um2, DRC clean, LVS matched
     - layout, ``signoff run signoff/tia_core.toml``
   * - Macro area, estimated
     - 0.137 mm2, of which the two peaking inductors are 0.118 mm2
     - estimate, ``python3 -m measure.area``

The offset is the input-referred offset of the whole macro from device mismatch, untrimmed, with
the photodiode's DC current stopped by the coupling capacitors, from the cut before the loop and the
bleeds. The loop trims it to the residual given under Offset cancellation. Its breakdown by group of devices
on the extracted core, from the same 100 samples, is below. ``doc/offset.rst`` has the method, the
schematic run and the attempts to reduce it.

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma (uA)
     - Share of the variance
   * - TIA bleeds
     - 12.4
     - 20%
   * - TIA current sources
     - 14.4
     - 27%
   * - CG pair
     - 1.5
     - 0.3%
   * - TIA loads
     - 6.0
     - 4.6%
   * - LA1
     - 17.5
     - 40%
   * - LA2
     - 6.8
     - 6.1%
   * - buffer
     - 2.3
     - 0.7%
   * - bias
     - 0
     - 0
   * - whole macro
     - 27.7
     - 100%

The sensitivity is an estimate from .noise, with a Q factor of 7.03 for a bit error ratio of 1e-12
and the transistors' input-referred noise, and it does not count the offset. An offset of one
sigma (27.7 uA) is comparable with the whole sensitivity, so the macro's sensitivity in use is set
by its offset until an offset-cancellation loop is added. ``doc/records.rst`` has the figures at
each corner, and a check of the estimate against errors counted in the model.

The macro area is the drawn core plus the other blocks' device areas scaled by the drawn core's
ratio of layout to device area (1.9), plus two 4-turn octagonal spirals of 193 um across with a 25
um keep-out each, sized for 4.4 nH by the modified Wheeler expression. The spirals are not drawn.

Plots
-----

.. figure:: plots/transimpedance.png

   Transimpedance from the photodiode current to the differential output at the five corners, with
   the -3 dB points marked (extracted core, ``make plots`` before the loop and the bleeds).

.. figure:: plots/noise_density.png

   Input-referred noise current density at the five corners (extracted core, ``make plots`` before
   the loop and the bleeds). It
   rises below 10 MHz where the coupling high-pass cuts the transimpedance.

.. figure:: plots/eye_tt.png

   PRBS7 eye at tt, 200 uA pp, after calibration (extracted core, ``make eye CORNER=tt``).

.. figure:: plots/eye_ss_hot_lowr.png

   PRBS7 eye at ss_hot_lowr (extracted core, ``make plots`` before the loop and the bleeds).

.. figure:: plots/wake.png

   Wake-up at tt on a 1010 input after pd_n rises (extracted core, ``make plots`` before the loop and
   the bleeds). The output
   stays flat for about 1.2 ns while the bias lines return, overshoots by about 28% and settles
   within the 5 ps and 5% tolerance at 7.9 ns.

.. figure:: ../layout/tia_core.png

   The drawn TIA core with its two 4 pF coupling capacitors below the device array.

Power-down
----------

With pd_n low, every branch from vdd is cut but the reference current, which the external sink
keeps drawing, and the power-down row excludes it. The CG gates go to vss, and switches hold both
CG source nodes, and so the inner plates of the coupling capacitors, at the voltage of a CG replica
in the bias block, which is the operating bias of those nodes at every corner. When pd_n rises,
the bias lines return from a reference that never stopped, and only the residual hold error decays
through the coupling time constant.

Offset cancellation
-------------------

After rst_n rises, or on a rising edge of cal, the loop searches for the input-referred offset with
the input dark. A clocked comparator reads the buffer outputs through an RC low-pass of 5 to 6 ns, and the
logic sets the sign at zero correction, then tries each magnitude bit from 64 uA down to 1 uA with
six clocks of settling each, keeps a bit while the output keeps the sign's polarity, and adds a
0.5 uA half step that centres the residual. The correction is a current into the common-gate source
of one side, where it acts exactly as photocurrent does, so the code reads in uA at the input. The
code is held in flip-flops, so power-down keeps it and the macro wakes with it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source and run
   * - Range
     - +/-127.5 uA nominal; at full scale with the half step 132.1 uA at tt and 130.3 uA at ss_hot
     - DAC bench, schematic, signoff run of c4001ac
   * - Step
     - 1.036 uA at tt, 1.022 uA at ss_hot
     - DAC bench, schematic, signoff run of c4001ac
   * - Worst DNL
     - 0.08 LSB at tt, 0.16 LSB at ss_hot, 0.31 LSB under mismatch (4 seeds at tt), monotonic; the
       bench's staircase reads up to 0.02 LSB high where many lines switch at once
     - DAC bench, schematic, signoff run of c4001ac
   * - Residual offset after calibration
     - 0.77 uA at worst over the 22 mismatch seeds of the residual rows (8 each at ss_hot and
       ss_hot_lowr, 2 each at tt, ss_cold and ff_hot), 0.48 to 0.51 uA without mismatch
     - eye bench, extracted core, signoff run of c4001ac
   * - Residual over 30 mismatch samples
     - sigma 0.34 uA at tt and 0.42 uA at ss_hot_lowr, worst 0.79 and 0.99 uA; worst eye 549.7 and
       264.4 mV, no bit error, 57.8 clocks
     - ``make calibrate-mc`` (doc/calibrate_mc.rst), eye bench, extracted core, benches of c4001ac
   * - Eye under mismatch after calibration
     - 262.7 mV at worst (ss_hot), 264.4 mV at ss_hot_lowr, 571 mV at tt; before the loop, 75.6 and
       111.2 mV
     - eye bench, extracted core, signoff run of c4001ac
   * - Calibration time
     - 58 clocks from rst_n rising: 290 ns at 200 MHz, 371 ns at 156.25 MHz
     - logic bench (RTL and netlist), eye bench
   * - Comparator offset
     - sigma 0.286 mV at tt over 30 seeds (signoff run of c4001ac); 0.34 mV at ss_hot_lowr in an
       earlier run of the comparator bench (design review, L1)
     - comparator offset bench, schematic
   * - Power-down current with cal_clk at 200 MHz
     - 7.6 uA at ff_hot for the macro; the logic alone 1.45 uA at ff_hot and 0.05 to 0.07 uA at the
       other corners
     - power-down benches, signoff run of c4001ac
   * - Current while active
     - DAC about 0.24 mA and its bias 0.13 mA; comparator 0.21 to 0.36 mA while clocked, for 250 to
       470 ns after its clock stops
     - DAC and comparator benches, schematic

The logic's modes:

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered by
     - Behaviour
   * - reset
     - rst_n low
     - zero correction, cal_done low, the comparator clocked
   * - search
     - rst_n rising, or a cal edge
     - 58 clocks from zero correction, cal_done low
   * - hold
     - the end of a search
     - cal_done high, the code held, the comparator's clock stopped
   * - power-down
     - pd_n low
     - every clock stopped at its root, the code held
   * - wake-up
     - pd_n high
     - the held code in use at once; decisions ignored for 12 clocks, and a search that power-down
       interrupted starts again from zero

A search must run with the input dark, because the loop reads the output's mean. A cal edge is the
link chip's statement that it is, and cal_done stays low until the new code is in place. An even
number of cal edges within one power-down cancel each other.

The residual holds at the supply and temperature of the search. The held code does not follow later
changes of either, and the residual then grows beyond 1.5 uA, so the link chip raises cal again after
such a change.

Behavioural model
-----------------

``model/sitlume_rx.va`` is a Verilog-A model of the receiver for OpenVAF, with its gain, poles,
TIA peaking, limiting swing and input noise taken from block simulations at each corner in the same
run. Its bandwidth agrees with the transistors' within 6% at every corner. ``doc/model.rst`` has its
equations, its fitting and its parameters.

What was not simulated
----------------------

- The peaking inductors are a lumped model (inductance, series resistance for a Q of 8 at 5 GHz,
  10 fF to vss), because the kit has no inductor model for ngspice. Their layout, coupling and
  substrate loss are not simulated, and extraction covers capacitance only.
- The limiting stages, buffer and bias block are schematics with estimated wire loads.
- No ESD protection, pad or bond wire is on the inputs or outputs, and no package.
- The photodiode is an ideal current source with 250 fF. Its own noise, series resistance and
  transit time are not modelled.
- Supply noise, substrate coupling and crosstalk between lanes are not simulated.
- The calibration logic runs in Icarus through d_cosim in the eye bench, with kit buffers on its
  outputs, and at transistor level only in the power-down benches. Its OpenROAD flow is not built
  yet, so its timing at 200 MHz is an estimate from yosys (about 1.9 ns of logic at the slow corner).
- ngspice's devices are silent in transient, so the comparator's noise is an estimate from .noise
  and the calibration runs without noise.
- The offset DAC and the comparator are schematics with wire loads, and the glitch of the DAC's
  carries under data is not simulated.
