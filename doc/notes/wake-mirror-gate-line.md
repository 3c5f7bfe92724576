# Wake-up waited for the PMOS mirror gate line

The first bias block cut the PMOS mirror gate line from the reference in power-down and pulled it to vdd. On release the line, about 4 pF of 0.5 um mirror gates, had to be pulled down by the 100 uA reference alone. The tail and current-source lines stayed at zero for 7 ns, and the macro took 35.0 ns to wake (wake bench, tt, schematic, `make sim BENCH=wake CORNER=tt`).

The mirror gates now stay on the reference in power-down, and a PMOS switch in each mirror drain cuts the current instead. The same run gave 8.1 ns afterwards.

The drain node of each mirror charges to vdd in power-down and dumps into its master on release, so the current-source line overshoots by about 0.1 V for 2 ns. It costs nothing in the wake-up figure today, but it is the first thing to look at if the hold error grows.
