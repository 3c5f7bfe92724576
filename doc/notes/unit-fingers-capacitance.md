# Unit instances carry more gate capacitance than one multi-finger instance

The kit draws dL and dW once per instance, so a 20-finger device written as one instance gets one length error for all its fingers. Writing matched devices as unit instances gives each unit its own draw, as silicon does. It is not free in the model, though: the PSP model adds edge capacitance per instance, so the same 40 um of gate costs 52.6 fF as one 20-finger instance, 59.7 fF as ten 2-finger units and 67.7 fF as twenty single fingers (tt, Vgs = Vds = 0.75 V, plain ngspice deck).

With the TIA core and both limiting stages and the buffer split into 2-finger units, the macro fell from 4.55 to 3.48 GHz at tt and from 3.87 to 3.02 GHz at ss_hot (scratch, schematic). The stages' share was about 1 GHz, because every stage loads its twin.

So only the drawn core is written as units, and with as few as its matching allows: the CG pair and the current sources as five 4-finger units a side, the bleeds as five 2-finger units a side. The layout draws the same PCells. Its extraction lists every finger as an instance of its own, with the shared diffusion areas as drawn. With its wiring capacitors deleted, the first drawn core reached 6.69 GHz against the schematic's 6.73 GHz (tia_core_bw at tt), so the drawn wiring, not the finger form, is what the extraction adds. The limiting stages and the buffer stay single multi-finger instances until they are drawn, which makes their share of the offset pessimistic.
