array_header: power-up, write droop, standby entry, a one-cycle wake and re-entry, and wake into the array load

* supplies
vvss vss 0 0
vsupply supply vss pwl(0 0 10n 0 1010n {vdd})
rsupply supply vdd 1
vretsrc retsrc vss {vret}
rret retsrc vret 1
vnb vnb vss {vnb}

* ret from a 1 kohm source
* a one-cycle wake at 2000 ns re-enters with bias still high, as the sequencer
* does when sleep returns at the next step
vctl ctl vss pwl(0 0 1200n 0 1200.2n {vdd}
+ 2000n {vdd} 2000.2n 0 2020n 0 2020.2n {vdd}
+ 4200n {vdd} 4200.2n 0)
rctl ctl ret 1k

xdut ret vdda vdd vss vret array_header

* bias high (pwa to vnb) from before entry until after wake
vbias bias_source vss pwl(0 0 1150n 0 1150.2n {vdd} 4300n {vdd} 4300.2n 0)
rbias bias_source bias 1k
xbias bias pwa vdd vss vnb bias_switch

* array load
* the well coupling is spread over the array devices and junctions, so plain
* capacitors stand for it next to the pocket junctions
xpocket pwa vdda vss pocket
carray vdda vss 2p
cwell vdda pwa 1.5p
iwrite vdda vss pwl(0 0
+ 1100n 0 1100.2n 2m 1102n 2m 1102.2n 0
+ 1120n 0 1120.2n 2m 1122n 2m 1122.2n 0
+ 1140n 0 1140.2n 2m 1142n 2m 1142.2n 0
+ 1160n 0 1160.2n 2m 1162n 2m 1162.2n 0
+ 4240n 0 4240.2n 2m 4242n 2m 4242.2n 0
+ 4260n 0 4260.2n 2m 4262n 2m 4262.2n 0
+ 4280n 0 4280.2n 2m 4282n 2m 4282.2n 0
+ 4300n 0 4300.2n 2m 4302n 2m 4302.2n 0)

.option gmin=1e-15 method=gear

* the step follows the local error at trtol 0.1, a seventieth of ngspice's default of 7, up to
* 1 ns, in place of a fixed 50 ps. at ff -40 c 1.98 v the kicks and the vret sink current
* came within 0.5% of a 25 ps run (50 ps: within 1.5%), in 6 s of cpu against 52 s
.option trtol=0.1

* known start
* uic skips the operating point, which at ff -40 c came only from the
* transient fallback with the bias switch interlock near mid-rail. nodes not
* listed start at 0 v with vdd, so the header latch starts unpowered
* the rails start at their sources' values, because a step on vnb at the first
* point drives the bias switch nodes below vnb
* the well floats until vdd is up, so it starts at the wrong rail
.ic v(vnb)={vnb} v(retsrc)={vret} v(vret)={vret} v(pwa)={vnb}
.ic v(xdut.main_on)=0 v(xdut.main_off)=0

* bias switch latches as bias low leaves them, with vnb below a vdd still at 0 v
.ic v(xbias.shifted)={vnb} v(xbias.shifted_n)=0 v(xbias.cut_1)={vnb} v(xbias.cut_2)={vnb}
.ic v(xbias.nor_s)=0 v(xbias.drive_s)={vnb} v(xbias.gate_s)=0
.ic v(xbias.nor_n)={vnb} v(xbias.drive_n)=0 v(xbias.gate_n)={vnb}

.tran 20p 4360n 0 1n uic
.csparam vsup={vdd}
.csparam rail_vnb={vnb}
.csparam rail_vret={vret}

.control
set num_threads=1
save vdd vdda pwa ret vretsrc#branch
+ @m.xdut.xhw.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xhm.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xrs.msky130_fd_pr__nfet_01v8[id]
run

let errors = 0
let half = vsup / 2
let drop = v(vdd) - v(vdda)
let from_vnb = abs(v(pwa) - rail_vnb)
let sink = i(vretsrc)

* a failed measure keeps these values, which fail
let t_entry = 0
let t_wake = 0
let t_near = 1
let t_settle = 1
let kick_wake = 1
let kick_entry = 1
let drop_before = 1
let drop_after = 1
let vdda_up = 0
let vdd_up = 1
let t_reentry = 0
let t_resettle = 1
let kick_reentry = 1
let sink_entry = -1
let sink_reentry = -1

meas tran t_entry when v(ret)=half rise=1
meas tran t_wake when v(ret)=half fall=2

* wake, ret falling to vdda within 50 mv of vdd
meas tran t_near when drop=0.05 fall=last from=4200n to=4238n
let wake_ns = (t_near - t_wake) * 1e9
meas tran kick_wake max from_vnb from=4200n to=4240n
let pwa_wake_mv = kick_wake * 1e3

