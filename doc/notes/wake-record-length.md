# A missing hold switch gave no wake-up figure

With the two hold switches of one CG source left out, the wake bench's 45 ns after release ended before the output settled, so the measurement stopped with "did not settle within the record length" at every corner. That is correct for the measurement, but signoff counts a run without a figure as a crash, so the planted fault could not be caught by the wake-up row.

The faulty macro settles 100 to 116 ns after release (scratch, schematic, with a 145 ns record). The wake bench now records 150 ns with a 160 ns 1010 stimulus, so such a fault gives a figure far above the 30 ns row. It costs CPU time: the wake bench now takes about 10 minutes at ff_hot on one thread and sets the length of a whole sign-off run.
