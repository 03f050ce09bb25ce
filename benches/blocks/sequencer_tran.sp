standby sequencer, mapped cells, reset release then standby entry and wake
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/rtl/sequencer.spice

.param vdd=1.8
.temp 27

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clk rises at 10 ns + k * 20 ns (edge k)
Vclk clk 0 PULSE(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)

* rst_n released after edge 3, sleep raised after edges 8 and 25 and dropped after edges 18 and 30
Vrst rst_n 0 PWL(0 0 71.5n 0 71.7n {vdd})
Vsleep sleep 0 PWL(0 0 171.5n 0 171.7n {vdd} 371.5n {vdd} 371.7n 0
+ 511.5n 0 511.7n {vdd} 611.5n {vdd} 611.7n 0)

Xdut clk rst_n sleep ready access_en iso_n wl_clamp p_off p_dis bias ret asleep vdd vss sequencer

* output loads
Cready ready 0 10f
Caccess_en access_en 0 10f
Ciso_n iso_n 0 10f
Cwl_clamp wl_clamp 0 10f
Cp_off p_off 0 10f
Cp_dis p_dis 0 10f
Cbias bias 0 10f
Cret ret 0 10f
Casleep asleep 0 10f

.control
set num_threads=1
* Keep the step cap at 20 ps. With trapezoidal steps of 500 ps at sf -40 C 1.62 V,
* ngspice flips dfrtp master latches when D or rst_n moves while clk is high.
tran 0.02n 710n 0 0.02n
linearize
let grid = 0.02n

* levels scale with the supply
let supply = v(vdd)[0]
let low_limit = 0.1 * supply
let high_limit = 0.9 * supply

* expected step after edges 0 to 34, with a walk-back from step 5
compose steps values 3 3 3 3 3 3 0 0 0 1 2 3 4 5 6 7 8 8 8 6 5 4 3 0 0 0 1 2 3 4 5 4 3 0 0

let want_ready = steps eq 0
let want_access_en = steps lt 2
let want_iso_n = steps lt 3
let want_wl_clamp = steps ge 4
let want_p_off = steps ge 4
let want_p_dis = steps ge 5
let want_bias = steps ge 6
let want_ret = steps ge 7
let want_asleep = steps eq 8

let errors = 0
let cycles = length(steps)

foreach out ready access_en iso_n wl_clamp p_off p_dis bias ret asleep
  let want = want_$out
  let wave = v($out)

  * reset value before the first edge
  let level = wave[floor(9.5n / grid)]
  if level gt low_limit
    let errors = errors + 1
    echo "fail: $out not low in reset"
  end

  * level 3 ns after each edge and 0.5 ns before the next one
  let k = 0
  while k lt cycles
    let early = wave[floor((13n + 20n * k) / grid)]
    let late = wave[floor((29.5n + 20n * k) / grid)]
    if want[k] eq 1
      if (early lt high_limit) or (late lt high_limit)
        let errors = errors + 1
        echo "fail: $out not high after edge $&k"
      end
    else
      if (early gt low_limit) or (late gt low_limit)
        let errors = errors + 1
        echo "fail: $out not low after edge $&k"
      end
    end
    let k = k + 1
  end

  * no extra transitions between the samples
  let high = wave gt 0.5 * supply
  let points = length(high)
  let seen = mean(abs(high[1,points - 1] - high[0,points - 2])) * (points - 1)
  let expected = want[0] + mean(abs(want[1,cycles - 1] - want[0,cycles - 2])) * (cycles - 1)
  if abs(seen - expected) gt 0.5
    let errors = errors + 1
    echo "fail: $out has $&seen transitions, expected $&expected"
  end
end

echo "errors = $&errors"
.endc
.end
