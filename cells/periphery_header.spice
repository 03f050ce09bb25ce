.subckt periphery_header p_off p_dis vddp vdd vss

* interlock
* the discharge gate rises only once the header gate has been seen high, and the
* header gate falls only once the discharge gate is low
* pull-ups that are off with full vdd across them in standby are high threshold, since this
* block never powers down
xip p_dis_n p_dis vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin p_dis_n p_dis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xap1 am1  p_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xap2 on   dis   am1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xan1 on   p_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xan2 on   dis   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp hs_n gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn hs_n gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp1 bm1  p_dis_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xbp2 dis  hs_n    bm1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xbn1 dis  p_dis_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn2 dis  hs_n    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* header gate driver
* a modest driver on 0.3 pF of gate gives a turn-on of a few ns, which limits the inrush
xgp gate on vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgn gate on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* header
* high threshold for a low off-state leakage at full vds, wide for a small drop at access
xhd vddp gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=116 ps=116

* discharge
* pins vddp at ground in standby, so the header sees its full vds
xds vddp dis vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling
* about 5 pF of thin-oxide gate, so an access draws its peak charge locally
xdc1 vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdc2 vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdc3 vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdc4 vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdc5 vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdc6 vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

.ends
