# The common-gate load leaks into the input resistance

The first TIA scratch (tt, 60 fF standing in for LA1, ideal bias lines) reached only 3.6 GHz against the 9 GHz that Rin and Cin predicted. Splitting the current transfer from the output showed the loss on the input side. With the real load the current delivered to the drain fell to 0.71 at 3 GHz, and with the drain held at AC ground it stayed at 0.89.

The 0.13 um CG device has ro near 500 ohm at its 0.3 to 0.4 V of Vds, so Rin = (ro + ZL)/(1 + gm ro) follows the load, and the peaking inductor raises ZL exactly where the input pole sits. A wider CG lowers 1/gm but adds more source capacitance than it saves, and a longer one costs Cgs.

In this cut the CG went from 120 um to 45 um (20 fingers), which the sweep showed best (tt 5.8 GHz, ss_hot 4.7 GHz with 60 fF of LA1, scratch, schematic). The remaining gap at ss_hot needs a lower Rin without a larger device, which is the regulated common gate of the escalation path.
