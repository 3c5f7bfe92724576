* TIA core with its shunt peaking inductors
.subckt tia inp inn outp outn vcg vbn vbp hold pd en vdd vss
xcore inp inn outp outn lp ln vcg vbn vbp hold pd en vdd vss tia_core

* peaking, lumped, Q of 8 at 5 GHz
* 4.8 nH is 0.41 R^2 C on the output node as simulated with LA1, 205 fF on 238 ohm at 1 GHz
lpkp lp lpkpr 4.8n
rpkp lpkpr vdd 18.85
cpkp lp vss 10f
lpkn ln lpknr 4.8n
rpkn lpknr vdd 18.85
cpkn ln vss 10f
.ends
