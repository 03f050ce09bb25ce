* gear integration, because with the trapezoidal method and a 0.5 ns step ngspice flipped idle
* flip-flop latches in one step at sf -40 c 1.62 v, and its ringing on stopped-clock windows is
* far larger than the leakage that the power deck measures
.option method=gear

* klu factors the matrix about three times faster than the default solver; its pivot threshold
* is raised because at the default 1e-3 it failed the first time point of the rw deck, and at
* 0.1 the power deck with the redrawn array took 1325 newton iterations for its first 20 ns at
* 125 c, against 482 at 0.5 and with the default solver
.option klu pivrel=0.5
