taycap mutual: RX columns with a settle and 64-cycle windows, code 3
* scan 0 runs the 20 pF column with row 0 (Cm 2.0 pF) and then row 1 (Cm 1.7 pF). scan 1
* runs the 50 pF column with row 0 twice, and scan 3 the 10 pF column with row 0 once; the
* column scan's rows take both runs (benches/mutual.py). scan 2 runs 24 cycles of the 10 pF
* column and reads the hold over its last 12. Every scan starts with a column reset.
.param scan=0
.include ../spice/taycap.sp
.include bench_sources.inc
.include logic_pins.inc

* THE ANALOG TOP WITH TWO ROWS
* spice/taycap.sp with rows 0 and 1 of its eight row drivers, the two that the scans drive:
* the top's receive side (taycap_rx) and the drivers' control block (txcontrol) with two
* of its txrow blocks, wired as in txdrive. Rows 2 to 7 stay idle in every scan, so only
* their inputs are kept, as the load they put on fire and on the row decode. Each is the
* charge that the six idle txrow blocks draw over a full 3.3 V edge at tt (rows 2 to 7
* alone with 1 ns edges and row 0 selected, 2026-12-27): 73.2 fC on fire, 22.2 fF, and
* 62.7 fC on row0 or row0_n, 19.0 fF for three inputs, 6.3 fF an input. Scan 2 at tt took
* 665 s so against 785 s with all eight rows, and held within 0.793 mV against 0.791
* (signoff sim, both beside each other, 2026-12-27).
.subckt taycap_rows01 e0 e1 e2 e3 clk rst vth ibias code0 code1 code2 sel0 sel1 mode row0 row1 row2
+ tx0 tx1 dout clkout rstout avdd avss dvdd dvss
xrx e0 e1 e2 e3 clk rst vth ibias code0 code1 code2 sel0 sel1 mode
+ d ph1_late ph2_late dout clkout rstout avdd avss dvdd dvss taycap_rx
xcontrol fire row0 row0_n row1 row1_n row2 row2_n d ph1_late ph2_late mode avdd avss txcontrol
xrow0 tx0 fire row2_n row1_n row0_n avdd avss txrow
xrow1 tx1 fire row2_n row1_n row0 avdd avss txrow
* rows 2 to 7: fire six times; row0 in rows 3, 5 and 7, row0_n in 2, 4 and 6, row1 in
* 2, 3, 6 and 7, row1_n in 4 and 5, row2 in 4 to 7, row2_n in 2 and 3
xidle_fire fire avss cparasitic c=22.2f
xidle_row0 row0 avss cparasitic c=19.0f
xidle_row0_n row0_n avss cparasitic c=19.0f
xidle_row1 row1 avss cparasitic c=25.2f
xidle_row1_n row1_n avss cparasitic c=12.6f
xidle_row2 row2 avss cparasitic c=25.2f
xidle_row2_n row2_n avss cparasitic c=12.6f
.ends taycap_rows01

* MUTUAL MODE AT CODE 3
* These follow the includes, whose defaults they replace: the last definition holds.
.param mode=1 mutual=1 window_length=64 code=3 threshold=32
.param reset_period=178u
xtop e0 e1 e2 e3 clk rst vth ibias code0 code1 code2 sel0 sel1 mode row0 row1 row2
+ tx0 tx1 dout clkout rstout avdd 0 dvdd 0 taycap_rows01
.include counter_cosim.inc

* RX COLUMNS
* Each column's capacitance to ground includes its Cm to the six rows held at 0.
ce0 e0 0 10p
ce1 e1 0 20p
ce2 e2 0 50p
ce3 e3 0 20p

* TX ROWS
* Rows 0 and 1 cross every column, with 20 pF of their own.
ctx0 tx0 0 20p
cm00 tx0 e0 2p
cm01 tx0 e1 2p
cm02 tx0 e2 2p
cm03 tx0 e3 2p
ctx1 tx1 0 20p
cm10 tx1 e0 1.7p
cm11 tx1 e1 1.7p
cm12 tx1 e2 1.7p
cm13 tx1 e3 1.7p

* TX ROW
* Row 0 throughout, but for scan 0's second window, whose row 1 is chosen in the ph1 of its
* first cycle, once ph1_late has cleared the row that the last window raised.
.param row_second={scan == 0 ? vdd : 0}
vrow0 row0_src 0 pwl(0 0 116.3u 0 116.305u {row_second})
rrow0 row0_src row0 10k
rrow1 0 row1 10k
rrow2 0 row2 10k

* COLUMN SELECT
* scan 0 holds e1, scan 1 e2, and scans 2 and 3 e0.
vsel0 sel0_src 0 {scan == 0 ? vdd : 0}
vsel1 sel1_src 0 {scan == 1 ? vdd : 0}
rsel0 sel0_src sel0 10k
rsel1 sel1_src sel1 10k

