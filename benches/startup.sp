startup: supply ramp with reset held, and reset during standby entry
.include $ROOT/cells/hayret.spice
.include $ROOT/benches/stim/startup.sp

* supplies
* vret and vnb are present before vdd ramps
vdd vdd 0 pwl(0 0 1u {vdd})
vhost vdd_host 0 pwl(0 0 1u {vdd})
vret vret 0 {vret}
vnb vnb 0 {vnb}

xdut clk we wa0 wa1 wa2 wa3 re ra0 ra1 ra2 ra3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sleep rst_n ready asleep vdd 0 vret vnb hayret

.include $ROOT/benches/host_load.sp

.include $ROOT/benches/integration.sp

.include $ROOT/benches/bypass.sp

* the step is bounded at 4 ns, which the 1 us supply ramp reaches; edges are resolved by the
* local error control
.tran 20p {tstop} 0 4n

.control
set num_threads=1
save vdd xdut.pwa xdut.vdda ready clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ xdut.xbs.gate_s xdut.xbs.gate_n xdut.xph.gate xdut.xph.dis
+ xdut.xah.weak_gate xdut.xah.main_gate xdut.xah.switch_gate
run
wrdata startup.txt v(vdd) v(xdut.pwa) v(xdut.vdda) v(ready) v(clk)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xbs.gate_s) v(xdut.xbs.gate_n) v(xdut.xph.gate) v(xdut.xph.dis)
+ v(xdut.xah.weak_gate) v(xdut.xah.main_gate) v(xdut.xah.switch_gate)
.endc
.end
