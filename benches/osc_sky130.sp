* osc bench of wakeosc, netlisted from benches/osc.sch by python3 benches/netlist.py, for sky130
**.subckt osc
xdut vdd GND clk wakeosc
vsupply vdd GND {vdd}
cload clk GND 50f m=1
**** begin user architecture code


* inner nets of wakeosc that this bench assumes: the latch outputs q and qb, the timing
* node capb, which charges while q is high, and the reset switches xreseta and xresetb with
* their switching device x1, whose drain current python3 benches/netlist.py writes in each
* kit's own form into osc_KIT.sp
* over whole periods each timing node returns to its charge, so the mean current of its
* reset switch is the whole current of its charging branch
* the run holds at least periods whole periods after the first two down to 67 kHz; the CI form
* holds 4, and the long form sets periods=40
.param periods=4
.ic v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.capb)=0
.tran 10n {(periods + 3) * 15u} 0 20n
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) i(vsupply) @m.xdut.xreseta.x1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xresetb.x1.msky130_fd_pr__nfet_01v8[id]
run
wrdata osc.dat v(clk) v(vdd) i(vsupply) @m.xdut.xreseta.x1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xresetb.x1.msky130_fd_pr__nfet_01v8[id]
.endc


**** end user architecture code
**.ends
.GLOBAL GND
.end
