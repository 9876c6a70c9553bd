taycap offset: comparator alone on a slow ramp about AVDD/2
.include ../spice/comparator.sp
.include ../spice/levelshift.sp
.include bench_sources.inc

* COMPARATOR WITH ITS NEXT STAGE
xcmp inp vth clk d ibias avdd 0 comparator
xshift d dshift dvdd 0 levelshift
xcwd d 0 cparasitic c=8f

* INPUT RAMP
* 1 mV a cycle from 45 mV below to 45 mV above AVDD/2, through 100 kohm onto a panel.
vramp ramp_src 0 pwl(0 {vdd/2 - 0.045} 5u {vdd/2 - 0.045} 95u {vdd/2 + 0.045})
rramp ramp_src inp 100k
cpanel inp 0 20p

.control
save v(inp) v(vth) v(d) v(avdd)
tran 10n 95.5u 0 10n
echo "" > offset.txt
let cycle = 6
while cycle <= 94
  let at = 1u*cycle
  let after = at + 300n
  meas tran input find v(inp) at=$&at
  meas tran threshold find v(vth) at=$&at
  meas tran decision find v(d) at=$&after
  meas tran supply find v(avdd) at=$&after
  let difference = input - threshold
  echo "decision $&cycle $&difference $&decision $&supply" >> offset.txt
  let cycle = cycle + 1
end
.endc
.end
