* SHARE SWITCH
* The nmos turns on with S4 and is kept small, so that its current through S4 leaves z
* within 0.3 V of ground when y falls from AVDD. The pmos waits for ph2b, which falls
* only once ph2 is high. Even finger count puts the pmos inner drain on b.
.subckt tgate a b en enb avdd avss
xn b en a avss sg13_hv_nmos w=0.5u l=0.45u ; passes low x, current-limited
xp b enb a avdd sg13_hv_pmos w=2u l=0.4u ng=2 ; passes mid-rail, settles y at slow
.ends tgate

* UNIT SELECT SWITCH
.subckt tgate_select a b en enb avdd avss
xn a en b avss sg13_hv_nmos w=0.5u l=0.45u ; near minimum, one 250 fF unit only
xp a enb b avdd sg13_hv_pmos w=0.5u l=0.4u ; near minimum, one 250 fF unit only
.ends tgate_select

* TOP-PLATE PRECHARGE SWITCH
* The pmos must stay several times stronger than the bottom-plate path, because a
* rising bottom plate would otherwise kick the top plate above the supply.
.subckt tgate_precharge a b en enb avdd avss
xn a en b avss sg13_hv_nmos w=0.5u l=0.45u ; y only rises here, the pmos does the work
xp b enb a avdd sg13_hv_pmos w=8u l=0.4u ng=2 ; 0.73 kohm at slow near the supply
.ends tgate_precharge

* BOTTOM-PLATE SWITCH
.subckt tgate_bottom a b en enb avdd avss
xn a en b avss sg13_hv_nmos w=0.5u l=0.45u ; kept weak so the bottom-plate edge stays slow
xp a enb b avdd sg13_hv_pmos w=1.5u l=0.4u ; 3.7 kohm at slow passing the supply
.ends tgate_bottom
