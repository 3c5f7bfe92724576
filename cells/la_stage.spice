* Neutralized limiting stage
.subckt la_stage inp inn outp outn vbt vdd vss

* loads
xrn vdd outn vss rppd w=6u l=5.506u b=0 $ 250 ohm, 0.9 mA/um with the whole ff_hot tail current when limiting
xrp vdd outp vss rppd w=6u l=5.506u b=0

* input pair
xmp outn inp tail vss sg13_lv_nmos w=40u l=0.13u ng=20 $ 1.9 mA a side at tt, gain 2.85 into 250 ohm
xmn outp inn tail vss sg13_lv_nmos w=40u l=0.13u ng=20

* tail
* The tail runs in triode at the ss corners, where the TIA output common mode leaves it about 0.1 V.
xt tail vbt vss vss sg13_lv_nmos w=420u l=0.13u ng=105 $ 105 fingers of the master's 4u, 3.9 mA at tt, 0.95 uA leakage at ff_hot

* neutralization
* Each input drives the output of its own polarity through 40 fF, 2.15 times the pair's Cgd.
* The excess over Cgd is positive feedback, and the block bench checks its peaking and step overshoot from a TIA-like source.
xcnp inp outp cap_cmim w=5.1u l=5.1u
xcnn inn outn cap_cmim w=5.1u l=5.1u
.ends
