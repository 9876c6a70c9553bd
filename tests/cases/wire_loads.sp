.subckt pair a b avdd avss
xn a b avss avss sg13_hv_nmos w=1u l=0.45u
xwa a avss cparasitic c=2f
xp a b avdd avdd sg13_hv_pmos w=1u l=0.4u
xwb b avss cparasitic c=3f ; stub
.ends pair
