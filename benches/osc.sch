v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {wakeosc.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -20 0 0 {name=p1 lab=vdd}
C {gnd.sym} -80 20 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 80 0 0 1 {name=p2 lab=clk}
C {vsource.sym} -240 0 0 0 {name=vsupply value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -240 -30 0 0 {name=p3 lab=vdd}
C {gnd.sym} -240 30 0 0 {name=l2 lab=GND}
C {capa.sym} 160 30 0 0 {name=cload value=50f m=1}
C {lab_pin.sym} 160 0 0 0 {name=p4 lab=clk}
C {gnd.sym} 160 60 0 0 {name=l3 lab=GND}
C {code_shown.sym} -240 120 0 0 {name=bench only_toplevel=false value="
* inner nets of wakeosc that this bench assumes: the latch outputs q and qb, the timing
* node capb, which charges while q is high, and the reset switches xreseta and xresetb with
* their switching device x1, whose drain current python3 benches/netlist.py writes in each
* kit's own form into osc_KIT.sp
* over whole periods each timing node returns to its charge, so the mean current of its
* reset switch is the whole current of its charging branch
* the run holds at least periods whole periods after the first two down to 67 kHz; the CI form
* holds 4, and the long form sets periods=40
.param periods=4
.ic v(xdut.q)=\{vdd\} v(xdut.qb)=0 v(xdut.capb)=0
.tran 10n \{(periods + 3) * 15u\} 0 20n
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) i(vsupply) SWITCH_A_CURRENT SWITCH_B_CURRENT
run
wrdata osc.dat v(clk) v(vdd) i(vsupply) SWITCH_A_CURRENT SWITCH_B_CURRENT
.endc
"}
