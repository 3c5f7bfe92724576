# Power-down current at ff_hot came from long tails

The first full run gave 15.0 uA in power-down at ff_hot against the 10 uA limit (pd bench, `signoff run`, schematic), and under 1 uA at every other corner. With their gates at vss and 1.05 V across them, the 0.26 um tails of LA1, LA2 and the buffer each leaked 2.7 uA.

In this kit the threshold falls with length, so at ff and 85 C a 0.26 um device leaks 10.7 nA per um at zero Vgs against 2.4 nA per um at 0.13 um (plain ngspice, 1.05 V of Vds).

The tails moved to the minimum length. Together they now leak 2.8 uA at ff_hot, and the macro draws 4.3 uA in power-down there (pd bench, `signoff run`, schematic).
