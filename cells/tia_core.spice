* Differential common-gate TIA core with coupling capacitors and power-down hold
.subckt tia_core inp inn outp outn lp ln vcg vbn vbp hold pd en vdd vss

* coupling, 4 pF each
xcp inp sp cap_cmim w=51.6u l=51.6u
xcn inn sn cap_cmim w=51.6u l=51.6u

* common-gate pair, gates on the vcg line
* 45u keeps Cgs + Cjs near 45 fF on the input node, Rin about 55 ohm at 2 mA
* A wider CG lowers Rin but adds more input capacitance than it saves, so the input pole falls.
xmcgp outp vcg sp vss sg13_lv_nmos w=45u l=0.13u ng=20
xmcgn outn vcg sn vss sg13_lv_nmos w=45u l=0.13u ng=20

* current sources, 2 mA, 20 x the 200 uA master finger pair in bias
* L 0.26u for ro without the drain capacitance of a long device
xmcsp sp vbn dp vss sg13_lv_nmos w=80u l=0.26u ng=20
xmcsn sn vbn dn vss sg13_lv_nmos w=80u l=0.26u ng=20
* 50 ohm degeneration, 0.1 V, halves the source noise and sets the match
xrdp dp vss vss rppd w=10u l=1.9u
xrdn dn vss vss rppd w=10u l=1.9u

* bleeds, 5 x the bias master, near 0.85 mA with their low Vsd
* minimum L, because the drain capacitance of a longer bleed costs more bandwidth than its match gains
xmblp outp vbp vdd vdd sg13_lv_pmos w=48u l=0.13u ng=10
xmbln outn vbp vdd vdd sg13_lv_pmos w=48u l=0.13u ng=10

* loads, 250 ohm to the peaking inductors
xrlp outp lp vss rppd w=4u l=3.8u
xrln outn ln vss rppd w=4u l=3.8u

* gate line decoupling
xcg vcg vss cap_cmim w=26u l=26u

* hold switches, closed in power-down, tie the CG sources to the replica bias
xsnp sp pd hold vss sg13_lv_nmos w=1u l=0.13u
xspp sp en hold vdd sg13_lv_pmos w=1u l=0.13u
xsnn sn pd hold vss sg13_lv_nmos w=1u l=0.13u
xspn sn en hold vdd sg13_lv_pmos w=1u l=0.13u
.ends
