skew: threshold of one thin-oxide nmos and pmos at each corner
* constant-current threshold, 100 nA times w/l at 50 mV of drain voltage

vvss vss 0 0
vgn gn vss 0
vdn dn vss 0.05
xn dn gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgp gp vss 0
vdp dp vss -0.05
xp dp gp vss vss sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.dc vgn 0 1.2 1m

.control
set num_threads=1
run
let in = -i(vdn)
meas dc nfet_vgs when in=0.667u
let nfet_vth_mv = nfet_vgs * 1000
print nfet_vth_mv
dc vgp 0 -1.2 -1m
let ip = i(vdp)
meas dc pfet_vgs when ip=0.667u
let pfet_vth_mv = -pfet_vgs * 1000
print pfet_vth_mv
.endc
.end
