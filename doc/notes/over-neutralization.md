# Over-neutralization hidden by a light bench source

With neutralization capacitors at 2.75 times the pair's Cgd, LA1's gain peaking read under 0.5 dB on a bench driven through 10 fF, yet the response from the source current peaked 3 to 4.5 dB with 30% overshoot. Above 3 GHz the over-neutralized input is a negative conductance, and the 10 fF source could not damp it.

The block bench source now copies the TIA output as simulated (about 232 ohm in parallel with 35 fF from 1 to 4 GHz), the bench prints peaking from the source and a step overshoot, and the capacitors fell to 1.9 times Cgd (LA) and 2.25 times (buffer). The worst case is now 0.6 dB and 11% overshoot at ss_cold. It cost 0.25 GHz of macro bandwidth at ss_hot.

In the third cut the neutralization went up to 2.15 times Cgd in the LA stages and 2.6 times in the buffer, to shape the chain for the ss_hot_lowr eye (doc/notes/bandwidth-budget.md). The block benches' overshoot and ringing at every corner and crossing are in doc/blocks.rst. A step to 2.4 times in the LA stages overshot 32% in LA2 at ff, 1.32 V and -40 C with high rppd (`make crossings`), and was not kept (doc/notes/peaking-inductor.md).
