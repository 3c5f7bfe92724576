# The bandwidth row is open

The macro misses the 5 GHz row at every corner. Two cuts are recorded, both from `signoff run` on the schematic.

| Cut | tt | ss_cold | ss_hot | ss_hot_lowr | ff_hot |
|---|---|---|---|---|---|
| first (plain LA stages, 60 um CG, 4.3 nH) | 3.84 | 3.41 | 3.26 | 4.32 | 4.14 |
| second (neutralized LA stages, 45 um CG, 4.8 nH) | 4.55 | 4.14 | 3.87 | 4.48 | 4.54 |

In the second cut the TIA alone, loaded by LA1, reaches 6.7 GHz at tt and 5.9 GHz at ss_hot (block_tia). The limiting chain is the bottleneck at 4.5 and 4.0 GHz. Three stages in a row shrink the bandwidth of one by about half, so a 5 GHz macro at ss_hot needs each stage near 12 GHz. Neutralized stages reach about 15 GHz of gain-bandwidth there, which leaves a gain near 1.3 a stage and about 0.4 kohm for the macro, below the 60 dBohm row and far below what the ss_hot_lowr eye needs. A stronger peaking inductor in the TIA is not the way out either, because the specification sets it near the maximally flat point.

So the row cannot close by resizing the present stages. It needs more gain-bandwidth in the limiting stages (higher current density with the headroom that a higher TIA output common mode would give, or a change of stage topology), and the next cut starts there.
