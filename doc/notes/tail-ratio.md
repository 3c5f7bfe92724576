# Tails delivered less than their unit ratio

The tail master sits at Vds = Vgs, near 0.47 V, while the tails see about 0.25 V or less, so at tt the tails gave only 86% of the nominal ratio and they run in triode at the slow corners. The tail widths are now counted for the current actually delivered, and the block benches print each stage's current at every corner.
