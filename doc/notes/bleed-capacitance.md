# A larger bleed for saturation margin cost bandwidth

The bleed PMOS has only the load drop, 0.3 V, for its Vsd. Widening it from 96 um to 144 um at 0.26 um for more margin cut the TIA from 4.45 GHz to 3.77 GHz (scratch, tt, 60 fF for LA1), because its drain junction and overlap sit on the output node.

The bleed is 48 um at the minimum length. It keeps 85 mV of margin at tt (more than the 96/0.26 device's 52 mV) and the TIA reached 5.7 GHz in the same scratch. The short device matches worse and its current follows its Vds (0.83 mA instead of 1.0 mA at tt), so the offset budget has to carry it.
