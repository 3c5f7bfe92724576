* TIA alone with bias, loaded by LA1
.include $ROOT/cells/tia.spice

vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
vdda vdda 0 {vdd}
xbias ibias pd_n pd en vcg vbn vbp vbt vdda 0 bias
xtia inp inn tiap tian vcg vbn vbp ibias pd en vddt 0 tia
xla1 tiap tian la1p la1n vbt vdd 0 la_stage
xla2 la1p la1n la2p la2n vbt vdd 0 la_stage
vpdn pd_n 0 {vdd}

* wire loads as in rx_top
cwtp tiap 0 10f
cwtn tian 0 10f
cw1p la1p 0 10f
cw1n la1n 0 10f
cwcg vcg 0 20f
cwbn vbn 0 20f
cwbp vbp 0 20f
cwbt vbt 0 20f

* bias sink and photodiode as in the macro bench
vbsink vbsink 0 1.2
iref vbsink sref 100u
xsref sref sref 0 0 sg13_lv_nmos w=80u l=1u ng=8
xsink ibias sref 0 0 sg13_lv_nmos w=80u l=1u ng=8
cpd inp 0 250f
rrp inp 0 10k
cdum inn 0 250f
rrn inn 0 10k
iphoto 0 inp dc 130u ac 1

.control
set num_threads=1
op
let idd_ma = -1e3 * i(vddt)
echo "idd_ma = $&idd_ma"
let vcm = v(tiap)
echo "vout_cm = $&vcm"
ac dec 40 1e6 3e10
let zt = mag(v(tiap) - v(tian))
meas ac zt100 find zt at=1e8
let zn = zt / zt100
meas ac bw when zn=0.7071 fall=1 from=1e8
let zt_ohm = zt100
let bw_ghz = bw / 1e9
echo "zt_ohm = $&zt_ohm"
echo "bw_ghz = $&bw_ghz"
.endc
.end
