* TIA core with its shunt peaking inductors
.subckt tia inp inn outp outn vcg vbn vbp hold pd en vdd vss
xcore inp inn outp outn lp ln vcg vbn vbp hold pd en vdd vss tia_core

* peaking, lumped, Q of 8 at 5 GHz
* 4.3 nH is 0.41 R^2 C on the 140 fF output node with LA1, raised 20% against the input pole
lpkp lp lpkpr 4.3n
rpkp lpkpr vdd 16.9
cpkp lp vss 10f
lpkn ln lpknr 4.3n
rpkn lpknr vdd 16.9
cpkn ln vss 10f
.ends
