* gear integration, because with the trapezoidal method and a 0.5 ns step ngspice flipped idle
* flip-flop latches in one step at sf -40 c 1.62 v, and its ringing on stopped-clock windows is
* far larger than the leakage that the power deck measures
.option method=gear

* klu factors the matrix about three times faster than the default solver; its pivot threshold
* is raised to 0.1 because at the default 1e-3 it failed the first time point of the rw deck
.option klu pivrel=0.1
