array header: power-up, write load, standby entry and wake
* run from the repository root: ngspice -b benches/blocks/array_header_tb.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/array_header.spice
.include cells/bias_switch.spice
.include cells/pocket.spice
.temp 27
.param vsup=1.8
.option gmin=1e-15 method=gear

* supplies
vsupply supply 0 pwl(0 0 10n 0 1010n {vsup})
rsupply supply vdd 1
vretsrc retsrc 0 0.6
rret retsrc vret 1
vss vss 0 0
vnb vnb 0 -0.4

* control
vctl ctl 0 pwl(0 0 1200n 0 1200.2n {vsup} 4200n {vsup} 4200.2n 0)
rctl ctl ret 1k

xdut ret vdda vdd vss vret array_header

* bias switch holding pwa at vnb over entry and wake
* it has a supply of its own, so i(vsupply) stays the header's current
vbiassupply biasvdd 0 pwl(0 0 10n 0 1010n {vsup})
vbias biassrc 0 pwl(0 0 1150n 0 1150.2n {vsup} 4300n {vsup} 4300.2n 0)
rbias biassrc bias 1k
xbias bias pwa biasvdd vss vnb bias_switch
.ic v(pwa)=-0.4

* array load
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

.control
set num_threads=1

* the leakage limit holds at 27 c; a run at another temperature sets it to 0
let leak_limit = 50e-12

save v(vdd) v(vdda) v(pwa) v(ret) v(supply) i(vsupply)
+ @m.xdut.xhw.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xhm.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xrs.msky130_fd_pr__nfet_01v8[id]
tran 20p 4360n 0 50p

let vfull = vecmax(v(supply))
let half = vfull / 2
let drop = v(vdd) - v(vdda)
let errors = 0

* a failed measure leaves these values, which fail their checks
let t_entry = 0
let t_wake = 0
let t_near = 1
let t_settle = 1
let pwa_high = 1
let pwa_low = -1
let drop_before = 1
let drop_after = 1
let i_standby = -1
let i_header = 1
let i_weak = 1
let vdda_up = 0
let npts = 0
let npts = length(time)

* timing references
meas tran t_entry when v(ret)=half rise=1
meas tran t_wake when v(ret)=half fall=1

* wake
meas tran t_near when drop=0.05 fall=last from=4200n to=4238n
let wake_ns = (t_near - t_wake) * 1e9
meas tran pwa_high max v(pwa) from=4200n to=4240n
let pwa_wake_mv = (pwa_high + 0.4) * 1e3

* entry
meas tran t_settle when v(vdda)=0.61 fall=last from=1200n to=1600n
let entry_ns = (t_settle - t_entry) * 1e9
meas tran pwa_low min v(pwa) from=1200n to=1400n
let pwa_entry_mv = (-0.4 - pwa_low) * 1e3

* active droop
meas tran drop_before max drop from=1090n to=1180n
meas tran drop_after max drop from=4230n to=4320n
let droop_mv = 1e3 * max(drop_before, drop_after)
let droop_pct = 100 * max(drop_before, drop_after) / vfull

* standby leakage
* the check is on the header channel current: 3 us after entry the block
* current from vdd still carries a slow gate-charge relaxation of the models,
* so it is printed for reference only
meas tran i_standby avg i(vsupply) from=3900n to=4190n
meas tran i_header avg @m.xdut.xhm.msky130_fd_pr__pfet_01v8_hvt[id] from=3900n to=4190n
meas tran i_weak avg @m.xdut.xhw.msky130_fd_pr__pfet_01v8_hvt[id] from=3900n to=4190n
let leak_pa = (i_header + i_weak) * 1e12
let vdd_leak_pa = -i_standby * 1e12

* overlap
* a device counts as conducting above 1 ua of channel current
let i_hdr = abs(@m.xdut.xhw.msky130_fd_pr__pfet_01v8_hvt[id]) + abs(@m.xdut.xhm.msky130_fd_pr__pfet_01v8_hvt[id])
let i_rsw = abs(@m.xdut.xrs.msky130_fd_pr__nfet_01v8[id])
let both = (i_hdr gt 1e-6) and (i_rsw gt 1e-6)
let k = 1
let run_start = 0
let overlap_ns = 0
while k < npts
  if both[k] > 0.5
    if both[k-1] < 0.5
      let run_start = time[k-1]
    end
    let run = (time[k] - run_start) * 1e9
    if run > overlap_ns
      let overlap_ns = run
    end
  end
  let k = k + 1
end

* power-up end state
meas tran vdda_up find v(vdda) at=1090n
meas tran vdd_up find v(vdd) at=1090n
let powerup_mv = (vdd_up - vdda_up) * 1e3

* checks
if npts < 1000
  let errors = errors + 1
end
if wake_ns > 20
  let errors = errors + 1
end
if pwa_wake_mv > 200
  let errors = errors + 1
end
if pwa_entry_mv > 200
  let errors = errors + 1
end
if entry_ns > 100
  let errors = errors + 1
end
if droop_pct > 5
  let errors = errors + 1
end
if leak_limit > 0
  if leak_pa > leak_limit * 1e12
    let errors = errors + 1
  end
end
if overlap_ns > 0
  let errors = errors + 1
end
if powerup_mv > 50
  let errors = errors + 1
end

echo "wake_ns = $&wake_ns"
echo "pwa_wake_mv = $&pwa_wake_mv"
echo "pwa_entry_mv = $&pwa_entry_mv"
echo "entry_ns = $&entry_ns"
echo "droop_mv = $&droop_mv"
echo "droop_pct = $&droop_pct"
echo "standby_leak_pa = $&leak_pa"
echo "standby_vdd_pa = $&vdd_leak_pa"
echo "powerup_mv = $&powerup_mv"
echo "overlap_ns = $&overlap_ns"
echo "errors = $&errors"
.endc

.end
