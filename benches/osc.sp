* osc bench of wakeosc, netlisted from benches/osc.sch by python3 benches/netlist.py
**.subckt osc
xdut vdd GND clk wakeosc
vsupply vdd GND {vdd}
cload clk GND 50f m=1
**** begin user architecture code


* inner nets of wakeosc that this bench assumes: the latch outputs q and qb, the timing
* node cb, which charges while q is high, and the charging mirror outputs x8 (ICHA) and
* x10 (ICHB) of the bias mirror xbias
.param periods=4
.ic v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.cb)=0
.tran 10n {(periods + 3) * 12.5u} 0 20n
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) i(vsupply) @m.xdut.xbias.x8.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.x10.msky130_fd_pr__pfet_01v8_lvt[id]
run
wrdata osc.dat v(clk) v(vdd) i(vsupply) @m.xdut.xbias.x8.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.x10.msky130_fd_pr__pfet_01v8_lvt[id]
.endc


**** end user architecture code
**.ends
.GLOBAL GND
.end
