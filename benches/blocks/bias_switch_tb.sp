bias_switch testbench: bias toggle, power-up, array rail step and static current
* run from the repository root: ngspice -b benches/blocks/bias_switch_tb.sp
* for another corner change the .lib section, vsup and temp_c together

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias_switch.spice

.param vsup=1.8 temp_c=27 vnb=-0.4 vret=0.6 vstep=1.38
.options temp={temp_c}

* gmin is lowered because the default 1e-12 S adds picoamperes across every
* junction, which is the size of the static current being measured
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear

* bias toggle, runt pulses, then bias edges during array rail edges
vdd_a_src vdd_a_s 0 {vsup}
rdd_a vdd_a vdd_a_s 1
vnb_a_src vnb_a_s 0 {vnb}
rnb_a vnb_a vnb_a_s 1
vrail_a_src rail_a_s 0 pwl(0 {vsup} 1200n {vsup} 1210n {vret} 1300n {vret} 1310n {vsup})
rrail_a rail_a rail_a_s 1
vbias_a_src bias_a_s 0 pwl(0 0 100n 0 100.2n {vsup} 500n {vsup} 500.2n 0
+ 900n 0 900.2n {vsup} 900.7n {vsup} 900.9n 0
+ 950n 0 950.2n {vsup} 951.2n {vsup} 951.4n 0
+ 1000n 0 1000.2n {vsup} 1002.2n {vsup} 1002.4n 0
+ 1050n 0 1050.2n {vsup} 1054.2n {vsup} 1054.4n 0
+ 1100n 0 1100.2n {vsup} 1108.2n {vsup} 1108.4n 0
+ 1200n 0 1200.2n {vsup} 1300n {vsup} 1300.2n 0)
rbias_a bias_a bias_a_s 1k
xa bias_a pwa_a vdd_a 0 vnb_a bias_switch
cwell_a pwa_a rail_a 1.5p
cwire_a pwa_a 0 0.5p

* power-up with bias held at vss
vdd_b1_src vdd_b1_s 0 pwl(0 0 50n 0 1050n {vsup})
rdd_b1 vdd_b1 vdd_b1_s 1
vnb_b1_src vnb_b1_s 0 {vnb}
rnb_b1 vnb_b1 vnb_b1_s 1
rbias_b1 bias_b1 0 1k
xb1 bias_b1 pwa_b1 vdd_b1 0 vnb_b1 bias_switch
cwell_b1 pwa_b1 vdd_b1 1.5p
cwire_b1 pwa_b1 0 0.5p

* power-up with bias following vdd
vdd_b2_src vdd_b2_s 0 pwl(0 0 50n 0 1050n {vsup})
rdd_b2 vdd_b2 vdd_b2_s 1
vnb_b2_src vnb_b2_s 0 {vnb}
rnb_b2 vnb_b2 vnb_b2_s 1
rbias_b2 bias_b2 vdd_b2 1k
xb2 bias_b2 pwa_b2 vdd_b2 0 vnb_b2 bias_switch
cwell_b2 pwa_b2 vdd_b2 1.5p
cwire_b2 pwa_b2 0 0.5p

* power-up with bias at half vdd, 1 kohm source
vdd_b3_src vdd_b3_s 0 pwl(0 0 50n 0 1050n {vsup})
rdd_b3 vdd_b3 vdd_b3_s 1
vnb_b3_src vnb_b3_s 0 {vnb}
rnb_b3 vnb_b3 vnb_b3_s 1
rbias_b3_up vdd_b3 bias_b3 2k
rbias_b3_down bias_b3 0 2k
xb3 bias_b3 pwa_b3 vdd_b3 0 vnb_b3 bias_switch
cwell_b3 pwa_b3 vdd_b3 1.5p
cwire_b3 pwa_b3 0 0.5p

* array rail step 0.6 v to 1.98 v and back, pwa at vss and at vnb
vdd_c_src vdd_c_s 0 {vsup}
rdd_c vdd_c vdd_c_s 1
vnb_c_src vnb_c_s 0 {vnb}
rnb_c vnb_c vnb_c_s 1
vrail_c_src rail_c_s 0 pwl(0 {vret} 200n {vret} 210n {vret+vstep} 400n {vret+vstep} 410n {vret})
rrail_c rail_c rail_c_s 1
rbias_c0 bias_c0 0 1k
xc0 bias_c0 pwa_c0 vdd_c 0 vnb_c bias_switch
cwell_c0 pwa_c0 rail_c 1.5p
cwire_c0 pwa_c0 0 0.5p
rbias_c1 bias_c1 vdd_c 1k
xc1 bias_c1 pwa_c1 vdd_c 0 vnb_c bias_switch
cwell_c1 pwa_c1 rail_c 1.5p
cwire_c1 pwa_c1 0 0.5p

.save v(bias_a) v(pwa_a) v(pwa_b1) v(pwa_b2) v(pwa_b3) v(pwa_c0) v(pwa_c1)
.save i(vdd_a_src) i(vnb_a_src) i(vnb_b1_src) i(vnb_b2_src) i(vnb_b3_src)
.save v(xa.gate_s) v(xa.gate_n) v(xb1.gate_s) v(xb1.gate_n) v(xb2.gate_s) v(xb2.gate_n) v(xb3.gate_s) v(xb3.gate_n)
.save @m.xa.xsw_s.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.xsw_n.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xb1.xsw_s.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xb1.xsw_n.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xb2.xsw_s.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xb2.xsw_n.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xb3.xsw_s.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xb3.xsw_n.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xc0.xsw_s.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xc0.xsw_n.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xc1.xsw_s.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xc1.xsw_n.msky130_fd_pr__nfet_g5v0d10v5[id]

