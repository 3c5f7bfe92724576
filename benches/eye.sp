* Sitlume PRBS7 eye at 10 Gb/s
.include $ROOT/benches/harness.inc
.include $ROOT/benches/stim/photo_prbs7.inc
vpdn pdn_src 0 {vdd}
xphoto inp photo_prbs7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 1p 30.4n 0 2p
let vd = v(outp) - v(outn)
wrdata eye.txt vd
.endc
.end