* entry, ret rising to vdda within 10 mv of vret
let settle_level = rail_vret + 0.01
meas tran t_settle when v(vdda)=settle_level fall=last from=1200n to=1600n
let entry_ns = (t_settle - t_entry) * 1e9
meas tran kick_entry max from_vnb from=1200n to=1400n
let pwa_entry_mv = kick_entry * 1e3

* re-entry after the one-cycle wake, judged as the entry
meas tran t_reentry when v(ret)=half rise=2
meas tran t_resettle when v(vdda)=settle_level fall=last from=2020n to=2420n
let reentry_ns = (t_resettle - t_reentry) * 1e9
meas tran kick_reentry max from_vnb from=2020n to=2220n
let pwa_reentry_mv = kick_reentry * 1e3

* peak current into the vret pin, entry and re-entry
meas tran sink_entry max sink from=1200n to=1600n
meas tran sink_reentry max sink from=2000n to=2420n
let vret_sink_ma = sink_entry * 1e3
let reentry_sink_ma = sink_reentry * 1e3

* droop under 2 ma writes, after power-up and after wake
meas tran drop_before max drop from=1090n to=1180n
meas tran drop_after max drop from=4230n to=4320n
let droop_pct = 100 * max(drop_before, drop_after) / vsup

* power-up end state
meas tran vdda_up find v(vdda) at=1090n
meas tran vdd_up find v(vdd) at=1090n
let powerup_mv = (vdd_up - vdda_up) * 1e3

* overlap, a header and the retention switch both above 1 ua
let i_headers = abs(@m.xdut.xhw.msky130_fd_pr__pfet_01v8_hvt[id]) + abs(@m.xdut.xhm.msky130_fd_pr__pfet_01v8_hvt[id])
let i_switch = abs(@m.xdut.xrs.msky130_fd_pr__nfet_01v8[id])
let both = (i_headers gt 1u) * (i_switch gt 1u)
let overlap = -1
meas tran overlap integ both from=0 to=4360n
let overlap_ns = 4360
if overlap >= 0
  let overlap_ns = overlap * 1e9
end
let overlap_reentry = -1
meas tran overlap_reentry integ both from=2000n to=2420n
let reentry_overlap_ns = 420
if overlap_reentry >= 0
  let reentry_overlap_ns = overlap_reentry * 1e9
end

* a run that stopped early fails every figure
if length(time) < 1000 or time[length(time) - 1] < 4350n
  let errors = errors + 1
  let wake_ns = 1000
  let entry_ns = 1000
  let pwa_wake_mv = 1000
  let pwa_entry_mv = 1000
  let droop_pct = 100
  let powerup_mv = 1000
  let overlap_ns = 4360
  let reentry_ns = 1000
  let pwa_reentry_mv = 1000
  let reentry_overlap_ns = 420
  let vret_sink_ma = -1000
  let reentry_sink_ma = -1000
end
if wake_ns > 20
  let errors = errors + 1
end
if entry_ns > 100
  let errors = errors + 1
end
if pwa_wake_mv > 200
  let errors = errors + 1
end
if pwa_entry_mv > 200
  let errors = errors + 1
end
if droop_pct > 5
  let errors = errors + 1
end
if powerup_mv > 50
  let errors = errors + 1
end
if overlap_ns > 0
  let errors = errors + 1
end
if reentry_ns > 100
  let errors = errors + 1
end
if pwa_reentry_mv > 200
  let errors = errors + 1
end
if reentry_overlap_ns > 0
  let errors = errors + 1
end

* the sink currents have no limit of their own
* an entry draws well over 10 ua from vret, and a re-entry that drives the
* switch harder than the entry has skipped the hold delay
if vret_sink_ma < 0.01
  let errors = errors + 1
end
if reentry_sink_ma < 0.01
  let errors = errors + 1
end
if reentry_sink_ma > 1.25 * vret_sink_ma
  let errors = errors + 1
end

echo "wake_ns = $&wake_ns"
echo "entry_ns = $&entry_ns"
echo "pwa_wake_mv = $&pwa_wake_mv"
echo "pwa_entry_mv = $&pwa_entry_mv"
echo "droop_pct = $&droop_pct"
echo "powerup_mv = $&powerup_mv"
echo "overlap_ns = $&overlap_ns"
echo "reentry_ns = $&reentry_ns"
echo "pwa_reentry_mv = $&pwa_reentry_mv"
echo "reentry_overlap_ns = $&reentry_overlap_ns"
echo "vret_sink_ma = $&vret_sink_ma"
echo "reentry_sink_ma = $&reentry_sink_ma"
echo "errors = $&errors"
.endc
.end
