.subckt csbank y z code0 code1 code2 avdd avss

* THERMOMETER DECODE
* Unit k is selected when code >= k. Each gate gives the park level, an inverter the select level.
xd1p1 stack1_upper code2 avdd avdd sg13_hv_pmos w=1u l=0.4u ; decoder, static, minimum drive
xd1p2 stack1_lower code1 stack1_upper avdd sg13_hv_pmos w=1u l=0.4u
xd1p3 park1 code0 stack1_lower avdd sg13_hv_pmos w=1u l=0.4u
xd1n1 park1 code0 avss avss sg13_hv_nmos w=0.5u l=0.45u
xd1n2 park1 code1 avss avss sg13_hv_nmos w=0.5u l=0.45u
xd1n3 park1 code2 avss avss sg13_hv_nmos w=0.5u l=0.45u

xd2p1 stack2 code2 avdd avdd sg13_hv_pmos w=1u l=0.4u
xd2p2 park2 code1 stack2 avdd sg13_hv_pmos w=1u l=0.4u
xd2n1 park2 code1 avss avss sg13_hv_nmos w=0.5u l=0.45u
xd2n2 park2 code2 avss avss sg13_hv_nmos w=0.5u l=0.45u

xd3p1 stack3 code1 avdd avdd sg13_hv_pmos w=1u l=0.4u
xd3p2 stack3 code0 avdd avdd sg13_hv_pmos w=1u l=0.4u
xd3p3 park3 code2 stack3 avdd sg13_hv_pmos w=1u l=0.4u
xd3n1 park3 code1 stack3_low avss sg13_hv_nmos w=0.5u l=0.45u
xd3n2 stack3_low code0 avss avss sg13_hv_nmos w=0.5u l=0.45u
xd3n3 park3 code2 avss avss sg13_hv_nmos w=0.5u l=0.45u

xd4p park4 code2 avdd avdd sg13_hv_pmos w=1u l=0.4u
xd4n park4 code2 avss avss sg13_hv_nmos w=0.5u l=0.45u

xd5p1 stack5 code1 avdd avdd sg13_hv_pmos w=1u l=0.4u
xd5p2 park5 code0 stack5 avdd sg13_hv_pmos w=1u l=0.4u
xd5p3 park5 code2 avdd avdd sg13_hv_pmos w=1u l=0.4u
xd5n1 park5 code2 stack5_low avss sg13_hv_nmos w=0.5u l=0.45u
xd5n2 stack5_low code1 avss avss sg13_hv_nmos w=0.5u l=0.45u
xd5n3 stack5_low code0 avss avss sg13_hv_nmos w=0.5u l=0.45u

xd6p1 park6 code2 avdd avdd sg13_hv_pmos w=1u l=0.4u
xd6p2 park6 code1 avdd avdd sg13_hv_pmos w=1u l=0.4u
xd6n1 park6 code2 stack6 avss sg13_hv_nmos w=0.5u l=0.45u
xd6n2 stack6 code1 avss avss sg13_hv_nmos w=0.5u l=0.45u

xd7p1 park7 code2 avdd avdd sg13_hv_pmos w=1u l=0.4u
xd7p2 park7 code1 avdd avdd sg13_hv_pmos w=1u l=0.4u
xd7p3 park7 code0 avdd avdd sg13_hv_pmos w=1u l=0.4u
xd7n1 park7 code2 stack7_upper avss sg13_hv_nmos w=0.5u l=0.45u
xd7n2 stack7_upper code1 stack7_lower avss sg13_hv_nmos w=0.5u l=0.45u
xd7n3 stack7_lower code0 avss avss sg13_hv_nmos w=0.5u l=0.45u

xi1p select1 park1 avdd avdd sg13_hv_pmos w=1u l=0.4u
xi1n select1 park1 avss avss sg13_hv_nmos w=0.5u l=0.45u
xi2p select2 park2 avdd avdd sg13_hv_pmos w=1u l=0.4u
xi2n select2 park2 avss avss sg13_hv_nmos w=0.5u l=0.45u
xi3p select3 park3 avdd avdd sg13_hv_pmos w=1u l=0.4u
xi3n select3 park3 avss avss sg13_hv_nmos w=0.5u l=0.45u
xi4p select4 park4 avdd avdd sg13_hv_pmos w=1u l=0.4u
xi4n select4 park4 avss avss sg13_hv_nmos w=0.5u l=0.45u
xi5p select5 park5 avdd avdd sg13_hv_pmos w=1u l=0.4u
xi5n select5 park5 avss avss sg13_hv_nmos w=0.5u l=0.45u
xi6p select6 park6 avdd avdd sg13_hv_pmos w=1u l=0.4u
xi6n select6 park6 avss avss sg13_hv_nmos w=0.5u l=0.45u
xi7p select7 park7 avdd avdd sg13_hv_pmos w=1u l=0.4u
xi7n select7 park7 avss avss sg13_hv_nmos w=0.5u l=0.45u

* UNITS
* 12.86 um square gives 250 fF. The top plate (plus pin) faces y, every bottom plate sits on z.
xc0 y z cap_cmim w=12.86u l=12.86u

xc1 top1 z cap_cmim w=12.86u l=12.86u
xs1 y top1 select1 park1 avdd avss tgate_select
xp1 top1 park1 avss avss sg13_hv_nmos w=2u l=0.45u ng=2 ; holds the parked top plate against the z edges
xw1 top1 avss cparasitic c=2f ; stub from top plate to select switch

xc2 top2 z cap_cmim w=12.86u l=12.86u
xs2 y top2 select2 park2 avdd avss tgate_select
xp2 top2 park2 avss avss sg13_hv_nmos w=2u l=0.45u ng=2
xw2 top2 avss cparasitic c=2f

xc3 top3 z cap_cmim w=12.86u l=12.86u
xs3 y top3 select3 park3 avdd avss tgate_select
xp3 top3 park3 avss avss sg13_hv_nmos w=2u l=0.45u ng=2
xw3 top3 avss cparasitic c=2f

xc4 top4 z cap_cmim w=12.86u l=12.86u
xs4 y top4 select4 park4 avdd avss tgate_select
xp4 top4 park4 avss avss sg13_hv_nmos w=2u l=0.45u ng=2
xw4 top4 avss cparasitic c=2f

xc5 top5 z cap_cmim w=12.86u l=12.86u
xs5 y top5 select5 park5 avdd avss tgate_select
xp5 top5 park5 avss avss sg13_hv_nmos w=2u l=0.45u ng=2
xw5 top5 avss cparasitic c=2f

xc6 top6 z cap_cmim w=12.86u l=12.86u
xs6 y top6 select6 park6 avdd avss tgate_select
xp6 top6 park6 avss avss sg13_hv_nmos w=2u l=0.45u ng=2
xw6 top6 avss cparasitic c=2f

xc7 top7 z cap_cmim w=12.86u l=12.86u
xs7 y top7 select7 park7 avdd avss tgate_select
xp7 top7 park7 avss avss sg13_hv_nmos w=2u l=0.45u ng=2
xw7 top7 avss cparasitic c=2f
.ends csbank
