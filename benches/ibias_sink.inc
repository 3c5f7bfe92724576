* IBIAS sink, an NMOS mirror with its own 100 uA reference and supply
.subckt ibias_sink pin
vbsink vbsink 0 1.2
iref vbsink sref 100u
xsref sref sref 0 0 sg13_lv_nmos w=80u l=1u ng=8
vsink pin sink_d 0
xsink sink_d sref 0 0 sg13_lv_nmos w=80u l=1u ng=8
.ends
