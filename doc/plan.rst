Plan changes after the first cut
================================

AC coupling between LA1 and LA2
-------------------------------

The first cut couples every stage to the next at DC, so the untrimmed offset of the TIA and of LA1 reaches
the slicer amplified by the whole chain. A mismatch run of an offset bench put the input-referred sigma at
30 to 37 uA, and about 90% of it comes from the TIA (bleeds 19 uA, current sources 10 uA, loads 7 uA) and
from LA1. The eye row under mismatch needs about 20 uA or less.

We couple LA1's output into LA2 through two cap_cmim capacitors and bias LA2's gates at LA1's own output
common mode. A DC offset produced anywhere ahead of the capacitors then stops there, and only LA2 and the
buffer are left to contribute, divided by the gain of the TIA and LA1 (about 600 ohm at tt). The TIA stays
DC coupled to LA1, because the bleed exists to set LA1's input common mode at 1.08 V and -40 C.

The new cell ``coupler`` sits between LA1 and LA2 in ``rx_top``:

.. code-block:: spice

   .subckt coupler inp inn outp outn vss
   xcp outp inp cap_cmim w=31.6u l=31.6u   $ 1.5 pF, bottom plate on LA1's output
   xcn outn inn cap_cmim w=31.6u l=31.6u
   xrtp inp cm vss rppd w=0.5u l=96u b=0    $ 49 kohm tap of LA1's output common mode
   xrtn inn cm vss rppd w=0.5u l=96u b=0
   xrbp cm outp vss rppd w=0.5u l=190u b=0  $ 97 kohm gate return
   xrbn cm outn vss rppd w=0.5u l=190u b=0
   .ends

- The differential path is a high-pass at about 1.1 MHz (97 kohm on 1.5 pF plus LA2's input), against
  the 4 MHz coupling corner at the photodiode input. The loss at 100 MHz is under 0.01 dB, and the droop
  over PRBS7's longest run of seven bits is under 0.5%.
- LA2's DC operating point is unchanged, because its gates sit at LA1's output common mode as before.
  The two 49 kohm taps load LA1 by about 0.5%, and the capacitive divider with LA2's input (about 36 fF)
  passes 98%.
- In power-down LA1 draws no current, so its outputs, the tap and LA2's gates all rise to vdd together and
  the capacitors hold no charge, as in operation. On release LA1's outputs fall to their common mode
  (0.72 to 0.75 V) within a few ns, LA2's gates follow through the capacitors, and the 2% that the divider
  does not pass (about 10 mV of common mode) settles through the gate returns. The differential part of
  the capacitor charge is LA1's output offset, zero without mismatch.
- Cost: two 1.5 pF capacitors (about 2,000 um2) and four rppd resistors, 0.1 to 0.2 dB of gain, and a
  little bandwidth from the tap and bottom-plate capacitance on LA1's output.

The offset bench reads the whole macro at its operating point, so the blocked offset no longer shows in it.
What remains is LA2's and the buffer's, which the 100-sample run reports by group.

Outcome
~~~~~~~

The change was not adopted. Its review (design review P1 to P5) showed that the capacitors lose their
operating charge in power-down, so a part with ordinary mismatch would wake too slowly, and that the coupler
loads LA1's output more than this section counted. The offset is cut at its source instead.

Other changes in the same cut
-----------------------------

These are sizes and netlist form, not topology:

- The TIA core's matched devices are written as the unit devices that the layout draws (the CG and current
  sources as five 4-finger units a side, the bleeds as five 2-finger units a side), so that each unit gets
  its own mismatch draw. The extracted core goes one step further, with one instance per drawn finger.
- The input coupling capacitors have their bottom plates (Metal5) on the pin side, where the photodiode's
  250 fF already sits, and not on the CG source.
- Neutralization is raised from 1.9 to 2.15 times the pair's Cgd in the limiting stages and from 2.25 to 2.6
  times in the buffer, which shapes the chain.
- The buffer load rises from 230 to 245 ohm to recover the gain that the unit devices cost at ss_hot_lowr.
- The current sources' degeneration falls from 50 to 35 ohm, with the masters' resistors scaled alike, so
  that the sources stay in saturation at ss_hot.
- The peaking inductors are re-sized on the extracted output node, from 4.8 to 4.4 nH.
- The TIA outputs lose their 10 fF wire estimate, because the drawn core's extracted output buses replace it.
