# The peaking inductor was 60% above its maximally flat point

The second cut sized the inductors at 4.8 nH on 205 fF and 238 ohm. With the neutralized LA1 and the core written as units, the output node measured 121 fF at 1 GHz on the schematic (bleed 31 fF, CG 51 fF, LA1 27 fF, wire 10 fF, admittance scratch at tt), so 0.41 R^2 C was 3.1 nH, and at 4.8 nH the TIA alone peaked 0.9 dB at tt and 1.2 dB at ss_cold.

The TIA's whole response, from the photodiode to its output, also carries the input pole, so it stays flat for a somewhat larger inductor than the output node alone would allow. On the extracted core, with LA1 as its load and no wire estimate on the drawn outputs, the response is flat (under 0.1 dB of peaking at tt) up to 3.7 nH, which is 0.41 R^2 C for 144 fF. At 3.0 nH, the output node's own 0.41 R^2 C on 117 fF, the extracted macro's ss_hot_lowr eye fell to 240 mV, under its row (scratch).

The inductors are now 4.4 nH with 17.28 ohm for a Q of 8 at 5 GHz, 19% above the flat point. The TIA then peaks 0.4 dB at tt and 0.7 dB at ss_cold, which offsets part of the limiting chain's droop, and the ss_hot_lowr eye is met (README). More neutralization in LA1 was tried as the other way to shape the response (2.4 times Cgd with 4.3 to 4.6 nH). It gave 6 to 11 mV more eye at ss_hot_lowr, but LA1's input then shows a negative conductance at the TIA output, the TIA peaked over 1 dB at tt whatever the inductor, and LA2 overshot 32% at ff, 1.32 V and -40 C, so it was not kept.
