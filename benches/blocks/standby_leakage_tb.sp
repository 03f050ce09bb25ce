standby leakage by part: cell, pocket and periphery, with the p-well at vnb and at vss
* run from the repository root: ngspice -b benches/blocks/standby_leakage_tb.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bitcell.spice
.include cells/pocket.spice
.include cells/output_iso.spice
.include cells/periphery_header.spice
.include cells/array_header.spice
.include cells/bias_switch.spice
.param vdd=1.8 vret=0.6 vnb=-0.4
.option gmin=1e-15

* cells
* one cell holding each state, so their mean is the cell of a random word
* wordlines low and bitlines clamped or discharged to vss, as in standby
vcell_a cell_vdda 0 {vret}
vcell_w cell_pwa 0 {vnb}
xone 0 0 0 0 0 cell_vdda 0 cell_pwa bitcell
xzero 0 0 0 0 0 cell_vdda 0 cell_pwa bitcell
* with a nodeset the operating point found the cells' metastable point at 27 c, so the states
* are initial conditions and every figure is read at the end of a short transient
.ic v(xone.q)=0.6 v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)=0.6

* pocket under the whole array
vpocket_a pocket_vdda 0 {vret}
vpocket_w pocket_pwa 0 {vnb}
xpocket pocket_pwa pocket_vdda 0 pocket

* periphery
* isolation asserted with rdata discharged, both headers off, bias switch on its standby rail
* the sequencer's kit cells are left out, and their share is taken from the power bench
* each block has a supply source of its own, so the periphery splits by block
vdd_iso iso_vdd 0 {vdd}
vdd_ph ph_vdd 0 {vdd}
vdd_ah ah_vdd 0 {vdd}
vdd_bs bs_vdd 0 {vdd}
vret_ah ah_vret 0 {vret}
vnb_bs bs_vnb 0 {vnb}
vbias bias 0 {vdd}
xoi0 0 0 q0 iso_vdd 0 output_iso
xoi1 0 0 q1 iso_vdd 0 output_iso
xoi2 0 0 q2 iso_vdd 0 output_iso
xoi3 0 0 q3 iso_vdd 0 output_iso
xoi4 0 0 q4 iso_vdd 0 output_iso
xoi5 0 0 q5 iso_vdd 0 output_iso
xoi6 0 0 q6 iso_vdd 0 output_iso
xoi7 0 0 q7 iso_vdd 0 output_iso
xoi8 0 0 q8 iso_vdd 0 output_iso
xoi9 0 0 q9 iso_vdd 0 output_iso
xoi10 0 0 q10 iso_vdd 0 output_iso
xoi11 0 0 q11 iso_vdd 0 output_iso
xoi12 0 0 q12 iso_vdd 0 output_iso
xoi13 0 0 q13 iso_vdd 0 output_iso
xoi14 0 0 q14 iso_vdd 0 output_iso
xoi15 0 0 q15 iso_vdd 0 output_iso
xph ph_vdd ph_vdd vddp ph_vdd 0 periphery_header
xah ah_vdd header_vdda ah_vdd 0 ah_vret array_header
xbs bias switch_pwa bs_vdd 0 bs_vnb bias_switch

.control
set num_threads=1
let errors = 0
let bits = 256

foreach temp_c 27 125
  set temp = $temp_c
  foreach biased 1 0
    if $biased
      set well = vnb
      alter vcell_w dc = -0.4
      alter vpocket_w dc = -0.4
      alter vbias dc = 1.8
      let pwa_target = -0.4
    else
      set well = vss
      alter vcell_w dc = 0
      alter vpocket_w dc = 0
      alter vbias dc = 0
      let pwa_target = 0
    end
    tran 1n 100n

    * power delivered by each pin at the end of the run, signed
    let end = length(time) - 1
    let cell_pw = -(0.6 * vcell_a#branch[end] + pwa_target * vcell_w#branch[end]) / 2 * 1e12
    let pocket_pw = -(0.6 * vpocket_a#branch[end] + pwa_target * vpocket_w#branch[end]) / bits * 1e12
    let iso_nw = -1.8 * vdd_iso#branch[end] * 1e9
    let periphery_header_nw = -1.8 * vdd_ph#branch[end] * 1e9
    let array_header_nw = -(1.8 * vdd_ah#branch[end] + 0.6 * vret_ah#branch[end]) * 1e9
    let bias_switch_nw = -(1.8 * vdd_bs#branch[end] - 0.4 * vnb_bs#branch[end]) * 1e9
    let per_nw = iso_nw + periphery_header_nw + array_header_nw + bias_switch_nw
    let cell_nw = cell_pw * bits * 1e-3
    let pocket_nw = pocket_pw * bits * 1e-3
    echo "temp=$temp_c pwa=$well cell_pw_per_bit = $&cell_pw"
    echo "temp=$temp_c pwa=$well pocket_pw_per_bit = $&pocket_pw"
    echo "temp=$temp_c pwa=$well cell_nw = $&cell_nw"
    echo "temp=$temp_c pwa=$well pocket_nw = $&pocket_nw"
    echo "temp=$temp_c pwa=$well periphery_nw = $&per_nw"
    echo "temp=$temp_c pwa=$well output_iso_nw = $&iso_nw"
    echo "temp=$temp_c pwa=$well periphery_header_nw = $&periphery_header_nw"
    echo "temp=$temp_c pwa=$well array_header_nw = $&array_header_nw"
    echo "temp=$temp_c pwa=$well bias_switch_nw = $&bias_switch_nw"

    * every part must sit in its standby state, or its figure is of another circuit
    if abs(v(xone.q)[end] - 0.6) > 0.01 or abs(v(xone.qb)[end]) > 0.01
      let errors = errors + 1
    end
    if abs(v(xzero.qb)[end] - 0.6) > 0.01 or abs(v(xzero.q)[end]) > 0.01
      let errors = errors + 1
    end
    if abs(v(switch_pwa)[end] - pwa_target) > 0.05
      let errors = errors + 1
    end
    if abs(v(header_vdda)[end] - 0.6) > 0.01 or abs(v(vddp)[end]) > 0.05
      let errors = errors + 1
    end
    if abs(v(xph.gate)[end] - 1.8) > 0.05 or abs(v(q0)[end]) > 0.05 or abs(v(q15)[end]) > 0.05
      let errors = errors + 1
    end
    if cell_pw <= 0 or pocket_pw <= 0 or per_nw <= 0
      let errors = errors + 1
    end
  end
end
echo "errors = $&errors"
.endc
.end
