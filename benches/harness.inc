* Bench around rx_top: supply, bias sink, photodiode and slicer

.include $ROOT/cells/tia.spice
.include $ROOT/cells/rx_top.spice
.include $ROOT/benches/slicer.inc

vdd vdd 0 {vdd}
xdut inp inn outp outn ibias pd_n vdd 0 rx_top

* power-down pin through 100 ohm; the deck drives pdn_src
rpdn pdn_src pd_n 100

* IBIAS sink, 100 uA from its own reference
vbsink vbsink 0 1.2
iref vbsink sref 100u
xsref sref sref 0 0 sg13_lv_nmos w=80u l=1u ng=8
vsink ibias sink_d 0
xsink sink_d sref 0 0 sg13_lv_nmos w=80u l=1u ng=8

* photodiode capacitance and the matched dummy, 10 kohm DC returns
cpd inp 0 250f
rrp inp 0 10k
cdum inn 0 250f
rrn inn 0 10k

* CDR slicer on its own supply, behind 25 fF of wire a side
vdds vdds 0 1.2
cwsp outp 0 25f
cwsn outn 0 25f
xslicer outp outn vdds slicer
