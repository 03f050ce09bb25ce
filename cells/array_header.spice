.subckt array_header ret vdda vdd vss vret

* control input
* every logic pull-up is hvt, because a regular pfet at l=0.15 leaks about 0.3 na/um
xip ret_n ret vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin ret_n ret vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch gate low
* weak pull-up against a strong pull-down puts the trip near 0.5 v, where the
* retention switch is off with its source at vret
xlp switch_low switch_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln switch_low switch_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* main enable latch
* set by the gap detector, cleared by ret; minimum sizes
xqp1 main_stack ret vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp2 main_on main_off main_stack vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn1 main_on ret vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn2 main_on main_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 off_stack near vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp2 main_off main_on off_stack vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn1 main_off near vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2 main_off main_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp enable
* the main gate input has a long pull-up, so the weak header stays on until the
* main gate is near 0.5 v and the main header already carries the rail
xap1 ramp_n ret_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xap2 ramp_n switch_low vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xap3 ramp_n main_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan1 ramp_n ret_n ramp_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan2 ramp_stack1 switch_low ramp_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xan3 ramp_stack2 main_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp ramp ramp_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn ramp ramp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weak header bias
* two references share the weak gate diode, and the weak header mirrors it 4:3
* a fully on short hvt pfet sets the first, mirrored 4:1 in the nmos pair
xref bias ramp_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbd bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbk bias ramp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* with xnr, the slowest wake is 14.4 ns (ss, -40 c, 1.62 v) and the largest
* p-well kick 127 mv (fs, 125 c, 1.98 v), into the bias switch and pocket
xbm weak_gate bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwd weak_gate weak_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=36 l=0.3 ad=10.44 as=10.44 pd=72.58 ps=72.58
xwu weak_gate ramp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second reference
* an nfet driven from vret plus a pfet threshold adds a share that falls with
* temperature and rises less with vdd than the first
* 0.42/4 here, with xfo at 4 um, left the wake at 23.8 ns (ss, -40 c, 1.62 v)
xfb follower ramp_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfo vss vret follower follower sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfk follower ramp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.81 um with xbm at 19.5 um gave 18.1 ns and 179 mv at the same corners
xnr weak_gate follower vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* gap detector
* a copy of the weak header seen from vdda, which conducts once vdd - vdda is
* below the weak header overdrive, so the main header comes on with 0.19 v
* (ss, -40 c, 1.62 v) to 0.37 v (fs, 125 c, 1.98 v) left
* its well is tied to vdda to match the weak header
xgd near weak_gate vdda vdda sky130_fd_pr__pfet_01v8_hvt w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* about a tenth of the first reference current
xgn near bias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgk near ramp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* main header gate
* strong pull-ups turn the 240 um header off in under 1 ns at entry
xmp1 main_gate ret_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 main_gate switch_low vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 main_gate main_on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 main_gate ret_n main_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 main_stack1 switch_low main_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3 main_stack2 main_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* header gates high
* weak series pull-downs put the trip about 0.5 v below vdd
xhp1 headers_on weak_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp2 headers_on main_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn1 headers_on weak_gate headers_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn2 headers_stack main_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch enable
xep1 enable_stack ret_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xep2 switch_en headers_on enable_stack vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen1 switch_en ret_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2 switch_en headers_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp switch_en_n switch_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn switch_en_n switch_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold delay
* starved inverters on 4x4 um gate capacitors. at the cold corners hold can
* come before vdda settles and finish the ramp at full drive, which the entry
* needs at ss, -40 c, 1.62 v (116 ns on the mirrored current alone). the nand
* clears hold at once on wake
xd1p delay1 switch_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1n delay1 switch_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1c vdd delay1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2c vss delay2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wake reset
* switch_en low restores both nodes, so a re-entry after a one-cycle wake or a
* short reset waits the whole delay again. through the starved devices alone
* delay1 was under a quarter of vdd 20 ns after wake, and the re-entry drove
* the switch fully at once (2.3 ma from vret at ff, -40 c, 1.98 v)
* a logic pull-up and a minimum nfet restore them within 4 ns of the wake edge
* (ss, -40 c, 1.62 v), well inside the 20 ns cycle
xd1r delay1 switch_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2r delay2 switch_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp1 hold_n switch_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkp2 hold_n delay2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkn1 hold_n switch_en hold_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkn2 hold_stack delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlkp hold hold_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlkn hold hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch gate
* ret_n pulls the gate down and cuts its pull-ups directly, two stages ahead of
* the interlock path, to shorten the wake
xsk switch_gate switch_en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw switch_gate ret_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc switch_supply ret_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* entry reference into the diode
xsr switch_gate switch_en_n switch_supply vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the diode is cut at hold, else vdd - vret would sit across it
xsd diode hold switch_gate vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the switch mirrors it 15:4
xnd diode switch_gate vret vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsu switch_gate hold_n switch_supply vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* headers
* weak: l=0.3 holds the current to within about 0.3 v of vdd
xhw vdda weak_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58
* main: about 20 ohm, so a 2 ma write drops under 3% of vdd at ss
xhm vdda main_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=240 l=0.15 ad=69.6 as=69.6 pd=480.58 ps=480.58

* retention switch
* long enough to mirror the diode at entry, and far wider than array leakage needs in standby
xrs vdda switch_gate vret vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends
