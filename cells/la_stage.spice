* Limiting stage with capacitive source degeneration
.subckt la_stage inp inn outp outn vbt vdd vss

* loads
xrn vdd outn vss rppd w=8u l=4.054u b=0 $ 140 ohm, 8 um wide for the whole tail current when limiting
xrp vdd outp vss rppd w=8u l=4.054u b=0

* input pair
xmp outn inp sp vss sg13_lv_nmos w=64u l=0.13u ng=16 $ 2.9 mA at gm/Id 7.7 (tt), 8.3 um2 for offset
xmn outp inn sn vss sg13_lv_nmos w=64u l=0.13u ng=16

* split tail
xtp sp vbt vss vss sg13_lv_nmos w=272u l=0.26u ng=68 $ 34 units of 8u/0.26u, 3.4 mA in saturation
xtn sn vbt vss vss sg13_lv_nmos w=272u l=0.26u ng=68

* degeneration
* The capacitor is split into two antiparallel halves so that each source sees the same bottom plate.
xcp sp sn cap_cmim w=22u l=22u $ 1.45 pF in all, zero near the output pole
xcn sn sp cap_cmim w=22u l=22u
xrs sp sn vss rppd w=8u l=0.965u b=0 $ 40 ohm trades DC gain for a flat response
.ends
