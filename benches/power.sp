taycap power: one 20 pF window at code 2 with the counter as standard cells
.include ../spice/channel.sp
.include ../build/rtl/window_counter_gates.sp
.include bench_sources.inc
.include logic_pins.inc
xchan e0 e1 e2 e3 clk rst vth ibias code0 code1 code2 sel0 sel1 dout clkout rstout avdd 0 dvdd 0 channel

* COUNTER AS KIT STANDARD CELLS
xcounter clkout dout rstout rstn thr0 thr1 thr2 thr3 thr4 thr5
+ count0 count1 count2 count3 count4 count5 touch ready dvdd 0 window_counter_gates
.csparam logic_high = {dvdd}

* PANELS
ce0 e0 0 20p
ce1 e1 0 10p
ce2 e2 0 10p
ce3 e3 0 10p
rsel0 0 sel0 10k
rsel1 0 sel1 10k

* A 2 ns step limit: with the standard cells in the deck, a 10 ns limit ended in a
* 'timestep too small' stall 0.75 ns after the clock edge at 8 us (doc/failures.md).
.csparam windows = 1
.csparam tmax = 2n
.include window_samples.inc

* POWER OVER THE WHOLE WINDOW
* The threshold divider hangs on the supply ahead of the meter, so it is not counted.
.control
let avdd_power = v(avdd_src)*i(vmeas_avdd)
let dvdd_power = v(dvdd_src)*i(vmeas_dvdd)
meas tran avdd_average avg avdd_power from=3u to=36u
meas tran dvdd_average avg dvdd_power from=3u to=36u
echo "power avdd $&avdd_average" >> samples.txt
echo "power dvdd $&dvdd_average" >> samples.txt
.endc
.end
