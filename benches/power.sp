power: idle and standby pin power with the clock stopped
.include $ROOT/cells/hayret.spice
.include $ROOT/benches/stim/power.sp

* supplies
vvss vss 0 0
vdd vdd vss {vdd}
vhost vdd_host vss {vdd}
vret vret vss {vret}
vnb vnb vss {vnb}

xdut clk we wa0 wa1 wa2 wa3 re ra0 ra1 ra2 ra3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sleep rst_n ready asleep vdd vss vret vnb hayret

.include $ROOT/benches/host_load.sp

* gmin at the default 1e-12 adds about 1 pA per volt at every junction, more than the real
* leakage at 27 c, so it is lowered here
.option gmin=1e-15

* gear integration, because trapezoidal ringing on the stopped-clock windows is far larger
* than the leakage being measured
.option method=gear

* klu solves the matrix in a third of the time of the default solver; its pivot threshold is
* raised to 0.1 because at the default 1e-3 it failed the first time point of the rw deck
.option klu pivrel=0.1

* the windows are at rest with the clock stopped, so the step may reach 5 ns
* (standby_pct 16.49% at tt 27 c, against 16.47% at 1 ns)
* uic skips the operating point, which took over five minutes at tt;
* the preloaded words are initial conditions and reset settles everything else
.tran 20p {tstop} 0 5n uic

.control
set num_threads=1
save vdd#branch vret#branch vnb#branch xdut.vdda xdut.vddp xdut.pwa clk
run
wrdata power.txt i(vdd) i(vret) i(vnb) v(xdut.vdda) v(xdut.vddp) v(xdut.pwa) v(clk)
.endc
.end
