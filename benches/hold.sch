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
C {vsource.sym} -240 0 0 0 {name=vsupply value="pwl(0 0 \{ramp_us * 1u\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -240 -30 0 0 {name=p3 lab=vdd}
C {gnd.sym} -240 30 0 0 {name=l2 lab=GND}
C {capa.sym} 160 30 0 0 {name=cload value=50f m=1}
C {lab_pin.sym} 160 0 0 0 {name=p4 lab=clk}
C {gnd.sym} 160 60 0 0 {name=l3 lab=GND}
C {vsource.sym} -400 0 0 0 {name=vramp value="\{ramp_us * 1u\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=p5 lab=ramp_end}
C {gnd.sym} -400 30 0 0 {name=l4 lab=GND}
C {code_shown.sym} -240 120 0 0 {name=bench only_toplevel=false value="
* inner nets of wakeosc that this bench assumes: the start-up sense node su, the hold
* node h and ready
* the supply rises from 0 V over ramp_us to vdd, every node starts at 0 V, and the run
* goes on for 1 ms, long enough for a hold that drains to stop CLK; only rest levels
* and whole edges are read, so the step may be coarser than in the startup bench
.tran 100n \{ramp_us * 1u + 1000u\} 0 100n
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(ramp_end) v(xdut.su) v(xdut.h) v(xdut.ready)
run
wrdata hold.dat v(clk) v(vdd) v(ramp_end) v(xdut.su) v(xdut.h) v(xdut.ready)
.endc
"}
