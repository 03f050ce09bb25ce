set pdk_root /opt/pdk
if {[info exists ::env(PDK_ROOT)]} {
  set pdk_root $::env(PDK_ROOT)
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

set netlist build/rtl/sequencer.v
if {[info exists ::env(SEQUENCER_NETLIST)]} {
  set netlist $::env(SEQUENCER_NETLIST)
}
file mkdir [file dirname $netlist]

# cells kept out of the mapping
# Low-power, clock and physical-only cells carry extra pins or need layout
# context, and the largest drives are never needed at this size.
set dont_use {
  *lpflow* *dlclkp* *sdlclkp* *clkdly* *probe* *diode* *tap* *fill* *decap*
  *conb* *_8 *_12 *_16
}
set dont_use_args {}
foreach pattern $dont_use {
  lappend dont_use_args -dont_use $pattern
}

# read and elaborate
yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer
yosys hierarchy -check -top sequencer

# keep every output flop
# wl_clamp and p_off share one next-state function, and merging their flops
# would leave two ports on one net, which the SPICE netlist cannot express.
yosys setattr -set keep 1 {t:$aldff} {t:$adff} {t:$dff}
yosys synth -top sequencer -flatten

# technology mapping
yosys dfflibmap -liberty $liberty {*}$dont_use_args
yosys opt -purge
yosys abc -liberty $liberty {*}$dont_use_args
yosys opt_clean -purge

# checks and netlist
yosys check -assert -noinit
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
