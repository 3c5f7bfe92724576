* TIA core with its shunt peaking inductors
.subckt tia inp inn outp outn vcg vbn vbp hold pd en vdd vss
xcore inp inn outp outn lp ln vcg vbn vbp hold pd en vdd vss tia_core

* peaking, lumped, Q of 8 at 5 GHz
* 4.6 nH is 12% above the maximally flat point of the extracted core, where 4.1 nH is 0.41 R^2 C with the
* 250 ohm load and 160 fF on the node (LA1 and wire included). The 0.3 dB of TIA peaking at tt it adds
* offsets part of the limiting chain's droop, and the ss_hot_lowr eye needs it.
lpkp lp lpkpr 4.6n
rpkp lpkpr vdd 18.06
cpkp lp vss 10f
lpkn ln lpknr 4.6n
rpkn lpknr vdd 18.06
cpkn ln vss 10f
.ends
