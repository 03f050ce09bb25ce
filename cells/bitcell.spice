.subckt bitcell_half in out wl bl vdda vss pwa

* latch half
* twice minimum length at the minimum cell's w/l narrows the drv spread
xpu out in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.122 as=0.122 pd=1.13 ps=1.13
xpd out in vss  pwa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.30 ad=0.122 as=0.244 pd=1.13 ps=2.26

* write access
* l=0.25, not minimum: at sf 125 c the fast minimum-length device leaked the high node to its
* bitline and the model's worst of 256 cells was 264 mv. q still falls in 66 ps at fs -40 c 1.62 v
xax bl wl out pwa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.061 pd=1.42 ps=0.71

.ends

.subckt bitcell wwl rwl wbl wblb rbl vdda vss pwa

xtrue qb q  wwl wbl  vdda vss pwa bitcell_half
xcomp q  qb wwl wblb vdda vss pwa bitcell_half

* read stack
* minimum width keeps the leakage of fifteen idle stacks within the keeper's reach
xrd_data rs  q   vss pwa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
xrd_sel  rbl rwl rs  pwa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71

.ends
