.subckt csbank y z code0 code1 code2 avdd avss

* CODE BUFFERS
* Binary groups of 1, 2 and 4 units follow code0 to code2 straight. Two inverters a bit
* keep the code pins off the switch gates: a select gate hung on a pin through its source
* resistance is kicked by every top-plate edge.
xi0p code0_n code0 avdd avdd sg13_hv_pmos w=1u l=0.4u ; static, drives 1 to 4 switch gates
xi0n code0_n code0 avss avss sg13_hv_nmos w=0.5u l=0.45u
xi1p code1_n code1 avdd avdd sg13_hv_pmos w=1u l=0.4u
xi1n code1_n code1 avss avss sg13_hv_nmos w=0.5u l=0.45u
xi2p code2_n code2 avdd avdd sg13_hv_pmos w=1u l=0.4u
xi2n code2_n code2 avss avss sg13_hv_nmos w=0.5u l=0.45u
xb0p select0 code0_n avdd avdd sg13_hv_pmos w=1u l=0.4u ; static, drives 1 to 4 NMOS select gates
xb0n select0 code0_n avss avss sg13_hv_nmos w=0.5u l=0.45u
xb1p select1 code1_n avdd avdd sg13_hv_pmos w=1u l=0.4u
xb1n select1 code1_n avss avss sg13_hv_nmos w=0.5u l=0.45u
xb2p select2 code2_n avdd avdd sg13_hv_pmos w=1u l=0.4u
xb2n select2 code2_n avss avss sg13_hv_nmos w=0.5u l=0.45u

* UNITS
* 12.86 um square gives 250 fF. The top plate (plus pin) faces y, every bottom plate sits on z.
* Each switched unit keeps its own select switch and park NMOS, so every unit sees the same
* switch and the group sizes stay exact multiples of one unit.
xc0 y z cap_cmim w=12.86u l=12.86u

* group of one, code0
xc1 top1 z cap_cmim w=12.86u l=12.86u
xs1 y top1 select0 code0_n avdd avss tgate_select
xp1 top1 code0_n avss avss sg13_hv_nmos w=2u l=0.45u ng=2 ; holds the parked top plate against the z edges
xw1 top1 avss cparasitic c=2f ; stub from top plate to select switch

* group of two, code1
xc2 top2 z cap_cmim w=12.86u l=12.86u
xs2 y top2 select1 code1_n avdd avss tgate_select
xp2 top2 code1_n avss avss sg13_hv_nmos w=2u l=0.45u ng=2
xw2 top2 avss cparasitic c=2f

xc3 top3 z cap_cmim w=12.86u l=12.86u
xs3 y top3 select1 code1_n avdd avss tgate_select
xp3 top3 code1_n avss avss sg13_hv_nmos w=2u l=0.45u ng=2
xw3 top3 avss cparasitic c=2f

* group of four, code2
xc4 top4 z cap_cmim w=12.86u l=12.86u
xs4 y top4 select2 code2_n avdd avss tgate_select
xp4 top4 code2_n avss avss sg13_hv_nmos w=2u l=0.45u ng=2
xw4 top4 avss cparasitic c=2f

xc5 top5 z cap_cmim w=12.86u l=12.86u
xs5 y top5 select2 code2_n avdd avss tgate_select
xp5 top5 code2_n avss avss sg13_hv_nmos w=2u l=0.45u ng=2
xw5 top5 avss cparasitic c=2f

xc6 top6 z cap_cmim w=12.86u l=12.86u
xs6 y top6 select2 code2_n avdd avss tgate_select
xp6 top6 code2_n avss avss sg13_hv_nmos w=2u l=0.45u ng=2
xw6 top6 avss cparasitic c=2f

xc7 top7 z cap_cmim w=12.86u l=12.86u
xs7 y top7 select2 code2_n avdd avss tgate_select
xp7 top7 code2_n avss avss sg13_hv_nmos w=2u l=0.45u ng=2
xw7 top7 avss cparasitic c=2f
.ends csbank
