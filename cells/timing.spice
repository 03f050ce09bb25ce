.subckt timing clk dwl ck_n pre_n lat lat_n vddp vss

* clock buffer
xpa c1   clk  vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna c1   clk  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb c2   c1   vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnb c2   c1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ck_n feeds both decoders and the latch enable, about 30 fF
xpc ck_n c2   vddp vddp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
xnc ck_n c2   vss  vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpd ck   ck_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd ck   ck_n vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* precharge enable
* precharge waits for clk high and for the dummy read wordline's return, so it never
* fights a read stack that is still conducting
xpe dwl_n dwl vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xne dwl_n dwl vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpf pre_x ck    vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpg pre_x dwl_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnf pre_x ck    pm    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xng pm    dwl_n vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
xph pre   pre_x vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnh pre   pre_x vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 17 precharge gates and wire, about 40 fF
xpi pre_n pre   vddp vddp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
xni pre_n pre   vss  vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* replica read column
* a conducting stack on a bitline loaded like a real one marks the end of evaluation, so
* the read latches open only then and each output moves once per read
xrpre rrbl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrkp  rrbl done  vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=3.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsp  done rrbl  vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xrsn  done rrbl  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsel rrbl dwl   rrs  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
* a longer data device makes the replica slower than any real stack
xrdat rrs  vddp  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=0.71 ps=1.42
xrl1  rrbl vss rl1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrl2  rrbl vss rl2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrl3  rrbl vss rl3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrl4  rrbl vss rl4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrl5  rrbl vss rl5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrl6  rrbl vss rl6  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrl7  rrbl vss rl7  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrl8  rrbl vss rl8  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrl9  rrbl vss rl9  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrl10 rrbl vss rl10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrl11 rrbl vss rl11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrl12 rrbl vss rl12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrl13 rrbl vss rl13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrl14 rrbl vss rl14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrl15 rrbl vss rl15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
* bitline wire, about 14 fF against the 12.4 fF extracted from a drawn read bitline
xrw   rrbl vss sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45

* latch enable
xlp1 lat_x ck_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlp2 lat_x done vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln1 lat_x ck_n lm   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xln2 lm    done vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
* 16 latches load each enable with about 30 fF
xlp3 lat   lat_x vddp vddp sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xln3 lat   lat_x vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xlp4 lat_n lat   vddp vddp sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xln4 lat_n lat   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10

.ends
