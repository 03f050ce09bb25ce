snm: hold butterfly of one cell at the retention rail with body bias
.include $ROOT/cells/bitcell.spice

vvss vss 0 0
vdda vdda vss {vret}
vpwa pwa vss {vnb}
vin in vss 0

* the two halves of one cell, opened at their gates
xtrue in out_true vss vss vdda vss pwa bitcell_half
xcomp in out_comp vss vss vdda vss pwa bitcell_half

.dc vin 0 {vret} 2m

* at -40 c an off pull-up passes about 1 pa, what the default gmin of 1e-12 draws from a node,
* so gmin is lowered to read the cell and not the simulator
.option gmin=1e-15

.control
set num_threads=1
save in out_true out_comp
run
wrdata snm.txt v(out_true) v(out_comp)
.endc
.end
