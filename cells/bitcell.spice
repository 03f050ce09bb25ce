.subckt bitcell_half in out wl bl vdda vss pwa

* junction areas and perimeters are the drawn cell's, from its extraction; the pull-down
* source is shared by both halves and the read stack, so each half takes the mean of its two parts

* latch half
* twice minimum length at the minimum cell's w/l narrows the drv spread
xpu out in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.2772 as=0.4734 pd=2.34 ps=1.61
xpd out in vss  pwa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.12075 as=0.392 pd=1.165 ps=1.8075

* write access
* l=0.25, not minimum: at sf 125 c the fast minimum-length device leaked the high node to its
* bitline and the model's worst of 256 cells was 264 mv. q still falls in 66 ps at fs -40 c 1.62 v
xax bl wl out pwa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1197 as=0.12075 pd=1.41 ps=1.165

.ends

.subckt bitcell wwl rwl wbl wblb rbl vdda vss pwa

xtrue qb q  wwl wbl  vdda vss pwa bitcell_half
xcomp q  qb wwl wblb vdda vss pwa bitcell_half

* read stack
* minimum width keeps the leakage of fifteen idle stacks within the keeper's reach
xrd_data rs  q   vss pwa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.3136 pd=0.63 ps=1.445
xrd_sel  rbl rwl rs  pwa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0441 pd=1.41 ps=0.63

.ends
