* gear integration, because with the trapezoidal method and a 0.5 ns step ngspice flipped idle
* flip-flop latches in one step at sf -40 c 1.62 v, and its ringing on stopped-clock windows is
* far larger than the leakage that the power deck measures
.option method=gear

* klu factors the matrix about three times faster than the default solver. vss is node 0. as a
* node behind a 0 v source it kept a matrix row and column with an entry for every device and
* capacitor of the macro, and at tt the rw deck factored for 105 s with that row and 59 s
* without it. klu's pivot threshold was 0.5 while the row was there; without it the default
* threshold gives the same newton iterations in rw at tt and in power at tt 125 c, and 37 s of
* factoring in rw
.option klu
