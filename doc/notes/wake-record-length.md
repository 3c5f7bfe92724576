# A missing hold switch gave no wake-up figure

With the two hold switches of one CG source left out, the wake bench's 45 ns after release ended before the output settled, so the measurement stopped with "did not settle within the record length" at every corner. That is correct for the measurement, but signoff counts a run without a figure as a crash, so the planted fault could not be caught by the wake-up row.

The faulty macro settles 100 to 116 ns after release (scratch, schematic, with a 145 ns record). The wake bench now records 150 ns with a 160 ns 1010 stimulus, so such a fault gives a figure far above the 30 ns row. It costs CPU time. With the 2 ps time step of the 50 ns bench the new record took about 8.5 minutes at tt on one thread, so the step is now capped at 4 ps, which took about 3 minutes there and moved the wake time by 0.2 ns (8.34 against 8.14 ns at tt, scratch runs on the extracted core). The wake bench still sets the length of a whole sign-off run.
