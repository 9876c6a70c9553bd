taycap power, replay run: the window's d, clk and rst into the down-shifters and the standard-cell counter
.include ../spice/levelshift.sp
.include ../build/rtl/window_counter_gates.sp
.include logic_pins.inc

* DOWN-SHIFTERS AND COUNTER
* The down-shifters are wired as in channel.sp, and the cells are the flow's own synthesis.
xlsd d dout dvdd 0 levelshift
xlsc clk clkout dvdd 0 levelshift
xlsr rst rstout dvdd 0 levelshift
xcounter clkout dout rstout rstn thr0 thr1 thr2 thr3 thr4 thr5
+ count0 count1 count2 count3 count4 count5 touch ready dvdd 0 window_counter_gates

* RECORDED LEVELS
* power.py writes the sources vd, vclk and vrst from the window run, thinned to their
* corners. Each drives its pin through 1 kohm, the bench's impedance for clk and rst
* (bench_sources.inc), so no ideal source sits at a down-shifter's gate.
rd d_src d 1k
rclk clk_src clk 1k
rrst rst_src rst 1k

* DVDD THROUGH 1 OHM, METERED
vdvdd dvdd_src 0 {dvdd}
vmeas_dvdd dvdd_src dvdd_meter 0
rdvdd dvdd_meter dvdd 1

* A 5 ns step limit: at 10 ns the replay stopped with 'timestep too small' 4 ns into the
* falling clk edge at 19.5 us. Other limits and thinnings stalled at other falling edges
* (doc/failures.md), so 5 ns is the setting that has run through the window, not a margin.
.csparam logic_high = {dvdd}
.control
save v(dvdd_src) i(vmeas_dvdd) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(touch) v(ready)
tran 10n 37u 0 5n
rusage time traniter accept rejected

* DVDD POWER OVER THE WINDOW
let dvdd_power = v(dvdd_src)*i(vmeas_dvdd)
meas tran dvdd_average avg dvdd_power from=3u to=36u
echo "high $&logic_high" > replay.txt
echo "power dvdd $&dvdd_average" >> replay.txt

* COUNT, READ AS IN window_samples.inc
meas tran b0 find v(count0) at=36.8u
meas tran b1 find v(count1) at=36.8u
meas tran b2 find v(count2) at=36.8u
meas tran b3 find v(count3) at=36.8u
meas tran b4 find v(count4) at=36.8u
meas tran b5 find v(count5) at=36.8u
meas tran flag find v(touch) at=36.8u
meas tran registered find v(ready) at=36.8u
echo "window 0 $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&flag $&registered" >> replay.txt
.endc
.end
