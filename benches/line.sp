* line bench of wakeosc, netlisted from benches/line.sch by python3 benches/netlist.py
**.subckt line
xdut vdd GND clk wakeosc
vsupply vdd GND {vdd * supply_scale}
cload clk GND 50f m=1
**** begin user architecture code


* inner nets of wakeosc that this bench assumes: the latch outputs q and qb, and the timing
* node capb, which charges while q is high
* the run holds at least periods whole periods after the first two down to 67 kHz
.param supply_scale=1 periods=3
.ic v(xdut.q)={vdd * supply_scale} v(xdut.qb)=0 v(xdut.capb)=0
.tran 10n {(periods + 3) * 15u} 0 20n
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd)
run
wrdata line_nominal.dat v(clk) v(vdd)
alterparam supply_scale=0.9
reset
run
wrdata line_low.dat v(clk) v(vdd)
alterparam supply_scale=1.1
reset
run
wrdata line_high.dat v(clk) v(vdd)
.endc


**** end user architecture code
**.ends
.GLOBAL GND
.end
