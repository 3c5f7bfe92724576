# Sampling the long records at the widest inner eye picked an edge

The long-record measurement first took the sampling delay with the widest inner eye, as the PRBS7 eye measurement does. On the 1e-3 check record, where some bits must fail, every delay has a negative inner eye, and the least negative one sat near an edge, so the count at tt came out at 2011 errors where the delay with the best Q factor gives 553. The delay is now the one with the largest separation of the mean one and zero over the sum of their spreads, and its size is taken so that an inverted record shows as errors on every bit. The PRBS7 eye bench keeps its own measurement, because a noiseless eye has no such case.

ngspice folds a control line to lower case before it looks a `$name` up in the environment, so the record deck's stop time must come in as `record_stop`, not `RECORD_STOP`. In the same decks `pre_osdi $MODEL_OSDI` did find its upper-case name, so the fold does not reach every command.
