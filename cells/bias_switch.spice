.subckt bias_switch bias pwa vdd vss vnb

* input inverter
xin_p bias_n bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thick oxide for leakage, a thin pfet leaks about 0.3 na/um
xin_n bias_n bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one level shifter gate only

* level shifter, low rail moved to vnb
xls_p1 shifted bias_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate swings only to vss, so wide enough to overpower xls_n1 at ss and 1.62 v
xls_p2 shifted_n bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xls_p1
xls_n1 shifted shifted_n vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width and long, so the pfet wins the fight
xls_n2 shifted_n shifted vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xls_n1

* interlock nor for the vss switch
xnor_s_p1 stack_s shifted vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the nfet width
xnor_s_p2 nor_s gate_n stack_s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the nfet width
xnor_s_n1 nor_s shifted vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loads only the next inverter
xnor_s_n2 nor_s gate_n vnb vnb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same device as the switch, so it releases at the switch threshold

* interlock nor for the vnb switch
xnor_n_p1 stack_n shifted_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the nfet width
xnor_n_p2 nor_n gate_s stack_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the nfet width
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
