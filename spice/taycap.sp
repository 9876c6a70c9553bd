.include channel.sp
.include rxhold.sp
.include latephase.sp
.include txdrive.sp

* RECEIVE SIDE
* The receive channel with the mutual mode's hold buffer and late phases and the wire loads
* between them. The top adds the row drivers to it; the mutual bench's short deck adds two
* of their rows (benches/mutual.sp).
.subckt taycap_rx e0 e1 e2 e3 clk rst vth ibias code0 code1 code2 sel0 sel1 mode
+ d ph1_late ph2_late dout clkout rstout avdd avss dvdd dvss

* RECEIVE CHANNEL
xchan e0 e1 e2 e3 clk rst vth ibias code0 code1 code2 sel0 sel1 mode hold ph2z_late
+ x d ph1 ph1b ph2 ph2b dout clkout rstout avdd avss dvdd dvss channel

* MUTUAL MODE
xrxh x e0 e1 e2 e3 hold sel0 sel1 ph1 ph1b ph2 ph2b mode ibias avdd avss rxhold
xlate ph1 ph2 mode ph1_late ph2_late ph2z_late avdd avss latephase

* WIRE LOADS BETWEEN BLOCKS
xcwh hold avss cparasitic c=5f      $ 60 um from the buffer to the mode switches
xcwt x avss cparasitic c=4f         $ 50 um on to the track switch
xcwd d avss cparasitic c=4f         $ 50 um on to the row drivers

.ends taycap_rx

.subckt taycap e0 e1 e2 e3 clk rst vth ibias code0 code1 code2 sel0 sel1 mode row0 row1 row2
+ tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 dout clkout rstout avdd avss dvdd dvss

xrx e0 e1 e2 e3 clk rst vth ibias code0 code1 code2 sel0 sel1 mode
+ d ph1_late ph2_late dout clkout rstout avdd avss dvdd dvss taycap_rx
xtxd tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 row0 row1 row2 d ph1_late ph2_late mode avdd avss txdrive

.ends taycap
