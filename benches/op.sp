* Sitlume operating point and saturation margins
.include $ROOT/benches/harness.inc
vpdn pdn_src 0 {vdd}
iphoto 0 inp dc 130u

.control
set num_threads=1
op
set altshow
show all > show.txt
.endc
.end
