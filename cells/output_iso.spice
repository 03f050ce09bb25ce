.subckt output_iso rdata iso_n dout vdd vss

* nand
xpa y_n rdata vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y_n iso_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y_n rdata m   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xnb m   iso_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26

* output driver
* a flip-flop's d pin and 20 fF of wire
* the pull-up is high threshold because it sits off with full vdd across it through standby,
* where a standard one was most of the standby power. it costs 60 ps on the rising edge at ss,
* -40 c and 1.62 v
xpo dout y_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xno dout y_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends
