* Bench model of the CDR slicer input
.subckt slicer inp inn vdds

* loads
xrn vdds outn 0 rppd w=1u l=7.452u b=0 $ 2 kohm, 0.2 V drop
xrp vdds outp 0 rppd w=1u l=7.452u b=0

* input pair
xmp outn inp tail 0 sg13_lv_nmos w=4u l=0.13u ng=1
xmn outp inn tail 0 sg13_lv_nmos w=4u l=0.13u ng=1

* tail mirror
ibias vdds bias dc 200u
xmb bias bias 0 0 sg13_lv_nmos w=320u l=0.5u ng=40
xt tail bias 0 0 sg13_lv_nmos w=320u l=0.5u ng=40 $ wide and long for a low saturation voltage without DIBL at the buffer common mode of ss corners
.ends
