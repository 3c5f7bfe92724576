# A buffer sized to the budget starved LA2

A buffer built to the plan's 8 mA with 50 ohm loads put about 250 fF on LA2's output, and LA2 fell to about 5 GHz (block_la, scratch). A 40 um pair with 170 ohm loads at 2.9 mA gives a gain of 1.9 at 16 GHz and swings about 1.1 V pp differential when limiting, more than the 0.8 V of the plan.
