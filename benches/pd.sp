* Sitlume supply current in power-down
.include $ROOT/benches/harness.inc
vpdn pdn_src 0 0
iphoto 0 inp dc 130u

.control
set num_threads=1
save i(vdd) i(v.xsink.vsink)
tran 100p 100n
meas tran idd avg i(vdd) from=80n to=100n
meas tran isink avg i(v.xsink.vsink) from=80n to=100n
let idd_pd_ua = 1e6 * (-idd - isink)
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
