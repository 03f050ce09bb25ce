.subckt read_column rbl pre_n lat lat_n rdata vddp vss

* precharge
* restores 25 fF in well under the 10 ns clk-high phase at ss
xpre rbl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* keeper
* long channel: carries the leakage of 15 idle stacks at sf 125 c, yet one
* conducting stack still wins at fs -40 c
xkp rbl sense vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=3.0 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sense inverter
* skewed for a high trip point, so a small droop of rbl is seen early
xsp sense rbl vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xsn sense rbl vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch, transparent from the end of evaluation to clk rise
xtn latch lat   sense vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp latch lat_n sense vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp latch_n latch vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln latch_n latch vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp1 fp latch_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xfp2 latch lat fp  vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xfn2 latch lat_n fn  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xfn1 fn latch_n vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42

* output
xop rdata latch_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xon rdata latch_n vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
