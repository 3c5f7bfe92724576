* Sitlume Verilog-A model: transimpedance and output noise
.include model_parameters.inc
nrx inp inn outp outn sitlume
iphoto 0 inp dc 0 ac 1

.control
pre_osdi $MODEL_OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_cm = (v(outp) + v(outn)) / 2
echo "probe vout_cm = $&vout_cm"

ac dec 40 1e6 3e10
let macro = v(outp) - v(outn)
let zt = mag(macro)
wrdata model_ac.txt macro

meas ac zt100 find zt at=1e8
noise v(outp, outn) iphoto dec 40 1e6 1e10
setplot noise2
let in_rms_ua = 1e6 * onoise_total / ac1.zt100
echo "probe in_rms_ua = $&in_rms_ua"
setplot noise1
let output_noise = onoise_spectrum
wrdata model_noise.txt output_noise
.endc
.end
