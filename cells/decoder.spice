.subckt decoder_row pa_n pb_n gate_n wl wl_clamp vddp vss

* nor3 final stage
* series pull-ups at three times the nmos width to balance the edges
xp1 n1  pa_n   vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.10 ps=1.55
xp2 n2  pb_n   n1   vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.183 pd=1.55 ps=1.55
xp3 sel gate_n n2   vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.10
xn1 sel pa_n   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 sel pb_n   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn3 sel gate_n vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wordline driver
xpi sel_n sel   vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni sel_n sel   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sized for about 25 fF before the array was drawn; a drawn wordline has 14 to 18 fF of wire
* besides its gates, which the read runs on the extracted array include
xpd wl    sel_n vddp vddp sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnd wl    sel_n vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10

* standby clamp
* holds the wordline at ground while vddp is collapsed
xcl wl wl_clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends

.subckt decoder_nand2 a b y vddp vss
xpa y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a m    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xnb m b vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
.ends

.subckt decoder_inv a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

.subckt decoder a0 a1 a2 a3 en ready ck_n wl_clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwl vddp vss

* address complements
xi0 a0 a0_n vddp vss decoder_inv
xi1 a1 a1_n vddp vss decoder_inv
xi2 a2 a2_n vddp vss decoder_inv
xi3 a3 a3_n vddp vss decoder_inv

* predecode, active low
xpa0 a0_n a1_n pa_n0 vddp vss decoder_nand2
xpa1 a0   a1_n pa_n1 vddp vss decoder_nand2
xpa2 a0_n a1   pa_n2 vddp vss decoder_nand2
xpa3 a0   a1   pa_n3 vddp vss decoder_nand2
xpb0 a2_n a3_n pb_n0 vddp vss decoder_nand2
xpb1 a2   a3_n pb_n1 vddp vss decoder_nand2
xpb2 a2_n a3   pb_n2 vddp vss decoder_nand2
xpb3 a2   a3   pb_n3 vddp vss decoder_nand2

* access gate
* nand3 of clk low, port enable and ready, then two stages to drive 17 rows
xgp1 g_n ck_n  vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgp2 g_n en    vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgp3 g_n ready vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgn1 g_n ck_n  gm1  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.10 ps=1.55
xgn2 gm1 en    gm2  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.183 pd=1.55 ps=1.55
xgn3 gm2 ready vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.10
xgp4 g   g_n   vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgn4 g   g_n   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 17 nor inputs are about 40 fF
xgp5 gate_n g  vddp vddp sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xgn5 gate_n g  vss  vss  sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62

* rows
xr0  pa_n0 pb_n0 gate_n wl0  wl_clamp vddp vss decoder_row
xr1  pa_n1 pb_n0 gate_n wl1  wl_clamp vddp vss decoder_row
xr2  pa_n2 pb_n0 gate_n wl2  wl_clamp vddp vss decoder_row
xr3  pa_n3 pb_n0 gate_n wl3  wl_clamp vddp vss decoder_row
xr4  pa_n0 pb_n1 gate_n wl4  wl_clamp vddp vss decoder_row
xr5  pa_n1 pb_n1 gate_n wl5  wl_clamp vddp vss decoder_row
xr6  pa_n2 pb_n1 gate_n wl6  wl_clamp vddp vss decoder_row
xr7  pa_n3 pb_n1 gate_n wl7  wl_clamp vddp vss decoder_row
xr8  pa_n0 pb_n2 gate_n wl8  wl_clamp vddp vss decoder_row
xr9  pa_n1 pb_n2 gate_n wl9  wl_clamp vddp vss decoder_row
xr10 pa_n2 pb_n2 gate_n wl10 wl_clamp vddp vss decoder_row
xr11 pa_n3 pb_n2 gate_n wl11 wl_clamp vddp vss decoder_row
xr12 pa_n0 pb_n3 gate_n wl12 wl_clamp vddp vss decoder_row
xr13 pa_n1 pb_n3 gate_n wl13 wl_clamp vddp vss decoder_row
xr14 pa_n2 pb_n3 gate_n wl14 wl_clamp vddp vss decoder_row
xr15 pa_n3 pb_n3 gate_n wl15 wl_clamp vddp vss decoder_row

* dummy row
* always selected, loaded like a real wordline, so its return marks the end of the access
xrd vss vss gate_n dwl wl_clamp vddp vss decoder_row
* about 50 fF, more than 16 select gates and the 14.4 fF extracted from a drawn read wordline,
* so the dummy returns after every real read wordline
xcd dwl vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

.ends
