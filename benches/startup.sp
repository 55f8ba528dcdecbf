* startup bench of wakeosc, netlisted from benches/startup.sch by python3 benches/netlist.py
**.subckt startup
xdut vdd GND clk wakeosc
vsupply vdd GND pwl(0 0 {ramp_us * 1u} {vdd})
cload clk GND 50f m=1
vramp ramp_end GND {ramp_us * 1u}
**** begin user architecture code


* inner nets of wakeosc that this bench assumes: the timing resistor's top a, whose
* voltage follows the reference current, the latch output q, and ready, which rises
* when the hold ends and must find q still low
* the supply rises from 0 V over ramp_us to vdd, and every node starts at 0 V; the
* source vramp only carries the ramp's end time into the table
* the run gives the hold, the first edge and five periods at the slowest corner
.tran 10n {ramp_us * 1u + 150u} 0 20n
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(ramp_end) v(xdut.a) v(xdut.q) v(xdut.ready)
run
wrdata startup.dat v(clk) v(vdd) v(ramp_end) v(xdut.a) v(xdut.q) v(xdut.ready)
.endc


**** end user architecture code
**.ends
.GLOBAL GND
.end
