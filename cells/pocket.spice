.subckt pocket pwa vdda vss

* junctions of the deep n-well pocket under the array, kept out of the array cell
* areas in um2 and perimeters in um from the drawn pocket
* p-well to deep n-well, anode on the p-well
xpw pwa vdda sky130_fd_pr__model__parasitic__diode_pw2dn area=3000 perim=230
* substrate to deep n-well
xsub vss vdda sky130_fd_pr__model__parasitic__diode_ps2dn area=4000 perim=260

.ends
