# CI took 67 minutes

The first whole run of CI with the offset loop took 4036 s on a clean clone and failed (exit 2) on the wake-up fault entry, whose faulty wake runs gave no figure (wake-record-length.md). The sign-off rows alone took about 42 minutes on 8 cores and the five planted faults 29 minutes (1741 s), against a bound of 40 minutes for the whole of CI. The time went into four benches.

- The calibrating eye bench, 33 runs of up to 10 minutes with eight at a time: its steps were set by ngspice's reduced trtol and by 5 ps breakpoints (eye-step-size.md). Now about 5 minutes a run.
- The comparator bench, 35 runs of 105 s, because its 30 mismatch samples ran the whole bench, of which only the offset ramp (65 s) is used for them. The ramp is now a bench of its own, cmp_offset, and the comparator bench at the corners measures the decision time 1 mV either side of zero, its offset there by symmetry (0 mV at tt from the ramp).
- The DAC bench, 8 runs (two corners, four mismatch samples, two in the DNL fault) of about 9 minutes, because its transfer ran 258 operating points from scratch, each through gmin stepping. A dc sweep of one source that behavioural sources decoded into the code lines failed to converge where a thermometer segment switches, and the same decoding in a transient, whose jumps ngspice must find by cutting its step, stopped on "timestep too small" once given 20 ns a code and 1 ns steps. The transfer now steps through every magnitude in one transient a sign, 10 ns a code, from PWL sources with 50 ps edges that `python3 -m measure.dac_codes` writes, read 0.5 ns before the next code. Against the operating points it reads up to 21 nA (0.02 LSB) high where many lines switch at once (112, 96, 120 and 80), from a tail that 10 ns does not settle: worst DNL 0.082 against 0.067 LSB and half step 0.503 against 0.498 LSB at tt, the other figures the same to four digits. The bench takes 231 s at tt against 562 s before (signoff sim, two and six runs side by side).
- The wake-up bench records 35 ns after release instead of 145 ns, since a run that has not settled now prints a lower bound that fails the row (wake-record-length.md).

`make eye CORNER=tt`, the README's main job, now runs beside `make check` instead of after it.

A second whole run with these changes was stopped after 57 minutes, still in the sign-off rows, with scratch runs beside it. With eight runs side by side a calibrating eye run took about 7.5 minutes, a wake-up run 5.3, a DAC run 5.5, and a logic power-down run 13 minutes, which had not been counted: its 100 ns of the logic's transistor netlist ran on 10 ps steps. It now steps on at most 100 ps and the edges set their own (1.446 against 1.447 uA at ff_hot, 4 minutes against 13). The eye bench puts its breakpoints only over the data that the eye reads (eye-step-size.md), the wake-up record is 35 ns after release, and the residual row at tt is apart from the other corners, so that the logic's planted fault runs two calibrating eye runs instead of six. The 33 calibrating eye runs that the rows need stay the largest share, about 200 CPU minutes.

The third whole run, on a clean clone of c4001ac with an empty HOME, passed in 4051 s: sign-off rows 2779 s, the five faults 1165 s side by side (all caught), the drawn core's sign-off, margins and block benches the rest. It is still over the 40 minutes. The rows are bound by CPU time, read from the run folders' times with eight runs side by side:

| Bench | Runs | Minutes a run | CPU minutes |
|---|---|---|---|
| eye, calibrating | 33 | 6.5 | about 215 |
| cmp_offset | 30 | 1.7 | about 50 |
| dac | 6 | 5 | about 30 |
| wake | 5 | 4.3 | about 21 |
| logic_pd | 5 | 4 | about 20 |
| model | 5 | 1.7 | about 9 |
| the rest | | | about 15 |

That is about 360 CPU minutes, 45 minutes on 8 cores, of which the eye runs that the rows need (five corners, 8 mismatch seeds at each of tt, ss_hot and ss_hot_lowr, 2 at each of ss_cold and ff_hot) are 27 minutes alone. The faults run side by side but take about two runs at a time each, so the wake-up fault's five faulty runs of 7 to 8 minutes, three after one another, set their 19 minutes. Not met: CI within 40 minutes. What is left to try: a wake-up bench on trapezoidal steps (scratch runs at 10 ps moved the figure by 0.6 ns at tt and ff_hot, against 4 ps on gear, and were not timed alone), shorter comparator ramps at a coarser resolution, and a DAC transfer bench apart from its noise, drift and wake-up for the mismatch samples.

A fourth whole run, on a clean clone of f1f204b (since c4001ac only documents, tests, page writers and benches/offset.py, which CI does not run, changed) with an empty HOME and nothing else running on the 8 cores, passed in 1884 s: sign-off rows 1297 s, the five faults 538 s, 196 CPU minutes in all by `time`, against about 360 for the same benches in the third run. CI at the landing of 855c3fd took 4854 s. The wall time follows the machine that runs CI, so one run within 40 minutes does not close it; the ci_time row in signoff/pending stays open until CI at landing is within it.
