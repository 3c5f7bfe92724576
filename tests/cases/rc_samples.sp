Samples of wrdata output for the measurement tests
* The test fixture runs it in a scratch folder with the stimuli of benches/stim

.include ../../benches/stim/photo_prbs7.inc
.include ../../benches/stim/photo_1010.inc

* Eye, 1 kohm and 20 fF on the photocurrent against its 130 uA mean
xprbs p photo_prbs7
rp p 0 1k
cp p 0 20f
imean 0 n dc 130u
rn n 0 1k
cn n 0 20f

* Wake, the same load on 1010 with a gain rising from 5 ns with 2 ns
xalternate a photo_1010
ra a 0 1k
ca a 0 20f
imid 0 m dc 130u
rm m 0 1k
cm m 0 20f
bwake w 0 v = time < 5n ? 0 : (1 - exp(-(time - 5n) / 2n)) * v(a, m)

* Bandwidth, 1 A into 1 kohm and 100 fF
iac 0 z dc 0 ac 1
rz z 0 1k
cz z 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 20n 0 5p
let vd = v(p, n)
wrdata eye.txt vd
let vd = v(a, m)
wrdata wake_ref.txt vd
let vd = v(w)
wrdata wake.txt vd
ac dec 20 1meg 100g
let zt = mag(v(z))
wrdata ac.txt zt
let zt = v(z)
wrdata ac_complex.txt zt
.endc
.end