.csparam scan_kind = {scan}
.csparam logic_high = 1
.csparam shifted_high = {dvdd}
.control
save v(xtop.xrx.x) v(xtop.xrx.xchan.xsam.y) v(e0) v(e1) v(e2) v(dout) v(clkout)
save v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(ready)
save v(avdd_src) v(dvdd_src) i(vmeas_avdd) i(vmeas_dvdd)

* WINDOWS
* Each window: the start of its column (the rising edge of its reset cycle), its first
* cycle, the column's electrode and its capacitance.
let span = 64
if scan_kind = 0
  let column_start = vector(2)
  let column_start[0] = 3u
  let column_start[1] = 3u
  let first_cycle = vector(2)
  let first_cycle[0] = 49
  let first_cycle[1] = 113
  let electrode = vector(2)
  let electrode[0] = 1
  let electrode[1] = 1
  let tstop = 3u + 178u
end
if scan_kind = 1
  let column_start = vector(2)
  let column_start[0] = 3u
  let column_start[1] = 3u
  let first_cycle = vector(2)
  let first_cycle[0] = 49
  let first_cycle[1] = 113
  let electrode = vector(2)
  let electrode[0] = 2
  let electrode[1] = 2
  let tstop = 3u + 178u
end
* A vector of one element is a scalar in ngspice, so scans 2 and 3 keep two and read one.
if scan_kind = 3
  let column_start = vector(2)
  let column_start[0] = 3u
  let first_cycle = vector(2)
  let first_cycle[0] = 49
  let electrode = vector(2)
  let electrode[0] = 0
  let tstop = 3u + 114u
end
if scan_kind = 2
  let column_start = vector(2)
  let column_start[0] = 3u
  let first_cycle = vector(2)
  let first_cycle[0] = 13
  let electrode = vector(2)
  let electrode[0] = 0
  let span = 12
  let tstop = 3u + 25u
end
let windows = length(first_cycle)
if scan_kind > 1
  let windows = 1
end
tran 10n $&tstop 0 10n

echo "high $&logic_high" > samples.txt
echo "shifted $&shifted_high" >> samples.txt
let window = 0
while window < windows
  let start = column_start[window] + 1u*first_cycle[window]
  let wire = electrode[window]
  let cycle = 0
  while cycle < span
    let begin = start + 1u*cycle

    * Hold error: RX and y at the end of ph1 against x at the end of the previous ph2
    let before = begin - 2n
    let held_at = begin + 495n
    meas tran tracked find v(xtop.xrx.x) at=$&before
    meas tran y_held find v(xtop.xrx.xchan.xsam.y) at=$&held_at
    if wire = 0
      meas tran rx_held find v(e0) at=$&held_at
    end
    if wire = 1
      meas tran rx_held find v(e1) at=$&held_at
    end
    if wire = 2
      meas tran rx_held find v(e2) at=$&held_at
    end
    let rx_gap = rx_held - tracked
    let y_gap = y_held - tracked
    echo "hold $&window $&cycle $&rx_gap $&y_gap" >> samples.txt

    * The down-shifted decision, where the counter samples it
    if scan_kind <> 2
      let from = begin + 200n
      let until = begin + 900n
      let half = shifted_high/2
      meas tran counted when v(clkout)=$&half fall=1 from=$&from to=$&until
      if counted < from or counted > until
        echo "no falling edge of clkout in window $&window cycle $&cycle" >> samples.txt
      else
        meas tran decided find v(dout) at=$&counted
        echo "decision $&window $&cycle $&decided" >> samples.txt
      end
    end
    let cycle = cycle + 1
  end

  * The count registers in the next cycle, after the window's last decision.
  if scan_kind <> 2
    let at = start + 64u + 800n
    meas tran b0 find v(count0) at=$&at
    meas tran b1 find v(count1) at=$&at
    meas tran b2 find v(count2) at=$&at
    meas tran b3 find v(count3) at=$&at
    meas tran b4 find v(count4) at=$&at
    meas tran b5 find v(count5) at=$&at
    meas tran b6 find v(count6) at=$&at
    meas tran b7 find v(count7) at=$&at
    meas tran b8 find v(count8) at=$&at
    meas tran registered find v(ready) at=$&at
    echo "window $&window $&wire $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7 $&b8 $&registered" >> samples.txt
  else
    echo "quick $&window $&wire" >> samples.txt
  end
  let window = window + 1
end

* POWER OVER THE FIRST WINDOW
* Both supplies, the bias included; the threshold divider hangs ahead of the meter.
if scan_kind < 2
  let from = column_start[0] + 1u*first_cycle[0]
  let until = from + 64u
  let avdd_power = v(avdd_src)*i(vmeas_avdd)
  let dvdd_power = v(dvdd_src)*i(vmeas_dvdd)
  meas tran avdd_average avg avdd_power from=$&from to=$&until
  meas tran dvdd_average avg dvdd_power from=$&from to=$&until
  echo "power avdd $&avdd_average" >> samples.txt
  echo "power dvdd $&dvdd_average" >> samples.txt
end
.endc
.end
