rw: checkerboard and its inverse through both ports
.include $ROOT/cells/hayret.spice
.include $ROOT/benches/stim/rw.sp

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

.include $ROOT/benches/integration.sp

.include $ROOT/benches/bypass.sp

* the step is bounded at 2 ns, which only the flat stretches between edges reach; edges are
* resolved by the local error control
* uic skips the operating point, which at ff fell into gmin stepping for over half an hour;
* the preloaded words are initial conditions and reset settles everything else
.tran 20p {tstop} 0 2n uic

.control
set num_threads=1
save clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
run
wrdata rw.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
