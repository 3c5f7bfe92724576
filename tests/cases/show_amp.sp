Operating point sample for the saturation margin test
* The test fixture runs it with PDK=ihp-sg13g2 beside a copy of the kit's .spiceinit
* Sizes only spread the margins, with the tail near the edge and the switches and gate in triode
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.subckt amp inp inn outp outn nbias pd_n vdd vss
xm1 outp inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xm2 outn inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xmt tail gate vss vss sg13_lv_nmos w=8u l=0.5u ng=4
xmg gate nbias vdd vdd sg13_lv_pmos w=2u l=0.5u
xmd gate gate sw vss sg13_lv_nmos w=2u l=0.5u
xr1 vdd outp vss rppd w=1u l=6u b=0
xr2 vdd outn vss rppd w=1u l=6u b=0
xc1 outp vss cap_cmim w=5u l=5u
xc2 outn vss cap_cmim w=5u l=5u
* With pd_n high xs1 is off, xs2 conducts with no drain voltage and the inverter output sits at a rail
xs1 gate pd_bar vss vss sg13_lv_nmos w=1u l=0.13u
xs2 sw pd_n vss vss sg13_lv_nmos w=4u l=0.13u
xi1n pd_bar pd_n vss vss sg13_lv_nmos w=1u l=0.13u
xi1p pd_bar pd_n vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends

vdd vdd 0 1.2
vinp inp 0 0.92
vinn inn 0 0.90
vpd pd_n 0 1.2
ibias nbias 0 50u
xmb nbias nbias vdd vdd sg13_lv_pmos w=2u l=0.5u
* Outside the macro and in triode, left out by the prefix
iload vdd drain 20u
xmo drain vdd 0 0 sg13_lv_nmos w=2u l=0.13u
xdut inp inn outp outn nbias pd_n vdd 0 amp
.control
set num_threads=1
op
show all > show_columns.txt
set altshow
show all > show.txt
.endc
.end
