taycap model shares: the whole front end on a known reference panel, one Cs code
.include ../spice/channel.sp
.include bench_sources.inc
xchan e0 e1 e2 e3 clk rst vth ibias code0 code1 code2 sel0 sel1 dout clkout rstout avdd 0 dvdd 0 channel

* NEXT STAGE OF THE DOWN-SHIFTERS
xloadd dbuf dout dvdd 0 sg13g2_buf_1
xloadc clkbuf clkout dvdd 0 sg13g2_buf_1
xloadr rstbuf rstout dvdd 0 sg13g2_buf_1

* PANELS
* e0 is selected and carries the reference. The others are off, so their TGs' junctions
* count in the x parasitic as they do in a window.
cref e0 0 3p
ce1 e1 0 20p
ce2 e2 0 20p
ce3 e3 0 20p
rsel0 0 sel0 10k
rsel1 0 sel1 10k

* Each code runs with two references, 4 and 8 times its nominal Cs, because the share
* voltages alone fix Cs, Cpy and Cpx only relative to the whole capacitance on x.
.csparam supply = {vdd}
.csparam unit_code = {code}
.control
save v(xchan.x) v(xchan.d) v(avdd)
echo "" > shares.txt
let code_now = unit_code
set code = "$&code_now"
echo "code $code $&supply" >> shares.txt
foreach ratio 4 8
  let reference = $ratio*0.25p*(1 + $code)
  alter cref = $&reference
  tran 10n 18.5u 0 10n

  * shares of cycles 1 to 14 after the reset in cycle 0 (3 us)
  let cycle = 1
  while cycle <= 14
    let at = 3u + 1u*cycle + 300n
    let next = at + 1u
    meas tran decision find v(xchan.d) at=$&at
    meas tran previous find v(xchan.x) at=$&at
    meas tran present find v(xchan.x) at=$&next
    echo "share $code $&reference $&decision $&previous $&present" >> shares.txt
    let cycle = cycle + 1
  end
  destroy all
end
.endc
.end
