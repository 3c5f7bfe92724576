# AC coupling between LA1 and LA2 was dropped

LA1 was coupled into LA2 through two 1.5 pF cap_cmim capacitors, with LA2's gates returned to LA1's output common mode through 97 kohm (the plan section "AC coupling between LA1 and LA2"). It blocks the offset of the TIA and LA1, and with the core written as units the 8 mismatch samples of the eye row gave 437 mV at worst (scratch, schematic, tt).

It was dropped after the review of that plan (design review P1 to P5). In power-down LA1 draws no current and both plates rise to vdd, so the capacitors lose the differential charge that LA1's offset puts on them in operation. On release that charge comes back through 97 kohm with a time constant near 150 ns, and a 1-sigma offset still leaves 14 mV at LA2's input 30 ns after release, against a signal of 120 mV pp. The nominal wake bench cannot see it, because without mismatch the charge is zero. The coupler also put about 24 fF more on LA1's output (the Metal5 plate and the rppd body), which cost 0.2 GHz at ss_hot.

The offset is instead cut at its source. With the core's matched devices written as units (see unit-fingers-capacitance.md) and no coupler, the 8 samples of the eye row give 323 mV at worst on the schematic (signoff run). The extracted core's figure is in the README.
