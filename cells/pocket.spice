.subckt pocket pwa vdda vss

* junctions of the deep n-well pocket under the array, kept out of the array cell
* areas in um2 and perimeters in um from the drawn pocket

* p-well to deep n-well, anode on the p-well
* the pdk's pw2dn card without its series resistance, which is so small that with the anode
* away from 0 v the junction current falls below the solver's resolution and the p-well is left
* with errors of up to hundreds of microamperes; every other value is the pdk's
dpw pwa vdda pocket_pw2dn area=2594.6 pj=1120.3
.model pocket_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30 gap1=0.000473 gap2=1110

* substrate to deep n-well
xsub vss vdda sky130_fd_pr__model__parasitic__diode_ps2dn area=4022.6 perim=254.2

.ends
