# The extracted core's switches counted as devices in triode

After the core was extracted, the op bench's TIA margin fell to between -146 and -64 mV at every crossing (`make crossings`). The measurement left out switches by their instance names (xs..., xi...), and the extraction names every device X0, X1 and so on, so the four hold switches, which are off in operation, were judged as amplifying devices.

The measurement now also leaves out devices that carry less than 1 uA, which are the switches that are off and any drawn dummy, and the op bench passes `--least-current-ua 1`. The core's worst margin is then 20 mV at ss_hot (a current-source finger) and 21.8 mV over the crossings.
