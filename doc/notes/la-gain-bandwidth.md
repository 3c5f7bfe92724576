# The limiting stages cannot reach a gain of 2.5 at 15 GHz

The plan asked each limiting stage for a gain near 2.5 at 16 GHz. The first cut reached 1.86 at 12.5 GHz (LA1, tt) and 11.0 GHz at ss_hot (block_la bench, schematic).

The gate-drain overlap of sg13_lv is about 0.41 fF per um, and with the Miller factor it is two thirds of each stage's load. A stage driving its twin reaches about 14 GHz of gain-bandwidth plain and 22 GHz with capacitive degeneration at ss_hot, and a gain of 2.5 at 15 GHz needs about 37 GHz. Degeneration does not help one stage at equal DC gain either, because the ss_cold headroom caps the load drop and the gain is gm/Id times that drop.

The first cut used mild degeneration (0.5 dB of peaking) to flatten the chain, which missed 60 dBohm at ss_hot_lowr (56.9).

In the second cut the pairs are neutralized by cross-coupled cap_cmim capacitors against the overlap, the degeneration is gone and the loads are larger. Each stage gives 2.1 to 2.9 at about 6 GHz at ss_hot, the macro reaches 65.5 dBohm at ss_hot_lowr, and LA1's input fell from about 120 fF to 36 fF at 1 GHz (block_la, tt). Asking 12 GHz of each stage would leave a gain near 1.25 and fail the transimpedance and eye rows, so the bandwidth row stays open.
