# wl_clamp and p_off share one next-state function. Keep both flops, as the
# netlist for simulation does, rather than drive two ports from one.
setattr -set keep 1 {t:$adff} {t:$aldff} {t:$dff}
