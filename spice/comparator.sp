.subckt comparator inp inm clk d ibias avdd avss

* BIAS
xbias ibias ibias avss avss sg13_hv_nmos w=2u l=2u       $ long L for a clean 1:2 ratio
xtail_a tail ibias avss avss sg13_hv_nmos w=2u l=2u      $ 4 uA tail as two copies of the diode,
xtail_b tail ibias avss avss sg13_hv_nmos w=2u l=2u      $ separate instances so each draws its own mismatch

* PREAMPLIFIER
xpair_p amp_inp inp tail avss sg13_hv_nmos w=8u l=1u ng=2    $ 8 um2 for 3.5 mV of pair offset
xpair_m amp_inm inm tail avss sg13_hv_nmos w=8u l=1u ng=2    $ matched to xpair_p
xload_p amp_inp amp_inp avdd avdd sg13_hv_pmos w=1u l=4u     $ low gm for a gain near 7, 4 um2 for 0.5 mV
xload_m amp_inm amp_inm avdd avdd sg13_hv_pmos w=1u l=4u     $ matched to xload_p
xwire_p amp_inp avss cparasitic c=2f
xwire_m amp_inm avss cparasitic c=2f
xhold_p amp_inp avss cap_cmim w=8u l=8u                      $ 100 fF takes the latch reset kick, under 0.3 V
xhold_m amp_inm avss cap_cmim w=8u l=8u                      $ matched to xhold_p

* STRONGARM LATCH
xclock latch_tail clk avss avss sg13_hv_nmos w=4u l=0.45u              $ wide for a fast start at slow
xinput_s mid_set amp_inm latch_tail avss sg13_hv_nmos w=4u l=0.5u       $ 2 um2 holds the latch offset near 10 mV
xinput_r mid_reset amp_inp latch_tail avss sg13_hv_nmos w=4u l=0.5u     $ matched to xinput_s
xcross_ns set_n reset_n mid_set avss sg13_hv_nmos w=2u l=0.45u          $ regeneration, half the input width
xcross_nr reset_n set_n mid_reset avss sg13_hv_nmos w=2u l=0.45u        $ matched to xcross_ns
xcross_ps set_n reset_n avdd avdd sg13_hv_pmos w=2u l=0.4u              $ regeneration, restores the high side
xcross_pr reset_n set_n avdd avdd sg13_hv_pmos w=2u l=0.4u              $ matched to xcross_ps
xprecharge_s set_n clk avdd avdd sg13_hv_pmos w=1u l=0.4u               $ resets within a few ns
xprecharge_r reset_n clk avdd avdd sg13_hv_pmos w=1u l=0.4u             $ matched to xprecharge_s
xprecharge_ms mid_set clk avdd avdd sg13_hv_pmos w=1u l=0.4u            $ clears the inner node of the last decision
xprecharge_mr mid_reset clk avdd avdd sg13_hv_pmos w=1u l=0.4u          $ matched to xprecharge_ms
xwire_s set_n avss cparasitic c=2f
xwire_r reset_n avss cparasitic c=2f

* SR LATCH
* Each StrongARM output drives the bottom NMOS of its stack, so that its load does not depend
* on the held state. A load that follows q gives an offset that follows the last decision.
xset_p q set_n avdd avdd sg13_hv_pmos w=0.5u l=0.4u          $ near minimum, light load on set_n
xset_pq q q_n avdd avdd sg13_hv_pmos w=0.5u l=0.4u           $ near minimum
xset_n set_stack set_n avss avss sg13_hv_nmos w=0.6u l=0.45u $ near minimum, light load on set_n
xset_nq q q_n set_stack avss sg13_hv_nmos w=0.6u l=0.45u     $ near minimum
xreset_p q_n reset_n avdd avdd sg13_hv_pmos w=0.5u l=0.4u    $ matched to xset_p
xreset_pq q_n q avdd avdd sg13_hv_pmos w=0.5u l=0.4u         $ matched to xset_pq
xreset_n reset_stack reset_n avss avss sg13_hv_nmos w=0.6u l=0.45u    $ matched to xset_n
xreset_nq q_n q reset_stack avss sg13_hv_nmos w=0.6u l=0.45u $ matched to xset_nq

* OUTPUT BUFFER
xpredrive_p d_n q avdd avdd sg13_hv_pmos w=1.5u l=0.4u    $ fanout about 2.5 into the driver
xpredrive_n d_n q avss avss sg13_hv_nmos w=0.5u l=0.45u   $ edges balanced with xpredrive_p
xdrive_p d d_n avdd avdd sg13_hv_pmos w=4u l=0.4u         $ about 1.5 kohm at slow
xdrive_n d d_n avss avss sg13_hv_nmos w=1u l=0.45u        $ about 1.3 kohm at slow

.ends comparator
