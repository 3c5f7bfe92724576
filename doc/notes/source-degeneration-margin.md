# The current sources sat in triode at ss_hot

The TIA current sources were 8 mV inside triode at ss_hot (op bench, schematic). Their 50 ohm degeneration took 86 mV of the 0.32 V left under the CG source there.

The degeneration is now 35 ohm in the core and 350 ohm in the two masters of the bias block, so the mirror ratio is kept. The sources have 20 mV of margin at ss_hot and 35 mV at ss_hot_lowr. The input-referred noise rose from 2.69 to 2.75 uA at ff_hot, because the sources' own noise is less suppressed (scratch, schematic).
