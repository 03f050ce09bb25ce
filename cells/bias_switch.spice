.subckt bias_switch bias pwa vdd vss vnb

* input inverter
xin_p bias_n bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thick oxide for leakage, a thin pfet leaks about 0.3 na/um
xin_n bias_n bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two shifter gates and one nor input

* level shifter, low rail moved to vnb
* each pull-down stack is cut by its own branch input, so the side being pulled up
* never fights a latch nfet that sees vdd-vnb on its gate. the cut device still has
* 0.4 v of gate drive when off, so a weak bleed, gated by the branch output, returns
* the cut node to vnb once the latch nfet above it has turned off
xls_p1 shifted bias_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with xls_n1 at 1/0.5, entry about 1 ns faster at ss 125 c 1.62 v than w=1 with 0.42/1
xls_n1 shifted shifted_n cut_1 vnb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with xls_p1
xls_cut1 cut_1 bias_n vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xls_n1, the pair pulls shifted down at wake
xls_bleed1 cut_1 shifted vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so xls_p1 always wins while xls_n1 is still on. without it cut_1 held 0.2 v and vnb drew 0.2 na for about 1.5 us after each edge at tt 27 c
xls_p2 shifted_n bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xls_p1
xls_n2 shifted_n shifted cut_2 vnb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xls_n1
xls_cut2 cut_2 bias vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xls_cut1
xls_bleed2 cut_2 shifted_n vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xls_bleed1

* interlock nor for the vss switch
xnor_s_p1 stack_s shifted vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the nfet width
xnor_s_p2 nor_s gate_n stack_s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the nfet width
xnor_s_n1 nor_s shifted vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loads only the next inverter
xnor_s_n2 nor_s gate_n vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same device as the switch, so it releases at the switch threshold

* interlock nor for the vnb switch
xnor_n_p0 stack_bias bias_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the vnb switch off until the shifter works. without it pwa went to vnb during a 1 us vdd ramp with bias low at tt 27 c, ff -40 c and sf -40 c
xnor_n_p1 stack_n shifted_n stack_bias vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same width as the vss nor, entry 5.1 ns at ss 125 c 1.62 v with three in series
xnor_n_p2 nor_n gate_s stack_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same width as the vss nor, entry 5.1 ns at ss 125 c 1.62 v with three in series
xnor_n_n1 nor_n shifted_n vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loads only the next inverter
xnor_n_n2 nor_n gate_s vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same device as the switch, so it releases at the switch threshold

* gate drivers
* each nor senses the other switch gate itself, past its two inverters, so a gate
* starts to rise only two stages after the other gate is below its threshold
xbuf_s_p drive_s nor_s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about a quarter of the final stage
xbuf_s_n drive_s nor_s vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about a quarter of the final stage
xdrv_s_p gate_s drive_s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges the 30 um switch gate in under 1 ns
xdrv_s_n gate_s drive_s vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sees vdd-vnb on its gate, so half the pfet width
xbuf_n_p drive_n nor_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about a quarter of the final stage
xbuf_n_n drive_n nor_n vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about a quarter of the final stage
xdrv_n_p gate_n drive_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges the 22 um switch gate in under 1 ns
xdrv_n_n gate_n drive_n vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sees vdd-vnb on its gate, so half the pfet width

* switches, bodies in the vnb pocket
xsw_s pwa gate_s vss vnb sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 0.1 v hold against 0.2 ma of well coupling at ss, with 2x margin
xsw_n pwa gate_n vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=22 l=0.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ same hold, narrower because its vgs is vdd-vnb without body effect

.ends
