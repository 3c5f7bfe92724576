# Over-neutralization hidden by a light bench source

With neutralization capacitors at 2.75 times the pair's Cgd, LA1's gain peaking read under 0.5 dB on a bench driven through 10 fF, yet the response from the source current peaked 3 to 4.5 dB with 30% overshoot. Above 3 GHz the over-neutralized input is a negative conductance, and the 10 fF source could not damp it.

The block bench source now copies the TIA output as simulated (about 232 ohm in parallel with 35 fF from 1 to 4 GHz), the bench prints peaking from the source and a step overshoot, and the capacitors fell to 1.9 times Cgd (LA) and 2.25 times (buffer). The worst case is now 0.6 dB and 11% overshoot at ss_cold. It cost 0.25 GHz of macro bandwidth at ss_hot.

In the third cut the neutralization went back up, to 2.4 times Cgd in the LA stages and 2.6 times in the buffer, to shape the chain for the ss_hot_lowr eye (doc/notes/bandwidth-budget.md). The chain now overshoots 22% at ss_cold, and LA2 32% at ff, 1.32 V, -40 C with high rppd, where its late ringing is 2.9% of the step and decays (block benches, `make blocks` and `make crossings`). That crossing is the limit of this neutralization.
