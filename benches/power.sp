power: idle and standby pin power with the clock stopped
.include $ROOT/cells/hayret.spice
.include $ROOT/benches/stim/power.sp

* supplies
vdd vdd 0 {vdd}
vhost vdd_host 0 {vdd}
vret vret 0 {vret}
vnb vnb 0 {vnb}

xdut clk we wa0 wa1 wa2 wa3 re ra0 ra1 ra2 ra3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sleep rst_n ready asleep vdd 0 vret vnb hayret

.include $ROOT/benches/host_load.sp

* gmin at the default 1e-12 adds about 1 pA per volt at every junction, more than the real
* leakage at 27 c, so it is lowered here
.option gmin=1e-15

.include $ROOT/benches/integration.sp

* the windows and the 10 us hold before standby's are at rest with the clock stopped, so the
* step may reach 20 ns. against 5 ns it moved standby_pct at tt 27 c by 0.01 of a point
* uic skips the operating point, which took over five minutes at tt;
* the preloaded words are initial conditions and reset settles everything else
.tran 20p {tstop} 0 20n uic

.control
set num_threads=1
save vdd#branch vret#branch vnb#branch xdut.vdda xdut.vddp xdut.pwa clk
run
wrdata power.txt i(vdd) i(vret) i(vnb) v(xdut.vdda) v(xdut.vddp) v(xdut.pwa) v(clk)
.endc
.end
