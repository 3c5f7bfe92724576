# The peaking inductor was 60% above its maximally flat point

The second cut sized the inductors at 4.8 nH on 205 fF and 238 ohm. With the neutralized LA1 and the core written as units, the output node measured 121 fF at 1 GHz on the schematic (bleed 31 fF, CG 51 fF, LA1 27 fF, wire 10 fF, admittance scratch at tt), so 0.41 R^2 C was 3.1 nH and the TIA alone peaked 0.9 dB at tt and 1.2 dB at ss_cold.

At 3.1 nH the schematic macro lost 0.2 GHz at ss_hot and the ss_hot_lowr eye fell to 250 mV. On the extracted core the node is larger, and the TIA's response is flat (under 0.1 dB of peaking at tt) up to 4.1 nH, which is 0.41 R^2 C for 160 fF. At 4.1 nH the extracted macro gave 248 to 254 mV at ss_hot_lowr, depending on the chain's neutralization.

The inductors are now 4.6 nH, 12% above the extracted maximally flat point, with 18.06 ohm for a Q of 8 at 5 GHz. The TIA then peaks 0.3 dB at tt, and the ss_hot_lowr eye is 265 mV on the extracted core (signoff run).
