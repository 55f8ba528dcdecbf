* temp bench of wakeosc, netlisted from benches/temp.sch by python3 benches/netlist.py
**.subckt temp
xdut vdd GND clk wakeosc
vsupply vdd GND {vdd}
cload clk GND 50f m=1
**** begin user architecture code


* inner nets of wakeosc that this bench assumes: the latch outputs q and qb, and the timing
* node capb, which charges while q is high
* the run holds at least periods whole periods after the first two down to 67 kHz
.param periods=3
.ic v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.capb)=0
.tran 10n {(periods + 3) * 15u} 0 20n
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd)
option temp=27
run
wrdata temp_27.dat v(clk) v(vdd)
option temp=-40
run
wrdata temp_-40.dat v(clk) v(vdd)
option temp=0
run
wrdata temp_0.dat v(clk) v(vdd)
option temp=85
run
wrdata temp_85.dat v(clk) v(vdd)
option temp=125
run
wrdata temp_125.dat v(clk) v(vdd)
.endc


**** end user architecture code
**.ends
.GLOBAL GND
.end
