bias_switch: entry and wake into the array p-well load, runt pulses and power-up

* supplies
* vdd ramps with bias held low, so the first check is the power-up state
vvss vss 0 0
vdd vdd vss pwl(0 0 1u {vdd})
vnb vnb vss {vnb}
vdda vdda vss {vdd}

* bias from a 1 kohm source
* two full-swing runts of 0.5 ns, then two of 3 ns that reach only half of vdd
vbias bias_source vss pwl(0 0
+ 1.2u 0 1.2002u {vdd}
+ 3.2u {vdd} 3.2002u 0
+ 4.2u 0 4.2002u {vdd} 4.2007u {vdd} 4.2009u 0
+ 4.3u 0 4.3002u {vdd/2} 4.3032u {vdd/2} 4.3034u 0
+ 4.4u 0 4.4002u {vdd}
+ 4.5u {vdd} 4.5002u 0 4.5007u 0 4.5009u {vdd}
+ 4.6u {vdd} 4.6002u {vdd/2} 4.6032u {vdd/2} 4.6034u {vdd}
+ 4.7u {vdd} 4.7002u 0)
rbias bias_source bias 1k

xdut bias pwa vdd vss vnb bias_switch

* array p-well load
* the well coupling is spread over the array devices and junctions, not drawn as a
* capacitor, so plain capacitors stand for it
xpocket pwa vdda vss pocket
cwell pwa vdda 1.5p
cwire pwa vss 0.5p

* the well starts on the wrong rail, so the power-up check needs the vss switch
.ic v(pwa)={vnb}

.tran 10p 4.8u 0 1n
.csparam vsup={vdd}
.csparam rail_vnb={vnb}

.control
set num_threads=1
save bias pwa @m.xdut.xsw_s.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsw_n.msky130_fd_pr__nfet_g5v0d10v5[id]
run

let errors = 0
let band = 0.05

* entry, first rising edge
let t_edge = -1
let t_settle = -1
let from_vnb = abs(v(pwa) - rail_vnb)
let end_error = 10
meas tran t_edge when v(bias)=vsup/2 rise=1
meas tran end_error find from_vnb at=3.19u
let outside = vecmax((from_vnb gt band) * (time gt t_edge) * (time lt 3.2u))
if outside > 0 and end_error < band
  meas tran t_settle when from_vnb=band fall=last from=1.2u to=3.2u
end
let entry_ns = 2000
if t_edge > 0 and t_settle > 0 and end_error < band
  let entry_ns = (t_settle - t_edge) * 1e9
else
  let errors = errors + 1
end

* wake, first falling edge
let t_edge = -1
let t_settle = -1
let from_vss = abs(v(pwa))
let end_error = 10
meas tran t_edge when v(bias)=vsup/2 fall=1
meas tran end_error find from_vss at=4.19u
let outside = vecmax((from_vss gt band) * (time gt t_edge) * (time lt 4.2u))
if outside > 0 and end_error < band
  meas tran t_settle when from_vss=band fall=last from=3.2u to=4.2u
end
let wake_ns = 1000
if t_edge > 0 and t_settle > 0 and end_error < band
  let wake_ns = (t_settle - t_edge) * 1e9
else
  let errors = errors + 1
end

* pwa on its rail at the checked times
compose check_time values 1.19e-6 4.29e-6 4.39e-6 4.49e-6 4.59e-6 4.69e-6 4.79e-6
compose check_rail values 0 0 0 1 1 1 0
let n = 0
while n < length(check_time)
  let t_check = check_time[n]
  let pwa_at = 10
  meas tran pwa_at find v(pwa) at=$&t_check
  let target = check_rail[n] * rail_vnb
  if abs(pwa_at - target) > band
    let errors = errors + 1
  end
  let n = n + 1
end

* switch overlap, both channel currents above 1 ua
* the device current leaves out the junction charging that a series source would see
let id_s = abs(@m.xdut.xsw_s.msky130_fd_pr__nfet_g5v0d10v5[id])
let id_n = abs(@m.xdut.xsw_n.msky130_fd_pr__nfet_g5v0d10v5[id])
let both = (id_s gt 1u) * (id_n gt 1u)
let overlap = -1
meas tran overlap integ both from=0 to=4.8u
let overlap_ns = 4800
if overlap >= 0
  let overlap_ns = overlap * 1e9
else
  let errors = errors + 1
end

echo "entry_ns = $&entry_ns"
echo "wake_ns = $&wake_ns"
echo "overlap_ns = $&overlap_ns"
echo "errors = $&errors"
.endc
.end
