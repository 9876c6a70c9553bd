.subckt txdrive tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 row0 row1 row2 d ph1_late ph2_late mode avdd avss
* Eight rows of the same driver under one control block. Row k's NAND takes each bit of k
* from the row pin where the bit is 1 and from its inverse where it is 0.
xcontrol fire row0 row0_n row1 row1_n row2 row2_n d ph1_late ph2_late mode avdd avss txcontrol
xrow0 tx0 fire row2_n row1_n row0_n avdd avss txrow
xrow1 tx1 fire row2_n row1_n row0 avdd avss txrow
xrow2 tx2 fire row2_n row1 row0_n avdd avss txrow
xrow3 tx3 fire row2_n row1 row0 avdd avss txrow
xrow4 tx4 fire row2 row1_n row0_n avdd avss txrow
xrow5 tx5 fire row2 row1_n row0 avdd avss txrow
xrow6 tx6 fire row2 row1 row0_n avdd avss txrow
xrow7 tx7 fire row2 row1 row0 avdd avss txrow
.ends txdrive

* CONTROL
* The mode inverse, the decision's gate, the row pulse latch and the row decode, shared by
* every row.
.subckt txcontrol fire row0 row0_n row1 row1_n row2 row2_n d ph1_late ph2_late mode avdd avss

* MODE
xmode_n_p mode_n mode avdd avdd sg13_hv_pmos w=0.3u l=0.4u                    $ minimum, static pin
xmode_n_n mode_n mode avss avss sg13_hv_nmos w=0.3u l=0.45u

* DECISION
* armed is high for a zero decision in mutual mode only. It is the one gate on d.
xarmed_pa armed_stack d avdd avdd sg13_hv_pmos w=0.3u l=0.4u                  $ minimum, the only load on d
xarmed_pb armed mode_n armed_stack avdd sg13_hv_pmos w=0.3u l=0.4u            $ minimum, settles long before ph2_late
xarmed_na armed d avss avss sg13_hv_nmos w=0.3u l=0.45u                       $ minimum, the only load on d
xarmed_nb armed mode_n avss avss sg13_hv_nmos w=0.3u l=0.45u

* ROW PULSE
* fire is set when ph2_late rises after a zero decision and cleared when ph1_late rises,
* so it holds through the d change after ph2_late has fallen. One latch serves every row,
* so the row pins may change only while fire is low, between ph1_late and ph2_late.
xset_n_pa set_n ph2_late avdd avdd sg13_hv_pmos w=0.3u l=0.4u                  $ minimum, one latch input
xset_n_pb set_n armed avdd avdd sg13_hv_pmos w=0.3u l=0.4u
xset_n_na set_n ph2_late set_stack avss sg13_hv_nmos w=0.6u l=0.45u           $ stacked, twice the minimum
xset_n_nb set_stack armed avss avss sg13_hv_nmos w=0.6u l=0.45u
xclear_n_pa clear_stack ph1_late avdd avdd sg13_hv_pmos w=0.6u l=0.4u         $ stacked, twice the minimum
xclear_n_pb clear_n mode_n clear_stack avdd sg13_hv_pmos w=0.6u l=0.4u
xclear_n_na clear_n ph1_late avss avss sg13_hv_nmos w=0.3u l=0.45u            $ minimum, one latch input
xclear_n_nb clear_n mode_n avss avss sg13_hv_nmos w=0.3u l=0.45u
xfire_pa fire set_n avdd avdd sg13_hv_pmos w=2u l=0.4u                        $ eight NAND4 inputs, about 50 fF
xfire_pb fire fire_n avdd avdd sg13_hv_pmos w=2u l=0.4u
xfire_na fire set_n fire_stack avss sg13_hv_nmos w=2u l=0.45u                 $ stacked, as strong as the pmos
xfire_nb fire_stack fire_n avss avss sg13_hv_nmos w=2u l=0.45u
xfire_n_pa fire_n clear_n avdd avdd sg13_hv_pmos w=0.3u l=0.4u                $ minimum, latch feedback
xfire_n_pb fire_n fire avdd avdd sg13_hv_pmos w=0.3u l=0.4u
xfire_n_na fire_n clear_n fire_n_stack avss sg13_hv_nmos w=0.3u l=0.45u
xfire_n_nb fire_n_stack fire avss avss sg13_hv_nmos w=0.3u l=0.45u

* ROW DECODE
xrow0_n_p row0_n row0 avdd avdd sg13_hv_pmos w=0.3u l=0.4u                    $ minimum, static pin
xrow0_n_n row0_n row0 avss avss sg13_hv_nmos w=0.3u l=0.45u
xrow1_n_p row1_n row1 avdd avdd sg13_hv_pmos w=0.3u l=0.4u
xrow1_n_n row1_n row1 avss avss sg13_hv_nmos w=0.3u l=0.45u
xrow2_n_p row2_n row2 avdd avdd sg13_hv_pmos w=0.3u l=0.4u
xrow2_n_n row2_n row2 avss avss sg13_hv_nmos w=0.3u l=0.45u

* WIRE LOAD
xfire_wire fire avss cparasitic c=10f                                         $ runs past all eight rows
.ends txcontrol

* ROW DRIVER
* Each row is a NAND4 of fire and its row code into one large inverter. The NAND's edges
* of about 1 ns keep the output pair's overlap short. An idle row and every row in self
* mode are held at 0 by the output nmos.
* a2, a1 and a0 are the row's code bits from the decode, high for this row.
.subckt txrow tx fire a2 a1 a0 avdd avss
xdrive_p0 drive fire avdd avdd sg13_hv_pmos w=1u l=0.4u                   $ pulls the output gates up in 1 ns
xdrive_p1 drive a2 avdd avdd sg13_hv_pmos w=1u l=0.4u
xdrive_p2 drive a1 avdd avdd sg13_hv_pmos w=1u l=0.4u
xdrive_p3 drive a0 avdd avdd sg13_hv_pmos w=1u l=0.4u
xdrive_n0 drive fire drive_s1 avss sg13_hv_nmos w=2u l=0.45u              $ four in series, 1 ns into 120 fF
xdrive_n1 drive_s1 a2 drive_s2 avss sg13_hv_nmos w=2u l=0.45u
xdrive_n2 drive_s2 a1 drive_s3 avss sg13_hv_nmos w=2u l=0.45u
xdrive_n3 drive_s3 a0 avss avss sg13_hv_nmos w=2u l=0.45u
xtx_p tx drive avdd avdd sg13_hv_pmos w=44u l=0.4u ng=8                   $ 50 pF in 22 ns at slow, 27 ns at ss and 85 C
xtx_n tx drive avss avss sg13_hv_nmos w=15u l=0.45u ng=4                  $ 50 pF in 21 ns at slow, about 100 ohm on a held row
xtx_wire tx avss cparasitic c=30f                                         $ wide route to the row pad
.ends txrow
