* CML output buffer
.subckt cml_buf inp inn outp outn vbt vdd vss

* loads
xrn vdd outn vss rppd w=6u l=3.668u b=0 $ 170 ohm, about 1 V pp differential when limiting
xrp vdd outp vss rppd w=6u l=3.668u b=0

* input pair
xmp outn inp tail vss sg13_lv_nmos w=40u l=0.13u ng=10 $ kept small because its input loads LA2
xmn outp inn tail vss sg13_lv_nmos w=40u l=0.13u ng=10

* tail
xt tail vbt vss vss sg13_lv_nmos w=288u l=0.26u ng=72 $ 36 units of 8u/0.26u
.ends
