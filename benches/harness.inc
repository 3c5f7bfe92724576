* Bench around rx_top: supply, bias sink, photodiode and slicer

.include $ROOT/cells/tia.spice
.include $ROOT/cells/rx_top.spice
.include $ROOT/benches/slicer.inc
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/ibias_sink.inc

vdd vdd 0 {vdd}
xdut inp inn outp outn ibias pd_n vdd 0 rx_top

* power-down pin through 100 ohm, driven by the deck at pdn_src
rpdn pdn_src pd_n 100

* IBIAS sink and photodiode
xsink ibias ibias_sink
xpd inp inn photodiode

* CDR slicer on its own supply, behind 25 fF of wire a side
vdds vdds 0 1.2
cwsp outp 0 25f
cwsn outn 0 25f
xslicer outp outn vdds slicer
