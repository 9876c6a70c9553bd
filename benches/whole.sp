taycap whole: the analog top with its mutual-mode blocks, one self-mode window at 20 pF
.include ../spice/taycap.sp
.include bench_sources.inc
.include logic_pins.inc
xtop e0 e1 e2 e3 clk rst vth ibias code0 code1 code2 sel0 sel1 mode row0 row1 row2
+ tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 dout clkout rstout avdd 0 dvdd 0 taycap
.include counter_cosim.inc

* PANEL
* The power bench's panel: 20 pF on e0, the other columns 10 pF.
ce0 e0 0 20p
ce1 e1 0 10p
ce2 e2 0 10p
ce3 e3 0 10p
rsel0 0 sel0 10k
rsel1 0 sel1 10k

* TX ROWS
* Each row 20 pF of its own, held at 0 by its driver in self mode. A row's Cm to a column
* would add to that column's capacitance, so the panel stays 20 pF as in the table deck.
rrow0 0 row0 10k
rrow1 0 row1 10k
rrow2 0 row2 10k
ctx0 tx0 0 20p
ctx1 tx1 0 20p
ctx2 tx2 0 20p
ctx3 tx3 0 20p
ctx4 tx4 0 20p
ctx5 tx5 0 20p
ctx6 tx6 0 20p
ctx7 tx7 0 20p

.control
set probe_x = xtop.xrx.x
.endc
.csparam windows = 1
.csparam tmax = 10n
.include window_samples.inc
.end