.csparam vsup={vsup}
.csparam vnb={vnb}
.csparam temp_c={temp_c}
.csparam static_max=100p

.control
set num_threads=1
tran 0.05n 1400n
let errors = 0

* settling after the first two bias edges
let t_edge = -1
let t_settle = -1
let error_rise = abs(v(pwa_a) - vnb)
meas tran t_edge when v(bias_a)=vsup/2 rise=1
meas tran t_settle when error_rise=0.01 fall=last from=100n to=499n
let settle_rise = (t_settle - t_edge) * 1e9
if t_edge < 0 or t_settle < 0 or settle_rise > 15
  let errors = errors + 1
end
let t_edge = -1
let t_settle = -1
let error_fall = abs(v(pwa_a))
meas tran t_edge when v(bias_a)=vsup/2 fall=1
meas tran t_settle when error_fall=0.01 fall=last from=500n to=899n
let settle_fall = (t_settle - t_edge) * 1e9
if t_edge < 0 or t_settle < 0 or settle_fall > 15
  let errors = errors + 1
end
echo "settle_rise_ns = $&settle_rise"
echo "settle_fall_ns = $&settle_fall"

* switch overlap, both drain currents above 1 ua
foreach inst a b1 b2 b3 c0 c1
  let id_s = abs(@m.x{$inst}.xsw_s.msky130_fd_pr__nfet_g5v0d10v5[id])
  let id_n = abs(@m.x{$inst}.xsw_n.msky130_fd_pr__nfet_g5v0d10v5[id])
  let both = (id_s gt 1u) * (id_n gt 1u)
  let lower = id_s * (id_s le id_n) + id_n * (id_n lt id_s)
  let peak = vecmax(lower) * 1e6
  let total = -1
  meas tran total integ both from=0 to=1400n
  let longest = 0
  if total > 0
    let count = length(time)
    let k = 0
    let inside = 0
    let start = 0
    while k < count
      if both[k] > 0.5
        if inside < 0.5
          let start = time[k]
          let inside = 1
        end
        if time[k] - start > longest
          let longest = time[k] - start
        end
      else
        let inside = 0
      end
      let k = k + 1
    end
  end
  if total ne 0
    let errors = errors + 1
  end
  let longest = longest * 1e9
  echo "overlap_{$inst}_ns = $&longest"
  echo "overlap_{$inst}_peak_ua = $&peak"
end

* highest level both gates reach together, above vnb
foreach inst a b1 b2 b3
  let above_s = v(x{$inst}.gate_s) - vnb
  let above_n = v(x{$inst}.gate_n) - vnb
  let lower = above_s * (above_s le above_n) + above_n * (above_n lt above_s)
  let peak = vecmax(lower)
  echo "gates_{$inst}_both_v = $&peak"
end

* power-up
foreach inst b1 b2 b3
  let peak = vecmax(abs(i(vnb_{$inst}_src))) * 1e6
  let final = v(pwa_{$inst})[length(time) - 1]
  echo "powerup_{$inst}_vnb_peak_ua = $&peak"
  echo "powerup_{$inst}_pwa_end_v = $&final"
end
if abs(v(pwa_b1)[length(time) - 1]) > 0.01
  let errors = errors + 1
end

* with bias held low the vnb switch must stay off through the whole ramp
let lowest = vecmin(v(pwa_b1))
echo "powerup_b1_pwa_min_v = $&lowest"
if lowest < vnb / 2
  let errors = errors + 1
end

if abs(v(pwa_b2)[length(time) - 1] - vnb) > 0.01
  let errors = errors + 1
end

* array rail step
let step_vss = vecmax(abs(v(pwa_c0))) * 1e3
let step_vnb = vecmax(abs(v(pwa_c1) - vnb)) * 1e3
if step_vss > 100
  let errors = errors + 1
end
if step_vnb > 100
  let errors = errors + 1
end
echo "rail_step_pwa_at_vss_mv = $&step_vss"
echo "rail_step_pwa_at_vnb_mv = $&step_vnb"

* static current, bias high then bias low
let vdd_high = 0
let vnb_high = 0
let vdd_low = 0
let vnb_low = 0
meas tran vdd_high avg i(vdd_a_src) from=400n to=500n
meas tran vnb_high avg i(vnb_a_src) from=400n to=500n
meas tran vdd_low avg i(vdd_a_src) from=800n to=900n
meas tran vnb_low avg i(vnb_a_src) from=800n to=900n
let vdd_high = -vdd_high * 1e12
let vnb_high = vnb_high * 1e12
let vdd_low = -vdd_low * 1e12
let vnb_low = vnb_low * 1e12
let total_high = abs(vdd_high) + abs(vnb_high)
let total_low = abs(vdd_low) + abs(vnb_low)
* the static limit is set for 27 c and is only checked at or below it
if temp_c < 28
  if total_high > static_max * 1e12
    let errors = errors + 1
  end
  if total_low > static_max * 1e12
    let errors = errors + 1
  end
end
echo "static_high_vdd_pa = $&vdd_high"
echo "static_high_vnb_pa = $&vnb_high"
echo "static_high_total_pa = $&total_high"
echo "static_low_vdd_pa = $&vdd_low"
echo "static_low_vnb_pa = $&vnb_low"
echo "static_low_total_pa = $&total_low"

echo "errors = $&errors"
.endc
.end
