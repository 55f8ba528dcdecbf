* hold bench of wakeosc, netlisted from benches/hold.sch by python3 benches/netlist.py
**.subckt hold
xdut vdd GND clk wakeosc
vsupply vdd GND pwl(0 0 {ramp_us * 1u} {vdd})
cload clk GND 50f m=1
vramp ramp_end GND {ramp_us * 1u}
**** begin user architecture code


* inner nets of wakeosc that this bench assumes: the start-up sense node su, the hold
* node h and ready
* the supply rises from 0 V over ramp_us to vdd, every node starts at 0 V, and the run
* goes on for 1 ms, long enough for a hold that drains to stop CLK; only rest levels
* and whole edges are read, so the step may be coarser than in the startup bench
.tran 100n {ramp_us * 1u + 1000u} 0 100n
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(ramp_end) v(xdut.su) v(xdut.h) v(xdut.ready)
run
wrdata hold.dat v(clk) v(vdd) v(ramp_end) v(xdut.su) v(xdut.h) v(xdut.ready)
.endc


**** end user architecture code
**.ends
.GLOBAL GND
.end
