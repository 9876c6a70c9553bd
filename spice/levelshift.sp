.subckt levelshift in out dvdd dvss

* The thick-oxide inverter takes the full AVDD swing on its gate while it runs
* from dvdd. Its PMOS only turns on once in is below dvdd minus its threshold,
* so the input trips near 0.5 V rather than at mid-AVDD.
xshift_p shifted in dvdd dvdd sg13_hv_pmos w=1u l=0.4u                $ 1.08 V of drive at ss, 3 ns
xshift_n shifted in dvss dvss sg13_hv_nmos w=0.3u l=0.45u             $ minimum, its gate sees AVDD

* CORE INVERTER
xout_p out shifted dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u              $ drives one standard cell input
xout_n out shifted dvss dvss sg13_lv_nmos w=0.3u l=0.13u

.ends levelshift
