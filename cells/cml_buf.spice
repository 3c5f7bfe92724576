* CML output buffer
.subckt cml_buf inp inn outp outn vbt vdd vss

* loads
xrn vdd outn vss rppd w=5u l=4.43u b=0 $ 245 ohm, 1.8 V pp differential when limiting at tt, 1 mA/um at ff_hot
xrp vdd outp vss rppd w=5u l=4.43u b=0

* input pair
xmp outn inp tail vss sg13_lv_nmos w=48u l=0.13u ng=24 $ wide for gm at the low input common mode of the ss corners
xmn outp inn tail vss sg13_lv_nmos w=48u l=0.13u ng=24

* tail
xt tail vbt vss vss sg13_lv_nmos w=400u l=0.13u ng=100 $ 100 fingers of the master's 4u, 3.8 mA at tt

* neutralization
xcnp inp outp cap_cmim w=6.2u l=6.2u $ 59 fF, 2.6 times the pair's Cgd, unloads LA2 and shapes the chain
xcnn inn outn cap_cmim w=6.2u l=6.2u
.ends
