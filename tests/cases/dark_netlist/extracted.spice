* core, flat, devices in the order an extractor writes them
.subckt core pd0 pd3 rst0 rst3 sel3 colsig vrst vpw vss
X0 xpix3_follow pd3 colsig colsig sg13_hv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.4u
X1 vss sel3 xpix3_follow vss sg13_hv_nmos w=1u l=0.45u
X2 pd0 rst0 vrst vpw sg13_hv_nmos w=0.3u l=0.45u
X3 vrst rst3 xpix3_other vpw sg13_hv_nmos w=0.3u l=0.45u
X4 pd3 rst3 vrst vpw sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u
+ w=0.3u l=0.45u
X5 xpix0_follow pd0 colsig colsig sg13_hv_pmos w=4u l=0.4u
X6 colsig pd3 xpix3_follow colsig sg13_hv_pmos w=4u l=0.4u
Cw0 pd3 vss 1f
.ends core
