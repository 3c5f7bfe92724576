# The offset stays above its goal, and the mismatch eye holds narrowly

The plan's goal is an input-referred offset sigma of 10 uA, and the eye row under mismatch needs a sigma well under 20 uA to hold all 8 fixed seeds with some certainty. Every figure below is from `make offset` (100 samples at tt) or from a copy of it, and each attempt is weighed against the macro bandwidth, because the devices that set the offset sit on the two nodes that set the bandwidth.

| Attempt | Sigma, uA | Bandwidth cost | Outcome |
|---|---|---|---|
| Second cut, one instance a device | 39.1 (schematic) | | |
| Core's matched devices as units (kept) | 27.1 schematic, 27.7 extracted | about 0.1 GHz at tt (schematic) | The eye row held on the schematic (323 mV worst of 8) and on the second drawn core (275 mV), missed on the third (241 mV, sample 7), and holds on the final cut (262 mV) |
| AC coupling after LA1 | about 6 (LA2 and buffer alone) | 0.2 GHz at ss_hot | 437 mV worst of 8, dropped at review (ac-coupling-wake.md) |
| Bleeds at 0.18 um and 1.38 times the width, sources at 100 um with 50 ohm | 22.4 (schematic) | 0.16 to 0.24 GHz (schematic) | Not kept: the bleeds leave saturation at ss_hot_lowr (-6 mV) and the sources keep 5 mV at ss_hot |
| LA input pairs as five 4-finger units a side | 24.6 against 27.9 (extracted core, the cut before) | 0.22 to 0.28 GHz (schematic) | Not kept: the ss_hot_lowr eye, at 267 mV extracted, cannot spare it |

The breakdown of the kept design on the extracted core is LA1 17.5 uA, current sources 14.4, bleeds 12.4, loads 6.0, LA2 6.8, buffer 2.3, CG pair 1.5 (doc/offset.rst). LA1 leads because the kit draws one length error for all 20 fingers of its pair, which alone is about 2.9 mV against 2.4 mV from threshold mismatch, and because only 210 ohm of TIA gain stands in front of it. The TIA groups can only shrink with larger devices, which add drain capacitance to the output node or the CG source, and each attempt above that does so costs more eye at ss_hot_lowr than the binding eye row has to give (17 mV). With a sigma near 28 uA, at least one of 8 seeds falls beyond 2.3 sigma in about one set of six. The third drawn core's seeds were such a set, and the eye row holds on the final cut by 12 mV in its weakest sample: a change of layout reorders the extracted devices and so their draws, and a change of the chain moves how much offset the eye can carry.

The offset goal stays in signoff/pending. What would meet it is an offset correction held as a digital code (design review F9), or an AC coupling with fast-settle switches (design review P1), each a change of architecture.
