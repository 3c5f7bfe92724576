# The CG replica sat in triode

With a 40 um / 1 um PMOS reference the reference needed 0.60 V of Vsg at 100 uA, which left the CG replica 0.14 V of Vds and put it 0.1 V into triode. Its Vgs rose to 0.75 V against 0.70 V in the CG, and the hold voltage was 42 mV below the operating CG source (op scratch, tt, schematic).

A 160 um / 0.5 um reference runs at 0.43 V of Vsg. The replica keeps 0.29 V of Vds with 63 mV of margin, and the hold error fell to 12 mV. The mirror devices follow the reference's length.
