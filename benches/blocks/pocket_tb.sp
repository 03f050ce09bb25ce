pocket testbench: own p-well junction card against the pdk's, and the current at each pin
* run from the repository root: ngspice -b benches/blocks/pocket_tb.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/pocket.spice
.option gmin=1e-15

* the pdk's card is right with its anode at 0 v, so the two are compared there
vpdk_a pdk_a 0 0
vpdk_c pdk_c 0 0.6
* same area and perimeter as the pocket's p-well junction; a mismatch shows as a ratio off 1
xpdk pdk_a pdk_c sky130_fd_pr__model__parasitic__diode_pw2dn area=3989.4 perim=3641.8
vown_a own_a 0 0
vown_c own_c 0 0.6
xown own_a own_c 0 pocket

* standby: p-well at vnb, array rail at vret
vpwa pwa 0 -0.4
vdda vdda 0 0.6
vsub sub 0 0
xstandby pwa vdda sub pocket

.control
set num_threads=1
let errors = 0
foreach temp_c 27 125
  set temp = $temp_c
  op
  let pdk = -vpdk_c#branch
  let own_pw = vown_a#branch
  let ratio = own_pw / pdk
  let pwa_na = vpwa#branch * 1e9
  let vdda_na = -vdda#branch * 1e9
  let imbalance = abs(vpwa#branch + vsub#branch + vdda#branch)
  echo "temp = $temp_c own over pdk = $&ratio pwa_na = $&pwa_na vdda_na = $&vdda_na"
  if abs(ratio - 1) > 0.01
    let errors = errors + 1
  end
  if imbalance > 1e-15
    let errors = errors + 1
  end
  if pwa_na <= 0
    let errors = errors + 1
  end
end
echo "errors = $&errors"
.endc
.end
