* Sitlume Verilog-A model: long photocurrent record
.include model_parameters.inc
nrx inp inn outp outn sitlume

* photocurrent samples from photocurrent.txt, linear between them
asource %v([photo]) photocurrent
.model photocurrent filesource (file="photocurrent.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
gphoto 0 inp photo 0 1

.control
pre_osdi $MODEL_OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran $record_step $record_stop 0 $record_step
let vd = v(outp) - v(outn)
linearize vd
wrdata record.txt vd
.endc
.end
